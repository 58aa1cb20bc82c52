import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from measure.log import MeasureError
from measure.settle import settle_time
from model import bench, run
from model.equations import Loop, Slew, transition
from model.fit import boosted_rate, fit_corner, fit_step, model_lines

CROSSOVER = 10e6
BAND = 0.01


def synthetic(start, target, slew, loop, step_time=50e-9, length=350e-9, resolution=0.1e-9):
    time = np.arange(0, length, resolution)
    volts = np.array([transition(start, target, moment - step_time, slew, loop) if moment >= step_time else start for moment in time])
    return time, volts


def test_single_pole_loop_decays_with_its_crossover():
    loop = Loop.from_crossover(CROSSOVER, 90)
    tau = 1 / (2 * math.pi * CROSSOVER)
    assert loop.lag == 0
    assert loop.error(1.0, 0.0, tau) == pytest.approx(math.exp(-1), rel=1e-9)


@pytest.mark.parametrize("margin", [45, 63.7, 78])
def test_two_pole_loop_has_the_asked_crossover_and_margin(margin):
    loop = Loop.from_crossover(CROSSOVER, margin)
    omega = 2 * math.pi * CROSSOVER
    gain = loop.unity / (1j * omega * (1 + 1j * omega * loop.lag))
    assert abs(gain) == pytest.approx(1, rel=1e-9)
    assert 180 + math.degrees(cmath.phase(gain)) == pytest.approx(margin, abs=1e-6)


@pytest.mark.parametrize("margin", [60, 76.0, 85])
def test_loop_error_solves_its_equation(margin):
    # lag e'' + e' + unity e = 0 with e(0) = 0.1 and e'(0) = -2e6, whether it rings or not
    loop = Loop.from_crossover(CROSSOVER, margin)
    step = 1e-12
    for moment in (5e-9, 20e-9, 60e-9):
        values = [loop.error(0.1, -2e6, moment + offset * step) for offset in (-1, 0, 1)]
        first = (values[2] - values[0]) / (2 * step)
        second = (values[2] - 2 * values[1] + values[0]) / step**2
        assert loop.lag * second + first + loop.unity * values[1] == pytest.approx(0, abs=1e-4 * loop.unity * 0.1)
    assert loop.error(0.1, -2e6, 0) == pytest.approx(0.1)


def test_no_loop_from_a_negative_crossover():
    with pytest.raises(ValueError):
        Loop.from_crossover(-1, 70)
    with pytest.raises(ValueError):
        Loop.from_crossover(CROSSOVER, 0)
    with pytest.raises(ValueError):
        Loop.from_crossover(CROSSOVER, 180)


def test_margin_past_90_degrees_is_a_one_pole_loop():
    loop = Loop.from_crossover(CROSSOVER, 96)
    assert loop.lag == 0
    assert loop.unity == pytest.approx(2 * math.pi * CROSSOVER)
    assert loop.error(0.1, 0, 1 / loop.unity) == pytest.approx(0.1 / math.e)


@pytest.mark.parametrize("start,target", [(0.35, 0.89), (0.89, 0.25)])
def test_transition_slews_at_its_rate_after_the_dead_time(start, target):
    loop = Loop.from_crossover(5 * CROSSOVER, 80)
    slew = Slew(rate=40e6, unboosted=10e6, turn_on=4e-9, dead=3e-9, recovery=0.0)
    sign = 1 if target > start else -1
    assert transition(start, target, 2.9e-9, slew, loop) == start
    # 1 ns into the unboosted part, then 2 ns into the boosted part
    assert transition(start, target, 4e-9, slew, loop) == pytest.approx(start + sign * 10e6 * 1e-9)
    assert transition(start, target, 9e-9, slew, loop) == pytest.approx(start + sign * (10e6 * 4e-9 + 40e6 * 2e-9))
    assert transition(start, target, 400e-9, slew, loop) == pytest.approx(target, abs=1e-6)


def test_a_small_step_does_not_slew():
    loop = Loop.from_crossover(CROSSOVER, 90)
    slew = Slew(rate=40e6, unboosted=10e6, turn_on=4e-9, dead=0.0, recovery=20e-9)
    tau = 1 / (2 * math.pi * CROSSOVER)
    # 20 mV is under the 159 mV that the loop follows at 10 V/us, so it decays without overshoot
    assert transition(0.35, 0.37, tau, slew, loop) == pytest.approx(0.37 - 0.02 * math.exp(-1))


