from pathlib import Path

import numpy as np
import pytest

from tokl1fe import power_down
from tokl1fe.headroom import ReadError

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def raw(names, rows, binary=True):
    """A one-plot raw file as ngspice writes it, names as (name, kind)."""
    lines = ["Title: wake case", "Date: Wed Dec 23 20:00:00  2026", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)]
    if binary:
        return ("\n".join(lines) + "\nBinary:\n").encode() + np.array(rows, dtype="<f8").tobytes()
    text = "\n".join(lines) + "\nValues:\n"
    for point, row in enumerate(rows):
        text += f" {point}\t{row[0]:.15e}\n" + "".join(f"\t{value:.15e}\n" for value in row[1:])
    return text.encode()


# x1: 1 mA at the end; 0.05 mA at 2.4 V is below a tenth, 0.2 mA at 1.6 V is not
# x2: 2 mA at the end; its 1.7 V comes with 0.15 mA, below a tenth
WAKE_NAMES = [("time", "time"), ("v(c1)", "voltage"), ("v(b1)", "voltage"), ("v(c2)", "voltage"),
              ("v(xp.e2)", "voltage"), ("i(@q.xp.x1.qnpn13g2[ic])", "current"),
              ("i(@q.xp.x2.qnpn13g2[ic])", "current"), ("i(@q.xp.x2.qnpn13g2[ib])", "current")]
WAKE_ROWS = [[35.0e-6, 2.4, 0.0, 1.95, 0.25, 0.05e-3, 0.15e-3, 0.0],
             [35.5e-6, 1.6, 0.8, 1.95, 0.25, 0.2e-3, 0.15e-3, 1e-6],
             [36.0e-6, 1.0, 0.85, 1.15, 0.25, 1.0e-3, 2.0e-3, 2e-5]]


def test_enable_low_known_answer_at_the_last_point():
    table = power_down.enable_low(read("power_down_listing.txt"), (CASES / "power_down_enable_low.txt").read_bytes())
    assert [row[0] for row in table] == ["q.xp.x1.qnpn13g2", "q.xp.x2.qnpn13g2"]
    assert table[0][1:] == pytest.approx((2.5, 2.1), abs=1e-12)
    assert table[1][1:] == pytest.approx((2.05, 1.9), abs=1e-12)


def test_enable_low_order_of_devices_does_not_pick_the_worst():
    lines = read("power_down_listing.txt").splitlines()
    first = [line for line in lines if "q.xp.x1.qnpn13g2 " in line]
    rest = [line for line in lines if line not in first]
    table = power_down.enable_low("\n".join(rest + first), (CASES / "power_down_enable_low.txt").read_bytes())
    assert table[0][0] == "q.xp.x1.qnpn13g2"
    assert table[0][1] == pytest.approx(2.5)


def test_enable_low_base_above_collector_gives_negative_vcb():
    data = (CASES / "power_down_enable_low.txt").read_bytes().replace(
        b"\t4.000000000000000e-01", b"\t2.700000000000000e+00")
    table = dict((row[0], row[2]) for row in power_down.enable_low(read("power_down_listing.txt"), data))
    assert table["q.xp.x1.qnpn13g2"] == pytest.approx(-0.2)
    assert table["q.xp.x2.qnpn13g2"] == pytest.approx(-0.4)


def test_enable_low_missing_node_fails():
    listing = read("power_down_listing.txt").replace("c2 b1 xp.e2", "c2 b1 xp.e9")
    with pytest.raises(ReadError, match="xp.e9"):
        power_down.enable_low(listing, (CASES / "power_down_enable_low.txt").read_bytes())


def test_enable_low_garbled_value_fails():
    data = (CASES / "power_down_enable_low.txt").read_bytes().replace(b"2.300000000000000e+00", b"2.3000x0000e+00")
    with pytest.raises(ReadError):
        power_down.enable_low(read("power_down_listing.txt"), data)


def test_enable_low_truncated_raw_fails():
    data = b"\n".join((CASES / "power_down_enable_low.txt").read_bytes().splitlines()[:-2])
    with pytest.raises(ReadError):
        power_down.enable_low(read("power_down_listing.txt"), data)


