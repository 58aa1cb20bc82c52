import math

import numpy as np
import pytest

from measure import idle, offset, slew
from measure.log import MeasureError


def ramp(rate, start=100e-9, step=0.5):
    time = np.linspace(0, 1e-6, 100001)
    volts = 0.35 + np.clip((time - start) * rate, 0, step) * np.sign(step) if step > 0 else 0.89 - np.clip((time - start) * rate, 0, -step)
    return time, volts


def kicked(rate, step=0.5, start=100e-9, kick=-0.2, rebound=0.25, fast=40e6):
    """A step that first dips by kick (share of the step), rebounds at fast to rebound, then slews at rate."""
    time = np.linspace(0, 1e-6, 100001)
    share = np.zeros_like(time)
    dip_end = start + 2e-9
    rebound_end = dip_end + (rebound - kick) * abs(step) / fast
    dipping = (time >= start) & (time < dip_end)
    share[dipping] = kick * (time[dipping] - start) / 2e-9
    rising = (time >= dip_end) & (time < rebound_end)
    share[rising] = kick + (time[rising] - dip_end) * fast / abs(step)
    slewing = time >= rebound_end
    share[slewing] = np.minimum(1, rebound + (time[slewing] - rebound_end) * rate / abs(step))
    return time, 0.35 + step * share


@pytest.mark.parametrize("rate", [5e6, 10e6])
def test_ramp_slope(rate):
    time, volts = ramp(rate)
    assert slew.slew_rate(time, volts, 100e-9, 1e-6) == pytest.approx(rate, rel=0.01)


def test_falling_ramp_is_negative():
    time, volts = ramp(8e6, step=-0.5)
    assert slew.slew_rate(time, volts, 100e-9, 1e-6) == pytest.approx(-8e6, rel=0.01)


@pytest.mark.parametrize("rate", [5e6, 20e6])
@pytest.mark.parametrize("step", [0.5, -0.5])
def test_kick_is_left_out(rate, step):
    # the fast rebound at 40 V/us would read as 8 to 24 V/us over the whole 20 to 80%
    time, volts = kicked(rate, step=step)
    assert slew.slew_rate(time, volts, 100e-9, 1e-6) == pytest.approx(rate * np.sign(step), rel=0.01)


def test_kick_that_crosses_30_percent_twice():
    time, volts = kicked(5e6, kick=-0.2, rebound=0.25)
    early = (time > 100e-9) & (time < 100.5e-9)
    volts[early] = 0.35 + 0.5 * 0.35
    assert slew.slew_rate(time, volts, 100e-9, 1e-6) == pytest.approx(5e6, rel=0.01)


def test_garbled_step_fails():
    time, volts = kicked(5e6)
    volts[50000] = np.nan
    with pytest.raises(MeasureError):
        slew.slew_rate(time, volts, 100e-9, 1e-6)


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
    figures = idle.compute({"current_0000": low, "current_1111": high})
    assert figures["current_ratio"] == pytest.approx(ratio)


def test_current_into_supply_fails():
    with pytest.raises(MeasureError):
        idle.compute({"current_0000": 50e-6, "current_1111": -50e-6})


def write_codes(folder, rising, falling, delays=(3e-9, 3e-9)):
    """Slew files as the bench writes them: a rising step at 100 ns, a falling one at 600 ns, and the
    booster's pin current reaching half of its 8 uA peak delays after each step."""
    time = np.linspace(0, 1.1e-6, 11001)
    boost = np.zeros_like(time)
    for start, delay in zip((100e-9, 600e-9), delays):
        # a pulse that rises through half its peak at start + delay and decays over 30 ns
        rising_edge = 1 / (1 + np.exp(np.clip(-(time - start - delay) / 0.3e-9, -50, 50)))
        boost += 8e-6 * rising_edge * np.exp(-np.clip(time - start - delay, 0, None) / 30e-9)
    for code, (up, down) in enumerate(zip(rising, falling)):
        high = 0.35 + np.clip((time - 100e-9) * up, 0, 0.5)
        volts = np.where(time < 600e-9, high, 0.85 - np.clip((time - 600e-9) * down, 0, 0.5))
        np.savetxt(folder / f"slew_{code}.txt", np.column_stack([time, volts, time, boost]))
    return {"step_rise": 100e-9, "step_fall": 600e-9}


