"""Loop gain from a Tian double injection at a break point, and its phase margin.

Run 1 drives the series probe (voltage injection) and gives the voltages on both sides of it.
Run 2 drives the shunt probe into the amplifier side (current injection) and gives the current
through the series probe. Then Tv = -v(amplifier side)/v(network side), Ti = i(amplifier)/i(network)
and T = (Tv*Ti - 1)/(Tv + Ti + 2).
"""

import math
from pathlib import Path

import numpy as np

from measure.log import MeasureError, main, need, run_log
from measure.wave import load_table

DC_TOLERANCE = 0.010  # volts of column line against VREF


def read_complex(path, columns):
    """Frequencies and complex vectors from an ngspice wrdata file of complex vectors."""
    table = load_table(path, columns, 3)
    frequency = table[:, 0]
    return frequency, [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(columns)]


def tian(network_volts, amplifier_volts, probe_current):
    """Loop gain from the two runs; probe_current flows through the series probe from network to amplifier side."""
    voltage_gain = -amplifier_volts / network_volts
    current_gain = (1 + probe_current) / -probe_current
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(frequency, gain):
    """(crossover in Hz, phase margin in degrees) at the first fall of |T| through 1."""
    magnitude = np.abs(gain)
    if not np.all(np.diff(frequency) > 0):
        raise MeasureError("frequencies do not rise")
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| is {magnitude[0]:.3g} at the lowest frequency, so there is no crossover")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasureError(f"T has a phase of {phase[0]:.0f} degrees at low frequency: the loop is not negative feedback")
    below = np.nonzero(magnitude < 1)[0]
    if not len(below):
        raise MeasureError("|T| never falls below 1 in the sweep")
    high = below[0]
    low = high - 1
    share = math.log(magnitude[low]) / (math.log(magnitude[low]) - math.log(magnitude[high]))
    crossover = math.exp(math.log(frequency[low]) + share * (math.log(frequency[high]) - math.log(frequency[low])))
    at_crossover = phase[low] + share * (phase[high] - phase[low])
    return crossover, 180 + at_crossover


def margin_of_phase(folder, label):
    frequency, (network, amplifier) = read_complex(Path(folder) / f"loop_voltage_{label}.txt", 2)
    current_frequency, (current,) = read_complex(Path(folder) / f"loop_current_{label}.txt", 1)
    if len(frequency) != len(current_frequency) or not np.allclose(frequency, current_frequency):
        raise MeasureError(f"the two runs of phase {label} have different frequencies")
    return phase_margin(frequency, tian(network, amplifier, current))


def compute(values, folder=None):
    folder = folder or run_log().parent
    figures = {}
    for label, name in (("1", "reset"), ("0", "transfer")):
        offset = need(values, f"column_{label}") - need(values, f"reference_{label}")
        if abs(offset) > DC_TOLERANCE:
            raise MeasureError(f"the column line sits {offset * 1e3:.1f} mV from VREF in {name}, so the loop is not at its operating point")
        crossover, margin = margin_of_phase(folder, label)
        figures[f"column_offset_{name}_mv"] = offset * 1e3
        figures[f"crossover_{name}_mhz"] = crossover / 1e6
        figures[f"phase_margin_{name}_deg"] = margin
    figures["phase_margin_deg"] = min(figures["phase_margin_reset_deg"], figures["phase_margin_transfer_deg"])
    return figures


if __name__ == "__main__":
    main(compute)
