import pytest

from measure.log import MeasureError, read_values


def test_reads_meas_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("out_0               =  3.498763e-01 at=  9.990000e-07\nnoise line\nx = 2\n")
    assert read_values(log) == {"out_0": pytest.approx(0.3498763), "x": 2.0}


def test_failed_measure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("out_0 = failed\n")
    with pytest.raises(MeasureError):
        read_values(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_values(tmp_path / "absent.log")
