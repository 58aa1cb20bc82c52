import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import idle, offset, slew, slew_column, wire_load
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


def booster_current(time, delays, peak=8e-6):
    """The booster's pin current reaching half of its peak delays after a rising step at 100 ns and a
    falling one at 600 ns, decaying over 30 ns each time; no delay gives no pulse."""
    boost = np.zeros_like(time)
    for start, delay in zip((100e-9, 600e-9), delays):
        if delay is not None:
            rising_edge = 1 / (1 + np.exp(np.clip(-(time - start - delay) / 0.3e-9, -50, 50)))
            boost += peak * rising_edge * np.exp(-np.clip(time - start - delay, 0, None) / 30e-9)
    return boost


def write_codes(folder, rising, falling, delays=(3e-9, 3e-9), turn_on=None):
    """Slew files as the bench writes them, the booster current of every code turning on after delays,
    or after turn_on[code] where given; code 0000's stays flat."""
    time = np.linspace(0, 1.1e-6, 11001)
    turn_on = turn_on or {}
    for code, (up, down) in enumerate(zip(rising, falling)):
        high = 0.35 + np.clip((time - 100e-9) * up, 0, 0.5)
        volts = np.where(time < 600e-9, high, 0.85 - np.clip((time - 600e-9) * down, 0, 0.5))
        boost = booster_current(time, turn_on.get(code, delays) if code else (None, None), 0.6e-6 * code)
        np.savetxt(folder / f"slew_{code}.txt", np.column_stack([time, volts, time, boost]))
    return {"step_rise": 100e-9, "step_fall": 600e-9}


def slew_figures(folder, monkeypatch, turn_on, delays=(3e-9, 3e-9)):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setattr("sys.argv", ["slew"])
    rates = np.linspace(5e6, 20e6, 16)
    return slew.compute(write_codes(folder, rates, rates, delays, turn_on))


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


def test_every_code_has_its_own_turn_on(tmp_path, monkeypatch):
    turn_on = {code: (2e-9 + 0.5e-9 * code, 3e-9 + 0.25e-9 * code) for code in range(1, 16)}
    figures = slew_figures(tmp_path, monkeypatch, turn_on)
    assert figures["booster_delay_0101_rise_ns"] == pytest.approx(4.5, abs=0.1)
    assert figures["booster_delay_0101_fall_ns"] == pytest.approx(4.25, abs=0.1)
    assert figures["booster_delay_1111_rise_ns"] == pytest.approx(9.5, abs=0.1)
    # the smallest leg's worse direction, here the falling step
    assert figures["booster_delay_0001_ns"] == pytest.approx(3.25, abs=0.1)
    assert figures["booster_delay_rise_ns"] == pytest.approx(9.5, abs=0.1)
    assert figures["booster_delay_fall_ns"] == pytest.approx(6.75, abs=0.1)
    assert figures["booster_delay_ns"] == pytest.approx(9.5, abs=0.1)
    # code 0000 switches in no leg
    assert figures["booster_on_0000_rise"] == 0 and figures["booster_on_0000_fall"] == 0
    assert [name for name in figures if name.startswith("booster_on")] == ["booster_on_0000_rise", "booster_on_0000_fall"]


def test_code_without_boost_costs_no_other_figure(tmp_path, monkeypatch):
    figures = slew_figures(tmp_path, monkeypatch, {5: (None, None), 3: (4e-9, None)})
    assert figures["booster_on_0101_rise"] == 0
    assert figures["booster_on_0101_fall"] == 0
    assert not [name for name in figures if name.startswith("booster_delay_0101")]
    assert figures["booster_delay_0011_rise_ns"] == pytest.approx(4, abs=0.1)
    assert figures["booster_on_0011_fall"] == 0
    assert figures["slew_rise_5_vus"] == pytest.approx(10, rel=0.01)
    assert figures["booster_delay_ns"] == pytest.approx(3, abs=0.1)


