import math

import numpy as np
import pytest

from measure import settle
from measure.log import MeasureError


def exponential(step, tau=20e-9, start=100e-9, stop=500e-9, final=0.8):
    time = np.linspace(0, stop, 40001)
    volts = np.where(time < start, final - step, final - step * np.exp(-(time - start) / tau))
    return time, volts


@pytest.mark.parametrize("step", [0.5, -0.5])
def test_exponential_settles_at_tau_log_ratio(step):
    time, volts = exponential(step)
    band = 0.01
    found, final = settle.settle_time(time, volts, 100e-9, 500e-9, band)
    assert found == pytest.approx(20e-9 * math.log(0.5 / band), rel=0.01)
    assert final == pytest.approx(0.8, abs=1e-4)


def test_slower_tau_takes_twice_as_long():
    fast = settle.settle_time(*exponential(0.5, tau=10e-9), 100e-9, 500e-9, 0.01)[0]
    slow = settle.settle_time(*exponential(0.5, tau=20e-9), 100e-9, 500e-9, 0.01)[0]
    assert slow / fast == pytest.approx(2, rel=0.01)


def test_ringing_counts_its_last_exit():
    time = np.linspace(0, 500e-9, 50001)
    volts = 0.8 + 0.05 * np.cos(2 * np.pi * (time - 100e-9) / 40e-9) * np.exp(-(time - 100e-9) / 50e-9)
    volts[time < 100e-9] = 0.3
    found, _ = settle.settle_time(time, volts, 100e-9, 500e-9, 0.01)
    assert 50e-9 * math.log(0.05 / 0.01) - 20e-9 < found <= 50e-9 * math.log(0.05 / 0.01) + 1e-9


def test_no_step_fails():
    time = np.linspace(0, 500e-9, 1001)
    with pytest.raises(MeasureError):
        settle.settle_time(time, np.full_like(time, 0.8), 100e-9, 500e-9, 0.01)


def test_short_waveform_fails():
    time, volts = exponential(0.5, stop=300e-9)
    with pytest.raises(MeasureError):
        settle.settle_time(time, volts, 100e-9, 500e-9, 0.01)