def test_recovery_past_the_handover_overshoots():
    loop = Loop.from_crossover(5 * CROSSOVER, 90)
    tau = 1 / (2 * math.pi * 5 * CROSSOVER)
    slew = Slew(rate=40e6, unboosted=40e6, turn_on=0.0, dead=0.0, recovery=tau + 2e-9, landing=0.0)
    time = np.linspace(0, 100e-9, 10001)
    volts = np.array([transition(0.35, 0.89, moment, slew, loop) for moment in time])
    # slewing runs 2 ns past the target: 80 mV over
    assert volts.max() == pytest.approx(0.89 + 40e6 * 2e-9, rel=1e-3)


@pytest.mark.parametrize("start,target", [(0.35, 0.89), (0.89, 0.25)])
def test_fit_finds_a_known_step(start, target):
    loop = Loop.from_crossover(12e6, 72)
    known = Slew(rate=38e6, unboosted=11e6, turn_on=5e-9, dead=3e-9, recovery=12e-9, landing=0.5)
    step_time = 50e-9
    time, volts = synthetic(start, target, known, loop, step_time)
    slew, residual, first, final = fit_step(time, volts, step_time, 300e-9, loop, 11e6, 5e-9, BAND)
    assert slew.rate == pytest.approx(38e6, rel=0.01)
    assert slew.dead == pytest.approx(3e-9, abs=0.3e-9)
    assert residual < 1e-3
    assert (first, final) == (pytest.approx(start), pytest.approx(target, abs=1e-4))
    fitted = np.array([transition(start, target, moment - step_time, slew, loop) if moment >= step_time else start for moment in time])
    expected = settle_time(time, volts, step_time, time[-1], BAND)[0]
    assert settle_time(time, fitted, step_time, time[-1], BAND)[0] == pytest.approx(expected, abs=0.5e-9)


def test_fit_refuses_a_flat_or_broken_step():
    loop = Loop.from_crossover(12e6, 72)
    time = np.arange(0, 350e-9, 0.1e-9)
    with pytest.raises(MeasureError):
        fit_step(time, np.full_like(time, 0.35), 50e-9, 300e-9, loop, None, 0.0, BAND)
    volts = np.where(time > 50e-9, 0.89, 0.35)
    volts[2000] = np.nan
    with pytest.raises(MeasureError):
        fit_step(time, volts, 50e-9, 300e-9, loop, None, 0.0, BAND)


def test_fit_needs_its_runs(tmp_path):
    with pytest.raises(MeasureError):
        fit_corner("tt", 1.2, "schematic", tmp_path / "slew", tmp_path / "loop", tmp_path / "offset")


def parameters(offset=0.002, gain_error=-0.01):
    slow = {"rate_rise": 11e6, "rate_fall": 11e6, "dead_rise": 2e-9, "dead_fall": 2e-9, "recovery_rise": 0.0, "recovery_fall": 0.0, "landing_rise": 1.0, "landing_fall": 1.0}
    fast = {"rate_rise": 38e6, "rate_fall": 58e6, "dead_rise": 3e-9, "dead_fall": 1.5e-9, "recovery_rise": 13e-9, "recovery_fall": 10e-9, "landing_rise": 1.0, "landing_fall": 0.1}
    transfer, reset = Loop.from_crossover(13e6, 64), Loop.from_crossover(9e6, 84)
    return {
        "corner": "tt", "view": "test", "vdd": 1.2, "vref": 0.35, "offset_v": offset, "gain_error": gain_error, "noise_v_rms": 0.0,
        "loop": {"transfer": {"unity_rad_s": transfer.unity, "lag_s": transfer.lag}, "reset": {"unity_rad_s": reset.unity, "lag_s": reset.lag}},
        "turn_on_s": {"rise": 5e-9, "fall": 7e-9},
        "codes": {"0": slow, "15": fast},
    }


