"""Settled supply current at code 1111 over that at code 0000, and the booster's settled share."""

from measure.log import MeasureError, main, need


def compute(values):
    low, high = need(values, "current_0000"), need(values, "current_1111")
    if low >= 0 or high >= 0:
        raise MeasureError("a settled supply current does not flow out of the supply")
    tail = need(values, "tail_1111")
    if tail <= 0:
        raise MeasureError(f"tail current of {tail} A")
    return {
        "current_ratio": high / low,
        "current_0000_ua": -low * 1e6,
        "current_1111_ua": -high * 1e6,
        "booster_idle_pct": abs(need(values, "booster_1111")) / tail * 100,
    }


if __name__ == "__main__":
    main(compute)
