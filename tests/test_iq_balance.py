import math
from pathlib import Path

import pytest

from tokl1fe import iq_balance

CASES = Path(__file__).parent / "cases"


def log():
    return (CASES / "iq_balance_run.log").read_text()


def test_image_rejection_known_answer():
    # 0.1 dB and 1 deg: 4 / (0.01158^2 + 0.01745^2) is 39.6 dB
    assert iq_balance.image_rejection_db(0.1, 1.0) == pytest.approx(39.6, abs=0.05)
    assert iq_balance.image_rejection_db(0.0, 3.0) == pytest.approx(31.6, abs=0.05)


def test_image_rejection_is_even_in_both_errors():
    assert iq_balance.image_rejection_db(-0.1, -1.0) == pytest.approx(iq_balance.image_rejection_db(0.1, 1.0), abs=0.01)


def test_perfect_balance_rejects_without_limit():
    assert math.isinf(iq_balance.image_rejection_db(0.0, 0.0))


def test_sample_signs():
    entry = iq_balance.sample(log())
    assert entry["gain_error_db"] == pytest.approx(0.1)
    assert entry["phase_error_deg"] == pytest.approx(-1.0)
    assert entry["offset_q_mv"] == pytest.approx(-2.5)
    assert entry["image_rejection_db"] == pytest.approx(39.6, abs=0.05)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_in_either_order(order):
    small = iq_balance.sample(log())
    large = iq_balance.sample(log().replace("gain_q_db = 2.650000e+01", "gain_q_db = 2.620000e+01")
                              .replace("offset_i_mv = 1.500000e+00", "offset_i_mv = -4.000000e+00"))
    entries = [("1", small), ("2", large)]
    worst = iq_balance.worst(dict(entries[index] for index in order))
    assert worst["gain_error_db"] == pytest.approx(-0.2)
    assert worst["offset_i_mv"] == pytest.approx(-4.0)
    assert worst["offset_q_mv"] == pytest.approx(-2.5)
    assert worst["image_rejection_db"] == pytest.approx(min(small["image_rejection_db"], large["image_rejection_db"]))


def test_missing_figure_fails():
    with pytest.raises(iq_balance.ReadError, match="offset_q_mv"):
        iq_balance.sample(log().replace("offset_q_mv", "offset_x_mv"))


def test_garbled_figure_fails():
    with pytest.raises(iq_balance.ReadError, match="gain_q_db"):
        iq_balance.sample(log().replace("gain_q_db = 2.650000e+01", "gain_q_db = 2.65x0e+01"))


def test_folder_in_sample_order(tmp_path):
    for number in (10, 2):
        (tmp_path / f"tt_sample_{number}").mkdir()
        (tmp_path / f"tt_sample_{number}" / "run.log").write_text(log())
    assert list(iq_balance.collect(tmp_path)) == ["2", "10"]


def test_empty_folder_fails(tmp_path, capsys):
    assert iq_balance.main([str(tmp_path), "--label", "none"]) == 1
    assert "iq_balance:" in capsys.readouterr().err


def test_sample_with_an_error_is_listed_but_not_judged():
    good = iq_balance.sample(log())
    failed = iq_balance.sample("Error: the continuation ended at 0 V, not 2.5 V\n"
                               + log().replace("offset_i_mv = 1.500000e+00", "offset_i_mv = -9.000000e+00"))
    assert failed["errors"] == 1 and good["errors"] == 0
    assert iq_balance.worst({"1": good, "2": failed})["offset_i_mv"] == pytest.approx(1.5)
    assert "error" in iq_balance.table({"1": good, "2": failed}, "case").splitlines()[-3]


def test_every_sample_failed_fails():
    failed = iq_balance.sample("Error: timestep too small\n" + log())
    with pytest.raises(iq_balance.ReadError, match="without an error"):
        iq_balance.worst({"1": failed})
