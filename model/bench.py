"""The model bench: block runs, fit, model run and the transistors' full-scale period at code 1111.

signoff runs it once a corner with the column's netlist in $SIGNOFF_NETLIST. It simulates the slew
bench at codes 0000 and 1111, the loop and the offset bench at code 1111, fits the model from them,
runs the model over the settle bench's period and its slew steps in Icarus, and simulates that same
period on transistors with the settle bench. Nothing is shared with the other benches' runs.
"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.column import STEPS
from measure.log import MeasureError, need, read_values
from measure.settle import BAND_LSB, settle_time
from measure.slew import step_rates
from measure.wave import read_real
from model import run as model_run
from model.fit import fit_corner

ROOT = Path(__file__).resolve().parent.parent
CODE = 15
BLOCKS = {
    "settle": "bench/settle.sp",
    "slew": "bench/slew.sp",
    "loop": "bench/loop.sp",
    "offset": "bench/offset.sp",
}
SLEW_CODES = "0 15"
SIMULATION_LIMIT = 3600  # seconds for one ngspice run
MODEL_STEPS = (150e-9 + 5e-9, 300e-9)  # the testbench's slew run: first step and hold


def top_level(folder, netlist):
    """The column's top level, including the schematic of every cell that the netlist lacks."""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.I | re.M))
    lines = []
    for line in (ROOT / "spice/nougat_column.spice").read_text().splitlines():
        if line.lower().startswith(".include"):
            cell = Path(line.split()[1]).stem
            if cell.lower() in {name.lower() for name in defined}:
                continue
            line = f".include {ROOT / 'spice' / line.split()[1]}"
        lines.append(line)
    path = folder / "nougat_column_top.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def deck(source, header, netlist, top, vdd):
    """A block bench with the corner's header and netlist in place of its own models and cells."""
    lines = []
    for line in (ROOT / source).read_text().splitlines():
        lower = line.lower()
        if lower.startswith(".lib"):
            continue
        if lower.startswith(".include") and "nougat_column.spice" in lower:
            lines += [f".include {header}", f".include {netlist}", f".include {top}"]
        elif lower.startswith(".include"):
            lines.append(f".include {ROOT / 'bench' / line.split()[1]}")
        elif lower.startswith(".param vdd="):
            line = re.sub(r"vdd=\S+", f"vdd={vdd}", line)
            lines.append(re.sub(r"code=\S+", f"code={CODE}", line))
        elif lower.startswith("foreach value"):
            lines.append(f"foreach value {SLEW_CODES}")
        elif lower == ".control":
            lines += [line, "set num_threads=1"]
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def start(folder, name, text):
    run_folder = folder / name
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "run.sp").write_text(text)
    log = open(run_folder / "run.log", "w")
    return run_folder, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run_folder, stdout=log, stderr=subprocess.STDOUT), log


def finish(run_folder, process, log):
    try:
        code = process.wait(timeout=SIMULATION_LIMIT)
    finally:
        log.close()
    text = (run_folder / "run.log").read_text(errors="replace")
    if code or re.search(r"^\s*error", text, re.I | re.M):
        raise MeasureError(f"ngspice failed in {run_folder}, see its run.log")
    return run_folder


def transistor_settling(folder, vdd):
    values = read_values(folder / "run.log")
    time, (out,) = read_real(folder / "settle_wave.txt", 1)
    supply = need(values, "supply_pin") - need(values, "ground_pin")
    if abs(supply - vdd) > 0.05 * vdd:
        raise MeasureError(f"the settle run's supply is {supply:.3f} V against a corner of {vdd} V")
    return settle_time(time, out, need(values, "clock_fall"), time[-1], BAND_LSB * supply / STEPS)[0]


def model_boost(folder, parameters):
    """The model's slew at code 1111 over code 0000, each the 30 to 70% slope of its own steps."""
    first, hold = MODEL_STEPS
    rates = {}
    for code in (0, CODE):
        time, volts = model_run.read_wave(model_run.simulate(folder, parameters, "slew", code, f"slew_{code}.txt"))
        rates[code] = step_rates(time, volts, first, first + hold)
    if min(rates[0] + rates[CODE]) <= 0:
        raise MeasureError("a model step went the wrong way")
    return tuple(rates[CODE][index] / rates[0][index] for index in (0, 1))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist or not Path(header).is_file() or not Path(netlist).is_file():
        sys.exit("model bench: run it under signoff, which gives SIGNOFF_HEADER and SIGNOFF_NETLIST")
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    top = top_level(folder, netlist)
    try:
        # the long transistor period runs beside the block runs
        settle = start(folder, "settle", deck(BLOCKS["settle"], header, netlist, top, vdd))
        blocks = {}
        for name in ("slew", "loop", "offset"):
            blocks[name] = finish(*start(folder, name, deck(BLOCKS[name], header, netlist, top, vdd)))
        parameters = fit_corner(corner, vdd, "the netlist signoff gave this bench", blocks["slew"], blocks["loop"], blocks["offset"])
        model_folder = folder / "model"
        model_folder.mkdir(exist_ok=True)
        (model_folder / "parameters.json").write_text(json.dumps(parameters, indent=1))
        _, _, _, model_settle, _ = model_run.full_scale(model_folder, parameters, CODE)
        rise, fall = model_boost(model_folder, parameters)
        transistors = transistor_settling(finish(*settle), vdd)
    except MeasureError as error:
        settle[1].kill()
        sys.exit(f"model bench: {error}")
    difference = (model_settle - transistors) / transistors * 100
    figures = {
        "transistor_settle_ns": transistors * 1e9,
        "model_settle_ns": model_settle * 1e9,
        "settle_error_signed_pct": difference,
        "settle_error_pct": abs(difference),
        "model_boost_ratio_rise": rise,
        "model_boost_ratio_fall": fall,
        "model_boost_ratio": min(rise, fall),
        "fit_slew_rise_15_vus": parameters["codes"][str(CODE)]["rate_rise"] / 1e6,
        "fit_slew_fall_15_vus": parameters["codes"][str(CODE)]["rate_fall"] / 1e6,
        "fit_crossover_mhz": parameters["loop"]["transfer"]["crossover_hz"] / 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