def test_model_in_icarus_matches_the_equations(tmp_path):
    figures = parameters()
    time, volts, clock_fall, settle, final = run.full_scale(tmp_path, figures, 15)
    assert clock_fall == 200e-9
    level = 0.35 + 0.002 + 13.5 * 1.2 / 30 * (1 - 0.01)
    assert final == pytest.approx(level, abs=1e-4)
    code = figures["codes"]["15"]
    loop = Loop(figures["loop"]["transfer"]["unity_rad_s"], figures["loop"]["transfer"]["lag_s"])
    slew = Slew(code["rate_rise"], 11e6, 5e-9, code["dead_rise"], code["recovery_rise"], code["landing_rise"])
    expected = [transition(0.352, level, moment - 205e-9, slew, loop) if moment > 205e-9 else 0.352 for moment in time]
    assert np.abs(volts - expected).max() < 1e-6


def test_model_boost_is_its_rates_over_code_0000(tmp_path):
    rise, fall = bench.model_boost(tmp_path, parameters())
    assert rise == pytest.approx(38 / 11, rel=0.05)
    assert fall == pytest.approx(58 / 11, rel=0.15)
    assert fall > rise


def test_mac_errors_follow_offset_and_gain(tmp_path):
    errors, counts = run.mac(tmp_path, parameters(offset=0.004, gain_error=0.0), 0, periods=200)
    # every period settles at 1 MS/s, so the error is the 4 mV offset: 0.1 LSB
    assert errors == pytest.approx(np.full(200, 0.1), abs=2e-3)
    assert 0 < counts.mean() < 16


def test_model_refuses_an_unfitted_code_and_a_garbled_file(tmp_path, monkeypatch):
    with pytest.raises(MeasureError):
        run.full_scale(tmp_path / "unfitted", parameters() | {"codes": {"0": parameters()["codes"]["0"]}}, 15)
    monkeypatch.setattr(run, "model_lines", lambda figures: "vdd 0 1.2\nunity zero\n")
    with pytest.raises(MeasureError):
        run.simulate(tmp_path / "garbled", parameters(), "wave", 15, "wave.txt")


def test_parameters_file_holds_every_fitted_code():
    lines = model_lines(parameters()).splitlines()
    assert "rate_fall 15 58000000" in lines
    assert "landing_fall 15 0.1" in lines
    assert not any(line.startswith("rate_rise 7 ") for line in lines)


def test_histogram_counts_every_period_once():
    errors = {0: np.array([0.001, 0.002, 0.051]), 15: np.array([-0.03, 0.0])}
    edges, counts = run.histogram(errors)
    assert counts[0].sum() == 3 and counts[15].sum() == 2
    assert edges[0] <= -0.03 and edges[-1] >= 0.051
    assert counts[15][np.searchsorted(edges, -0.03, side="right") - 1] == 1


def test_bench_deck_takes_the_corner_and_the_netlist():
    text = bench.deck("bench/slew.sp", "/run/header.spice", "/run/cells.spice", "/run/top.spice", 1.08)
    lines = text.splitlines()
    assert not any(line.lower().startswith(".lib") for line in lines)
    assert ".include /run/header.spice" in lines and ".include /run/cells.spice" in lines and ".include /run/top.spice" in lines
    assert "foreach value 0 15" in lines
    assert any(line.startswith(".param vdd=1.08 code=15") for line in lines)
    assert "set num_threads=1" in lines


def test_top_level_takes_the_schematic_of_every_cell_the_netlist_lacks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt column_core IREF INP INN OUT\n.ends\n.SUBCKT feedback_network COL OUT\n.ends\n")
    includes = [line.split()[1] for line in bench.top_level(tmp_path, netlist).read_text().splitlines() if line.startswith(".include")]
    names = {Path(include).stem for include in includes}
    assert "column_core" not in names and "feedback_network" not in names
    assert {"compute_cell", "phase_generator", "bias", "amplifier", "booster"} <= names
    assert all(Path(include).is_absolute() for include in includes)


def test_boosted_rate_takes_out_a_late_unboosted_part():
    # 0.5 V step, 10 V/us for 20 ns (0.2 V) then 30 V/us: 0.15 to 0.2 V takes 5 ns, 0.2 to 0.35 V takes 5 ns
    slope = 0.2 / 10e-9
    assert boosted_rate(slope, 10e6, 20e-9, 0.5) == pytest.approx(30e6)
    # a booster on before the 30% point leaves the slope as it is
    assert boosted_rate(slope, 10e6, 5e-9, 0.5) == slope
    assert boosted_rate(8e6, 10e6, 20e-9, 0.5) == 8e6
