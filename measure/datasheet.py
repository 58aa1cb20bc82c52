"""Datasheet and its plots, from the last signoff runs and the model run."""

import argparse
import csv
import hashlib
import json
import os
import re
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure.column import STEPS  # noqa: E402
from measure import pattern  # noqa: E402
from measure.log import MeasureError, need, read_values  # noqa: E402
from measure.wave import read_real  # noqa: E402

CORNERS = ("tt", "ss", "ff")
CODES = (0, 15)
# the netlists each run's values.csv may name: signoff names a whole-column row 'schematic', or
# 'configured' where it draws mismatch samples, and the drawn core's rows 'layout'
CONFIGS = {"nougat_column": ("schematic", "configured"), "column_core": ("layout",)}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
SLEW_CODES = 16
SETTLE_WINDOW = 200  # ns after the CLK fall that the settling plot shows
BAND_LSB = 0.25
MAX_PNG = 400e3
DPI = 90
COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}
FOLDER = re.compile(r"^(?P<corner>[a-z]+)(?:_code_(?P<code>\d+)(?:\.0+)?)?(?:_sample_(?P<sample>\d+))?$")
COUNT_HEADER = re.compile(r"^\s*period\s+count\s+output V\s+error LSB\s*$")
COUNT_ROW = re.compile(r"^\s*(\d+)\s+(\d+)\s+([-+]?\d*\.?\d+)\s+([-+]?\d*\.?\d+)\s*$")
PINS = [  # port name pattern, direction, function
    (r"WL\d+", "input", "Word line of one cell, high to write D into its latch"),
    (r"D", "input", "Write data, shared by the sixteen cells"),
    (r"X\d+", "input", f"Activation of one cell. It rises {pattern.RISE} ns after the CLK rise, or "
                       f"{pattern.RISE_AFTER_WRITE} ns after it in a period that writes weights, as in the benches, "
                       f"and falls {pattern.FALL_AFTER_CLOCK_FALL} ns after the CLK fall. An activation "
                       "that rises shortly before the CLK fall leaves part of its charge on the column line, and "
                       "the count fails at slow devices and 85 C. "
                       "A cell whose weight and activation are both 1 adds one LSB to OUT."),
    (r"CLK", "input", "Clock. High is the reset phase, and the fall starts the transfer phase."),
    (r"CODE\d", "input", "Slew-booster code, a static bus with CODE3 as the MSB. 0000 gives 1 MS/s and 1111 "
                         "gives 2.5 MS/s."),
    (r"IREF", "input", "Bias reference current, 5 uA into the pin"),
    (r"VREF", "input", "Reference voltage, 0.35 V. The column line is held at it."),
    (r"OUT", "output", "Output, VREF + (n - 2.5) * VDD/30 for count n at the end of the transfer phase"),
    (r"VDD", "supply", "Supply, 1.08 to 1.32 V"),
    (r"VSS", "supply", "Ground"),
]


def fail(text):
    raise MeasureError(text)


def number(value):
    return f"{value:.6g}"


def cell(text):
    return str(text).replace("|", "\\|")