def test_boost_under_the_least_counts_as_off(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["slew"])
    values = write_codes(tmp_path, np.linspace(5e6, 20e6, 16), np.linspace(5e6, 20e6, 16))
    time, volts, _, boost = np.loadtxt(tmp_path / "slew_1.txt", unpack=True)
    np.savetxt(tmp_path / "slew_1.txt", np.column_stack([time, volts, time, boost / 8]))
    figures = slew.compute(values)
    assert figures["booster_on_0001_rise"] == 0 and figures["booster_on_0001_fall"] == 0
    assert "booster_delay_0001_ns" not in figures
    assert figures["booster_delay_0010_rise_ns"] == pytest.approx(3, abs=0.1)


@pytest.mark.parametrize("middle, top, rise, fall", [
    ((9e-9, 4e-9), (5e-9, 6e-9), 9, 6),
    ((5e-9, 6e-9), (9e-9, 4e-9), 9, 6),
    ((4e-9, 9e-9), (6e-9, 5e-9), 6, 9),
    ((6e-9, 5e-9), (4e-9, 9e-9), 6, 9),
])
def test_worse_of_0111_and_1111_in_both_orders(tmp_path, monkeypatch, middle, top, rise, fall):
    figures = slew_figures(tmp_path, monkeypatch, {7: middle, 15: top})
    assert figures["booster_delay_rise_ns"] == pytest.approx(rise, abs=0.1)
    assert figures["booster_delay_fall_ns"] == pytest.approx(fall, abs=0.1)
    assert figures["booster_delay_ns"] == pytest.approx(9, abs=0.1)


def test_later_code_outside_the_row_is_left_out_of_it(tmp_path, monkeypatch):
    figures = slew_figures(tmp_path, monkeypatch, {1: (20e-9, 20e-9), 11: (15e-9, 15e-9)})
    assert figures["booster_delay_0001_ns"] == pytest.approx(20, abs=0.1)
    assert figures["booster_delay_ns"] == pytest.approx(3, abs=0.1)


@pytest.mark.parametrize("code", [7, 15])
@pytest.mark.parametrize("delays", [(None, None), (3e-9, None), (None, 3e-9)])
def test_row_code_that_never_turns_on_fails(tmp_path, monkeypatch, code, delays):
    with pytest.raises(MeasureError, match="never turned on"):
        slew_figures(tmp_path, monkeypatch, {code: delays})


