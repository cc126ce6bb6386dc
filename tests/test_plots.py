from pathlib import Path

import pytest

from tokl1fe import plots
from tokl1fe.plots import PlotError

CASES = Path(__file__).parent / "cases"


def test_columns_known_answer():
    rows = plots.read_columns(CASES / "plots_s11.txt")
    assert rows == [(1.45e9, -18.856481563), (1.575e9, -27.74599), (1.7e9, -12.5)]


@pytest.mark.parametrize("text, message", [
    ("", "no data"),
    (" 1.45e9 -18.8\n 1.575e9 -2.7x\n", "not two numbers"),
    (" 1.45e9 -18.8 0.0\n", "not two finite"),
    (" 1.45e9 nan\n", "not two finite"),
])
def test_columns_garbled(tmp_path, text, message):
    path = tmp_path / "s11.txt"
    path.write_text(text)
    with pytest.raises(PlotError, match=message):
        plots.read_columns(path)


def test_columns_garbled_case_and_missing_file(tmp_path):
    with pytest.raises(PlotError, match=":2: not two numbers"):
        plots.read_columns(CASES / "plots_s11_garbled.txt")
    with pytest.raises(PlotError, match="No such file"):
        plots.read_columns(tmp_path / "nf.txt")


def test_code_table_in_milliamps():
    table = plots.code_table(plots.read_columns(CASES / "plots_code_table.txt"))
    assert list(table) == list(range(16))
    assert table[8] == pytest.approx(2.2)
    assert table[0] == pytest.approx(1.7952)
    assert table[15] > table[0]


@pytest.mark.parametrize("rows, message", [
    ([(code, 2.2e-3) for code in range(15)], "15 codes"),
    ([(code, 2.2e-3) for code in range(15)] + [(14, 2.2e-3)], "out of place"),
    ([(code, 2.2e-3) for code in range(15)] + [(15.5, 2.2e-3)], "out of place"),
])
def test_code_table_incomplete(rows, message):
    with pytest.raises(PlotError, match=message):
        plots.code_table(rows)


def test_trim_code_known_answer(tmp_path):
    assert plots.read_code(CASES / "plots_trim_code.txt") == (9, False)
    path = tmp_path / "trim_code.raw"
    path.write_text((CASES / "plots_trim_code.txt").read_text().replace(" 0\t9", " 0\t15").replace("\t0\n", "\t1\n"))
    assert plots.read_code(path) == (15, True)


@pytest.mark.parametrize("old, new", [(" 0\t9", " 0\tnan"), (" 0\t9", " 0\t16"), ("Values:", "Value:"), ("\t0\n", "\t2\n")])
def test_trim_code_garbled(tmp_path, old, new):
    path = tmp_path / "trim_code.raw"
    path.write_text((CASES / "plots_trim_code.txt").read_text().replace(old, new))
    with pytest.raises(PlotError):
        plots.read_code(path)


def test_error_against_ptat_target():
    assert plots.error_pct(2.2, 27) == pytest.approx(0)
    assert plots.error_pct(2.31, 27) == pytest.approx(5)
    assert plots.error_pct(2.09, 27) == pytest.approx(-5)
    assert plots.error_pct(2.62512, 85) == pytest.approx(0, abs=1e-3)
    assert plots.error_pct(2.2, 85) == pytest.approx(-16.194, abs=1e-3)
    assert plots.error_pct(1.85551, -20) == pytest.approx(0, abs=1e-3)


def test_temperature_curve_joins_both_sweeps():
    hot = [(27.0, 2.2), (28.0, 2.2073), (85.0, 2.2 * 358.15 / 300.15)]
    cold = [(27.0, 2.2), (26.0, 2.1), (-20.0, 2.2 * 253.15 / 300.15)]
    curve = plots.temperature_curve(hot, cold)
    assert [temperature for temperature, _ in curve] == [-20, 26, 27, 28, 85]
    assert curve[0][1] == pytest.approx(0)
    assert curve[1][1] == pytest.approx(100 * (2.1 / (2.2 * 299.15 / 300.15) - 1))
    assert curve[-1][1] == pytest.approx(0)


@pytest.mark.parametrize("hot, cold, message", [
    ([(27.0, 2.2), (85.0, 2.6)], [(27.0, 2.3), (-20.0, 1.8)], "start at 27 C with"),
    ([(28.0, 2.2), (85.0, 2.6)], [(27.0, 2.2), (-20.0, 1.8)], "does not start"),
    ([(27.0, 2.2), (60.0, 2.5)], [(27.0, 2.2), (-20.0, 1.8)], "not -20 to 85"),
])
def test_temperature_curve_refuses(hot, cold, message):
    with pytest.raises(PlotError, match=message):
        plots.temperature_curve(hot, cold)


