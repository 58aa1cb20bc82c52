import pytest

from measure import column, pattern
from measure.log import MeasureError


def ideal_values(periods, supply=1.2, errors=None, current=-50e-6):
    errors = errors or {}
    values = {"supply_volts": supply, "supply_current": current}
    for index, period in enumerate(periods):
        count = pattern.expected_count(periods, index)
        lsb = supply / 30
        values[f"out_{index}"] = 0.35 + (count - 2.5 + errors.get(index, 0)) * lsb
        values[f"supply_{index}"] = supply + 0.01
        values[f"ground_{index}"] = 0.01
        if period.writes:
            for cell, weight in enumerate(pattern.weights_after(periods, index)):
                values[f"latch_{index}_{cell}"] = supply if weight else 0.0
    return values


def grade(values):
    return column.grade(values, pattern.column_periods(), show=lambda line: None)


def test_expected_counts_of_the_pattern():
    periods = pattern.column_periods()
    counts = [pattern.expected_count(periods, index) for index in range(len(periods))]
    assert counts == [1, 15, *range(15), 16]


@pytest.mark.parametrize("supply", [1.08, 1.2, 1.32])
def test_ideal_outputs_decode_exactly(supply):
    figures = grade(ideal_values(pattern.column_periods(), supply))
    assert figures["wrong_counts"] == 0
    assert figures["count_error_lsb"] == pytest.approx(0, abs=1e-9)


def test_lsb_follows_the_actual_supply():
    # Outputs made at 1.32 V but read as 1.2 V would be off by a tenth of a count per count.
    values = ideal_values(pattern.column_periods(), 1.32)
    for index in range(len(pattern.column_periods())):
        values[f"supply_{index}"] = 1.2 + values[f"ground_{index}"]
    assert grade(values)["count_error_lsb"] > 1


@pytest.mark.parametrize("errors", [{3: -0.7, 9: 0.3}, {3: 0.3, 9: -0.7}])
def test_worst_magnitude_with_signed_extremes_in_both_orders(errors):
    figures = grade(ideal_values(pattern.column_periods(), errors=errors))
    assert figures["count_error_lsb"] == pytest.approx(0.7)
    assert figures["error_min_lsb"] == pytest.approx(-0.7)
    assert figures["error_max_lsb"] == pytest.approx(0.3)
    assert figures["wrong_counts"] == 1


def test_latch_that_kept_its_old_weight_counts_as_wrong():
    values = ideal_values(pattern.column_periods())
    values["latch_1_4"] = 0.0
    figures = grade(values)
    assert figures["latch_errors"] == 1
    assert figures["wrong_counts"] == 1


def test_power_from_supply_current():
    figures = grade(ideal_values(pattern.column_periods(), current=-50e-6))
    assert figures["power_uw"] == pytest.approx(60)


def test_current_into_the_supply_fails():
    with pytest.raises(MeasureError):
        grade(ideal_values(pattern.column_periods(), current=50e-6))


def test_missing_period_fails():
    values = ideal_values(pattern.column_periods())
    del values["out_7"]
    with pytest.raises(MeasureError):
        grade(values)


def test_mismatch_pattern_counts():
    periods = pattern.mismatch_periods()
    assert [pattern.expected_count(periods, index) for index in range(len(periods))] == [0, 0, 8, 16]


def test_crossing_reads():
    from measure import crossings

    good = {name: (1.2 if bit else 0.0) for name, _, _, bit in crossings.PROBES}
    assert crossings.wrong_reads(good, 1.2) == 0
    stuck = dict(good, write_0=1.2, rewrite_0=1.2)
    assert crossings.wrong_reads(stuck, 1.2) == 2
    del good["and_1"]
    with pytest.raises(MeasureError):
        crossings.wrong_reads(good, 1.2)
