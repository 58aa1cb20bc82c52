import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import datasheet
from measure.log import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
MODEL = CASES / "model"
AT_MOST = {"max": 0.5}
AT_LEAST = {"min": 2.9}
BOTH = {"min": -6, "max": 6}


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def slew_log(offset=0.0):
    """Rising 10 + K V/us, falling 20 + 2K V/us at code K."""
    return "".join(f"slew_rise_{code}_vus = {10 + code + offset}\nslew_fall_{code}_vus = {20 + 2 * code + offset}\n"
                   for code in range(16))


def settle_run(folder, clock=500.1e-9):
    """A full-scale step of 15 ns from 5 ns after the clock fall, 0.352 V to 0.891 V, at 1.2 V."""
    time = np.arange(0, clock + 400e-9, 0.5e-9)
    volts = np.where(time < clock + 5e-9, 0.352, 0.891 - 0.539 * np.exp(-(time - clock - 5e-9) / 15e-9))
    folder.mkdir(parents=True)
    np.savetxt(folder / "settle_wave.txt", np.column_stack([time, volts]))
    write(folder / "run.log", f"supply_pin = 1.2\nground_pin = 0\nclock_fall = {clock}\n")
    write(folder / "post.log", "settle_ns = 60\nfinal_v = 0.891\nfull_scale_error_lsb = 0.03\n")


def signoff_tree(root):
    """Both runs: the trimmed values and tables, and hand-made bench folders."""
    for name in datasheet.CONFIGS:
        folder = root / name
        write(folder / "report.json", (CASES / "signoff" / f"{name}_report.json").read_text())
        write(folder / "spec" / "values.csv", (CASES / "signoff" / f"{name}_values.csv").read_text())
        write(folder / "spec" / "table.md", (CASES / "signoff" / f"{name}_table.md").read_text())
        for corner in datasheet.CORNERS:
            write(folder / "spec" / "slew" / corner / "post.log", slew_log())
        for code in datasheet.CODES:
            for sample in range(1, 4):
                write(folder / "spec" / "offset" / f"tt_code_{code}_sample_{sample}" / "post.log",
                      f"offset_mv = {sample - 2 + code / 10}\nbooster_idle_pct = 0.01\n")
    for corner in datasheet.CORNERS:
        for code in datasheet.CODES:
            write(root / "nougat_column" / "spec" / "column" / f"{corner}_code_{code}" / "post.log",
                  (CASES / "column_post.txt").read_text())
            settle_run(root / "column_core" / "spec" / "settle" / f"{corner}_code_{code}",
                       clock=500.1e-9 if code == 0 else 200.1e-9)
    return root


@pytest.fixture
def runs(tmp_path):
    root = signoff_tree(tmp_path / "signoff")
    return datasheet.Run(root, ROOT, "nougat_column"), datasheet.Run(root, ROOT, "column_core")


@pytest.fixture
def model():
    return datasheet.Model(MODEL, ROOT, MODEL / "parameters_tt.json")


def entries(*pairs):
    return [(where, value, "LSB") for where, value in pairs]


# picks

@pytest.mark.parametrize("order", [1, -1])
def test_min_typical_max_over_corners(order):
    found = entries(("tt code=0", 0.2), ("ss code=0", 0.1), ("ff code=15", 0.5), ("tt code=15", 0.3))[::order]
    assert datasheet.summary(found, AT_MOST) == ("0.1 (ss, 0000)", "0.3", "0.5 (ff, 1111)")


@pytest.mark.parametrize("order", [1, -1])
def test_typical_is_the_tt_figure_nearest_its_limit(order):
    assert datasheet.worst([3.4, 3.3][::order], AT_LEAST) == 3.3
    assert datasheet.worst([0.2, 0.3][::order], AT_MOST) == 0.3
    assert datasheet.worst([-3.27, 5.26][::order], BOTH) == 5.26
    assert datasheet.worst([-5.5, 2.0][::order], BOTH) == -5.5


def test_no_tt_figure_is_said_so():
    assert datasheet.summary(entries(("ss code=0 temp=85", 76.7)), AT_MOST)[1] == "no tt figure"


# runs

