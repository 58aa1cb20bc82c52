import pytest

from measure import record


def sample(root, bench, name, text):
    folder = root / "run" / "spec" / bench / name
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "post.log").write_text(text)


def test_summary_with_a_failed_sample(tmp_path):
    sample(tmp_path, "offset", "tt_code_15.0_sample_1", "offset_mv = 3\nbooster_idle_pct = 1\n")
    sample(tmp_path, "offset", "tt_code_15.0_sample_2", "offset_mv = -1\nbooster_idle_pct = 1\n")
    sample(tmp_path, "offset", "tt_code_15.0_sample_3", None)
    found = record.samples(tmp_path, "offset")
    assert found[("tt", 15, 1)]["offset_mv"] == 3
    assert found[("tt", 15, 3)] is None
    text = "\n".join(record.table("offset", "offset", found))
    assert "| tt | 1111 | 3 | failed | failed |" in text
    assert "2 samples, offset_mv mean 1, sigma 2.828, worst 3, booster_idle_pct 1 to 1; 1 failed." in text


def test_worst_keeps_its_sign():
    found = {("tt", 0, 1): {"offset_mv": 1.0, "booster_idle_pct": 0}, ("tt", 0, 2): {"offset_mv": -4.0, "booster_idle_pct": 0}}
    assert "worst -4" in "\n".join(record.table("offset", "offset", found))


def test_missing_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        record.main(["record", str(tmp_path / "absent")])


def test_failed_measure_counts_as_failed(tmp_path):
    sample(tmp_path, "offset", "tt_code_0.0_sample_1", "offset_mv = failed\nbooster_idle_pct = 1\n")
    assert record.samples(tmp_path, "offset")[("tt", 0, 1)] is None


def test_bench_that_sweeps_codes(tmp_path):
    sample(tmp_path, "slew", "ss_sample_2", "step_error_pct = 80\nboost_ratio = 3.1\nstep_error_rise_pct = 80\nstep_error_fall_pct = 40\n")
    sample(tmp_path, "slew", "ss_sample_1", "step_error_pct = 60\nboost_ratio = 3.4\nstep_error_rise_pct = 20\nstep_error_fall_pct = 60\n")
    found = record.samples(tmp_path, "slew")
    assert set(found) == {("ss", record.EVERY_CODE, 1), ("ss", record.EVERY_CODE, 2)}
    text = "\n".join(record.table("slew", "slew", found))
    assert "| ss | all | 2 | 80 | 3.1 | 80 | 40 |" in text
    assert "worst 80, boost_ratio 3.1 to 3.4" in text


def test_view_must_be_named(tmp_path):
    with pytest.raises(SystemExit):
        record.main(["record", str(tmp_path)])
