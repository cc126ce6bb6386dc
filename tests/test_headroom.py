import re
import subprocess
from pathlib import Path

import pytest

from tokl1fe import headroom

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_known_answer_highest_first():
    table = headroom.collector_emitter(read("headroom_listing.txt"), read("headroom_op.txt"))
    assert [device for device, _ in table] == ["q.xp.x1.qnpn13g2", "q.xp.x2.qnpn13g2"]
    assert table[0][1] == pytest.approx(1.2, abs=1e-9)
    assert table[1][1] == pytest.approx(0.95, abs=1e-9)


def test_order_of_devices_does_not_pick_the_worst():
    lines = read("headroom_listing.txt").splitlines()
    first = [line for line in lines if "q.xp.x1" in line and line.strip().split()[2].startswith("q.")]
    rest = [line for line in lines if line not in first]
    table = headroom.collector_emitter("\n".join(rest + first), read("headroom_op.txt"))
    assert table[0] == ("q.xp.x1.qnpn13g2", pytest.approx(1.2))


def test_emitter_above_ground_lowers_vce():
    raw = read("headroom_op.txt").replace("2.500000000000000e-01", "-2.500000000000000e-01")
    table = dict(headroom.collector_emitter(read("headroom_listing.txt"), raw))
    assert table["q.xp.x2.qnpn13g2"] == pytest.approx(1.45)


def test_missing_node_fails():
    listing = read("headroom_listing.txt").replace("c b xp.e2", "c b xp.e9")
    with pytest.raises(headroom.ReadError, match="xp.e9"):
        headroom.collector_emitter(listing, read("headroom_op.txt"))


def test_garbled_value_fails():
    raw = read("headroom_op.txt").replace("8.003001677491911e-01", "8.0030x1677e-01")
    with pytest.raises(headroom.ReadError):
        headroom.collector_emitter(read("headroom_listing.txt"), raw)


def test_truncated_raw_fails():
    raw = "\n".join(read("headroom_op.txt").splitlines()[:-2])
    with pytest.raises(headroom.ReadError):
        headroom.collector_emitter(read("headroom_listing.txt"), raw)


def test_listing_without_bipolars_fails():
    with pytest.raises(headroom.ReadError):
        headroom.collector_emitter("   1 : title\n  196 : v1 c 0 1.2\n", read("headroom_op.txt"))


def test_command_fails_on_missing_file(tmp_path, capsys):
    assert headroom.main(["--dir", str(tmp_path)]) == 1
    assert "headroom:" in capsys.readouterr().err


