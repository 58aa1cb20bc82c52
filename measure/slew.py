"""Slew rate of the output at each code, and how evenly it steps from code to code."""

import numpy as np

from measure.log import MeasureError, main, need, run_log
from measure.wave import crossing, read_real

CODES = 16
LOW, HIGH = 0.2, 0.8  # share of the step between which the slope is taken


def slew_rate(time, volts, start, stop):
    """Mean slope between 20% and 80% of the step that starts at start, in V/s (signed)."""
    window = (time >= start) & (time <= stop)
    if window.sum() < 4:
        raise MeasureError("too few samples in a step")
    time, volts = time[window], volts[window]
    before, after = volts[0], volts[-1]
    step = after - before
    if abs(step) < 1e-3:
        raise MeasureError("the output did not step")
    share = (volts - before) / step
    first = np.nonzero(share >= LOW)[0][0]
    last = np.nonzero(share >= HIGH)[0][0]
    if first == 0 or last <= first:
        raise MeasureError("the step is faster than the samples")
    low = crossing(time, share, first - 1, LOW)
    high = crossing(time, share, last - 1, HIGH)
    return (HIGH - LOW) * step / (high - low)


def step_error(rates):
    """Worst step between neighbouring codes against the linear step, in percent of the linear step."""
    rates = np.asarray(rates, dtype=float)
    if len(rates) < 3:
        raise MeasureError("need at least three codes")
    linear = (rates[-1] - rates[0]) / (len(rates) - 1)
    if linear <= 0:
        raise MeasureError("the slew rate does not rise from the first code to the last")
    return float(np.abs(np.diff(rates) - linear).max() / linear * 100)


def compute(values):
    folder = run_log().parent
    rise, fall = need(values, "step_rise"), need(values, "step_fall")
    if fall <= rise:
        raise MeasureError("the falling step does not come after the rising one")
    hold = fall - rise
    rising, falling = [], []
    for code in range(CODES):
        time, (out,) = read_real(folder / f"slew_{code}.txt", 1)
        rising.append(slew_rate(time, out, rise, rise + hold))
        falling.append(-slew_rate(time, out, fall, fall + hold))
    if min(rising) <= 0 or min(falling) <= 0:
        raise MeasureError("a step went the wrong way")
    figures = {f"slew_rise_{code}_vus": rate / 1e6 for code, rate in enumerate(rising)}
    figures |= {f"slew_fall_{code}_vus": rate / 1e6 for code, rate in enumerate(falling)}
    figures["step_error_pct"] = step_error(rising)
    figures["fall_boost_ratio"] = falling[-1] / falling[0]
    return figures


if __name__ == "__main__":
    main(compute)
