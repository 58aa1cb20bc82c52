import re
import subprocess
import sys
from pathlib import Path

import pytest

from measure import wiring
from measure.wiring import WiringError

CASES = Path(__file__).parent / "cases"
KNOWN = CASES / "wiring_known.spice"

# fF of tests/cases/wiring_known.spice, summed by hand
KNOWN_VALUES = {
    "sidep": 16.0,  # 10 + 2.5 (net second) + 1.5 (coupling to siden) + 2 (coupling to an inner node)
    "siden": 11.5,  # 1.5 (the same coupling) + 6 + 4
    "mirror": 23.0,
    "tail": 7.0,
    "inn": 1.25,
    "inp": 2.25,
    "out": 30.5,
    "inner_worst": 6.0,
}


def known():
    return KNOWN.read_text()


def run(path):
    return subprocess.run([sys.executable, "-m", "measure.wiring", str(path)], capture_output=True, text=True, timeout=60)


def scaled(text, factor):
    """text with the value of every C line multiplied by factor."""
    def scale(match):
        return f"{match[1]}{wiring.farads(match[2], 0) * factor:g}"
    return re.sub(r"^(C\S+\s+\S+\s+\S+\s+)(\S+)", scale, text, flags=re.M)


def test_known_sums():
    values, worst, count = wiring.figures(known(), units=2)
    assert values == pytest.approx(KNOWN_VALUES)
    assert worst == "net_13_0_n43_14 (inner2 of a unit on xbooster_legn0)"
    assert count == 6


def test_inner_nodes_by_shape_and_by_name():
    ports, devices, _, _ = wiring.read_core(known())
    assert wiring.inner_nodes(ports, devices) == {
        "xbooster_xdiodep1_inner1": "inner1 of a unit on xbooster_sidep",
        "xbooster_xdiodep1_inner2": "inner2 of a unit on xbooster_sidep",
        "xbooster_xdiodep1_inner3": "inner3 of a unit on xbooster_sidep",
        "net_12_40_n43_14": "inner1 of a unit on xbooster_legn0",
        "net_13_0_n43_14": "inner2 of a unit on xbooster_legn0",
        "net_13_60_n43_14": "inner3 of a unit on xbooster_legn0",
    }


def test_swapped_sides_swap_the_figures():
    text = known().replace("xbooster_sidep", "@").replace("xbooster_siden", "xbooster_sidep").replace("@", "xbooster_siden")
    values, _, _ = wiring.figures(text, units=2)
    assert values["sidep"] == pytest.approx(KNOWN_VALUES["siden"])
    assert values["siden"] == pytest.approx(KNOWN_VALUES["sidep"])


def test_doubled_wiring_reads_double_and_misses():
    values, _, _ = wiring.figures(scaled(known(), 2), units=2)
    assert values == pytest.approx({name: 2 * value for name, value in KNOWN_VALUES.items()})
    assert wiring.aims(values) == {
        "side nodes at most 25 fF": False,
        "mirror node at most 25 fF": False,
        "inner stack nodes at most 5 fF": False,
    }


def test_known_aims():
    values, _, _ = wiring.figures(known(), units=2)
    assert list(wiring.aims(values).values()) == [True, True, False]


def test_value_suffixes():
    assert wiring.farads("2.25f", 1) == pytest.approx(2.25e-15)
    assert wiring.farads("1.5e-15", 1) == pytest.approx(1.5e-15)
    assert wiring.farads("3meg", 1) == pytest.approx(3e6)


@pytest.mark.parametrize("line", ["Cw18 xbooster_sidep VSS 1.2e-15x", "Cw18 xbooster_sidep 1e-15", "Cw18 xbooster_sidep VSS c=1f"])
def test_garbled_c_line_fails(line):
    text = known().replace(".ends column_core", f"{line}\n.ends column_core")
    with pytest.raises(WiringError, match="line"):
        wiring.figures(text, units=2)


def test_missing_net_fails():
    text = "\n".join(line for line in known().splitlines() if "xbooster_mirror" not in line)
    with pytest.raises(WiringError, match="xbooster_mirror"):
        wiring.figures(text, units=2)


def test_no_c_lines_fails():
    text = "\n".join(line for line in known().splitlines() if not line.startswith("C"))
    with pytest.raises(WiringError, match="no C lines"):
        wiring.figures(text, units=2)


def test_lost_unit_fails():
    text = "\n".join(line for line in known().splitlines() if not re.match(r"X[0-3] ", line))
    with pytest.raises(WiringError, match="found 3 inner stack nodes, expected 6"):
        wiring.figures(text, units=2)


