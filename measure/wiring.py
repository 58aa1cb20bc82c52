"""Wiring capacitance on the booster's nodes and the amplifier's pins of an extracted column_core."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

CELL = "column_core"
GROUND = "vss"
SIDES = ("xbooster_sidep", "xbooster_siden")
NETS = {
    "sidep": "xbooster_sidep",
    "siden": "xbooster_siden",
    "mirror": "xbooster_mirror",
    "tail": "tail",
    "inn": "inn",
    "inp": "inp",
    "out": "out",
}
UNITS = 36
INNER_PER_UNIT = 3

# aims of the redraw in fF, the loads that make slew-wired keeps every booster row with
SIDE_AIM = 25.0
MIRROR_AIM = 25.0
INNER_AIM = 5.0

INNER_NAME = re.compile(r"^xbooster_x(diode|leg)[pn]\w*_inner[1-3]$")
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class WiringError(Exception):
    """The netlist can't give a figure: no core, a garbled C line, a missing net or stack node."""


def logical_lines(text):
    """(line number, text) of every netlist line, continuations joined, comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def farads(word, number):
    match = VALUE.match(word)
    if not match:
        raise WiringError(f"line {number}: can't read the value {word!r} of a C line")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def terminals(words):
    """Nodes of an X line: the words before the model, which is the last word ahead of any parameter."""
    end = next((index for index, word in enumerate(words) if "=" in word), len(words))
    return [word.lower() for word in words[1:end - 1]]


def read_core(text):
    """Ports, device terminals, C lines and the spelling of every net of column_core."""
    ports, devices, capacitors, spelling = None, [], [], {}
    inside = False
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == CELL:
            ports = [word.lower() for word in words[2:] if "=" not in word]
            spelling.update((word.lower(), word) for word in words[2:])
            inside = True
        elif not inside:
            continue
        elif keyword.startswith(".ends"):
            return ports, devices, capacitors, spelling
        elif keyword.startswith("c"):
            if len(words) != 4:
                raise WiringError(f"line {number}: a C line needs a name, two nets and a value: {line!r}")
            capacitors.append((words[1].lower(), words[2].lower(), farads(words[3], number)))
            spelling.update((word.lower(), word) for word in words[1:3])
        elif keyword.startswith("x"):
            devices.append(terminals(words))
            spelling.update((word.lower(), word) for word in words[1:len(devices[-1]) + 1])
    if ports is None:
        raise WiringError(f"no .subckt {CELL}")
    raise WiringError(f"no .ends for {CELL}")


def wiring(capacitors):
    """Farads on each net: every C line counts once on each of its two nets."""
    total = defaultdict(float)
    for first, second, value in capacitors:
        for net in {first, second}:
            total[net] += value
    return total


def inner_nodes(ports, devices):
    """Inner nodes of the booster's unit stacks, each with where it sits in its stack.

    Magic names an inner node only where the layout labels it, so the stacks are also found by
    their shape: a net between two devices gated by a side node, which touches nothing else.
    """
    uses = defaultdict(list)
    for index, nodes in enumerate(devices):
        for role, net in enumerate(nodes):
            uses[net].append((index, role))
    units = {index for index, nodes in enumerate(devices) if len(nodes) == 4 and nodes[1] in SIDES}
    between = {
        net for net, where in uses.items()
        if net not in ports and len(where) == 2 and all(index in units and role in (0, 2) for index, role in where)
    }

    # walk each stack down from its upper end, so the place reads as in booster_unit
    places = {}
    for index in sorted(units):
        ends = [devices[index][0], devices[index][2]]
        outer = [net for net in ends if net not in between]
        if len(outer) != 1 or outer[0] == GROUND:
            continue
        top, device, depth = outer[0], index, 0
        net = next(net for net in ends if net in between)
        while net in between and net not in places:
            depth += 1
            places[net] = f"inner{depth} of a unit on {top}"
            device = next(other for other, _ in uses[net] if other != device)
            drain, _, source, _ = devices[device]
            net = source if drain == net else drain
    for net in between:
        places.setdefault(net, "inner node of a unit stack")

    named = {net for net in uses if INNER_NAME.match(net)}
    return {net: places.get(net, "") for net in between | named}


def figures(text, units=UNITS):
    """Femtofarads on the named nets and on the worst inner stack node, with that node and the count."""
    ports, devices, capacitors, spelling = read_core(text)
    if not capacitors:
        raise WiringError(f"{CELL} holds no C lines, so it was extracted without wiring capacitance")
    total = wiring(capacitors)
    present = set(ports) | {net for nodes in devices for net in nodes} | set(total)
    missing = [name for name in NETS.values() if name not in present]
    if missing:
        raise WiringError(f"{CELL} has no net {', '.join(missing)}")
    values = {figure: total[net] * 1e15 for figure, net in NETS.items()}

    inner = inner_nodes(ports, devices)
    expected = units * INNER_PER_UNIT
    if len(inner) != expected:
        raise WiringError(f"found {len(inner)} inner stack nodes, expected {expected} ({units} units of {INNER_PER_UNIT})")
    worst = max(sorted(inner), key=lambda net: total[net])
    values["inner_worst"] = total[worst] * 1e15
    name = spelling.get(worst, worst)
    place = "" if INNER_NAME.match(worst) else inner[worst]
    return values, (f"{name} ({place})" if place else name), len(inner)


def aims(values):
    return {
        f"side nodes at most {SIDE_AIM:g} fF": max(values["sidep"], values["siden"]) <= SIDE_AIM,
        f"mirror node at most {MIRROR_AIM:g} fF": values["mirror"] <= MIRROR_AIM,
        f"inner stack nodes at most {INNER_AIM:g} fF": values["inner_worst"] <= INNER_AIM,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="extracted column_core, such as build/extracted/column_core.spice")
    arguments = parser.parse_args()
    if not arguments.netlist.is_file():
        sys.exit(f"wiring: no netlist {arguments.netlist}")
    text = arguments.netlist.read_text(errors="replace")
    if not text.strip():
        sys.exit(f"wiring: {arguments.netlist} is empty")
    try:
        values, worst, count = figures(text)
    except WiringError as error:
        sys.exit(f"wiring: {arguments.netlist}: {error}")

    for name, value in values.items():
        print(f"{name}_fF = {value:.2f}")
    print(f"inner_worst_node = {worst}")
    print(f"inner_nodes = {count}")
    for aim, met in aims(values).items():
        print(f"{aim}: {'pass' if met else 'miss'}")


if __name__ == "__main__":
    main()
