"""Slew rate of the output at each code, and how evenly it steps from code to code.

Every step opens with a kick that is the same at every code: the offset cap and the cells' top
plates move the column line, and the output dips and rebounds within about 10 ns. The slope is
therefore taken between 30% and 70% of the step, from the last crossing of 30% before the output
first reaches 70%, which lies on the slewing segment at every code.

The step runs between the settled levels ahead of its own edge and ahead of the window's end, never
the samples at the edges: those fall on a kick, and a 0.1 ns shift of the edge against its source
moved the 30 and 70% levels enough to change a rate by 13%.
"""

import numpy as np

from measure.log import MeasureError, main, need, run_log
from measure.wave import crossing, read_real

CODES = 16
LOW, HIGH = 0.3, 0.7  # share of the step between which the slope is taken
MINIMUM_BOOST = 0.1e-6  # amperes of sustained boost that count as turned on
REFERENCE = 20e-9  # seconds before the step over which the idle current is taken
SUSTAIN = 2e-9  # seconds that the booster current must hold a level to count as its peak
LEVEL = (15e-9, 6e-9)  # seconds before an edge between which its settled level is taken, clear of the phase switches
DIRECTIONS = ("rise", "fall")
ROW_CODES = (0b0111, 0b1111)  # the booster_delay row's codes: the top code, and the top without its largest leg


def settled_level(time, volts, edge):
    """Median of the output over LEVEL before edge."""
    inside = (time >= edge - LEVEL[0]) & (time <= edge - LEVEL[1])
    if inside.sum() < 3:
        raise MeasureError(f"too few samples ahead of the edge at {edge:.4g} s for a settled level")
    if not np.all(np.isfinite(volts[inside])):
        raise MeasureError("the output holds samples that are not numbers")
    return float(np.median(volts[inside]))


def slew_rate(time, volts, start, stop):
    """Mean slope of the slewing segment of the step that starts at start, in V/s (signed); stop is
    the next edge or the end of the run."""
    before, after = settled_level(time, volts, start), settled_level(time, volts, stop)
    window = (time >= start) & (time <= stop)
    if window.sum() < 4:
        raise MeasureError("too few samples in a step")
    time, volts = time[window], volts[window]
    if not np.all(np.isfinite(volts)):
        raise MeasureError("the step holds samples that are not numbers")
    step = after - before
    if abs(step) < 1e-3:
        raise MeasureError("the output did not step")
    share = (volts - before) / step
    reached = np.nonzero(share >= HIGH)[0]
    if not len(reached) or reached[0] == 0:
        raise MeasureError("the step is faster than the samples")
    high_index = reached[0]
    below = np.nonzero(share[:high_index] < LOW)[0]
    if not len(below):
        raise MeasureError("the step starts above 30% of itself")
    low_index = below[-1]
    if low_index + 1 >= high_index and share[low_index + 1] >= HIGH:
        raise MeasureError("the step is faster than the samples")
    low = crossing(time, share, low_index, LOW)
    high = crossing(time, share, high_index - 1, HIGH)
    return (HIGH - LOW) * step / (high - low)


def step_rates(time, volts, rise, fall):
    """(rising, falling) slew rates in V/s of the slew benches' two steps, both positive where the
    steps go the right way."""
    return slew_rate(time, volts, rise, fall), -slew_rate(time, volts, fall, 2 * fall - rise)


def sustained(time, values, width):
    """Lowest and highest value within width around each sample: a spike shorter than width leaves them."""
    first = np.searchsorted(time, time - width / 2)
    last = np.searchsorted(time, time + width / 2, side="right")
    # reduceat over the pairs (first, last); the repeated last sample lets last reach the end
    padded = np.append(values, values[-1])
    bounds = np.column_stack([first, last]).ravel()
    return np.minimum.reduceat(padded, bounds)[::2], np.maximum.reduceat(padded, bounds)[::2]


