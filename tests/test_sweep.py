import pytest

from boma.bench.sweep import SweepError, binding_rows, misses, worst


def test_worst_takes_the_least_of_a_min_row_in_both_orders():
    assert worst({"a": 60.0, "b": 55.0}, "min") == ("b", 55.0)
    assert worst({"b": 55.0, "a": 60.0}, "min") == ("b", 55.0)


def test_worst_takes_the_greatest_of_a_max_row_in_both_orders():
    assert worst({"a": 63.2, "b": 63.0}, "max") == ("a", 63.2)
    assert worst({"b": 63.0, "a": 63.2}, "max") == ("a", 63.2)


def test_misses_count_a_value_just_past_each_limit():
    assert misses({"x": 63.11, "y": 63.1}, "max", 63.1) == 1
    assert misses({"x": 54.99, "y": 55.0}, "min", 55) == 1


def test_nothing_to_judge_and_an_unknown_sense_fail():
    with pytest.raises(SweepError):
        worst({}, "min")
    with pytest.raises(SweepError):
        worst({"a": 1.0}, "most")


def test_the_locked_rows_that_run_over_corners():
    rows = {row["name"]: row for row in binding_rows()}
    assert set(rows) == {"dc_gain", "settle_i2", "settle_i3", "settle_i4", "pm_i2", "pm_i3", "pm_i4", "swing",
                         "cm_i2", "cm_i3", "cm_i4", "supply_current"}
    assert rows["settle_i2"]["sense"] == "max" and rows["settle_i2"]["limit"] == 63.1
    assert rows["dc_gain"]["sense"] == "min" and rows["dc_gain"]["figure"] == "gain_db"


def test_a_missing_or_garbled_specification_fails(tmp_path):
    with pytest.raises(SweepError):
        binding_rows(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = ")
    with pytest.raises(SweepError):
        binding_rows(garbled)
    unknown = tmp_path / "unknown.toml"
    unknown.write_text('[[spec]]\nname = "x"\nfigure = "dcgain.nothing"\nmin = 1\n')
    with pytest.raises(SweepError):
        binding_rows(unknown)