def test_missing_waveform_fails(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("clock_fall = 2e-7\nsupply_pin = 1.2\nground_pin = 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["settle"])
    with pytest.raises(MeasureError):
        settle.compute({"clock_fall": 2e-7, "supply_pin": 1.2, "ground_pin": 0.0})


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "settle_wave.txt").write_text("0 0.1\n1e-9 abc\n")
    from measure.wave import read_real
    with pytest.raises(MeasureError):
        read_real(tmp_path / "settle_wave.txt", 1)


@pytest.mark.parametrize("final, error", [(0.35 + 13.5 * 0.04, 0.0), (0.35 + 13.0 * 0.04, -0.5), (0.35 + 18.5 * 0.04, 5.0)])
def test_full_scale_error(tmp_path, monkeypatch, final, error):
    time = np.linspace(0, 500e-9, 5001)
    out = np.where(time < 205e-9, 0.35, final - 0.3 * np.exp(-np.clip(time - 205e-9, 0, None) / 10e-9))
    np.savetxt(tmp_path / "settle_wave.txt", np.column_stack([time, out]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["settle"])
    figures = settle.compute({"clock_fall": 200e-9, "supply_pin": 1.2, "ground_pin": 0.0})
    assert figures["full_scale_error_lsb"] == pytest.approx(error, abs=1e-3)


def second_order(step, damping, start=100e-9, stop=600e-9, final=0.8, period=40e-9):
    """An underdamped step from final - step to final, ringing at period."""
    time = np.linspace(0, stop, 60001)
    elapsed = np.clip(time - start, 0, None)
    natural = 2 * np.pi / period / math.sqrt(1 - damping**2)
    damped = natural * math.sqrt(1 - damping**2)
    phase = math.acos(damping)
    response = 1 - np.exp(-damping * natural * elapsed) * np.sin(damped * elapsed + phase) / math.sqrt(1 - damping**2)
    return time, final - step + step * response


@pytest.mark.parametrize("step", [0.64, -0.64])
@pytest.mark.parametrize("damping", [0.3, 0.6])
def test_overshoot_of_a_ringing_step(step, damping):
    time, volts = second_order(step, damping)
    expected = abs(step) * math.exp(-damping * math.pi / math.sqrt(1 - damping**2))
    assert settle.overshoot(time, volts, 100e-9, 0.8) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("step", [0.5, -0.5])
def test_exponential_has_no_overshoot(step):
    time, volts = exponential(step)
    assert settle.overshoot(time, volts, 100e-9, 0.8) == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("step", [0.64, -0.64])
def test_kick_against_the_step_is_no_overshoot(step):
    # a 3 ns kick of 0.1 V against the step, beyond the start level, then an exponential landing
    time, volts = exponential(step, tau=20e-9)
    kick = (time >= 100e-9) & (time < 103e-9)
    volts[kick] = 0.8 - step - 0.1 * np.sign(step)
    assert settle.overshoot(time, volts, 100e-9, 0.8) == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("step", [0.64, -0.64])
def test_overshoot_is_counted_after_the_kick(step):
    # the kick, then a landing that passes final by 12.8 mV; the kick is 0.74 V from final
    time, volts = second_order(step, 0.78)
    kick = (time >= 100e-9) & (time < 103e-9)
    volts[kick] = 0.8 - step - 0.1 * np.sign(step)
    assert settle.overshoot(time, volts, 100e-9, 0.8) == pytest.approx(0.64 * math.exp(-0.78 * math.pi / math.sqrt(1 - 0.78**2)), rel=0.01)


def test_output_that_never_reaches_final_has_no_overshoot():
    time, volts = exponential(0.5)
    assert settle.overshoot(time, volts, 100e-9, 0.9) == 0


def test_garbled_overshoot_input_fails():
    time, volts = second_order(0.64, 0.3)
    volts[30000] = np.nan
    with pytest.raises(MeasureError):
        settle.overshoot(time, volts, 100e-9, 0.8)


def test_no_step_has_no_overshoot_figure():
    time = np.linspace(0, 500e-9, 1001)
    with pytest.raises(MeasureError):
        settle.overshoot(time, np.full_like(time, 0.8), 100e-9, 0.8)


@pytest.mark.parametrize("damping", [0.3, 0.6])
def test_overshoot_in_lsb(tmp_path, monkeypatch, damping):
    # a 16 LSB step at 1.2 V, where an LSB is 40 mV
    time, out = second_order(0.64, damping, start=205e-9, stop=700e-9, final=0.35 + 13.5 * 0.04)
    np.savetxt(tmp_path / "settle_wave.txt", np.column_stack([time, out]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["settle"])
    figures = settle.compute({"clock_fall": 200e-9, "supply_pin": 1.2, "ground_pin": 0.0})
    assert figures["overshoot_lsb"] == pytest.approx(16 * math.exp(-damping * math.pi / math.sqrt(1 - damping**2)), rel=0.01)


def test_waveform_with_a_hole_fails(tmp_path, monkeypatch):
    time, out = second_order(0.64, 0.3, start=205e-9, stop=700e-9, final=0.89)
    out[20000] = np.nan
    np.savetxt(tmp_path / "settle_wave.txt", np.column_stack([time, out]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["settle"])
    with pytest.raises(MeasureError):
        settle.compute({"clock_fall": 200e-9, "supply_pin": 1.2, "ground_pin": 0.0})


def test_settle_time_of_a_waveform_with_a_hole_fails():
    time, volts = exponential(0.5)
    volts[20000] = np.nan
    with pytest.raises(MeasureError):
        settle.settle_time(time, volts, 100e-9, 500e-9, 0.01)
