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
