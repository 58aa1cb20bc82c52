"""Settled supply current at code 1111 over that at code 0000."""

from measure.log import MeasureError, main, need


def compute(values):
    low, high = need(values, "current_0000"), need(values, "current_1111")
    if low >= 0 or high >= 0:
        raise MeasureError("a settled supply current does not flow out of the supply")
    return {
        "current_ratio": high / low,
        "current_0000_ua": -low * 1e6,
        "current_1111_ua": -high * 1e6,
    }


if __name__ == "__main__":
    main(compute)
