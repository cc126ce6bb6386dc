import math

import pytest

from tokl1fe import conversion_bench, spice_run

LOG = """Note: Starting dynamic gmin stepping
code = 8.000000000e+00
code_out_of_range = 0.000000000e+00
rf_cos              =  1.234500000e-09 from=  3.000000e-07 to=  2.300000e-06
window_start_us = 3.000000000e-01
gain_db = 2.642276438e+01
gain_q_db = 2.638000000e+01
iq_gain_error_db = 4.276438000e-02
iq_phase_error_deg = 1.100000000e+00
supply_ma = 1.210000000e+01
lo_quad_i_mvpp = 4.870000000e+02
Total analysis time (seconds) = 1700.5
"""


def test_every_figure_of_the_deck_is_read():
    found = conversion_bench.deck_figures(LOG)
    assert found["gain_db"] == pytest.approx(26.42276438)
    assert found["supply_ma"] == pytest.approx(12.1)
    assert found["lo_quad_i_mvpp"] == pytest.approx(487.0)
    assert found["rf_cos"] == pytest.approx(1.2345e-9)
    assert found["code"] == 8
    assert "Total" not in found
    assert list(found)[:2] == ["code", "code_out_of_range"]


def test_a_garbled_figure_is_kept_as_nan():
    found = conversion_bench.deck_figures(LOG + "settling_db = -inf\n")
    assert math.isnan(found["settling_db"])


@pytest.mark.parametrize("line", ["gain_db = 2.642276438e+01\n", "supply_ma = 1.210000000e+01\n"])
def test_a_missing_main_figure_fails(line):
    with pytest.raises(spice_run.SimulationError):
        conversion_bench.deck_figures(LOG.replace(line, ""))


def test_a_main_figure_that_is_not_a_number_fails():
    with pytest.raises(spice_run.SimulationError):
        conversion_bench.deck_figures(LOG.replace("gain_db = 2.642276438e+01", "gain_db = nan"))


@pytest.mark.parametrize("model, transistors", [(26.5, 26.2), (26.2, 26.5)])
def test_agreement_is_the_magnitude_in_either_order(model, transistors):
    assert conversion_bench.agreement_db(model, transistors) == pytest.approx(0.3)
