"""Fit the column model's figures from the slew, loop, offset and noise runs of one corner.

    python3 -m model.fit CORNER VIEW ROOT > model/parameters_CORNER.json

Each step of the slew bench gives its code's slew rate (the 30 to 70% slope, as measure/slew.py
takes it, less the unboosted part of a late booster), and a fit of the model's own transition to
the waveform gives the dead time, the recovery time and the landing. The fit weighs every sample by
the inverse of its distance from the final value plus a sixteenth of an LSB, so the tail that sets
the settling time counts as much as the slew. The boosted steps arrive a few mV short of their final
value and creep in on the loop, so the crossing of the 0.25 LSB band hangs on the last few mV.
"""

import itertools
import json
import re
import sys
from datetime import datetime, timezone
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

from measure import loop as loop_measure
from measure import offset as offset_measure
from measure.column import STEPS, VREF
from measure.log import MeasureError, need, read_values
from measure.pattern import CELLS
from measure.slew import HIGH, LOW, slew_rate, turn_on_delay
from measure.wave import read_real
from model.equations import Loop, Slew, transition

SETTLED_FROM = 0.8  # share of the hold after which the output counts as settled
WEIGHT_LSB = 1 / 16  # added to each sample's distance from the final value in its weight
EDGE = 5e-9  # seconds kept clear of the next step's edge
BEFORE = (15e-9, 6e-9)  # window before a step, clear of the phase switches, for its start level
GRID = 0.25e-9
DEAD_LIMIT = 30e-9
RECOVERY_LIMIT = 50e-9
DEAD_STARTS = (0.5, 1.5, 2.5, 3.5, 5.0)  # ns
RECOVERY_STARTS = tuple(np.arange(-10, 20.1, 1.5))  # ns
LANDING_STARTS = (0.0, 0.25, 0.5, 0.75, 1.0)
SEARCHES = 3  # simplex searches, from the best grid points


def step_levels(time, volts, start, hold):
    """Level before the step and the settled level after it."""
    before = (time >= start - BEFORE[0]) & (time <= start - BEFORE[1])
    after = (time >= start + SETTLED_FROM * hold) & (time <= start + hold - EDGE)
    if before.sum() < 3 or after.sum() < 3:
        raise MeasureError("the waveform has too few samples around a step")
    return float(np.median(volts[before])), float(np.mean(volts[after]))


def boosted_rate(slope, unboosted, turn_on, distance):
    """The boosted rate that gives the measured 30 to 70% slope after turn_on at the unboosted rate.

    Where the booster turns on late, the unboosted part reaches into the 30 to 70% window, so the
    slope there is slower than the boosted rate itself.
    """
    early = unboosted * turn_on
    low, high = LOW * distance, HIGH * distance
    if early <= low or early >= high or slope <= unboosted:
        return slope
    remaining = (high - low) / slope - (early - low) / unboosted
    return (high - early) / remaining if remaining > 0 else slope


def fit_step(time, volts, start, hold, loop, unboosted, turn_on, band):
    """(Slew, rms residual in volts) of the step that starts at start."""
    if not np.all(np.isfinite(volts)):
        raise MeasureError("the waveform holds samples that are not numbers")
    rate = abs(slew_rate(time, volts, start, start + hold))
    first, final = step_levels(time, volts, start, hold)
    grid = np.arange(start, start + hold - EDGE, GRID)
    reference = np.interp(grid, time, volts)
    weight = 1 / (np.abs(reference - final) + band)

    boosted = boosted_rate(rate, unboosted or rate, turn_on, abs(final - first))

    # times in ns, so that the solver's steps suit every figure
    def slew_of(figures):
        dead, recovery, landing = figures
        return Slew(boosted, unboosted or boosted, turn_on, float(dead) * 1e-9, float(recovery) * 1e-9, float(landing))

    def residual(figures):
        slew = slew_of(figures)
        model = np.array([transition(first, final, moment - start, slew, loop) for moment in grid])
        return (model - reference) * weight

    # the cost has many local minima in the recovery, so the solver starts from the best of a coarse grid
    starts = itertools.product(DEAD_STARTS, RECOVERY_STARTS, LANDING_STARTS)
    ranked = sorted(starts, key=lambda figures: np.sum(residual(figures) ** 2))
    # the cost is piecewise smooth, so a simplex search suits it better than gradients
    bounds = [(0, DEAD_LIMIT * 1e9), (-RECOVERY_LIMIT * 1e9, RECOVERY_LIMIT * 1e9), (0, 1)]
    searches = [minimize(lambda figures: np.sum(residual(figures) ** 2), start_figures, method="Nelder-Mead", bounds=bounds,
                         options={"xatol": 1e-3, "fatol": 1e-12, "maxiter": 2000}) for start_figures in ranked[:SEARCHES]]
    fitted = min(searches, key=lambda search: search.fun)
    if not fitted.success:
        raise MeasureError(f"the step fit did not converge: {fitted.message}")
    error = residual(fitted.x) / weight
    return slew_of(fitted.x), float(np.sqrt(np.mean(error**2))), first, final


def loop_figures(values, name):
    crossover = need(values, f"crossover_{name}_mhz") * 1e6
    margin = need(values, f"phase_margin_{name}_deg")
    loop = Loop.from_crossover(crossover, margin)
    return loop, {"crossover_hz": crossover, "margin_deg": margin, "unity_rad_s": loop.unity, "lag_s": loop.lag}


def slew_codes(folder):
    codes = sorted(int(path.stem.split("_")[1]) for path in Path(folder).glob("slew_*.txt"))
    if 0 not in codes:
        raise MeasureError(f"no code-0000 step in {folder}")
    return codes