def test_shorted_stack_node_fails():
    # a dummy's drain on the leg's inner2 takes that node out of the stack's shape
    with pytest.raises(WiringError, match="found 5 inner stack nodes, expected 6"):
        wiring.figures(known().replace("X14 VSS VSS VSS VSS", "X14 net_13_0_n43_14 VSS VSS VSS"), units=2)


def test_other_subcircuit_fails():
    with pytest.raises(WiringError, match="no .subckt column_core"):
        wiring.figures(known().replace(".subckt column_core", ".subckt booster"), units=2)


def test_unterminated_core_fails():
    with pytest.raises(WiringError, match="no .ends"):
        wiring.figures(known().replace(".ends column_core", ""), units=2)


def full_core():
    """A column_core of the full 36 units with unlabelled inner nodes, as Magic leaves most of them.

    Even units hang from a p-side leg and are gated by sidep, odd ones from an n-side leg and siden.
    Every inner node carries 0.1 fF to VSS except inner2 of unit 29, which carries 0.7 fF.
    """
    lines = [".subckt column_core IREF INP INN OUT CODE0 CODE1 CODE2 CODE3 VDD_TAIL VDD_BOOST VDD VSS"]
    for unit in range(36):
        side = "xbooster_sidep" if unit % 2 == 0 else "xbooster_siden"
        nodes = [f"xbooster_leg{'p' if unit % 2 == 0 else 'n'}{unit // 2}"]
        nodes += [f"net_{unit}_{place}_n43_14" for place in (1, 2, 3)] + ["VSS"]
        for place in range(4):
            lines.append(f"X{unit}_{place} {nodes[place]} {side} {nodes[place + 1]} VSS sg13_lv_nmos w=0.2u l=0.13u")
        for place in (1, 2, 3):
            value = "0.7f" if (unit, place) == (29, 2) else "0.1f"
            lines.append(f"Cw{unit}_{place} {nodes[place]} VSS {value}")
    lines += [
        "Xmirror xbooster_mirror xbooster_mirror VDD VDD sg13_lv_pmos w=2u l=0.25u",
        "Cs0 xbooster_sidep VSS 20f",
        "Cs1 xbooster_siden VSS 26f",
        "Cs2 xbooster_sidep xbooster_siden 4f",
        "Cs3 xbooster_mirror VSS 24f",
        "Cs4 tail VSS 11f",
        "Cs5 INN VSS 21f",
        "Cs6 INP VSS 22f",
        "Cs7 OUT VSS 20.5f",
        ".ends column_core",
    ]
    return "\n".join(lines) + "\n"


def run_text(tmp_path, text):
    path = tmp_path / "column_core.spice"
    path.write_text(text)
    return run(path)


def test_full_core_from_the_command_line(tmp_path):
    done = run_text(tmp_path, full_core())
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[:10] == [
        "sidep_fF = 24.00",
        "siden_fF = 30.00",
        "mirror_fF = 24.00",
        "tail_fF = 11.00",
        "inn_fF = 21.00",
        "inp_fF = 22.00",
        "out_fF = 20.50",
        "inner_worst_fF = 0.70",
        "inner_worst_node = net_29_2_n43_14 (inner2 of a unit on xbooster_legn14)",
        "inner_nodes = 108",
    ]
    assert lines[10:] == [
        "side nodes at most 25 fF: miss",
        "mirror node at most 25 fF: pass",
        "inner stack nodes at most 5 fF: pass",
    ]


def test_full_core_with_sides_swapped_from_the_command_line(tmp_path):
    text = full_core().replace("Cs1 xbooster_siden", "Cs1 xbooster_sidep").replace("Cs0 xbooster_sidep", "Cs0 xbooster_siden")
    lines = run_text(tmp_path, text).stdout.splitlines()
    assert lines[:2] == ["sidep_fF = 30.00", "siden_fF = 24.00"]


def test_too_few_units_fail_from_the_command_line():
    done = run(KNOWN)
    assert done.returncode != 0 and not done.stdout
    assert "found 6 inner stack nodes, expected 108" in done.stderr


@pytest.mark.parametrize("content", [None, "", "* column_core, extracted by Magic\n"])
def test_missing_or_empty_netlist_fails(tmp_path, content):
    path = tmp_path / "column_core.spice"
    if content is not None:
        path.write_text(content)
    done = run(path)
    assert done.returncode != 0 and not done.stdout
    assert done.stderr.startswith("wiring: ")
