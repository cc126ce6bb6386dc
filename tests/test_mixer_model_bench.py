import math

import numpy as np
import pytest

from tokl1fe import mixer_model_bench, model_fit, spice_run


def lna_log(gain=7.0, division=0.78, drop=None):
    lines = ["trim_code = 8", f"lna_gain = {gain}", f"pin_division = {division}"]
    return "\n".join(line for line in lines if not drop or not line.startswith(drop)) + "\n"


def transfer(k1=-5.1, k3=40.0):
    x = np.linspace(-0.17, 0.13, 31)
    return np.array([x, k1 * x + k3 * x**3])


def test_intercept_from_known_block_logs():
    found, terms = mixer_model_bench.intercept(lna_log(), "coupling = 0.93\n", transfer())
    ratio = 40.0 / -5.1 * 0.93**2
    assert terms["gm3_over_gm1"] == pytest.approx(ratio, rel=1e-6)
    amplitude = math.sqrt(4 / 3 / abs(ratio)) / 7.0 / 0.78
    assert found == pytest.approx(10 * math.log10(amplitude**2 / 800 / 1e-3), abs=1e-6)
    assert found == pytest.approx(-20.84, abs=0.01)


def test_the_coupling_enters_squared_and_the_lna_gain_once():
    base = mixer_model_bench.intercept(lna_log(), "coupling = 0.93\n", transfer())[0]
    halved = mixer_model_bench.intercept(lna_log(), "coupling = 0.465\n", transfer())[0]
    doubled = mixer_model_bench.intercept(lna_log(gain=14.0), "coupling = 0.93\n", transfer())[0]
    assert halved - base == pytest.approx(20 * math.log10(2), abs=1e-6)
    assert base - doubled == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_an_expanding_rf_pair_reads_as_its_magnitude():
    compressing = mixer_model_bench.intercept(lna_log(), "coupling = 0.93\n", transfer(k3=40.0))[0]
    expanding = mixer_model_bench.intercept(lna_log(), "coupling = 0.93\n", transfer(k3=-40.0))[0]
    assert expanding == pytest.approx(compressing, abs=1e-6)


def test_a_stronger_cubic_lowers_the_intercept():
    weak = mixer_model_bench.intercept(lna_log(), "coupling = 0.93\n", transfer(k3=40.0))[0]
    strong = mixer_model_bench.intercept(lna_log(), "coupling = 0.93\n", transfer(k3=400.0))[0]
    assert weak - strong == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("drop", ["lna_gain", "pin_division"])
def test_a_missing_lna_figure_fails(drop):
    with pytest.raises(spice_run.SimulationError):
        mixer_model_bench.intercept(lna_log(drop=drop), "coupling = 0.93\n", transfer())


@pytest.mark.parametrize("conversion", ["", "coupling = nan\n", "coupling = 0.93 V\n"])
def test_a_missing_or_garbled_coupling_fails(conversion):
    with pytest.raises(spice_run.SimulationError):
        mixer_model_bench.intercept(lna_log(), conversion, transfer())


@pytest.mark.parametrize("gain, division, coupling", [(0.0, 0.78, 0.93), (-7.0, 0.78, 0.93), (7.0, 1.1, 0.93),
                                                      (7.0, 0.0, 0.93), (7.0, 0.78, 0.0), (7.0, 0.78, -0.93)])
def test_a_dead_or_impossible_term_fails(gain, division, coupling):
    with pytest.raises(model_fit.FitError):
        mixer_model_bench.intercept(lna_log(gain, division), f"coupling = {coupling}\n", transfer())


def test_a_flat_rf_transfer_fails():
    with pytest.raises(model_fit.FitError):
        mixer_model_bench.intercept(lna_log(), "coupling = 0.93\n", transfer(k1=0.0, k3=0.0))