def test_run_names_its_view_and_verdict(runs):
    schematic, extracted = runs
    assert schematic.view == "schematic" and schematic.verdict == "OPEN"
    assert extracted.view == "extracted layout" and extracted.verdict == "FAIL"
    assert "column_core run (extracted layout) with verdict FAIL, report.json written " in extracted.label()


def test_rows_of_both_runs(runs):
    schematic, extracted = runs
    assert datasheet.row_cells(schematic, "count_error") == [
        "0.0455691 (tt, 1111)", "0.0457491", "0.0773428 (ff, 1111)", "met on the schematic"]
    assert datasheet.row_cells(extracted, "boost_ratio") == ["1.75198 (ss)", "1.82389", "2.07797 (ff)", "missed"]
    assert datasheet.row_cells(extracted, "offset")[1] == "5.99542"


def test_absent_rows_are_not_run(runs):
    schematic, extracted = runs
    assert datasheet.row_cells(schematic, "power") == ["not run"] * 4
    assert datasheet.row_cells(schematic, "model_agreement") == ["not run"] * 4
    assert datasheet.row_cells(extracted, "count_error")[-1] == "not run (no such row in column_core)"


@pytest.mark.parametrize("config, view", [
    ({"library": {"layout": "core.gds"}, "cell": [{"name": "core", "layout": "core.gds"}]}, "extracted layout"),
    ({"library": {}, "cell": [{"name": "amplifier"}, {"name": "core", "layout": "core.gds"}]},
     "extracted core in the schematic column"),
    ({"library": {}, "cell": [{"name": "core", "schematic": "core.spice"}]}, "schematic"),
    ({}, "schematic"),
])
def test_view_follows_the_layout_keys(config, view):
    assert datasheet.view_of(config) == view


def test_whole_column_run_takes_sampled_rows(tmp_path):
    root = signoff_tree(tmp_path / "signoff")
    values = root / "nougat_column" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("tt code=0,0.0457491,LSB,schematic",
                                                 "tt code=0,0.0457491,LSB,configured"))
    run = datasheet.Run(root, ROOT, "nougat_column")
    assert ("tt code=0", 0.0457491, "LSB") in run.values["count_error"]
    values.write_text(values.read_text().replace(",configured", ",layout"))
    with pytest.raises(MeasureError, match="must say 'schematic' or 'configured'"):
        datasheet.Run(root, ROOT, "nougat_column")


def test_extracted_run_on_the_schematic_fails(tmp_path):
    root = signoff_tree(tmp_path / "signoff")
    values = root / "column_core" / "spec" / "values.csv"
    values.write_text(values.read_text().replace(",layout", ",schematic"))
    with pytest.raises(MeasureError, match="must say 'layout'"):
        datasheet.Run(root, ROOT, "column_core")


@pytest.mark.parametrize("old, new, message", [
    ("0.0457491", "0.04x", "not a number"),
    ("row,where,value,unit,netlist", "row,value,where,unit,netlist", "header"),
    ("tt code=0,0.0457491", "typical code=0,0.0457491", "corner"),
    ("at most 400", "at most 300", "run signoff again"),
    ("met on the schematic |\n| Model", "met on the schematic |\n| Mod", "not in signoff"),
])
def test_garbled_run_fails(tmp_path, old, new, message):
    root = signoff_tree(tmp_path / "signoff")
    for name in ("values.csv", "table.md"):
        path = root / "nougat_column" / "spec" / name
        path.write_text(path.read_text().replace(old, new))
    with pytest.raises(MeasureError, match=message):
        run = datasheet.Run(root, ROOT, "nougat_column")
        datasheet.row_cells(run, "settle_0000")
        datasheet.row_cells(run, "count_error")


def test_status_without_figures_fails(tmp_path):
    root = signoff_tree(tmp_path / "signoff")
    values = root / "nougat_column" / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines() if not line.startswith("settle_0000")))
    run = datasheet.Run(root, ROOT, "nougat_column")
    with pytest.raises(MeasureError, match="holds no figure"):
        datasheet.row_cells(run, "settle_0000")


