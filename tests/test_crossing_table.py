import pytest

from measure import crossing_table


def run(root, bench, name, corner, text):
    folder = root / "ss_1.32_-20" / "core" / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at {corner}\n.end\n")
    if text is not None:
        (folder / "post.log").write_text(text)


def test_worst_sample_in_both_orders(tmp_path):
    run(tmp_path, "offset", "ss_code_15_temp_-20_sample_1", "ss, 1.32 V, -20 C", "offset_mv = -4\nbooster_idle_pct = 1\n")
    run(tmp_path, "offset", "ss_code_15_temp_-20_sample_2", "ss, 1.32 V, -20 C", "offset_mv = 3\nbooster_idle_pct = 2.5\n")
    run(tmp_path, "offset", "ff_code_15_sample_1", "ff, 1.08 V, 85 C", "offset_mv = 5\nbooster_idle_pct = 3\n")
    run(tmp_path, "offset", "ff_code_15_sample_2", "ff, 1.08 V, 85 C", "offset_mv = -2\nbooster_idle_pct = 0.5\n")
    text = "\n".join(crossing_table.table("offset", crossing_table.runs(tmp_path, "offset")))
    assert "| ss, 1.32 V, -20 C | 1111 | 2 | -4 | 2.5 |" in text
    assert "| ff, 1.08 V, 85 C | 1111 | 2 | 5 | 3 |" in text


def test_smallest_margin_is_worst(tmp_path):
    run(tmp_path, "loop", "ss_code_0", "ss, 1.32 V, -20 C", "phase_margin_reset_deg = 70\nphase_margin_transfer_deg = 60\ncrossover_transfer_mhz = 9\n")
    text = "\n".join(crossing_table.table("loop", crossing_table.runs(tmp_path, "loop")))
    assert "| ss, 1.32 V, -20 C | 0000 | 1 | 70 | 60 | 9 |" in text


def test_failed_run_is_written_down(tmp_path):
    run(tmp_path, "settle", "ff_code_15", "ff, 1.08 V, 85 C", "settle_ns = failed\n")
    text = "\n".join(crossing_table.table("settle", crossing_table.runs(tmp_path, "settle")))
    assert "| ff, 1.08 V, 85 C | 1111 | 1 (1 failed) | failed | failed |" in text


def test_deck_without_its_corner_fails(tmp_path):
    run(tmp_path, "idle", "ss", "ss", "current_ratio = 1\ncurrent_1111_ua = 60\n")
    (tmp_path / "ss_1.32_-20/core/spec/idle/ss/run.sp").write_text("title\n")
    with pytest.raises(crossing_table.MeasureError):
        crossing_table.runs(tmp_path, "idle")


def test_missing_bench_fails(tmp_path):
    run(tmp_path, "idle", "ss", "ss, 1.08 V, -20 C", "current_ratio = 1\ncurrent_1111_ua = 60\n")
    with pytest.raises(SystemExit):
        crossing_table.main(["crossing_table", str(tmp_path), "schematic"])


def logs(root, crossing, texts):
    folder = root / crossing
    folder.mkdir(parents=True)
    for name, text in zip(crossing_table.LOGS, texts):
        (folder / f"{name}.log").write_text(text)


def test_missed_rows_listed_and_met_rows_left_out(tmp_path):
    met = "row settle_1111, met on the schematic: 55 ns (at most 150) at ss\n"
    logs(tmp_path, "ss_1.32_-20", [met, met, "row offset, missed on the schematic: 6.3 mV (at least -6, at most 6) at ss\n"])
    logs(tmp_path, "ff_1.08_85", ["row phase_margin, missed on the schematic: 50 deg (at least 55) at ff\n", met, met])
    lines = crossing_table.misses(tmp_path)
    assert lines == ["- ff_1.08_85: phase_margin, missed on the schematic: 50 deg (at least 55) at ff",
                     "- ss_1.32_-20: offset, missed on the schematic: 6.3 mV (at least -6, at most 6) at ss"]


def test_row_not_measured_is_listed(tmp_path):
    met = "row settle_1111, met on the schematic: 55 ns (at most 150) at ss\n"
    extracted = "row offset, met: 5.57 mV (at least -6, at most 6) at tt\n"
    logs(tmp_path, "ff_1.08_85", ["row phase_margin, not measured: 2 of 2 runs gave no value\n", met, extracted])
    assert crossing_table.misses(tmp_path) == ["- ff_1.08_85: phase_margin, not measured: 2 of 2 runs gave no value"]


def test_missing_or_empty_log_fails(tmp_path):
    logs(tmp_path, "ss_1.32_-20", ["row idle, met\n", "row idle, met\n"])
    with pytest.raises(crossing_table.MeasureError):
        crossing_table.misses(tmp_path)
    (tmp_path / "ss_1.32_-20" / "offset.log").write_text("Traceback: the run crashed\n")
    with pytest.raises(crossing_table.MeasureError):
        crossing_table.misses(tmp_path)
