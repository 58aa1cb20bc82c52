import pytest

from measure import phases
from measure.log import MeasureError

NS = 1e-9


def edges(**changes):
    values = {
        "clock_fall": 200 * NS, "clock_rise": 400 * NS,
        "phi1e_fall": 200.4 * NS, "phi1e_b_rise": 200.4 * NS,
        "phi1_fall": 201.9 * NS, "phi1_b_rise": 201.9 * NS,
        "phi2_rise": 203.3 * NS, "phi2_fall": 400.3 * NS,
        "phi1e_rise": 400.9 * NS, "phi1e_b_fall": 400.9 * NS,
        "phi1_rise": 401.1 * NS, "phi1_b_fall": 401.1 * NS,
    }
    values.update({name: time * NS for name, time in changes.items()})
    return values


def test_known_gaps():
    figures = phases.compute(edges())
    assert figures["gap_early_ns"] == pytest.approx(1.5)
    assert figures["gap_transfer_ns"] == pytest.approx(1.4)
    assert figures["gap_reset_ns"] == pytest.approx(0.6)
    assert figures["clock_to_phi1_ns"] == pytest.approx(1.9)
    assert figures["clock_to_phi2_ns"] == pytest.approx(3.3)


@pytest.mark.parametrize("late", ["phi1e_fall", "phi1e_b_rise"])
def test_later_gate_of_s1_counts(late):
    assert phases.compute(edges(**{late: 200.9}))["gap_early_ns"] == pytest.approx(1.0)


@pytest.mark.parametrize("early, late", [("phi1_fall", "phi1_b_rise"), ("phi1_b_rise", "phi1_fall")])
def test_s2_gates_in_both_orders(early, late):
    figures = phases.compute(edges(**{early: 201.4, late: 202.3}))
    assert figures["gap_early_ns"] == pytest.approx(1.0)
    assert figures["gap_transfer_ns"] == pytest.approx(1.0)
    assert figures["clock_to_phi1_ns"] == pytest.approx(2.3)


def test_overlap_reads_negative():
    assert phases.compute(edges(phi1e_rise=400.1))["gap_reset_ns"] == pytest.approx(-0.2)


def test_missing_edge_fails():
    values = edges()
    del values["phi2_rise"]
    with pytest.raises(MeasureError):
        phases.compute(values)


def test_edge_outside_the_transfer_phase_fails():
    with pytest.raises(MeasureError):
        phases.compute(edges(phi2_rise=150))
