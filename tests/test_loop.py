import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import loop
from measure.log import MeasureError, read_values

CASES = Path(__file__).parent / "cases"


def two_pole(frequency, gain=100.0, first=1e4, second=2e6):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def analytic_margin(gain=100.0, first=1e4, second=2e6):
    # |T| = 1 solved on a fine grid, phase from the two poles
    frequency = np.logspace(3, 9, 600001)
    magnitude = np.abs(two_pole(frequency, gain, first, second))
    crossover = frequency[np.argmin(np.abs(magnitude - 1))]
    return crossover, 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))


def test_two_pole_margin():
    frequency = np.logspace(3, 9, 241)
    crossover, margin = loop.phase_margin(frequency, two_pole(frequency))
    expected_crossover, expected_margin = analytic_margin()
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.3)


def test_closer_second_pole_lowers_margin():
    frequency = np.logspace(3, 9, 241)
    wide = loop.phase_margin(frequency, two_pole(frequency, second=4e6))[1]
    near = loop.phase_margin(frequency, two_pole(frequency, second=1e6))[1]
    assert near < wide - 10


def test_positive_feedback_fails():
    frequency = np.logspace(3, 9, 241)
    with pytest.raises(MeasureError):
        loop.phase_margin(frequency, -two_pole(frequency))


def test_no_crossover_fails():
    frequency = np.logspace(3, 9, 241)
    with pytest.raises(MeasureError):
        loop.phase_margin(frequency, two_pole(frequency, gain=0.5))


@pytest.mark.parametrize("reset, transfer", [(70.0, 60.0), (60.0, 70.0)])
def test_worst_phase_in_both_orders(monkeypatch, reset, transfer):
    margins = {"1": (5e6, reset), "0": (5e6, transfer)}
    monkeypatch.setattr(loop, "margin_of_phase", lambda folder, label: margins[label])
    values = {"column_1": 0.35, "reference_1": 0.35, "column_0": 0.351, "reference_0": 0.35}
    assert loop.compute(values, folder=Path("."))["phase_margin_deg"] == 60.0


def test_column_line_off_its_operating_point_fails(monkeypatch):
    monkeypatch.setattr(loop, "margin_of_phase", lambda folder, label: (5e6, 70.0))
    values = {"column_1": 0.35, "reference_1": 0.35, "column_0": 0.5, "reference_0": 0.35}
    with pytest.raises(MeasureError):
        loop.compute(values, folder=Path("."))


def test_garbled_ac_file_fails(tmp_path):
    (tmp_path / "loop_voltage_1.txt").write_text("1e3 1 0 1e3\n")
    with pytest.raises(MeasureError):
        loop.read_complex(tmp_path / "loop_voltage_1.txt", 2)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_tian_on_a_known_loop(tmp_path):
    # One pole at 10 kHz, 10 kohm out of an ideal buffer into 10 pF and a 100 kohm divider of 0.1.
    shutil.copy(CASES / "loop_known.sp", tmp_path)
    done = subprocess.run(["ngspice", "-b", "loop_known.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    (tmp_path / "run.log").write_text(done.stdout)
    figures = loop.compute(read_values(tmp_path / "run.log"), folder=tmp_path)
    frequency = np.logspace(3, 9, 600001)
    s = 2j * np.pi * frequency
    network = 1 / (s * 10e-12 + 1 / 100e3)
    gain = 1000 / (1 + s / (2 * np.pi * 1e4)) * network / (10e3 + network) * 0.1
    expected_crossover, expected_margin = loop.phase_margin(frequency, gain)
    assert figures["phase_margin_deg"] == pytest.approx(expected_margin, abs=0.5)
    assert figures["crossover_transfer_mhz"] * 1e6 == pytest.approx(expected_crossover, rel=0.02)