def test_wake_known_answer():
    table = power_down.wake(read("power_down_listing.txt"), raw(WAKE_NAMES, WAKE_ROWS))
    assert [row[0] for row in table] == ["q.xp.x1.qnpn13g2", "q.xp.x2.qnpn13g2"]
    assert table[0][1:3] == pytest.approx((1.6, 35.5e-6), abs=1e-12)
    assert table[0][3] == pytest.approx(1.0e-3)
    assert table[1][1:3] == pytest.approx((0.9, 36.0e-6), abs=1e-12)


def test_wake_ascii_and_binary_agree():
    listing = read("power_down_listing.txt")
    binary = power_down.wake(listing, raw(WAKE_NAMES, WAKE_ROWS, binary=True))
    ascii = power_down.wake(listing, raw(WAKE_NAMES, WAKE_ROWS, binary=False))
    assert [row[0] for row in binary] == [row[0] for row in ascii]
    assert np.allclose([row[1:] for row in binary], [row[1:] for row in ascii], rtol=1e-12, atol=0)


def test_wake_order_of_devices_does_not_pick_the_worst():
    lines = read("power_down_listing.txt").splitlines()
    first = [line for line in lines if "q.xp.x2.qnpn13g2 " in line]
    rest = [line for line in lines if line not in first]
    table = power_down.wake("\n".join(first + rest), raw(WAKE_NAMES, WAKE_ROWS))
    assert table[0][0] == "q.xp.x1.qnpn13g2"
    assert table[0][1] == pytest.approx(1.6)


def test_wake_counts_a_current_of_either_sign():
    rows = [row[:] for row in WAKE_ROWS]
    for row in rows:
        row[5] = -row[5]
    table = power_down.wake(read("power_down_listing.txt"), raw(WAKE_NAMES, rows))
    assert table[0][1] == pytest.approx(1.6)


def test_wake_threshold_is_never_below_the_floor():
    rows = [row[:] for row in WAKE_ROWS]
    rows[0][5], rows[1][5], rows[2][5] = 2e-9, 0.5e-9, 0.0
    table = dict((row[0], row[1]) for row in power_down.wake(read("power_down_listing.txt"), raw(WAKE_NAMES, rows)))
    assert table["q.xp.x1.qnpn13g2"] == pytest.approx(2.4)


def test_wake_missing_current_fails():
    names = [name for name in WAKE_NAMES if "x2.qnpn13g2[ic]" not in name[0]]
    rows = [row[:6] + row[7:] for row in WAKE_ROWS]
    with pytest.raises(ReadError, match="q.xp.x2"):
        power_down.wake(read("power_down_listing.txt"), raw(names, rows))


def test_binary_of_the_wrong_length_fails():
    with pytest.raises(ReadError, match="bytes"):
        power_down.wake(read("power_down_listing.txt"), raw(WAKE_NAMES, WAKE_ROWS)[:-8])


def test_value_that_is_not_finite_fails():
    rows = [row[:] for row in WAKE_ROWS]
    rows[1][1] = float("nan")
    with pytest.raises(ReadError, match="finite"):
        power_down.wake(read("power_down_listing.txt"), raw(WAKE_NAMES, rows))


def test_command_prints_the_figures(tmp_path, capsys):
    (tmp_path / "listing.txt").write_text(read("power_down_listing.txt"))
    (tmp_path / "wake.raw").write_bytes(raw(WAKE_NAMES, WAKE_ROWS))
    assert power_down.main(["wake", "--dir", str(tmp_path), "--raw", "wake.raw"]) == 0
    assert "wake_vce_max_v = 1.60000" in capsys.readouterr().out
    (tmp_path / "low.raw").write_bytes((CASES / "power_down_enable_low.txt").read_bytes())
    assert power_down.main(["enable-low", "--dir", str(tmp_path), "--raw", "low.raw"]) == 0
    out = capsys.readouterr().out
    assert "off_vce_max_v = 2.50000" in out
    assert "off_vcb_max_v = 2.10000" in out
    assert "off_hbt_count = 2" in out


def test_command_fails_on_missing_file(tmp_path, capsys):
    assert power_down.main(["enable-low", "--dir", str(tmp_path), "--raw", "low.raw"]) == 1
    assert "power_down:" in capsys.readouterr().err