def file_time(path):
    return datetime.fromtimestamp(Path(path).stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def load_json(path):
    path = Path(path)
    if not path.is_file():
        fail(f"no {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        fail(f"{path} is not JSON: {error}")


def read_csv(path, header):
    """The rows of a CSV file as dicts; a missing file or another header raises."""
    path = Path(path)
    if not path.is_file():
        fail(f"no {path}")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != header:
        fail(f"{path}: the header is {rows[0] if rows else 'missing'}, not {','.join(header)}")
    for line, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            fail(f"{path} line {line}: {len(row)} fields, not {len(header)}")
    return [dict(zip(header, row)) for row in rows[1:]], path


def to_float(text, where):
    try:
        value = float(text)
    except ValueError:
        fail(f"{where}: '{text}' is not a number")
    if not np.isfinite(value):
        fail(f"{where}: {text}")
    return value


# signoff runs

def corner_of(where):
    return where.split(" ")[0].rstrip(",")


def read_values_csv(path, netlists, model_rows=()):
    """{row: [(where, value, unit)]} of a run's values.csv, every line on one of the given netlists (or,
    for the model bench's rows, 'model')."""
    rows, path = read_csv(path, VALUES_HEADER)
    found = {}
    for line, row in enumerate(rows, 2):
        if row["netlist"] not in netlists and not (row["row"] in model_rows and row["netlist"] == "model"):
            fail(f"{path} line {line}: netlist '{row['netlist']}', where this run must say "
                 f"{' or '.join(repr(netlist) for netlist in netlists)}")
        if not row["row"] or corner_of(row["where"]) not in CORNERS:
            fail(f"{path} line {line}: no row name or no corner tt, ss or ff in '{row['where']}'")
        found.setdefault(row["row"], []).append((row["where"], to_float(row["value"], f"{path} line {line}"),
                                                 row["unit"]))
    if not found:
        fail(f"{path} holds no figure")
    return found


def read_table(path):
    """{about: {'limit': text, 'status': text}} of a run's table.md."""
    path = Path(path)
    if not path.is_file():
        fail(f"no {path}")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    split = [[part.strip().replace("\\|", "|") for part in re.split(r"(?<!\\)\|", line.strip()[1:-1])]
             for line in lines]
    if len(split) < 2 or split[0] != TABLE_HEADER:
        fail(f"{path}: the header is not {' | '.join(TABLE_HEADER)}")
    rows = {}
    for cells in split[2:]:
        if len(cells) != len(TABLE_HEADER) or not cells[0] or not cells[-1] or cells[0] in rows:
            fail(f"{path}: garbled or repeated row {cells[0] if cells else ''}")
        rows[cells[0]] = {"limit": cells[1], "status": cells[-1]}
    return rows


def view_of(config):
    """What a configuration simulates: the drawn core alone, the whole column on the drawn core, or the
    schematic."""
    if config.get("library", {}).get("layout"):
        return "extracted layout"
    if any(cell.get("layout") for cell in config.get("cell", [])):
        return "extracted core in the schematic column"
    return "schematic"


def load_config(root, name):
    """[(spec, group)] of signoff/NAME.toml, the included limits first (group 'specification'), its corners
    and its view."""
    path = Path(root) / "signoff" / f"{name}.toml"
    if not path.is_file():
        fail(f"no {path}")
    config = tomllib.loads(path.read_text())
    specs = []
    if "include" in config:
        included = tomllib.loads((Path(root) / config["include"]).read_text())
        specs += [(spec, "specification") for spec in included.get("spec", [])]
    specs += [(spec, "project") for spec in config.get("spec", [])]
    corners = included.get("corner", []) if "include" in config else config.get("corner", [])
    return specs, corners, view_of(config)


def limit_text(spec):
    parts = ([f"at least {spec['min']:g}"] if "min" in spec else []) + (
        [f"at most {spec['max']:g}"] if "max" in spec else [])
    return ", ".join(parts) or "none"


class Run:
    """The last signoff run of one configuration."""

    def __init__(self, signoff_root, root, name, source="the last make test in this tree"):
        self.name, self.folder, self.source = name, Path(signoff_root) / name, source
        report = load_json(self.folder / "report.json")
        if report.get("name") != name or not isinstance(report.get("verdict"), str):
            fail(f"{self.folder / 'report.json'} names no verdict of a run of {name}")
        self.report, self.verdict = report, report["verdict"]
        self.time = file_time(self.folder / "report.json")
        self.digest = hashlib.sha256((self.folder / "report.json").read_bytes()).hexdigest()[:12]
        self.netlists = CONFIGS[name]
        specs, self.corners, self.view = load_config(root, name)
        self.specs = {spec["name"]: (spec, group) for spec, group in specs}
        self.model_rows = [row for row, (spec, _) in self.specs.items() if spec["figure"].startswith("model.")]
        self.values = read_values_csv(self.folder / "spec" / "values.csv", self.netlists, self.model_rows)
        self.table = read_table(self.folder / "spec" / "table.md")
        abouts = {spec["about"] for spec, _ in specs}
        for about in self.table:
            if about not in abouts:
                fail(f"{self.folder}/spec/table.md row '{about}' is not in signoff/{name}.toml: the run is older "
                     "than the configuration, so run signoff again")
        for row in self.values:
            if row not in self.specs:
                fail(f"{self.folder}/spec/values.csv row {row} is not in signoff/{name}.toml")

    def label(self):
        return (f"{self.name} run ({self.view}) with verdict {self.verdict}, report.json written {self.time} "
                f"(sha256 {self.digest}), from {self.source}")

    def short(self):
        return f"{self.name} ({self.view}), {self.verdict}, {self.time}"

    def folder_of(self, bench, corner, code=None):
        """The run's folder of a bench at a corner (and code)."""
        base = self.folder / "spec" / bench
        for folder in sorted(base.glob(f"{corner}*")):
            match = FOLDER.match(folder.name)
            if match and match["corner"] == corner and not match["sample"] and (
                    code is None and not match["code"] or code is not None and match["code"]
                    and int(match["code"]) == code):
                return folder
        fail(f"{self.name}: no {bench} run at {corner}" + ("" if code is None else f", code {code:04b}")
             + f" under {base}")


def margin(value, spec):
    """Distance to the nearer limit, negative when outside."""
    sides = ([value - spec["min"]] if "min" in spec else []) + ([spec["max"] - value] if "max" in spec else [])
    return min(sides) if sides else -value


def worst(values, spec):
    return min(values, key=lambda value: margin(value, spec))


def place(where):
    code = re.search(r"code=(\d+)", where)
    return corner_of(where) + (f", {int(code[1]):04b}" if code else "")


def summary(entries, spec):
    """(min, typical, max) texts of a row's figures: extremes over every corner, the tt figure the worst at tt."""
    values = [value for _, value, _ in entries]
    low, high = int(np.argmin(values)), int(np.argmax(values))
    typical = [value for where, value, _ in entries if corner_of(where) == "tt"]
    return (f"{number(values[low])} ({place(entries[low][0])})",
            number(worst(typical, spec)) if typical else "no tt figure",
            f"{number(values[high])} ({place(entries[high][0])})")


def row_cells(run, name):
    """[min, typical, max, status] of a row in one run; not run where the run does not hold it."""
    if name not in run.specs:
        return ["not run"] * 3 + [f"not run (no such row in {run.name})"]
    spec = run.specs[name][0]
    entries = run.values.get(name)
    status = run.table.get(spec["about"])
    if entries is None:
        if status and not status["status"].startswith("not measured"):
            fail(f"{run.folder}: table.md says '{status['status']}' for {name}, but values.csv holds no figure")
        return ["not run"] * 3 + ["not run"]
    if status is None:
        fail(f"{run.folder}: values.csv holds {name}, but table.md has no row for it")
    if status["limit"] != limit_text(spec):
        fail(f"{run.folder}: the run judged {name} {status['limit']}, signoff/{run.name} now says "
             f"{limit_text(spec)}: run signoff again")
    if len({unit for _, _, unit in entries}) != 1:
        fail(f"{run.folder}: values.csv gives {name} in more than one unit")
    return list(summary(entries, spec)) + [status["status"].replace("not measured", "not run")]


def spec_tables(schematic, extracted):
    """Markdown of the specification and project rows, the whole column's run and the drawn core's side by
    side."""
    names = {"specification": [], "project": []}
    for run in (schematic, extracted):
        for name, (_, group) in run.specs.items():
            if not any(name in group_names for group_names in names.values()):
                names[group].append(name)
    lines = []
    for group, title in (("specification", "Specification rows"), ("project", "Project rows")):
        lines += [f"### {title}", "", f"The whole-column columns come from the {schematic.label()}. The "
                  f"drawn-core columns come from the {extracted.label()}.", "",
                  "| Row | Limit | Unit | Whole column min | typ (tt) | max | Status | Drawn core min | typ (tt) "
                  "| max | Status |", "|---" * 11 + "|"]
        for name in names[group]:
            spec = (schematic.specs.get(name) or extracted.specs[name])[0]
            about = spec["about"] + (" (stretch)" if spec.get("stretch") and "stretch" not in spec["about"] else "")
            cells = [about, limit_text(spec), spec.get("unit", "")] + row_cells(schematic, name)
            cells += row_cells(extracted, name)
            if name in extracted.specs and limit_text(extracted.specs[name][0]) != cells[1]:
                cells[-1] += f" (limit {limit_text(extracted.specs[name][0])})"
            lines.append("| " + " | ".join(cell(text) for text in cells) + " |")
        lines.append("")
    return lines


# bench folders

def read_count_table(path):
    """(count, error LSB) arrays of the table that measure.column prints."""
    lines = Path(path).read_text(errors="replace").splitlines() if Path(path).is_file() else fail(f"no {path}")
    start = [index for index, line in enumerate(lines) if COUNT_HEADER.match(line)]
    if len(start) != 1:
        fail(f"{path}: {len(start)} tables 'period count output V error LSB', not one")
    rows = []
    for line in lines[start[0] + 1:]:
        match = COUNT_ROW.match(line)
        if not match:
            break
        rows.append((int(match[2]), float(match[4])))
    if not rows or any(not 0 <= count <= 16 for count, _ in rows):
        fail(f"{path}: no period under the table, or a count outside 0 to 16")
    return np.array([row[0] for row in rows]), np.array([row[1] for row in rows])


def read_slew(path):
    """(rising, falling) slew rates in V/us at codes 0 to 15."""
    values = read_values(path)
    return tuple(np.array([need(values, f"slew_{edge}_{code}_vus") for code in range(SLEW_CODES)])
                 for edge in ("rise", "fall"))


def read_offsets(run):
    """{code: offsets in mV} of the offset bench's tt samples."""
    found = {}
    for folder in sorted((run.folder / "spec" / "offset").glob("tt_code_*_sample_*")):
        match = FOLDER.match(folder.name)
        if match and match["corner"] == "tt" and int(match["code"]) in CODES:
            found.setdefault(int(match["code"]), []).append(need(read_values(folder / "post.log"), "offset_mv"))
    for code in CODES:
        if len(found.get(code, [])) < 2:
            fail(f"{run.name}: fewer than two offset samples at tt, code {code:04b}")
    return {code: np.array(values) for code, values in found.items()}


def read_model_wave(path):
    rows, path = read_csv(path, ["time_ns", "out_v"])
    time = np.array([to_float(row["time_ns"], path) for row in rows])
    volts = np.array([to_float(row["out_v"], path) for row in rows])
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        fail(f"{path}: fewer than two samples, or time does not rise")
    return time, volts


def read_histogram(path, periods):
    rows, path = read_csv(path, ["error_lsb_low", "error_lsb_high", "periods_0000", "periods_1111"])
    table = np.array([[to_float(row[key], path) for key in row] for row in rows])
    if len(table) < 1 or np.any(table[:, 1] <= table[:, 0]) or np.any(table[1:, 0] != table[:-1, 1]):
        fail(f"{path}: the bins are empty, inverted or not contiguous")
    counts = table[:, 2:]
    if np.any(counts < 0) or np.any(counts != np.round(counts)):
        fail(f"{path}: a period count is negative or not whole")
    for column, code in enumerate(("0000", "1111")):
        if counts[:, column].sum() != periods:
            fail(f"{path}: {counts[:, column].sum():.0f} periods at code {code}, summary.json says {periods}")
    return np.append(table[:, 0], table[-1, 1]), counts


def read_sweep(path):
    rows, path = read_csv(path, ["code", "count", "final_error_lsb", "settle_ns"])
    table = np.array([[to_float(row[key], path) for key in row] for row in rows])
    keys = {(int(code), int(count)) for code, count in table[:, :2]}
    if len(table) != SLEW_CODES * 17 or keys != {(c, n) for c in range(SLEW_CODES) for n in range(17)}:
        fail(f"{path}: not one line for each of the 16 codes and 17 counts")
    return table


class Model:
    """The model run's files."""

    def __init__(self, model_root, root, parameters=None):
        folder = Path(model_root)
        if not (folder / "summary.json").is_file():
            fail(f"no model run at {folder} (summary.json missing): make model-run first")
        summary_file = folder / "summary.json"
        self.summary = load_json(summary_file)
        for key in ("model", "parameters", "corner", "periods", "seed", "codes"):
            if key not in self.summary:
                fail(f"{summary_file} has no '{key}'")
        periods = self.summary["periods"]
        if not isinstance(periods, int) or periods <= 0:
            fail(f"{summary_file}: periods {periods!r}")
        for code in ("0000", "1111"):
            for key in ("mean_lsb", "sigma_lsb", "worst_lsb"):
                value = self.summary["codes"].get(code, {}).get(key)
                if not isinstance(value, (int, float)) or isinstance(value, bool):
                    fail(f"{summary_file}: no {key} of code {code}")
        self.parameters_path = Path(parameters or Path(root) / self.summary["parameters"])
        parameters_data = load_json(self.parameters_path)
        if "runs" not in parameters_data:
            fail(f"{self.parameters_path} does not say which runs made it ('runs')")
        self.runs = parameters_data["runs"]
        self.waves = {code: read_model_wave(folder / f"full_scale_{code:04b}.csv") for code in CODES}
        self.edges, self.counts = read_histogram(folder / "histogram.csv", periods)
        self.sweep = read_sweep(folder / "sweep.csv")
        self.time = file_time(summary_file)

    def label(self):
        summary, runs = self.summary, self.runs
        if isinstance(runs, dict):
            runs = ", ".join(f"{key} {value}" for key, value in runs.items())
        elif isinstance(runs, list):
            runs = ", ".join(map(str, runs))
        return (f"model run of {summary['model']} at {summary['corner']} with parameters {summary['parameters']} "
                f"(made from {runs}), {summary['periods']} periods and seed {summary['seed']}, summary.json "
                f"written {self.time}")


# plots

def save(figure, out, name):
    path = Path(out) / f"datasheet_{name}.png"
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    if path.stat().st_size > MAX_PNG:
        fail(f"{path} is {path.stat().st_size} bytes, over {MAX_PNG:.0f}")
    return path.name


def after_clock(time_ns, clock_fall_s):
    return np.asarray(time_ns) - clock_fall_s * 1e9


def settle_traces(extracted, model, code):
    """Transistor and model steps at tt against the time after the CLK fall (ns), volts and LSB from settled."""
    folder = extracted.folder_of("settle", "tt", code)
    time, (volts,) = read_real(folder / "settle_wave.txt", 1)
    bench, post = read_values(folder / "run.log"), read_values(folder / "post.log")
    clock, final = need(bench, "clock_fall"), need(post, "final_v")
    lsb = (need(bench, "supply_pin") - need(bench, "ground_pin")) / STEPS
    model_time, model_volts = model.waves[code]
    return {"x": after_clock(time * 1e9, clock), "volts": volts, "lsb": (volts - final) / lsb,
            "model_x": after_clock(model_time, clock), "model_volts": model_volts,
            "model_lsb": (model_volts - final) / lsb, "settle_ns": need(post, "settle_ns")}


def plot_settling(extracted, model, out):
    figure, axes = plt.subplots(2, 2, figsize=(9, 6), sharex="col")
    for column, code in enumerate(CODES):
        trace = settle_traces(extracted, model, code)
        top, bottom = axes[0][column], axes[1][column]
        top.plot(trace["x"], trace["volts"], color="black", label=f"transistors, {extracted.view}")
        top.plot(trace["model_x"], trace["model_volts"], color="tab:orange", linestyle="--", label="model")
        bottom.plot(trace["x"], trace["lsb"], color="black")
        bottom.plot(trace["model_x"], trace["model_lsb"], color="tab:orange", linestyle="--")
        for axis in (top, bottom):
            axis.axvline(trace["settle_ns"], color="grey", linestyle=":")
            axis.set_xlim(-20, min(trace["x"][-1], SETTLE_WINDOW))
            axis.grid(alpha=0.3)
        bottom.axhspan(-BAND_LSB, BAND_LSB, color="tab:green", alpha=0.2)
        bottom.set_ylim(-2, 2)
        top.set_title(f"code {code:04b}, tt: settled in {trace['settle_ns']:.4g} ns")
        bottom.set_xlabel("time after the CLK fall (ns)")
    axes[0][0].set_ylabel("OUT (V)")
    axes[1][0].set_ylabel("OUT - settled (LSB)")
    axes[0][0].legend(fontsize=8)
    figure.suptitle(f"Full-scale step: {extracted.short()}; model at {model.summary['corner']}", fontsize=9)
    figure.tight_layout()
    caption = (f"Full-scale step (count 16) at tt over the first {SETTLE_WINDOW} ns after the CLK fall. The solid "
               "trace is the extracted core inside the schematic column, from the settle bench of the "
               f"{extracted.label()}. The dashed trace is the {model.label()}. The lower plots give the output "
               f"relative to the settled transistor level in LSB, with the {BAND_LSB} LSB band and the settling "
               "time measured by the settle bench.")
    return save(figure, out, "settling"), caption


def sources(runs):
    return " ".join(f"The {run.view} plots come from the {run.label()}." for run in runs)


def plot_slew(runs, out):
    figure, axes = plt.subplots(1, len(runs), figsize=(9, 3.8), sharey=True)
    for axis, run in zip(axes, runs):
        for corner in CORNERS:
            rising, falling = read_slew(run.folder_of("slew", corner) / "post.log")
            axis.plot(range(SLEW_CODES), rising, color=COLOURS[corner], marker="o", ms=3, label=f"{corner} rising")
            axis.plot(range(SLEW_CODES), falling, color=COLOURS[corner], marker="v", ms=3, linestyle="--",
                      label=f"{corner} falling")
        axis.set_title(f"{run.view} ({run.name})", fontsize=9)
        axis.set_xlabel("code")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("slew rate (V/us)")
    figure.suptitle("Slew rate: " + "; ".join(run.short() for run in runs), fontsize=9)
    axes[0].legend(fontsize=7, ncol=2)
    figure.tight_layout()
    caption = ("Slew rate of the output against the booster code at tt, ss and ff, from the slew bench. Rising "
               "steps are solid and falling steps dashed. " + sources(runs))
    return save(figure, out, "slew"), caption


def plot_count_error(schematic, out):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.8), sharey=True)
    for axis, code in zip(axes, CODES):
        for corner in CORNERS:
            counts, errors = read_count_table(schematic.folder_of("column", corner, code) / "post.log")
            order = np.argsort(counts, kind="stable")
            axis.plot(counts[order], errors[order], color=COLOURS[corner], marker="o", ms=3, label=corner)
        axis.set_title(f"code {code:04b}", fontsize=9)
        axis.set_xlabel("count")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("error (LSB)")
    axes[0].legend(fontsize=8)
    figure.suptitle(f"Count error: {schematic.short()}", fontsize=9)
    figure.tight_layout()
    caption = ("Output error against the count at tt, ss and ff, with one point for each period of the written "
               f"MAC pattern (column bench). The figures come from the {schematic.label()}.")
    return save(figure, out, "count_error"), caption