def test_folder_of_tells_the_codes_apart(tmp_path, runs):
    _, extracted = runs
    assert datasheet.Run.folder_of(extracted, "settle", "tt", 15).name == "tt_code_15"
    assert datasheet.Run.folder_of(extracted, "settle", "tt", 0).name == "tt_code_0"
    with pytest.raises(MeasureError, match="no settle run at tt, code 0111"):
        extracted.folder_of("settle", "tt", 7)


# bench folders

def test_count_table_keeps_its_columns():
    counts, errors = datasheet.read_count_table(CASES / "column_post.txt")
    assert len(counts) == 18
    assert (counts[1], errors[1]) == (15, 0.033)
    assert (counts[17], errors[17]) == (16, 0.032)


def test_count_table_missing_fails(tmp_path):
    write(tmp_path / "post.log", "wrong_counts = 0\n")
    with pytest.raises(MeasureError, match="0 tables"):
        datasheet.read_count_table(tmp_path / "post.log")


def test_slew_rising_and_falling(tmp_path):
    write(tmp_path / "post.log", slew_log())
    rising, falling = datasheet.read_slew(tmp_path / "post.log")
    assert rising[0] == 10 and rising[15] == 25
    assert falling[0] == 20 and falling[15] == 50


def test_slew_missing_code_fails(tmp_path):
    write(tmp_path / "post.log", slew_log().replace("slew_fall_9_vus", "slew_fall_x_vus"))
    with pytest.raises(MeasureError, match="slew_fall_9_vus"):
        datasheet.read_slew(tmp_path / "post.log")


def test_offsets_by_code(runs):
    schematic, _ = runs
    write(schematic.folder / "spec" / "offset" / "ff_code_15_sample_1" / "post.log", "offset_mv = 99\n")
    found = datasheet.read_offsets(schematic)
    assert sorted(found[0]) == [-1, 0, 1]
    assert sorted(found[15]) == pytest.approx([0.5, 1.5, 2.5])


def test_offset_sample_without_figure_fails(runs):
    schematic, _ = runs
    write(schematic.folder / "spec" / "offset" / "tt_code_0_sample_2" / "post.log", "booster_idle_pct = 1\n")
    with pytest.raises(MeasureError, match="offset_mv"):
        datasheet.read_offsets(schematic)


def test_settling_traces_share_the_clock(runs, model):
    _, extracted = runs
    trace = datasheet.settle_traces(extracted, model, 0)
    at = np.argmin(np.abs(trace["x"] - 5.0 - 15.0))  # one time constant into the step
    assert trace["lsb"][at] == pytest.approx(-0.539 / np.e / 0.04, rel=0.02)
    assert trace["model_x"][0] == pytest.approx(480 - 500.1)
    assert trace["model_lsb"][0] == pytest.approx((0.352 - 0.891) / 0.04)
    assert datasheet.settle_traces(extracted, model, 15)["model_x"][0] == pytest.approx(180 - 200.1)


# model run

def test_model_reads_its_run(model):
    assert model.counts[:, 0].sum() == model.counts[:, 1].sum() == 100000
    assert model.counts[0].tolist() == [10, 40]
    assert model.edges[0] == -0.2 and model.edges[-1] == pytest.approx(0.2)
    assert model.waves[15][0][0] == 180
    assert "model run of model/nougat_column.sv at tt" in model.label() and "seed 1" in model.label()


def copy_model(tmp_path):
    folder = tmp_path / "model"
    shutil.copytree(MODEL, folder)
    return folder


@pytest.mark.parametrize("name, old, new, message", [
    ("histogram.csv", "-0.16,-0.12,600,900", "-0.16,-0.12,601,900", "periods at code 0000"),
    ("histogram.csv", "-0.16,-0.12,600,900", "-0.15,-0.12,600,900", "contiguous"),
    ("histogram.csv", "-0.16,-0.12,600,900", "-0.12,-0.16,600,900", "inverted"),
    ("full_scale_1111.csv", "time_ns,out_v", "out_v,time_ns", "header"),
    ("sweep.csv", "15,16,", "14,16,", "16 codes and 17 counts"),
    ("summary.json", '"sigma_lsb": 0.064', '"sigma": 0.064', "no sigma_lsb of code 1111"),
    ("parameters_tt.json", '"runs"', '"made"', "which runs made it"),
])
def test_garbled_model_run_fails(tmp_path, name, old, new, message):
    folder = copy_model(tmp_path)
    text = (folder / name).read_text()
    assert old in text
    (folder / name).write_text(text.replace(old, new))
    with pytest.raises(MeasureError, match=message):
        datasheet.Model(folder, ROOT, folder / "parameters_tt.json")