def test_pretrim_spread_known_answer():
    spreads = plots.pretrim_spread((CASES / "plots_values.csv").read_text())
    assert list(spreads) == ["tt", "slow_cold", "fast_hot"]
    assert spreads["slow_cold"] == (pytest.approx(-16.13178, abs=1e-5), pytest.approx(-4.91865, abs=1e-5), 20)


def test_pretrim_spread_in_both_orders():
    lines = (CASES / "plots_values.csv").read_text().splitlines()
    swapped = lines[:7] + [lines[8], lines[7]]
    spreads = plots.pretrim_spread("\n".join(swapped))
    assert spreads["fast_hot"] == (pytest.approx(-1.74894, abs=1e-5), pytest.approx(18.66081, abs=1e-5), 20)


@pytest.mark.parametrize("text, message", [
    ("", "lacks"),
    ("row,where,value\nlna_current_pretrim,\"tt, 3sigma of 20 samples\",2.x\n", "not a number"),
    ("row,where,value\nlna_current_pretrim,\"tt, 3sigma of 20 samples\",inf\n", "can't read"),
    ("row,where,value\nlna_current_pretrim,tt sample 1,1.0\n", "can't read"),
    ("row,where,value\nlna_current_pretrim,\"tt, 3sigma of 20 samples\",1.0\n", "not 2"),
])
def test_pretrim_spread_garbled(text, message):
    with pytest.raises(PlotError, match=message):
        plots.pretrim_spread(text)


# three samples a corner: 1, 2 and 4 % give a mean of 2.33333 and a sigma of 1.52753
SAMPLES = (1.0, 2.0, 4.0)
SPREAD = (-2.24925, 6.91591)


def trim_run(folder, spread=SPREAD, corners=plots.CORNERS):
    rows = ["row,where,value,unit,netlist"]
    for corner in corners:
        rows += [f'lna_current_pretrim,"{corner}, 3sigma of 3 samples",{value},%,configured' for value in spread]
        for number, value in enumerate(SAMPLES, 1):
            log = folder / "spec" / "trim" / f"{corner}_sample_{number}" / "command.log"
            log.parent.mkdir(parents=True)
            log.write_text(f"trim result: code 8\ncurrent_error_pct = 1.0\npretrim_error_pct = {value:.4f}\ncode = 8\n")
    (folder / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    return folder


def test_pretrim_from_sample_logs(tmp_path):
    samples = plots.pretrim(trim_run(tmp_path))
    assert samples == {corner: list(SAMPLES) for corner in plots.CORNERS}


# the spread of twice the samples, and of the samples with their sign swapped
@pytest.mark.parametrize("spread", [(-4.4985, 13.8318), (-6.91591, 2.24925)])
def test_pretrim_logs_must_match_values(tmp_path, spread):
    with pytest.raises(PlotError, match="sample logs at tt give"):
        plots.pretrim(trim_run(tmp_path, spread=spread))


def test_pretrim_missing_corner_or_file(tmp_path):
    with pytest.raises(PlotError, match="No such file"):
        plots.pretrim(tmp_path)
    with pytest.raises(PlotError, match="no lna_current_pretrim rows at fast_hot"):
        plots.pretrim(trim_run(tmp_path, corners=("tt", "slow_cold")))


def test_pretrim_missing_sample_log(tmp_path):
    folder = trim_run(tmp_path)
    (folder / "spec" / "trim" / "fast_hot_sample_3" / "command.log").unlink()
    with pytest.raises(PlotError, match="2 trim sample logs at fast_hot, where values.csv has 3"):
        plots.pretrim(folder)


def test_pretrim_garbled_log(tmp_path):
    folder = trim_run(tmp_path)
    log = folder / "spec" / "trim" / "slow_cold_sample_2" / "command.log"
    log.write_text(log.read_text().replace("pretrim_error_pct = 2.0000", "pretrim_error_pct = 2.0O00"))
    with pytest.raises(PlotError, match="not a number"):
        plots.pretrim(folder)
    log.write_text("trim bench failed: no convergence\n")
    with pytest.raises(PlotError, match="0 pretrim_error_pct lines"):
        plots.pretrim(folder)
