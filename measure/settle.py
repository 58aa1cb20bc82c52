"""Full-scale settling time and output level from the settle bench's waveform."""

import numpy as np

from measure.column import STEPS, decode
from measure.log import MeasureError, main, need, run_log
from measure.wave import crossing, read_real

BAND_LSB = 0.25
FULL_SCALE = 16  # every cell counted
ACTIVATION_FALL = 5e-9  # after the clock falls
FINAL_SHARE = 0.1


def settle_time(time, volts, start, stop, band):
    """Time from start to the last exit from band around the mean of the window's last tenth."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 4:
        raise MeasureError("the waveform has too few samples in the transfer phase")
    time, volts = time[inside], volts[inside]
    if not np.all(np.isfinite(volts)):
        raise MeasureError("the waveform holds samples that are not numbers")
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the waveform ends at {time[-1]:.4g} s, before the transfer phase ends at {stop:.4g} s")
    if stop - start < 2 * ACTIVATION_FALL:
        raise MeasureError("the transfer phase is too short to judge")
    tail = time >= stop - FINAL_SHARE * (stop - start)
    final = np.trapezoid(volts[tail], time[tail]) / (time[tail][-1] - time[tail][0])
    error = np.abs(volts - final)
    outside = np.nonzero(error > band)[0]
    if not len(outside):
        raise MeasureError("the output never leaves the final band, so no step was seen")
    last = outside[-1]
    if last == len(time) - 1:
        return stop - start, final
    side = final + band if volts[last] > final else final - band
    return crossing(time, volts, last, side) - start, final


def overshoot(time, volts, start, final):
    """How far the output passes final in the direction of the step that starts at start, in volts;
    0 where it never passes final.

    The first 10 ns after the clock fall hold a kick from the phase switches, the offset cap and the
    cells' top plates: about 30 mV with the step, then 0.2 V against it. So the step's direction is
    taken from the level at start to final, not from the first move, and the peak only after the
    output first reaches final, which no kick comes near on a full-scale step. final is the mean of
    the window's last tenth, as settle_time takes it, so a drift that lasts to the window's end reads
    as overshoot of up to its own size.
    """
    after = time >= start
    if after.sum() < 4:
        raise MeasureError("the waveform has too few samples after the step")
    time, volts = time[after], volts[after]
    if not np.all(np.isfinite(volts)):
        raise MeasureError("the waveform holds samples that are not numbers")
    step = final - volts[0]
    if abs(step) < 1e-3:
        raise MeasureError("the output did not step")

    # beyond is positive past final, for either direction
    beyond = (volts - final) * np.sign(step)
    reached = np.nonzero(beyond >= 0)[0]
    if not len(reached):
        return 0.0
    return max(0.0, float(beyond[reached[0]:].max()))


def compute(values):
    folder = run_log().parent
    time, (out,) = read_real(folder / "settle_wave.txt", 1)
    clock_fall = need(values, "clock_fall")
    stop = time[-1]
    supply = need(values, "supply_pin") - need(values, "ground_pin")
    settle, final = settle_time(time, out, clock_fall, stop, BAND_LSB * supply / STEPS)
    return {
        "settle_ns": settle * 1e9,
        "final_v": final,
        "full_scale_error_lsb": decode(final, supply) - FULL_SCALE,
        "overshoot_lsb": overshoot(time, out, clock_fall, final) / (supply / STEPS),
    }


if __name__ == "__main__":
    main(compute)