@pytest.mark.parametrize("delays", [(3e-9, 7e-9), (7e-9, 3e-9)])
def test_later_turn_on_is_taken(tmp_path, monkeypatch, delays):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["slew"])
    rates = np.linspace(5e6, 20e6, 16)
    figures = slew.compute(write_codes(tmp_path, rates, rates, delays))
    assert figures["booster_delay_ns"] == pytest.approx(7, abs=0.1)


@pytest.mark.parametrize("swap", [False, True])
def test_worse_direction_is_taken(tmp_path, monkeypatch, swap):
    even = np.linspace(5e6, 20e6, 16)
    uneven = even.copy()
    uneven[8:] += 1e6  # the 0111 to 1000 step is twice the linear step of 1 V/us
    weak = np.linspace(5e6, 12.5e6, 16)  # a boost of 2.5
    rising, falling = (uneven, weak) if swap else (weak, uneven)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["slew"])
    figures = slew.compute(write_codes(tmp_path, rising, falling))
    assert figures["step_error_pct"] == pytest.approx((2e6 - 16e6 / 15) / (16e6 / 15) * 100, rel=0.02)
    assert figures["boost_ratio"] == pytest.approx(2.5, rel=0.01)
    assert figures["slew_rise_15_vus"] == pytest.approx(rising[-1] / 1e6, rel=0.01)


def test_missing_code_fails(tmp_path, monkeypatch):
    values = write_codes(tmp_path, np.linspace(5e6, 20e6, 16), np.linspace(5e6, 20e6, 16))
    (tmp_path / "slew_9.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["slew"])
    with pytest.raises(MeasureError):
        slew.compute(values)


@pytest.mark.parametrize("sign", [1, -1])
def test_turn_on_delay_is_half_excursion(sign):
    time = np.linspace(0, 200e-9, 20001)
    node = 0.5e-6 + sign * 8e-6 * np.where(time < 50e-9, 0, 1 - np.exp(-(time - 50e-9) / 10e-9))
    assert slew.turn_on_delay(time, node, 50e-9) == pytest.approx(10e-9 * math.log(2), rel=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_kick_at_the_edge_is_not_turn_on(sign):
    # a 0.3 ns kick reaching 60% of the swing, then the real swing with its half point at 4 ns
    time = np.linspace(0, 200e-9, 200001)
    swing = np.where(time < 50e-9, 0, 1 - np.exp(-np.clip(time - 51e-9, 0, None) / (3e-9 / math.log(2))))
    kick = np.where((time > 50e-9) & (time < 50.3e-9), 0.6, 0)
    node = 1e-7 + sign * 8e-6 * np.maximum(swing, kick)
    assert slew.turn_on_delay(time, node, 50e-9) == pytest.approx(4e-9, rel=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_kick_larger_than_the_boost_at_the_step_itself(sign):
    # the edge kicks 1.5 times the boost for 0.5 ns from the step's own sample; the half point is at 4 ns
    time = np.linspace(0, 200e-9, 200001)
    swing = np.where(time < 50e-9, 0, 1 - np.exp(-np.clip(time - 51e-9, 0, None) / (3e-9 / math.log(2))))
    kick = np.where((time >= 50e-9) & (time < 50.5e-9), 1.5, 0)
    node = 1e-7 + sign * 8e-6 * np.maximum(swing, kick)
    assert slew.turn_on_delay(time, node, 50e-9) == pytest.approx(4e-9, rel=0.01)


def test_later_boost_of_equal_height_is_timed_from_its_own_rise():
    # a booster that waits 20 ns reads 20 ns plus its rise, not the kick's 0.5 ns
    time = np.linspace(0, 200e-9, 200001)
    swing = np.where(time < 70e-9, 0, 1 - np.exp(-np.clip(time - 70e-9, 0, None) / (3e-9 / math.log(2))))
    kick = np.where((time >= 50e-9) & (time < 50.5e-9), 1.0, 0)
    node = 8e-6 * np.maximum(swing, kick)
    assert slew.turn_on_delay(time, node, 50e-9) == pytest.approx(23e-9, rel=0.01)


def test_no_samples_before_the_step_fails():
    time = np.linspace(50e-9, 200e-9, 2001)
    with pytest.raises(MeasureError):
        slew.turn_on_delay(time, 8e-6 * (time > 60e-9), 50e-9)


def test_booster_that_never_moves_fails():
    time = np.linspace(0, 200e-9, 2001)
    with pytest.raises(MeasureError):
        slew.turn_on_delay(time, np.full_like(time, 50e-9), 50e-9)
