from pathlib import Path

import pytest

from tokl1fe import crossings

CASES = Path(__file__).parent / "cases"


def build(text=None):
    text = text if text is not None else (CASES / "crossings_values.csv").read_text()
    bounds = crossings.limits("crossings_config.toml", CASES)
    return {row: (limit, cells) for row, limit, _, cells in crossings.table(crossings.values(text), bounds)}


def test_limits_follow_includes_and_leave_stretch_rows_out():
    bounds = crossings.limits("crossings_config.toml", CASES)
    assert bounds == {
        "hbt_vce": (None, 1.5, "V"),
        "lna_noise_figure": (None, 3.0, "dB"),
        "conversion_gain": (22, None, "dB"),
    }


def test_known_answer_marks_each_side():
    rows = build()
    assert rows["lna_noise_figure"][1]["slow_hot_low"] == (pytest.approx(3.63602), "", False)
    assert rows["lna_noise_figure"][1]["fast_cold_high"][2] is True
    assert rows["conversion_gain"][0] == "at least 22"
    assert rows["conversion_gain"][1]["fast_cold_high"] == (pytest.approx(21.5), "", False)
    assert rows["conversion_gain"][1]["slow_hot_low"][2] is True


def test_worst_point_in_both_orders():
    lines = (CASES / "crossings_values.csv").read_text().splitlines()
    for order in (lines, lines[:1] + lines[:0:-1]):
        cell = build("\n".join(order))["hbt_vce"][1]["slow_hot_low"]
        assert cell == (pytest.approx(1.42), "temp=85 vdd=2.75", True)


def test_least_value_is_worst_for_a_minimum():
    assert crossings.worst([("a", 23.0), ("b", 22.5)], 22, None) == ("b", 22.5)
    assert crossings.worst([("b", 22.5), ("a", 23.0)], 22, None) == ("b", 22.5)


def test_table_names_the_commit_and_the_miss():
    text = crossings.rst(crossings.table(
        crossings.values((CASES / "crossings_values.csv").read_text()),
        crossings.limits("crossings_config.toml", CASES)), "abc1234")
    assert "commit abc1234" in text
    assert "3.636 *missed*" in text
    assert "1.42 at temp=85 vdd=2.75" in text


@pytest.mark.parametrize("text, message", [
    ("", "lacks"),
    ("row,where,value\n", "no value"),
    ("row,where,value\nlna_noise_figure,tt,nan\n", "not finite"),
    ("row,where,value\nlna_noise_figure,tt,2.x\n", "not a number"),
    ("row,where,value\nunknown_row,tt,1\n", "no bound"),
])
def test_garbled_values_fail(text, message):
    with pytest.raises(crossings.ReadError, match=message):
        build(text)


def test_missing_configuration_fails():
    with pytest.raises(crossings.ReadError):
        crossings.limits("absent.toml", CASES)
