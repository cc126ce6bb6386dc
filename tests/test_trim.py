import csv
import math
from pathlib import Path

import pytest

from tokl1fe.trim import ReadingError, TrimError, trim

CASES = Path(__file__).parent / "cases"


def table(name):
    with open(CASES / f"{name}.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    currents = {int(row["code"]): float(row["current_a"]) for row in rows}
    assert sorted(currents) == list(range(16))
    return currents


class TableReader:
    """Reads a table as the tester would, and counts the readings."""

    def __init__(self, currents, bad=None):
        self.currents = currents
        self.bad = bad or {}
        self.codes = []

    def __call__(self, code):
        assert isinstance(code, int) and 0 <= code <= 15
        self.codes.append(code)
        if code in self.bad:
            return self.bad[code]
        return self.currents[code]


# known answers
@pytest.mark.parametrize("name, code", [
    ("trim_rising_exact", 11),
    ("trim_rising_above_sar", 10),
])
def test_known_answer(name, code):
    currents = table(name)
    result = trim(TableReader(currents))
    assert result.code == code
    assert result.current == currents[code]
    assert not result.out_of_range


def test_answer_one_above_plain_sar():
    currents = table("trim_rising_above_sar")
    # a plain SAR keeps 9 (below the target) although 10 is nearer
    assert currents[9] < 2.2e-3 < currents[10]
    assert abs(currents[10] - 2.2e-3) < abs(currents[9] - 2.2e-3)
    tester = TableReader(currents)
    assert trim(tester).code == 10
    assert tester.codes[:4] == [8, 12, 10, 9]


def test_msb_is_read_first():
    tester = TableReader(table("trim_rising_exact"))
    trim(tester)
    assert tester.codes[0] == 8
    assert len(set(tester.codes)) == len(tester.codes) <= 6


def test_target_scales_the_answer():
    currents = table("trim_rising_exact")
    # half the target lands far below the table, at the bottom end code
    result = trim(TableReader(currents), target=1.1e-3)
    assert result.code == 0
    assert result.out_of_range


# end codes
@pytest.mark.parametrize("name, code, out_of_range", [
    ("trim_high_beyond_range", 0, True),
    ("trim_low_beyond_range", 15, True),
    ("trim_top_within_half_step", 15, False),
    ("trim_bottom_within_half_step", 0, False),
])
def test_end_codes(name, code, out_of_range):
    currents = table(name)
    result = trim(TableReader(currents))
    assert result.code == code
    assert result.current == currents[code]
    assert result.out_of_range is out_of_range


# direction
def test_falling_current():
    currents = table("trim_falling")
    # the SAR of a falling table stops at 3, and 4 is nearer
    assert currents[4] < 2.2e-3 < currents[3]
    result = trim(TableReader(currents), rising=False)
    assert result.code == 4
    assert result.current == currents[4]
    assert not result.out_of_range


def test_wrong_direction_is_refused():
    with pytest.raises(TrimError, match="fall with the code"):
        trim(TableReader(table("trim_falling")))
    with pytest.raises(TrimError, match="rise with the code"):
        trim(TableReader(table("trim_rising_exact")), rising=False)


# bad readings
def test_missing_reading():
    tester = TableReader(table("trim_rising_exact"), bad={12: None})
    with pytest.raises(ReadingError, match="no reading for code 12"):
        trim(tester)


@pytest.mark.parametrize("value, words", [
    ("2.2e-3 A", "not a number"),
    (b"\x00\x07", "not a number"),
    (True, "not a number"),
    (math.nan, "not finite"),
    (math.inf, "not finite"),
    (0.0, "not a positive current"),
    (-2.2e-3, "not a positive current"),
    (2.2, "implausible"),
    (0.25e-3, "implausible"),  # a part-started cell, as a DC sweep found at tt and -20 C
    (0.9e-3, "implausible"),
    (4.9e-3, "implausible"),
])
def test_garbled_reading(value, words):
    tester = TableReader(table("trim_rising_exact"), bad={8: value})
    with pytest.raises(ReadingError, match=words):
        trim(tester)


def test_bad_target():
    with pytest.raises(TrimError):
        trim(TableReader(table("trim_rising_exact")), target=-2.2e-3)