def test_missing_booster_column_fails(tmp_path, monkeypatch):
    values = write_codes(tmp_path, np.linspace(5e6, 20e6, 16), np.linspace(5e6, 20e6, 16))
    time, volts, _, _ = np.loadtxt(tmp_path / "slew_4.txt", unpack=True)
    np.savetxt(tmp_path / "slew_4.txt", np.column_stack([time, volts]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["slew"])
    with pytest.raises(MeasureError):
        slew.compute(values)


def test_garbled_booster_current_fails(tmp_path, monkeypatch):
    values = write_codes(tmp_path, np.linspace(5e6, 20e6, 16), np.linspace(5e6, 20e6, 16))
    time, volts, _, boost = np.loadtxt(tmp_path / "slew_4.txt", unpack=True)
    boost[1050] = np.nan
    np.savetxt(tmp_path / "slew_4.txt", np.column_stack([time, volts, time, boost]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["slew"])
    with pytest.raises(MeasureError):
        slew.compute(values)


KNOWN_BOOSTER = Path(__file__).parent / "cases" / "wire_load_known.spice"


def test_wire_loads_go_inside_their_subcircuits():
    wired = wire_load.wire(KNOWN_BOOSTER.read_text(), wire_load.loads(25, 40, 5)).splitlines()
    original = KNOWN_BOOSTER.read_text().splitlines()
    added = [line for line in wired if line not in original]
    assert added == [
        "* wire loads",
        "xwire_inner1 inner1 VSS cparasitic c=5f",
        "xwire_inner2 inner2 VSS cparasitic c=5f",
        "xwire_inner3 inner3 VSS cparasitic c=5f",
        "* wire loads",
        "xwire_sidep sidep VSS cparasitic c=25f",
        "xwire_siden siden VSS cparasitic c=25f",
        "xwire_mirror mirror VSS cparasitic c=40f",
    ]
    # each block stands just before its own .ends, and nothing else moves
    assert wired[wired.index(".ends booster_unit") - 1] == "xwire_inner3 inner3 VSS cparasitic c=5f"
    assert wired[wired.index(".ends booster") - 1] == "xwire_mirror mirror VSS cparasitic c=40f"
    kept = [line for index, line in enumerate(wired) if line not in added and wired[index + 1 : index + 2] != ["* wire loads"]]
    assert kept == original


def test_wire_load_on_a_missing_node_fails():
    # the mirror only in a comment
    text = KNOWN_BOOSTER.read_text().replace("xswitchp MIRROR", "xswitchp other").replace("xswitchn MIRROR", "xswitchn other")
    assert "mirror" in text
    with pytest.raises(wire_load.WireLoadError, match="mirror"):
        wire_load.wire(text, wire_load.loads(25, 25, 5))


def test_wire_load_on_a_missing_subcircuit_fails():
    text = KNOWN_BOOSTER.read_text().replace("booster_unit", "leg_unit")
    with pytest.raises(wire_load.WireLoadError, match="booster_unit"):
        wire_load.wire(text, wire_load.loads(25, 25, 5))


def test_wire_load_without_a_ground_port_fails():
    text = KNOWN_BOOSTER.read_text().replace(".subckt booster INP INN TAIL VDD VSS", ".subckt booster INP INN TAIL VDD GND")
    with pytest.raises(wire_load.WireLoadError, match="VSS"):
        wire_load.wire(text, wire_load.loads(25, 25, 5))


def test_wire_load_command_fails_on_a_missing_schematic(tmp_path):
    done = subprocess.run([sys.executable, "-m", "measure.wire_load", str(tmp_path / "none.spice"), "--side", "25", "--mirror", "25", "--inner", "5"],
                          cwd=Path(__file__).parent.parent, capture_output=True, text=True)
    assert done.returncode != 0 and not done.stdout


def write_steps(folder, rates, vectors):
    """A run folder of the slew benches: for each code a rising step at 100 ns and a falling one at
    600 ns of the given (rising, falling) rates, with a booster column where vectors is 2."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text("step_rise = 1e-07\nstep_fall = 6e-07\n")
    time = np.linspace(0, 1.1e-6, 11001)
    for code, (up, down) in rates.items():
        high = 0.35 + np.clip((time - 100e-9) * up, 0, 0.5)
        volts = np.where(time < 600e-9, high, 0.85 - np.clip((time - 600e-9) * down, 0, 0.5))
        columns = [time, volts] + ([time, np.zeros_like(time)] if vectors == 2 else [])
        np.savetxt(folder / f"slew_{code}.txt", np.column_stack(columns))
    return folder


def test_column_against_block_rates(tmp_path):
    column = write_steps(tmp_path / "column", {0: (8e6, 8.4e6), 1: (9e6, 10e6), 15: (30e6, 33e6)}, 1)
    block = write_steps(tmp_path / "block", {0: (8e6, 8e6), 1: (10e6, 10e6), 15: (32e6, 30e6)}, 2)
    figures = slew_column.compare(slew_column.run_rates(column, 1), slew_column.run_rates(block, 2))
    assert figures["slew_rise_15_vus"] == pytest.approx(30, rel=0.01)
    assert figures["slew_fall_15_vus"] == pytest.approx(33, rel=0.01)
    assert figures["block_slew_rise_15_vus"] == pytest.approx(32, rel=0.01)
    assert figures["block_slew_fall_15_vus"] == pytest.approx(30, rel=0.01)
    assert figures["difference_rise_15_pct"] == pytest.approx(-6.25, abs=0.5)
    assert figures["difference_fall_15_pct"] == pytest.approx(10, abs=0.5)
    assert figures["column_over_block_rise_1"] == pytest.approx(0.9, rel=0.01)
    assert figures["difference_fall_0_pct"] == pytest.approx(5, abs=0.5)


def test_column_run_without_a_code_fails(tmp_path):
    column = write_steps(tmp_path / "column", {0: (8e6, 8e6), 15: (30e6, 30e6)}, 1)
    with pytest.raises(MeasureError):
        slew_column.run_rates(column, 1)


def test_block_run_read_as_the_column_fails(tmp_path):
    block = write_steps(tmp_path / "block", {0: (8e6, 8e6), 1: (10e6, 10e6), 15: (32e6, 30e6)}, 2)
    with pytest.raises(MeasureError):
        slew_column.run_rates(block, 1)


def test_column_run_cut_short_fails(tmp_path):
    column = write_steps(tmp_path / "column", {0: (8e6, 8e6), 1: (10e6, 10e6), 15: (32e6, 30e6)}, 1)
    (column / "run.log").write_text("step_rise = 1e-07\nstep_fall = 8e-07\n")
    with pytest.raises(MeasureError):
        slew_column.run_rates(column, 1)


def test_column_post_without_the_block_run_fails(tmp_path):
    column = write_steps(tmp_path / "column", {0: (8e6, 8e6), 1: (10e6, 10e6), 15: (32e6, 30e6)}, 1)
    done = subprocess.run([sys.executable, "-m", "measure.slew_column", "--block", str(tmp_path / "none")],
                          cwd=Path(__file__).parent.parent, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(column), "SIGNOFF_CORNER": "tt"})
    assert done.returncode != 0 and "no block slew run" in done.stderr and not done.stdout


def test_column_post_prints_the_comparison(tmp_path):
    column = write_steps(tmp_path / "column", {0: (8e6, 8e6), 1: (10e6, 10e6), 15: (30e6, 30e6)}, 1)
    write_steps(tmp_path / "block" / "spec" / "slew" / "ss", {0: (8e6, 8e6), 1: (10e6, 10e6), 15: (20e6, 30e6)}, 2)
    done = subprocess.run([sys.executable, "-m", "measure.slew_column", "--block", str(tmp_path / "block")],
                          cwd=Path(__file__).parent.parent, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(column), "SIGNOFF_CORNER": "ss"})
    assert done.returncode == 0, done.stderr
    assert "column_over_block_rise_15 = 1.5" in done.stdout


@pytest.mark.parametrize("kick", [0.15, -0.15])
def test_next_step_kick_is_not_the_settled_level(kick):
    # fast to 60% of the 0.5 V step, then a quarter as fast: 30 to 70% takes 0.35 V / rate
    rate = 10e6
    time = np.linspace(0, 1.1e-6, 110001)
    elapsed = np.clip(time - 100e-9, 0, None)
    rising = np.minimum(0.5, np.where(elapsed < 0.3 / rate, elapsed * rate, 0.3 + (elapsed - 0.3 / rate) * rate / 4))
    volts = np.where(time < 600e-9, 0.35 + rising, 0.85 - np.clip((time - 600e-9) * rate, 0, 0.5))
    # the falling step's edge starts 0.1 ns before its 50% point and kicks the output first
    edge = (time >= 599.9e-9) & (time < 602e-9)
    volts[edge] += kick
    up, down = slew.step_rates(time, volts, 100e-9, 600e-9)
    assert up == pytest.approx(0.2 / 0.35 * rate, rel=0.01)
    assert down == pytest.approx(rate, rel=0.01)


@pytest.mark.parametrize("kick", [-0.2, 0.05])
def test_kick_on_the_first_sample_leaves_the_rate(kick):
    # the same slowing step as above; its first sample in the window sits on the edge's kick
    rate = 10e6
    time = np.linspace(0, 1e-6, 100001)
    elapsed = np.clip(time - 100.3e-9, 0, None)
    volts = 0.35 + np.minimum(0.5, np.where(elapsed < 0.3 / rate, elapsed * rate, 0.3 + (elapsed - 0.3 / rate) * rate / 4))
    volts[(time >= 100e-9) & (time < 100.3e-9)] += kick
    assert slew.slew_rate(time, volts, 100e-9, 1e-6) == pytest.approx(0.2 / 0.35 * rate, rel=0.01)


def test_step_without_a_settled_level_before_it_fails():
    time, volts = ramp(8e6)
    with pytest.raises(MeasureError, match="settled level"):
        slew.slew_rate(time[time >= 95e-9], volts[time >= 95e-9], 100e-9, 1e-6)
