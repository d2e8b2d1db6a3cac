import pytest

from shifter import bench, trim_spice


def test_each_corner_is_found_by_supply_and_temperature():
    table = {"tt": {"vcoarse": 0.5957}, "slow_cold": {"vcoarse": 0.4427}}
    conditions = {"tt": (1.2, 27.0), "slow_cold": (1.08, -20.0)}
    text = trim_spice.function_text(table, conditions)
    assert ".func vcoarse_trim(supply, temperature)" in text
    assert "abs(supply - 1.2) < 1m && abs(temperature - (27)) < 0.01 ? 0.5957" in text
    assert "abs(supply - 1.08) < 1m && abs(temperature - (-20)) < 0.01 ? 0.4427" in text
    # a corner with no entry falls through to -1, which the benches refuse
    assert text.rstrip().endswith(": -1}")


def test_corner_missing_from_the_table_is_left_out():
    text = trim_spice.function_text({"tt": {"vcoarse": 0.6}}, {"tt": (1.2, 27.0), "fast_hot": (1.32, 85.0)})
    assert "1.32" not in text


def test_entry_without_vcoarse_is_refused():
    with pytest.raises(bench.BenchError, match="vcoarse"):
        trim_spice.function_text({"tt": {"vphase_plus": 0.7}}, {"tt": (1.2, 27.0)})


def test_corners_that_share_conditions_are_refused(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nvdd = 1.2\ntemp = 27\n\n'
                      '[[corner]]\nname = "nokit_skew"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(bench.BenchError, match="apart"):
        trim_spice.corner_conditions(limits)


def test_committed_limits_give_four_distinct_corners():
    assert len(trim_spice.corner_conditions()) == 4
