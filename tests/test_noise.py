import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import noise
from measure.log import MeasureError, read_values

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23
VALUES = {"column": 0.351, "reference": 0.35, "supply_pin": 1.2, "ground_pin": 0.0}


def one_pole(frequency, density, pole):
    return density / np.sqrt(1 + (frequency / pole) ** 2)


def band_power(density, pole, low, high):
    return density**2 * pole * (math.atan(high / pole) - math.atan(low / pole))


def write_spectrum(folder, frequency, total, resistor):
    rows = np.column_stack([frequency, total, frequency, resistor])
    np.savetxt(Path(folder) / noise.SPECTRUM, rows)


def test_white_noise_through_one_pole():
    frequency = np.logspace(0, 10, 401)
    density = one_pole(frequency, 20e-9, 1e6)
    found = noise.rms(frequency, density)
    assert found**2 == pytest.approx(band_power(20e-9, 1e6, 1, 1e10), rel=0.005)
    assert found**2 == pytest.approx((20e-9) ** 2 * math.pi / 2 * 1e6, rel=0.005)


def test_band_edges_follow_the_axis():
    frequency = np.logspace(3, 9, 241)
    density = one_pole(frequency, 20e-9, 1e7)
    assert noise.rms(frequency, density) ** 2 == pytest.approx(band_power(20e-9, 1e7, 1e3, 1e9), rel=0.005)


@pytest.mark.parametrize("frequency", [np.logspace(9, 3, 241), np.array([1e3, 1e4, 1e4, 1e5])])
def test_frequencies_that_do_not_rise_fail(frequency):
    with pytest.raises(MeasureError):
        noise.rms(frequency, np.full_like(frequency, 1e-8))


def test_resistor_taken_out_and_lsb_of_the_supply(tmp_path):
    frequency = np.logspace(3, 9, 241)
    column = one_pole(frequency, 20e-9, 1e7)
    resistor = one_pole(frequency, 1e-6, 2e3)
    write_spectrum(tmp_path, frequency, np.hypot(column, resistor), resistor)
    figures = noise.compute({**VALUES, "supply_pin": 1.08}, folder=tmp_path)
    expected = band_power(20e-9, 1e7, 1e3, 1e9) ** 0.5
    resistor_power = band_power(1e-6, 2e3, 1e3, 1e9)
    assert figures["noise_uv_rms"] == pytest.approx(expected * 1e6, rel=0.005)
    assert figures["noise_lsb_rms"] == pytest.approx(expected / (1.08 / 30), rel=0.005)
    assert figures["resistor_uv_rms"] == pytest.approx(resistor_power**0.5 * 1e6, rel=0.005)
    assert figures["resistor_share_pct"] == pytest.approx(100 * resistor_power / (resistor_power + expected**2), rel=0.01)
    assert figures["band_low_khz"] == pytest.approx(1)
    assert figures["band_high_mhz"] == pytest.approx(1000)


def test_column_line_off_its_operating_point_fails(tmp_path):
    frequency = np.logspace(3, 9, 241)
    write_spectrum(tmp_path, frequency, np.full_like(frequency, 1e-8), np.zeros_like(frequency))
    with pytest.raises(MeasureError):
        noise.compute({**VALUES, "column": 0.40}, folder=tmp_path)


def test_missing_supply_fails(tmp_path):
    frequency = np.logspace(3, 9, 241)
    write_spectrum(tmp_path, frequency, np.full_like(frequency, 1e-8), np.zeros_like(frequency))
    values = dict(VALUES)
    del values["supply_pin"]
    with pytest.raises(MeasureError):
        noise.compute(values, folder=tmp_path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise.compute(VALUES, folder=tmp_path)


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize(
    "text",
    [
        "",
        "1e3 1e-8 1e3\n1e4 1e-8 1e4\n1e5 1e-8 1e5\n1e6 1e-8 1e6\n",
        "1e3 1e-8 1e3 0\n1e4 abc 1e4 0\n1e5 1e-8 1e5 0\n1e6 1e-8 1e6 0\n",
        "1e3 1e-8 1e3 0\n1e4 nan 1e4 0\n1e5 1e-8 1e5 0\n1e6 1e-8 1e6 0\n",
        "1e3 1e-8 1e3 0\n1e4 -1e-8 1e4 0\n1e5 1e-8 1e5 0\n1e6 1e-8 1e6 0\n",
        "1e3 1e-8 1e3 0\n1e4 1e-8 2e4 0\n1e5 1e-8 1e5 0\n1e6 1e-8 1e6 0\n",
        "1e3 1e-8 1e3 2e-8\n1e4 1e-8 1e4 2e-8\n1e5 1e-8 1e5 2e-8\n1e6 1e-8 1e6 2e-8\n",
    ],
    ids=["empty", "three columns", "text", "nan", "negative", "two axes", "resistor over total"],
)
def test_garbled_spectrum_fails(tmp_path, text):
    (tmp_path / noise.SPECTRUM).write_text(text)
    with pytest.raises(MeasureError):
        noise.compute(VALUES, folder=tmp_path)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_resistors_on_a_capacitor(tmp_path):
    # 10 kohm and 1 Mohm in parallel on 1 pF: each adds its conductance's share of kT/C inside the band.
    shutil.copy(CASES / "noise_known.sp", tmp_path)
    done = subprocess.run(["ngspice", "-b", "noise_known.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    (tmp_path / "run.log").write_text(done.stdout)
    figures = noise.compute(read_values(tmp_path / "run.log"), folder=tmp_path)
    conductance = 1 / 10e3 + 1 / 1e6
    resistance = 1 / conductance
    pole = 1 / (2 * math.pi * resistance * 1e-12)
    density = math.sqrt(4 * BOLTZMANN * 300.15 * resistance)
    power = band_power(density, pole, 1e3, 1e9)
    resistor_share = (1 / 1e6) / conductance
    assert figures["noise_uv_rms"] == pytest.approx((power * (1 - resistor_share)) ** 0.5 * 1e6, rel=0.01)
    assert figures["resistor_uv_rms"] == pytest.approx((power * resistor_share) ** 0.5 * 1e6, rel=0.01)
    assert figures["noise_lsb_rms"] == pytest.approx((power * (1 - resistor_share)) ** 0.5 / 0.04, rel=0.01)
