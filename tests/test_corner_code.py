from pathlib import Path

import pytest

from tokl1fe import corner_code, trim


def table(currents):
    return "\n".join(f"{code} {current:.6e}" for code, current in enumerate(currents)) + "\n"


RISING = [1.6e-3 + 0.045e-3 * code for code in range(16)]


def test_known_code():
    # 1.6 + 0.045 * 13 = 2.185 mA, 14 gives 2.23 mA, so 13 is nearest 2.2 mA
    assert corner_code.choose(table(RISING)).code == 13


def test_raw_file_round_trip(tmp_path):
    (tmp_path / "table.txt").write_text(table(RISING))
    assert corner_code.main([str(tmp_path / "table.txt"), str(tmp_path / "code.raw")]) == 0
    raw = (tmp_path / "code.raw").read_text()
    assert "\ttrimcode\t" in raw
    assert raw.split("Values:\n")[1].split() == ["0", "13", "0"]


def test_order_of_lines_does_not_matter():
    lines = table(RISING).splitlines()
    assert corner_code.choose("\n".join(reversed(lines))).code == 13


def test_out_of_range_flag(tmp_path):
    low = [current * 0.7 for current in RISING]
    (tmp_path / "table.txt").write_text(table(low))
    assert corner_code.main([str(tmp_path / "table.txt"), str(tmp_path / "code.raw")]) == 0
    assert (tmp_path / "code.raw").read_text().split("Values:\n")[1].split() == ["0", "15", "1"]


def test_missing_code_fails():
    lines = table(RISING).splitlines()
    with pytest.raises(trim.ReadingError, match=r"\[7\]"):
        corner_code.choose("\n".join(lines[:7] + lines[8:]))


def test_garbled_line_fails():
    text = table(RISING).replace("5 1.825000e-03", "5 1.8250x0e-03")
    with pytest.raises(trim.ReadingError, match="line 6"):
        corner_code.choose(text)


def test_repeated_code_fails():
    with pytest.raises(trim.ReadingError):
        corner_code.choose(table(RISING) + "3 1.7e-3\n")


def test_command_fails_without_table(tmp_path, capsys):
    assert corner_code.main([str(tmp_path / "none.txt"), str(tmp_path / "code.raw")]) == 1
    assert "corner_code:" in capsys.readouterr().err
    assert not (tmp_path / "code.raw").exists()


def test_wrdata_columns():
    text = "".join(f" {code:.8e}  {current:.8e} \n" for code, current in enumerate(RISING))
    assert corner_code.choose(text).code == 13


def test_code_between_integers_fails():
    text = table(RISING).replace("\n3 ", "\n3.5 ")
    with pytest.raises(trim.ReadingError, match="line 4"):
        corner_code.choose(text)


def test_target_follows_ptat():
    assert corner_code.target(27) == pytest.approx(2.2e-3)
    assert corner_code.target(85) == pytest.approx(2.2e-3 * 358.15 / 300.15)
    assert corner_code.target(-20) < 2.2e-3 < corner_code.target(85)


def test_hot_deck_picks_a_higher_current():
    # 85 C asks for 2.625 mA: 1.6 + 0.045 * 23 is beyond the table, so code 15 at 2.275 mA
    # is out of range, while at 27 C the same table gives 13
    assert corner_code.choose(table(RISING), 85).code == 15
    assert corner_code.choose(table(RISING), 85).out_of_range
    hot = [current * 358.15 / 300.15 for current in RISING]
    assert corner_code.choose(table(hot), 85).code == 13


def test_temperature_out_of_range_fails():
    with pytest.raises(trim.TrimError):
        corner_code.target(300)


def test_table_from_a_deck():
    # input_match read this table at fast_hot, 27 C and 2.5 V, and the trim bench gives
    # code 3 at fast_hot without mismatch; code 2 is 2.167 mA and code 4 2.266 mA
    text = (Path(__file__).parent / "cases" / "corner_code_fast_hot.txt").read_text()
    result = corner_code.choose(text)
    assert result.code == 3
    assert result.current == pytest.approx(2.2144e-3, rel=1e-4)
    assert not result.out_of_range


@pytest.mark.parametrize("currents, code", [
    # the SAR stops at 13 (2.19 mA) and 14 (2.215 mA) is farther from 2.2 mA
    ([1.6e-3 + 0.045e-3 * code for code in range(13)] + [2.19e-3, 2.215e-3, 2.26e-3], 13),
    # the SAR stops at 13 (2.18 mA) and 14 (2.205 mA) is nearer
    ([1.6e-3 + 0.045e-3 * code for code in range(13)] + [2.18e-3, 2.205e-3, 2.26e-3], 14),
])
def test_nearer_of_code_and_neighbour(currents, code):
    assert corner_code.choose(table(currents)).code == code


def test_letters_in_code_column_fail():
    text = table(RISING).replace("\n9 ", "\nnine ")
    with pytest.raises(trim.ReadingError, match="line 10"):
        corner_code.choose(text)
