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
from measure.pattern import CELLS
from measure.settle import BAND_LSB, settle_time
from model.fit import model_lines

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model/nougat_column.sv", ROOT / "model/testbench.sv"]
CODES = 16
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


def histogram(errors_by_code):
    """(bin edges in LSB, {code: periods a bin}) over one range for every code."""
    low = min(np.floor(errors.min() / HISTOGRAM_STEP) for errors in errors_by_code.values()) * HISTOGRAM_STEP
    high = max(np.ceil(errors.max() / HISTOGRAM_STEP) for errors in errors_by_code.values()) * HISTOGRAM_STEP
    edges = np.arange(low, high + HISTOGRAM_STEP / 2, HISTOGRAM_STEP)
    if len(edges) < 2:
        edges = np.array([low, low + HISTOGRAM_STEP])
    return edges, {code: np.histogram(errors, edges)[0] for code, errors in errors_by_code.items()}


def write_records(out, parameters_path, parameters):
    """Every output of make model-run under out; returns what the summary page needs."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    table = sweep(out, parameters)
    with open(out / "sweep.csv", "w") as file:
        file.write("code,count,final_error_lsb,settle_ns\n")
        for (code, count), (error, settle) in sorted(table.items()):
            file.write(f"{code},{count},{error:.5f},{settle:.2f}\n")

    waves = {}
    for code in FULL_SCALE_CODES:
        time, volts, clock_fall, settle, _ = full_scale(out, parameters, code)
        waves[code] = settle
        with open(out / f"full_scale_{code:04b}.csv", "w") as file:
            file.write("time_ns,out_v\n")
            file.writelines(f"{moment * 1e9:.3f},{level:.6f}\n" for moment, level in zip(time, volts))

    errors = {code: mac(out, parameters, code)[0] for code in FULL_SCALE_CODES}
    edges, counts = histogram(errors)
    with open(out / "histogram.csv", "w") as file:
        file.write("error_lsb_low,error_lsb_high," + ",".join(f"periods_{code:04b}" for code in FULL_SCALE_CODES) + "\n")
        for index in range(len(edges) - 1):
            file.write(f"{edges[index]:.4f},{edges[index + 1]:.4f}," + ",".join(str(counts[code][index]) for code in FULL_SCALE_CODES) + "\n")
    summary = {
        "model": "model/nougat_column.sv",
        "parameters": str(parameters_path),
        "corner": parameters["corner"],
        "view": parameters["view"],
        "periods": MAC_PERIODS,
        "seed": MAC_SEED,
        "full_scale_settle_ns": {f"{code:04b}": waves[code] * 1e9 for code in FULL_SCALE_CODES},
        "codes": {
            f"{code:04b}": {"mean_lsb": float(errors[code].mean()), "sigma_lsb": float(errors[code].std()), "worst_lsb": float(np.abs(errors[code]).max())}
            for code in FULL_SCALE_CODES
        },
    }
    (out / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    return table, summary, edges, counts


def page(table, summary, edges, counts, picture):
    """doc/model_run.md: the sweep and the random-MAC record."""
    source = f"the model (model/nougat_column.sv) with {summary['parameters']}, fitted at {summary['corner']} on {summary['view']}"
    lines = [
        "# Model run",
        "",
        f"Generated by `make model-run` (model/run.py) from {source}. Do not edit by hand.",
        "",
        "## Every count at every code",
        "",
        "Each cell starts from a settled reset and transfers for 800 ns. The error is the settled output "
        "against VREF + (n - 2.5) LSB, and the settling time runs from the clock's fall to the last exit "
        "from the 0.25 LSB band, as the settle bench measures it. The rate column takes both phases as "
        "long as the slowest transfer, so it is an upper bound: the reset phase, the phase gaps and the "
        "sampling that follows are not in it.",
        "",
        "| Code | Worst error (LSB) | Slowest settling (ns) | At count | Rate with equal phases (MS/s) |",
        "|---|---|---|---|---|",
    ]
    for code in range(CODES):
        cells = {count: table[(code, count)] for count in range(CELLS + 1)}
        worst = max(cells.values(), key=lambda cell: abs(cell[0]))[0]
        slowest = max(cells, key=lambda count: cells[count][1])
        settle = cells[slowest][1]
        lines.append(f"| {code:04b} | {worst:+.3f} | {settle:.1f} | {slowest} | {1e3 / (2 * settle):.1f} |")
    lines += ["", "Settling time in ns at each count (columns) and code (rows):", "",
              "| Code | " + " | ".join(str(count) for count in range(CELLS + 1)) + " |",
              "|---|" + "---|" * (CELLS + 1)]
    for code in range(CODES):
        lines.append(f"| {code:04b} | " + " | ".join(f"{table[(code, count)][1]:.0f}" for count in range(CELLS + 1)) + " |")
    lines += [
        "",
        "## Random-MAC record",
        "",
        f"{summary['periods']:,} periods at each code (seed {summary['seed']}), with random weights and activations "
        "and the clock at the code's rate (1 MS/s at 0000, 2.5 MS/s at 1111). Each period starts wherever "
        "the last reset left the output. The output is sampled 0.1 ns before the next reset and compared "
        "with its own count. The noise is the .noise estimate of the loop, added at each sample. Both "
        "records draw the same weights, activations and noise from the one seed, so where every period "
        "settles well inside its phase, as the sweep above shows for both codes, their errors agree.",
        "",
        "| Code | Mean error (LSB) | Sigma (LSB) | Worst |error| (LSB) |",
        "|---|---|---|---|",
    ]
    for code, figures in summary["codes"].items():
        lines.append(f"| {code} | {figures['mean_lsb']:+.4f} | {figures['sigma_lsb']:.4f} | {figures['worst_lsb']:.4f} |")
    lines += ["", "| Error from (LSB) | to | " + " | ".join(f"Periods at {code:04b}" for code in FULL_SCALE_CODES) + " |",
              "|---|---|" + "---|" * len(FULL_SCALE_CODES)]
    for index in range(len(edges) - 1):
        if any(counts[code][index] for code in FULL_SCALE_CODES):
            lines.append(f"| {edges[index]:+.2f} | {edges[index + 1]:+.2f} | " + " | ".join(str(counts[code][index]) for code in FULL_SCALE_CODES) + " |")
    lines += ["", f"![Random-MAC error histogram]({picture})", ""]
    return "\n".join(lines)


def draw(edges, counts, summary, path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    centres = (edges[:-1] + edges[1:]) / 2
    for code, periods in counts.items():
        axes.step(centres, periods, where="mid", label=f"code {code:04b}")
    axes.set_xlabel("error (LSB)")
    axes.set_ylabel("periods")
    axes.set_title(f"Random-MAC error, model fitted at {summary['corner']}, {summary['periods']:,} periods", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m model.run PARAMETERS.json OUT_FOLDER DOC_FOLDER")
    parameters_path, out, doc = sys.argv[1:]
    try:
        parameters = json.loads(Path(parameters_path).read_text())
        table, summary, edges, counts = write_records(out, parameters_path, parameters)
    except (OSError, ValueError, KeyError, MeasureError) as error:
        sys.exit(f"model run: {error}")
    picture = Path(doc) / "model_histogram.png"
    draw(edges, counts, summary, picture)
    (Path(doc) / "model_run.md").write_text(page(table, summary, edges, counts, picture.name))
    print((Path(doc) / "model_run.md").read_text())


if __name__ == "__main__":
    main()