def test_model_file_missing_fails(tmp_path):
    folder = copy_model(tmp_path)
    (folder / "full_scale_0000.csv").unlink()
    with pytest.raises(MeasureError, match="full_scale_0000.csv"):
        datasheet.Model(folder, ROOT, folder / "parameters_tt.json")


# the document

def test_pins_of_the_column():
    table = {name: (direction, function) for name, direction, function in
             datasheet.pins(ROOT / "spice" / "nougat_column.spice")}
    assert list(table) == ["WL0 to WL15", "D", "X0 to X15", "CLK", "CODE0 to CODE3", "IREF", "VREF", "OUT",
                           "VDD", "VSS"]
    assert table["OUT"][0] == "output" and table["IREF"][0] == "input"


def test_unknown_pin_fails(tmp_path):
    spice = (ROOT / "spice" / "nougat_column.spice").read_text().replace("IREF VREF OUT", "IREF VREF OUT TEST")
    write(tmp_path / "column.spice", spice)
    with pytest.raises(MeasureError, match="port TEST has no function"):
        datasheet.pins(tmp_path / "column.spice")


def arguments(tmp_path, model_root=MODEL):
    return ["--root", str(ROOT), "--signoff-root", str(signoff_tree(tmp_path / "signoff")),
            "--model-root", str(model_root), "--parameters", str(MODEL / "parameters_tt.json"),
            "--out", str(tmp_path / "out")]


def test_datasheet_names_its_runs(tmp_path):
    datasheet.main(arguments(tmp_path))
    out = tmp_path / "out"
    text = (out / "datasheet.md").read_text()
    assert text.splitlines()[0].startswith("Generated by measure/datasheet.py from `make datasheet`; do not edit")
    lines = {line.split(" | ")[0]: line for line in text.splitlines() if line.startswith("| ")}
    assert lines["| Full-scale settling to 0.25 LSB at code 0000"].endswith(
        "| 65.2036 (ff, 0000) | 68.1957 | 69.6297 (ss, 0000) | met on the schematic | not run | not run | not run "
        "| not run |")
    assert "| not run | not run | not run | not run |" in lines["| Average power at code 1111 and 2.5 MS/s over the "
                                                             "17 counting periods"]
    assert "| at most 10 % | not run | not run | not run | not run |" in text
    pictures = [line[line.rindex("](") + 2:-1] for line in text.splitlines() if line.startswith("![")]
    assert len(pictures) == 6
    for picture in pictures:
        assert (out / picture).is_file()
        assert (out / picture).stat().st_size < 400e3
    assert text.count("column_core run (extracted layout) with verdict FAIL") >= 4
    assert text.count("nougat_column run (schematic) with verdict OPEN") >= 4
    assert "LVS pass (108 devices and 12 ports match)" in text
    assert "verified" not in text and "reviewed" not in text


def test_no_model_run_fails(tmp_path):
    with pytest.raises(SystemExit, match="make model-run"):
        datasheet.main(arguments(tmp_path, model_root=tmp_path / "absent"))
    assert not (tmp_path / "out" / "datasheet.md").exists()


def test_garbled_report_fails(tmp_path):
    args = arguments(tmp_path)
    (tmp_path / "signoff" / "nougat_column" / "report.json").write_text('{"name": "nougat_column"')
    with pytest.raises(SystemExit, match="not JSON"):
        datasheet.main(args)


def test_run_label_names_where_the_runs_were_made(tmp_path):
    root = signoff_tree(tmp_path / "signoff")
    run = datasheet.Run(root, ROOT, "nougat_column", "the clean-clone CI run of commit abc1234")
    assert run.label().endswith("from the clean-clone CI run of commit abc1234")
