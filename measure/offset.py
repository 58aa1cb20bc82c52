"""Input offset and settled booster current of the column core in unity feedback."""

from measure.log import MeasureError, main, need


def compute(values):
    tail = need(values, "tail_current")
    if tail <= 0:
        raise MeasureError(f"tail current of {tail} A")
    booster = need(values, "booster_current")
    return {
        "offset_mv": (need(values, "out_volts") - need(values, "reference_volts")) * 1e3,
        "booster_idle_pct": abs(booster) / tail * 100,
    }


if __name__ == "__main__":
    main(compute)