def test_command_prints_figures(tmp_path, capsys):
    (tmp_path / "listing.txt").write_text(read("headroom_listing.txt"))
    (tmp_path / "op.raw").write_text(read("headroom_op.txt"))
    assert headroom.main(["--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "vce_max_v = 1.20000" in out
    assert "hbt_count = 2" in out


def test_sweep_takes_its_final_point():
    # the first point holds the higher Vce, so a reader that took the first point or the
    # worst point of the sweep would give 1.6 V
    table = headroom.collector_emitter(read("headroom_listing.txt"), read("headroom_sweep.txt"), last=True)
    assert table == [("q.xp.x1.qnpn13g2", pytest.approx(1.3)), ("q.xp.x2.qnpn13g2", pytest.approx(1.05))]


def test_sweep_without_last_point_fails():
    with pytest.raises(headroom.ReadError, match="2 points"):
        headroom.collector_emitter(read("headroom_listing.txt"), read("headroom_sweep.txt"))


def test_sweep_short_of_its_point_count_fails():
    raw = read("headroom_sweep.txt").replace("No. Points: 2", "No. Points: 3")
    with pytest.raises(headroom.ReadError, match="of 3 points"):
        headroom.collector_emitter(read("headroom_listing.txt"), raw, last=True)


def test_sweep_point_out_of_order_fails():
    raw = read("headroom_sweep.txt").replace(" 1\t2.5", " 0\t2.5")
    with pytest.raises(headroom.ReadError, match="out of order"):
        headroom.collector_emitter(read("headroom_listing.txt"), raw, last=True)


def test_command_prints_end_of_sweep(tmp_path, capsys):
    (tmp_path / "listing.txt").write_text(read("headroom_listing.txt"))
    (tmp_path / "op.raw").write_text(read("headroom_sweep.txt"))
    assert headroom.main(["--dir", str(tmp_path), "--last-point"]) == 0
    out = capsys.readouterr().out
    assert "vce_max_v = 1.30000" in out
    assert "sweep_end_v = 2.5000" in out


def with_dummies(listing):
    # one dummy on ground and one on a named net, both left out of the table
    dummies = (
        "    74 : q.xp.x9.qnpn13g2 0 0 0 xp.x9.s1 xp.x9.t xp.x9:npn13g2_nx_vbic m=1\n"
        "    74 : q.xp.x8.qnpn13g2 c c c xp.x8.s1 xp.x8.t xp.x8:npn13g2_nx_vbic m=1\n"
    )
    return listing.replace("   194 :", dummies + "   194 :")


def test_shorted_dummies_are_left_out():
    table = headroom.collector_emitter(with_dummies(read("headroom_listing.txt")), read("headroom_op.txt"))
    assert [device for device, _ in table] == ["q.xp.x1.qnpn13g2", "q.xp.x2.qnpn13g2"]
    assert table[-1][1] == pytest.approx(0.95)


def test_diode_connected_device_stays_in():
    listing = read("headroom_listing.txt").replace("q.xp.x2.qnpn13g2 c b xp.e2", "q.xp.x2.qnpn13g2 b b xp.e2")
    table = dict(headroom.collector_emitter(listing, read("headroom_op.txt")))
    assert "q.xp.x2.qnpn13g2" in table


def test_only_dummies_fails():
    listing = "   74 : q.xp.x9.qnpn13g2 0 0 0 xp.x9.s1 xp.x9.t xp.x9:npn13g2_nx_vbic m=1\n"
    with pytest.raises(headroom.ReadError, match="dummy"):
        headroom.collector_emitter(listing, read("headroom_op.txt"))


def test_command_counts_dummies(tmp_path, capsys):
    (tmp_path / "listing.txt").write_text(with_dummies(read("headroom_listing.txt")))
    (tmp_path / "op.raw").write_text(read("headroom_op.txt"))
    assert headroom.main(["--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "hbt_count = 2" in out
    assert "dummy_count = 2" in out
    assert "vce_min_v = 0.95000" in out


@pytest.fixture(scope="module")
def dividing(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dividing")
    deck = folder / "deck.sp"
    deck.write_text(read("headroom_dividing.sp"))
    subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, check=True, capture_output=True, timeout=60)
    return (folder / "dividing.raw").read_bytes()


def test_transient_known_answer(dividing):
    table = headroom.largest_during(read("headroom_listing.txt"), dividing)
    assert table[0] == ("q.xp.x1.qnpn13g2", pytest.approx(1.5, abs=2e-3))
    assert table[1] == ("q.xp.x2.qnpn13g2", pytest.approx(1.25, abs=2e-3))


def test_transient_order_of_devices_does_not_pick_the_worst(dividing):
    lines = read("headroom_listing.txt").splitlines()
    first = [line for line in lines if "q.xp.x1" in line and line.strip().split()[2].startswith("q.")]
    rest = [line for line in lines if line not in first]
    table = headroom.largest_during("\n".join(rest + first), dividing)
    assert table[0][0] == "q.xp.x1.qnpn13g2"


def test_transient_truncated_fails(dividing):
    with pytest.raises(headroom.ReadError, match="bytes"):
        headroom.largest_during(read("headroom_listing.txt"), dividing[:-8])


def test_transient_without_binary_section_fails(dividing):
    with pytest.raises(headroom.ReadError, match="binary"):
        headroom.largest_during(read("headroom_listing.txt"), dividing.replace(b"Binary:", b"Values:"))


def test_transient_complex_data_fails(dividing):
    with pytest.raises(headroom.ReadError, match="real"):
        headroom.waveforms(dividing.replace(b"Flags: real", b"Flags: complex"))


def test_command_prints_dividing_figure_only_with_a_transient(tmp_path, capsys, dividing):
    (tmp_path / "listing.txt").write_text(read("headroom_listing.txt"))
    (tmp_path / "op.raw").write_text(read("headroom_op.txt"))
    assert headroom.main(["--dir", str(tmp_path)]) == 0
    assert "vce_dividing_max_v" not in capsys.readouterr().out
    (tmp_path / "dividing.raw").write_bytes(dividing)
    assert headroom.main(["--dir", str(tmp_path)]) == 0
    figure = re.search(r"^vce_dividing_max_v = (\S+)$", capsys.readouterr().out, re.MULTILINE)
    assert float(figure[1]) == pytest.approx(1.5, abs=2e-3)


def test_transient_judged_from_its_start_time(dividing):
    # c is 1.2 V + 0.3 V sin(2 pi 1 MHz t): it peaks at 1.25 us and stays below 1.2 V from 1.5 to 2 us
    later = dict(headroom.largest_during(read("headroom_listing.txt"), dividing, start=1.5e-6))
    assert later["q.xp.x1.qnpn13g2"] == pytest.approx(1.2, abs=2e-3)
    earlier = dict(headroom.largest_during(read("headroom_listing.txt"), dividing, start=1.2e-6))
    assert earlier["q.xp.x1.qnpn13g2"] == pytest.approx(1.5, abs=2e-3)


def test_transient_after_its_end_fails(dividing):
    with pytest.raises(headroom.ReadError, match="ends before"):
        headroom.largest_during(read("headroom_listing.txt"), dividing, start=1.0)
