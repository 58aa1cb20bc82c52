import numpy as np
import pytest

from measure import idle, offset, slew
from measure.log import MeasureError


def ramp(rate, start=100e-9, step=0.5):
    time = np.linspace(0, 1e-6, 100001)
    volts = 0.35 + np.clip((time - start) * rate, 0, step) * np.sign(step) if step > 0 else 0.89 - np.clip((time - start) * rate, 0, -step)
    return time, volts


@pytest.mark.parametrize("rate", [5e6, 10e6])
def test_ramp_slope(rate):
    time, volts = ramp(rate)
    assert slew.slew_rate(time, volts, 100e-9, 1e-6) == pytest.approx(rate, rel=0.01)


def test_falling_ramp_is_negative():
    time, volts = ramp(8e6, step=-0.5)
    assert slew.slew_rate(time, volts, 100e-9, 1e-6) == pytest.approx(-8e6, rel=0.01)


def test_linear_codes_have_no_step_error():
    assert slew.step_error(np.linspace(6, 15, 16)) == pytest.approx(0, abs=1e-9)


def test_one_doubled_step_shows():
    rates = list(np.linspace(6, 15, 16))
    rates[8:] = [rate + 0.6 for rate in rates[8:]]
    # the doubled step is 1.2 against a linear step of 9.6/15
    assert slew.step_error(rates) == pytest.approx((1.2 - 0.64) / 0.64 * 100)


def test_falling_codes_fail():
    with pytest.raises(MeasureError):
        slew.step_error(np.linspace(15, 6, 16))


def test_no_step_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        slew.slew_rate(time, np.full_like(time, 0.35), 100e-9, 1e-6)


def test_offset_and_booster_share():
    figures = offset.compute({"out_volts": 0.353, "reference_volts": 0.35, "booster_current": 27e-9, "tail_current": 2.7e-6})
    assert figures["offset_mv"] == pytest.approx(3.0)
    assert figures["booster_idle_pct"] == pytest.approx(1.0)
    negative = offset.compute({"out_volts": 0.347, "reference_volts": 0.35, "booster_current": 27e-9, "tail_current": 2.7e-6})
    assert negative["offset_mv"] == pytest.approx(-3.0)


def test_missing_tail_fails():
    with pytest.raises(MeasureError):
        offset.compute({"out_volts": 0.35, "reference_volts": 0.35, "booster_current": 0})


@pytest.mark.parametrize("low, high, ratio", [(-50e-6, -52e-6, 1.04), (-52e-6, -50e-6, 50 / 52)])
def test_current_ratio_in_both_orders(low, high, ratio):
    figures = idle.compute({"current_0000": low, "current_1111": high, "booster_1111": 10e-9, "tail_1111": 2.7e-6})
    assert figures["current_ratio"] == pytest.approx(ratio)


def test_current_into_supply_fails():
    with pytest.raises(MeasureError):
        idle.compute({"current_0000": 50e-6, "current_1111": -50e-6, "booster_1111": 0, "tail_1111": 2.7e-6})
