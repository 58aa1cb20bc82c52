"""Copy of the booster schematic with lumped wire capacitors on its long nodes.

    python3 -m measure.wire_load spice/booster.spice --side 25 --mirror 25 --inner 5 > build/wired/booster.spice

The schematic carries no wire loads, because the same files run the extracted core and LVS compares
them, so the wired copy lives under build/ and only the runs that name it see the loads.
"""

import argparse
import sys
from pathlib import Path

GROUND = "VSS"


class WireLoadError(Exception):
    """The schematic does not hold a subcircuit, node or ground port that a load needs."""


def loads(side, mirror, inner):
    """Femtofarads on each node, by subcircuit."""
    return {
        "booster": {"sidep": side, "siden": side, "mirror": mirror},
        "booster_unit": {"inner1": inner, "inner2": inner, "inner3": inner},
    }


def node_tokens(line):
    """The words of a netlist line that may name nodes: no comment, no parameter."""
    text = line.split("$", 1)[0].lstrip().removeprefix("+")
    return {word.lower() for word in text.split() if "=" not in word}


def wire(text, wanted):
    """text with one cparasitic line for each (subcircuit, node) of wanted before the subcircuit's .ends."""
    wanted = {name.lower(): nodes for name, nodes in wanted.items()}
    found, seen, out = set(), set(), []
    current, nodes = None, set()
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if len(words) < 2:
                raise WireLoadError(f"a .subckt line names no subcircuit: {line!r}")
            current, nodes = words[1].lower(), {word.lower() for word in words[2:] if "=" not in word}
            if current in wanted and GROUND.lower() not in nodes:
                raise WireLoadError(f"subcircuit {current} has no {GROUND} port for its wire loads")
        elif keyword.startswith(".ends"):
            if current in wanted:
                missing = [node for node in wanted[current] if node.lower() not in seen | nodes]
                if missing:
                    raise WireLoadError(f"subcircuit {current} has no node {', '.join(missing)}")
                out.append("")
                out.append("* wire loads")
                out += [f"xwire_{node} {node} {GROUND} cparasitic c={capacitance:g}f" for node, capacitance in wanted[current].items()]
                found.add(current)
            current, seen = None, set()
        elif current and not line.lstrip().startswith("*"):
            seen |= node_tokens(line)
        out.append(line)
    missing = sorted(set(wanted) - found)
    if missing:
        raise WireLoadError(f"no subcircuit {', '.join(missing)}, or no .ends for it")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("schematic", type=Path)
    parser.add_argument("--side", type=float, required=True, help="fF on each side node of the booster")
    parser.add_argument("--mirror", type=float, required=True, help="fF on the booster's mirror node")
    parser.add_argument("--inner", type=float, required=True, help="fF on each inner node of a leg unit")
    arguments = parser.parse_args()
    values = (arguments.side, arguments.mirror, arguments.inner)
    if min(values) < 0:
        sys.exit("wire_load: a capacitance is negative")
    if not arguments.schematic.is_file():
        sys.exit(f"wire_load: no schematic {arguments.schematic}")
    try:
        text = wire(arguments.schematic.read_text(), loads(*values))
    except WireLoadError as error:
        sys.exit(f"wire_load: {arguments.schematic}: {error}")
    print(f"* wired copy of {arguments.schematic}: side {values[0]:g} fF, mirror {values[1]:g} fF, inner {values[2]:g} fF")
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