def find_turn_on(time, node, start):
    """Time from start until the signal has moved half of its largest sustained excursion, or None
    where that excursion stays under MINIMUM_BOOST.

    The excursion is taken from the median of the signal over the REFERENCE before start, and its
    peak from the signal held for at least SUSTAIN, because the step's edge kicks the pin current
    for a fraction of a ns, sometimes by more than the booster's own peak and at start itself.
    """
    before = (time >= start - REFERENCE) & (time < start)
    if before.sum() < 4:
        raise MeasureError("the booster current has too few samples before the step")
    if not np.all(np.isfinite(node)):
        raise MeasureError("the booster current holds samples that are not numbers")
    reference = np.median(node[before])
    after = time >= start
    if after.sum() < 4:
        raise MeasureError("the booster current has too few samples after the step")
    time, excursion = time[after], node[after] - reference
    low, high = sustained(time, excursion, SUSTAIN)
    rise, fall = np.argmax(low), np.argmin(high)
    peak_index, peak = (rise, low[rise]) if low[rise] >= -high[fall] else (fall, high[fall])
    if abs(peak) < MINIMUM_BOOST:
        return None

    # the last crossing of half the peak before the peak, so that a kick above it counts for nothing
    half = peak / 2
    short = np.nonzero(np.abs(excursion[: peak_index + 1]) < abs(half))[0]
    return crossing(time, excursion, short[-1], half) - start if len(short) else 0.0


def turn_on_delay(time, node, start):
    """find_turn_on for a booster that must turn on."""
    delay = find_turn_on(time, node, start)
    if delay is None:
        raise MeasureError("the booster current never rises, so the booster did not turn on")
    return delay


def step_error(rates):
    """Worst step between neighbouring codes against the linear step, in percent of the linear step."""
    rates = np.asarray(rates, dtype=float)
    if len(rates) < 3:
        raise MeasureError("need at least three codes")
    linear = (rates[-1] - rates[0]) / (len(rates) - 1)
    if linear <= 0:
        raise MeasureError("the slew rate does not rise from the first code to the last")
    return float(np.abs(np.diff(rates) - linear).max() / linear * 100)


def code_name(code):
    return f"{code:04b}"


def turn_on_figures(delays):
    """Per-code turn-on figures, and the row's worse of ROW_CODES; delays maps (code, direction) to
    seconds, or to None where the boost never rose."""
    figures = {}
    for (code, direction), delay in delays.items():
        if delay is None:
            figures[f"booster_on_{code_name(code)}_{direction}"] = 0
        else:
            figures[f"booster_delay_{code_name(code)}_{direction}_ns"] = delay * 1e9

    missing = [f"{code_name(code)} {direction}" for code in ROW_CODES for direction in DIRECTIONS
               if delays.get((code, direction)) is None]
    if missing:
        raise MeasureError(f"the booster never turned on at {', '.join(missing)}")
    for direction in DIRECTIONS:
        figures[f"booster_delay_{direction}_ns"] = max(delays[code, direction] for code in ROW_CODES) * 1e9
    figures["booster_delay_ns"] = max(figures[f"booster_delay_{direction}_ns"] for direction in DIRECTIONS)

    # the smallest leg, printed without a bound
    lowest = [delays.get((1, direction)) for direction in DIRECTIONS]
    if None not in lowest:
        figures["booster_delay_0001_ns"] = max(lowest) * 1e9
    return figures


def compute(values):
    folder = run_log().parent
    rise, fall = need(values, "step_rise"), need(values, "step_fall")
    if fall <= rise:
        raise MeasureError("the falling step does not come after the rising one")
    hold = fall - rise
    rising, falling, delays = [], [], {}
    for code in range(CODES):
        time, (out, boost) = read_real(folder / f"slew_{code}.txt", 2)
        up, down = step_rates(time, out, rise, fall)
        rising.append(up)
        falling.append(down)

        # the pin current flows into the core; code 0000 switches in no leg, so it reads as off
        for direction, start in zip(DIRECTIONS, (rise, fall)):
            window = time < start + hold
            delays[code, direction] = find_turn_on(time[window], boost[window], start)
    if min(rising) <= 0 or min(falling) <= 0:
        raise MeasureError("a step went the wrong way")

    figures = {f"slew_rise_{code}_vus": rate / 1e6 for code, rate in enumerate(rising)}
    figures |= {f"slew_fall_{code}_vus": rate / 1e6 for code, rate in enumerate(falling)}
    figures["step_error_rise_pct"] = step_error(rising)
    figures["step_error_fall_pct"] = step_error(falling)
    figures["step_error_pct"] = max(figures["step_error_rise_pct"], figures["step_error_fall_pct"])
    figures["boost_ratio_rise"] = rising[-1] / rising[0]
    figures["boost_ratio_fall"] = falling[-1] / falling[0]
    figures["boost_ratio"] = min(figures["boost_ratio_rise"], figures["boost_ratio_fall"])
    return figures | turn_on_figures(delays)


if __name__ == "__main__":
    main(compute)
