"""Run the column model in Icarus, and make model-run's sweep, random-MAC record and histogram.

    python3 -m model.run model/parameters_tt.json build/model/run doc
"""

import json
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.column import STEPS, VREF
from measure.log import MeasureError
from measure.settle import settle_time
from model.fit import model_lines

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model/nougat_column.sv", ROOT / "model/testbench.sv"]
CELLS = 16
CODES = 16
BAND_LSB = 0.25
MAC_PERIODS = 100_000
MAC_SEED = 1
FULL_SCALE_CODES = (0, 15)
HISTOGRAM_STEP = 0.01  # LSB
SIMULATION_LIMIT = 1800  # seconds for one Icarus run


def compile_model(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)], capture_output=True, text=True)
    if done.returncode:
        raise MeasureError(f"iverilog failed: {done.stderr.strip()}")
    return image


def simulate(folder, parameters, run, code, output, **options):
    """Run one testbench run in folder with the parameters dict; return the output file."""
    folder = Path(folder)
    image = compile_model(folder)
    (folder / "parameters.txt").write_text(model_lines(parameters))
    arguments = [f"+run={run}", f"+code={code}", f"+output={output}"] + [f"+{name}={value}" for name, value in options.items()]
    with open(folder / f"{Path(output).stem}.log", "w") as log:
        done = subprocess.run(["vvp", "-n", str(image.name), *arguments], cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=SIMULATION_LIMIT)
    text = (folder / f"{Path(output).stem}.log").read_text()
    if done.returncode or "FATAL" in text or "error" in text.lower():
        raise MeasureError(f"the model run {run} at code {code} failed: {text.strip()[-400:]}")
    return folder / output


def read_wave(path):
    """Time in seconds and volts of a wave or slew run."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[1] != 2 or len(table) < 4:
        raise MeasureError(f"{path}: expected two columns of samples")
    return table[:, 0] * 1e-9, table[:, 1]


def full_scale(folder, parameters, code):
    """The settle bench's period at code: (times, volts, clock fall, settling time in seconds, final volts)."""
    time, volts = read_wave(simulate(folder, parameters, "wave", code, f"full_scale_{code}.txt"))
    clock_fall = (200e-9 if code == 15 else 500e-9)
    band = BAND_LSB * parameters["vdd"] / STEPS
    settle, final = settle_time(time, volts, clock_fall, time[-1], band)
    return time, volts, clock_fall, settle, final


def sweep(folder, parameters):
    """{(code, count): (final error in LSB, settling time in ns)} with every cell from a settled reset."""
    path = simulate(folder, parameters, "sweep", 0, "sweep.txt", resolution=0.2)
    lsb = parameters["vdd"] / STEPS
    cells, key, rows = {}, None, []
    for line in path.read_text().splitlines():
        if line.startswith("cell"):
            if key:
                cells[key] = rows
            key, rows = tuple(int(word) for word in line.split()[1:]), []
        else:
            rows.append([float(word) for word in line.split()])
    if key:
        cells[key] = rows
    if len(cells) != CODES * (CELLS + 1):
        raise MeasureError(f"the sweep gave {len(cells)} cells, not {CODES * (CELLS + 1)}")
    table = {}
    for (code, count), rows in cells.items():
        samples = np.array(rows)
        time, volts = samples[:, 0] * 1e-9, samples[:, 1]
        settle, final = settle_time(time, volts, time[0], time[-1], BAND_LSB * lsb)
        table[(code, count)] = ((final - VREF) / lsb + 2.5 - count, settle * 1e9)
    return table


def mac(folder, parameters, code, periods=MAC_PERIODS, seed=MAC_SEED):
    """Errors in LSB of a random-MAC record: every period's output against its own count."""
    path = simulate(folder, parameters, "mac", code, f"mac_{code}.txt", periods=periods, seed=seed)
    table = np.loadtxt(path, ndmin=2)
    if table.shape != (periods, 2):
        raise MeasureError(f"{path}: expected {periods} periods")
    lsb = parameters["vdd"] / STEPS
    return (table[:, 1] - VREF) / lsb + 2.5 - table[:, 0], table[:, 0]