def plot_offset(runs, out):
    figure, axes = plt.subplots(len(runs), 2, figsize=(9, 5.5), sharex=True)
    samples = {run.name: read_offsets(run) for run in runs}
    every = np.concatenate([values for found in samples.values() for values in found.values()])
    bins = np.linspace(min(every.min(), -6), max(every.max(), 6), 25)
    for row, run in zip(axes, runs):
        for axis, code in zip(row, CODES):
            values = samples[run.name][code]
            axis.hist(values, bins=bins, color="tab:blue")
            for limit in (-6, 6):
                axis.axvline(limit, color="tab:red", linestyle="--")
            axis.set_title(f"{run.view}, code {code:04b}: {len(values)} seeds, mean {values.mean():.3g} mV",
                           fontsize=9)
            axis.grid(alpha=0.3)
    for axis in axes[-1]:
        axis.set_xlabel("input offset (mV)")
    figure.suptitle("Offset: " + "; ".join(run.short() for run in runs), fontsize=9)
    figure.tight_layout()
    caption = ("Input-referred offset at tt with mismatch, one seed for each sample, at both codes (offset bench). "
               "The dashed lines mark the limit of +/-6 mV. " + sources(runs))
    return save(figure, out, "offset"), caption


def plot_histogram(model, out):
    figure, axis = plt.subplots(figsize=(7, 3.8))
    for column, code in enumerate(("0000", "1111")):
        axis.stairs(model.counts[:, column], model.edges, label=f"code {code}", linewidth=1.5)
    axis.set_xlabel("error (LSB)")
    axis.set_ylabel("periods")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.suptitle(f"Random MAC error: model {model.summary['model']} at {model.summary['corner']}, "
                    f"seed {model.summary['seed']}, {model.time}", fontsize=9)
    figure.tight_layout()
    stats = " ".join(f"At code {code} the mean is {figures['mean_lsb']:.4g} LSB, sigma {figures['sigma_lsb']:.4g} "
                     f"LSB and worst {figures['worst_lsb']:.4g} LSB." for code, figures in
                     sorted(model.summary["codes"].items()))
    caption = f"Error of random MAC periods from the {model.label()}. {stats}"
    return save(figure, out, "model_histogram"), caption


