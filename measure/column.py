"""Decode every period of the column bench and grade it against the written pattern."""

from measure import pattern
from measure.log import MeasureError, main, need

VREF = 0.35
STEPS = 30  # feedback cap over unit cap
OFFSET_COUNTS = 2.5


def decode(volts, supply):
    """The count an output voltage stands for, unrounded, with the LSB of the actual supply."""
    if supply <= 0:
        raise MeasureError(f"supply of {supply} V")
    return (volts - VREF) / (supply / STEPS) + OFFSET_COUNTS


def grade(values, periods, show=print):
    rows, wrong, latch_errors = [], 0, 0
    for index, period in enumerate(periods):
        expected = pattern.expected_count(periods, index)
        supply = need(values, f"supply_{index}") - need(values, f"ground_{index}")
        output = need(values, f"out_{index}")
        error = decode(output, supply) - expected
        decoded = min(pattern.CELLS, max(0, round(error + expected)))
        wrong += decoded != expected
        rows.append((index, expected, output, error))
        if period.writes:
            for cell, weight in enumerate(pattern.weights_after(periods, index)):
                stored = need(values, f"latch_{index}_{cell}") > supply / 2
                latch_errors += weight is not None and stored != bool(weight)
    if not rows:
        raise MeasureError("no periods")
    show(f"{'period':>6} {'count':>5} {'output V':>9} {'error LSB':>9}")
    for index, expected, output, error in rows:
        show(f"{index:>6} {expected:>5} {output:>9.4f} {error:>+9.3f}")
    errors = [row[3] for row in rows]
    volts = need(values, "supply_volts")
    current = need(values, "supply_current")
    if current >= 0:
        raise MeasureError(f"supply current of {current} A does not flow out of the supply")
    return {
        "wrong_counts": wrong + latch_errors,
        "latch_errors": latch_errors,
        "count_error_lsb": max(map(abs, errors)),
        "error_min_lsb": min(errors),
        "error_max_lsb": max(errors),
        "power_uw": -current * volts * 1e6,
    }


def compute_column(values):
    return grade(values, pattern.column_periods())


def compute_mismatch(values):
    return grade(values, pattern.mismatch_periods())


if __name__ == "__main__":
    main(compute_column)
