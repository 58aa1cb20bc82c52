"""Output noise of the column's loop held in transfer, integrated from the noise bench's density.

ngspice has no periodic noise analysis and its devices are silent in transient, so this is an
estimate from .noise about the transfer phase's operating point. The noise that S2 samples onto Cf
when it opens at the end of reset, and any noise the clock folds down, are not in it.

The bench-only 100 Mohm resistor from OUT to the column line adds up to kT/Cf, almost all of it
below its corner with Cf near 2 kHz, so we subtract its own density (ngspice gives it beside the
total, and it is uncorrelated with the rest) rather than raise the band's lower edge, which would
also drop the amplifier's own low-frequency noise. The band is the deck's sweep. Above its 1 GHz
edge the density is mostly the 100 ohm load resistor's own, far outside the loop's bandwidth.
"""

from pathlib import Path

import numpy as np

from measure.column import STEPS
from measure.log import MeasureError, main, need, run_log
from measure.loop import DC_TOLERANCE
from measure.wave import load_table

SPECTRUM = "noise_spectrum.txt"


def read_spectrum(path):
    """Frequency, total output density and the bench resistor's density, both in V/sqrt(Hz)."""
    table = load_table(path, 2, 2)
    frequency, total, resistor = table[:, 0], table[:, 1], table[:, 3]
    if not np.array_equal(frequency, table[:, 2]):
        raise MeasureError(f"{path}: the two vectors have different frequencies")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds a value that is not a number")
    if np.any(total < 0) or np.any(resistor < 0):
        raise MeasureError(f"{path}: a noise density is negative")
    if np.any(resistor > total * (1 + 1e-6)):
        raise MeasureError(f"{path}: the resistor's density exceeds the total")
    return frequency, total, resistor


def mean_square(frequency, power):
    """Integral of a power density (V^2/Hz) over frequency, by trapezoids."""
    if len(frequency) < 2 or not np.all(np.diff(frequency) > 0):
        raise MeasureError("frequencies do not rise")
    return float(np.trapezoid(power, frequency))


def rms(frequency, density):
    """Rms volts of a density in V/sqrt(Hz) over the frequencies given."""
    return mean_square(frequency, np.square(density)) ** 0.5


def compute(values, folder=None):
    folder = Path(folder or run_log().parent)
    offset = need(values, "column") - need(values, "reference")
    if abs(offset) > DC_TOLERANCE:
        raise MeasureError(f"the column line sits {offset * 1e3:.1f} mV from VREF, so the loop is not at its operating point")
    supply = need(values, "supply_pin") - need(values, "ground_pin")
    if supply <= 0:
        raise MeasureError(f"supply of {supply} V")

    frequency, total, resistor = read_spectrum(folder / SPECTRUM)
    with_resistor = mean_square(frequency, np.square(total))
    resistor_only = mean_square(frequency, np.square(resistor))
    column = mean_square(frequency, np.square(total) - np.square(resistor))
    if with_resistor <= 0:
        raise MeasureError("the output noise integrates to zero")

    return {
        "noise_uv_rms": column**0.5 * 1e6,
        "noise_lsb_rms": column**0.5 / (supply / STEPS),
        "noise_with_resistor_uv_rms": with_resistor**0.5 * 1e6,
        "resistor_uv_rms": resistor_only**0.5 * 1e6,
        "resistor_share_pct": 100 * resistor_only / with_resistor,
        "band_low_khz": frequency[0] / 1e3,
        "band_high_mhz": frequency[-1] / 1e6,
        "column_offset_mv": offset * 1e3,
    }


if __name__ == "__main__":
    main(compute)