# datasheet

def pins(spice):
    """[(ports, direction, function)] of the nougat_column subcircuit, indexed ports grouped."""
    text = Path(spice).read_text() if Path(spice).is_file() else fail(f"no {spice}")
    match = re.search(r"^\.subckt\s+nougat_column\s+(.*?)\n(?!\+)", text, re.M | re.S | re.I)
    if not match:
        fail(f"{spice} holds no .subckt nougat_column")
    ports = match[1].replace("\n+", " ").split()
    table = []
    for pattern, direction, function in PINS:
        group = [port for port in ports if re.fullmatch(pattern, port)]
        if not group:
            fail(f"{spice}: no port {pattern} in nougat_column")
        table.append((group[0] if len(group) == 1 else f"{group[0]} to {group[-1]}", direction, function))
    unknown = [port for port in ports if not any(re.fullmatch(pattern, port) for pattern, _, _ in PINS)]
    if unknown:
        fail(f"{spice}: nougat_column port {', '.join(unknown)} has no function in measure/datasheet.py")
    return table


def diagram(readme):
    text = Path(readme).read_text() if Path(readme).is_file() else fail(f"no {readme}")
    blocks = [block for block in re.findall(r"^```\n(.*?)^```", text, re.M | re.S) if "compute_cell" in block]
    return blocks[0] if blocks else fail(f"{readme} holds no block diagram")