def fit_corner(corner, vdd, view, slew_folder, loop_folder, offset_folder, noise_folder=None):
    """Every figure the model reads, with the runs that gave them."""
    band = WEIGHT_LSB * vdd / STEPS
    loop_values = loop_measure.compute(read_values(Path(loop_folder) / "run.log"), Path(loop_folder))
    transfer, transfer_figures = loop_figures(loop_values, "transfer")
    _, reset_figures = loop_figures(loop_values, "reset")
    # several mismatch samples give their mean, the systematic offset
    offset_folders = offset_folder if isinstance(offset_folder, list) else [offset_folder]
    offset = np.mean([offset_measure.compute(read_values(Path(folder) / "run.log"))["offset_mv"] for folder in offset_folders]) / 1e3
    noise = 0.0
    if noise_folder:
        noise = need(read_values(Path(noise_folder) / "post.log"), "noise_uv_rms") * 1e-6

    slew_values = read_values(Path(slew_folder) / "run.log")
    rise, fall = need(slew_values, "step_rise"), need(slew_values, "step_fall")
    if fall <= rise:
        raise MeasureError("the falling step does not come after the rising one")
    hold = fall - rise
    codes = slew_codes(slew_folder)

    # booster turn-on from the top code's booster current
    time, (_, boost) = read_real(Path(slew_folder) / f"slew_{codes[-1]}.txt", 2)
    turn_on = {}
    for name, start in (("rise", rise), ("fall", fall)):
        window = time < start + hold
        turn_on[name] = turn_on_delay(time[window], boost[window], start) if codes[-1] > 0 else 0.0

    figures, steps = {}, []
    for code in codes:
        time, (out, _) = read_real(Path(slew_folder) / f"slew_{code}.txt", 2)
        entry = {}
        for name, start in (("rise", rise), ("fall", fall)):
            unboosted = figures[0][f"rate_{name}"] if code else None
            slew, residual, first, final = fit_step(time, out, start, hold, transfer, unboosted, turn_on[name] if code else 0.0, band)
            entry |= {f"rate_{name}": slew.rate, f"dead_{name}": slew.dead, f"recovery_{name}": slew.recovery, f"landing_{name}": slew.landing, f"residual_{name}_mv": residual * 1e3}
            steps.append((name, first, final))
        figures[code] = entry
    highs = [final for name, _, final in steps if name == "rise"]
    lows = [final for name, _, final in steps if name == "fall"]
    gain_error = (np.mean(highs) - np.mean(lows)) / (CELLS * vdd / STEPS) - 1

    return {
        "generator": "model/fit.py",
        "corner": corner,
        "view": view,
        "runs": {"slew": str(slew_folder), "loop": str(loop_folder), "offset": [str(folder) for folder in offset_folders], "noise": str(noise_folder) if noise_folder else None},
        "vdd": vdd,
        "vref": VREF,
        "offset_v": float(offset),
        "gain_error": float(gain_error),
        "noise_v_rms": noise,
        "loop": {"transfer": transfer_figures, "reset": reset_figures},
        "turn_on_s": turn_on,
        "codes": {str(code): entry for code, entry in figures.items()},
    }


def model_lines(parameters):
    """The parameters file that model/nougat_column.sv reads: one "name index value" a line."""
    lines = [f"vdd 0 {parameters['vdd']:.9g}", f"vref 0 {parameters['vref']:.9g}", f"offset 0 {parameters['offset_v']:.9g}",
             f"gain_error 0 {parameters['gain_error']:.9g}", f"noise 0 {parameters['noise_v_rms']:.9g}"]
    for index, phase in enumerate(("transfer", "reset")):
        loop = parameters["loop"][phase]
        lines += [f"unity {index} {loop['unity_rad_s']:.9g}", f"lag {index} {loop['lag_s']:.9g}"]
    for index, name in enumerate(("rise", "fall")):
        lines.append(f"turn_on {index} {parameters['turn_on_s'][name]:.9g}")
    for code, entry in parameters["codes"].items():
        for figure in ("rate", "dead", "recovery", "landing"):
            for name in ("rise", "fall"):
                lines.append(f"{figure}_{name} {int(code)} {entry[f'{figure}_{name}']:.9g}")
    return "\n".join(lines) + "\n"


def run_folders(root, bench, corner):
    """The folders that signoff sim left for a bench at a corner, one a mismatch sample."""
    found = [path for path in sorted(Path(root).glob(f"spec/{bench}/{corner}*")) if path.is_dir()]
    if not found:
        raise MeasureError(f"no {bench} run at {corner} under {root}")
    return found


def run_folder(root, bench, corner):
    found = run_folders(root, bench, corner)
    if len(found) != 1:
        raise MeasureError(f"expected one {bench} run at {corner} under {root}, found {len(found)}")
    return found[0]


def run_supply(folder):
    """The supply that a signoff deck set for its corner."""
    match = re.search(r"^\.param vdd=([-+0-9.eE]+)", (Path(folder) / "run.sp").read_text(), re.M)
    if not match:
        raise MeasureError(f"no supply in {folder}/run.sp")
    return float(match[1])


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m model.fit CORNER VIEW ROOT (the --out folder of signoff sim)")
    corner, view, root = sys.argv[1:]
    try:
        slew, loop, noise = (run_folder(root, bench, corner) for bench in ("slew", "loop", "noise"))
        offset = run_folders(Path(root) / "offset", "offset", corner)
        parameters = fit_corner(corner, run_supply(slew), view, slew, loop, offset, noise)
        parameters["generator"] = f"make model-fit CORNER={corner} (signoff sim of the slew, loop, noise and offset benches, then model/fit.py)"
        parameters["date"] = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    except (MeasureError, OSError) as error:
        sys.exit(f"model fit: {error}")
    print(json.dumps(parameters, indent=1))


if __name__ == "__main__":
    main()