def model_rows(schematic):
    names = schematic.model_rows
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Status |", "|---" * (len(CORNERS) + 3) + "|"]
    for name in names:
        spec = schematic.specs[name][0]
        entries = schematic.values.get(name, [])
        cells = []
        for at in CORNERS:
            values = [value for where, value, _ in entries if corner_of(where) == at]
            cells.append(f"{number(worst(values, spec))} {spec.get('unit', '')}".strip() if values else "not run")
        status = row_cells(schematic, name)[-1]
        lines.append(f"| {cell(spec['about'])} | {limit_text(spec)} {spec.get('unit', '')} | " + " | ".join(cells)
                     + f" | {cell(status)} |")
    return lines


def write(args):
    root, out = Path(args.root), Path(args.out)
    signoff_root = Path(args.signoff_root or root / "build" / "signoff")
    schematic, extracted = (Run(signoff_root, root, name, args.source) for name in CONFIGS)
    model = Model(args.model_root or root / "build" / "model" / "run", root, args.parameters)
    layout = root / "doc" / "column_core_layout.png"
    if not layout.is_file():
        fail(f"no {layout}")
    out.mkdir(parents=True, exist_ok=True)
    plots = [
        ("Full-scale settling", *plot_settling(extracted, model, out)),
        ("Slew rate against code", *plot_slew([schematic, extracted], out)),
        ("Count error against count", *plot_count_error(schematic, out)),
        ("Offset", *plot_offset([schematic, extracted], out)),
        ("Random-MAC error (model)", *plot_histogram(model, out)),
    ]
    checks = extracted.report.get("checks", {})
    physical = " and ".join(f"{check.upper()} {item['status']} ({item['text']})" for check in ("drc", "lvs")
                            for item in checks.get(check, {}).get("items", [])) or "no DRC or LVS result"
    corners = ", ".join(f"{corner['name']} ({corner['vdd']} V, {corner['temp']} C)" for corner in schematic.corners)
    lines = [
        "Generated by measure/datasheet.py from `make datasheet`; do not edit by hand.", "",
        "# nougat-column", "",
        "nougat-column is the read-out of one compute-in-memory column on IHP SG13G2. Sixteen compute cells "
        "each hold a weight bit in a 6T latch and AND it with an activation bit onto a unit MIM capacitor on a "
        "shared column line. A two-stage Miller charge amplifier holds the column line at VREF = 0.35 V and "
        "moves the column charge onto a 30-unit feedback capacitor, so the output steps by one LSB = VDD/30 for "
        "each cell whose weight and activation are both 1. A slew booster adds first-stage tail current while "
        "the amplifier slews. Its static 4-bit code sets the rate, with code 0000 for 1 MS/s and code 1111 for "
        "2.5 MS/s. The bias is static and takes a 5 uA reference current.", "",
        "## Block diagram", "", "```", diagram(root / "README.md").rstrip("\n"), "```", "",
        "## Pins", "", "Ports of the nougat_column subcircuit in spice/nougat_column.spice.", "",
        "| Pin | Direction | Function |", "|---|---|---|",
        *[f"| {name} | {direction} | {function} |" for name, direction, function in pins(root / "spice" /
                                                                                         "nougat_column.spice")],
        "", "## Operating conditions", "",
        "| Condition | Value |", "|---|---|",
        "| Supply VDD | 1.08 to 1.32 V |", "| Temperature | -20 to 85 C |",
        "| Code 0000 | 1 MS/s, period 1000 ns |", "| Code 1111 | 2.5 MS/s, period 400 ns |",
        "| VREF | 0.35 V |", "| IREF | 5 uA |", "| Load on OUT | 1 pF through 100 ohm |",
        "| Output for count n | VREF + (n - 2.5) * VDD/30, with 1 LSB = VDD/30 |",
        f"| Corners of the runs | {corners} |", "",
        "## Specification", "",
        "Minimum and maximum are taken over all figures of a row, with the corner and code in brackets. Typical "
        "is the tt figure, or the one nearest its limit where the row has several at tt. The status is the one "
        "that the run reported. A row that a run does not contain, or has no figure for, is marked not run.", "",
        *spec_tables(schematic, extracted),
        "### Model bench rows", "", f"These rows come from the {schematic.label()}.", "", *model_rows(schematic), "",
        "### Model sweep", "", "Worst final error and slowest settling over counts 0 to 16 at each code, from the "
        f"{model.label()}.", "",
        "| Code | Worst final error (LSB) | at count | Slowest settling (ns) | at count |", "|---|---|---|---|---|",
    ]
    for code in range(SLEW_CODES):
        rows = model.sweep[model.sweep[:, 0] == code]
        error, slow = rows[np.argmax(np.abs(rows[:, 2]))], rows[np.argmax(rows[:, 3])]
        lines.append(f"| {code:04b} | {number(error[2])} | {error[1]:.0f} | {number(slow[3])} | {slow[1]:.0f} |")
    lines += ["", "## Plots", ""]
    for title, name, caption in plots:
        lines += [f"### {title}", "", f"![{title}]({name})", "", caption, ""]
    lines += ["### Layout of the core", "", f"![column_core layout]({os.path.relpath(layout, out)})", "",
              "The drawn column_core, pictured by layout/picture.py (doc/column_core_layout.png). The "
              f"{extracted.label()} reports {physical}.", ""]
    (out / "datasheet.md").write_text("\n".join(lines))
    return out / "datasheet.md"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet and its plots.")
    parser.add_argument("--root", default=".", help="project root (signoff/, spice/, README.md, doc/)")
    parser.add_argument("--signoff-root", help="folder of the signoff runs (default ROOT/build/signoff)")
    parser.add_argument("--model-root", help="folder of the model run (default ROOT/build/model/run)")
    parser.add_argument("--parameters", help="model parameters (default: the file summary.json names)")
    parser.add_argument("--out", default="doc", help="folder for datasheet.md and its plots")
    parser.add_argument("--source", default="the last make test in this tree", help="where the signoff runs were made")
    args = parser.parse_args(argv)
    try:
        print(f"wrote {write(args)}")
    except (MeasureError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"datasheet: {error}")
    except KeyError as error:
        sys.exit(f"datasheet: an input lacks the key {error}")


if __name__ == "__main__":
    main()
