import math

import numpy as np
import pytest

from tokl1fe import model_fit
from tokl1fe.model_fit import FitError


def tones(a1, a3, a5=0.0, amplitudes=(0.005, 0.015, 0.03, 0.05, 0.08)):
    pin = np.array(amplitudes)
    return pin, a1 * pin + 0.75 * a3 * pin**3 + 0.625 * a5 * pin**5


def test_compression_gives_back_a_known_cubic():
    a1, a3 = model_fit.compression(*tones(7.0, -20.0))
    assert a1 == pytest.approx(7.0, rel=1e-9)
    assert a3 == pytest.approx(-20.0, rel=1e-6)


def test_compression_intercept_within_a_tenth_of_a_db_with_a_fifth_order_term():
    a1, a3 = model_fit.compression(*tones(7.0, -20.0, a5=300.0))
    known = model_fit.intercept_amplitude(7.0, -20.0)
    assert known == pytest.approx(math.sqrt(4 / 3 * 7 / 20))
    assert 20 * math.log10(model_fit.intercept_amplitude(a1, a3) / known) == pytest.approx(0, abs=0.1)


def test_compression_keeps_the_sign_of_the_cubic():
    assert model_fit.compression(*tones(7.0, 20.0))[1] == pytest.approx(20.0, rel=1e-6)
    assert model_fit.compression(*tones(7.0, -20.0))[1] == pytest.approx(-20.0, rel=1e-6)


def test_compression_catches_amplitudes_off_by_two():
    pin, out = tones(7.0, -20.0)
    a1, a3 = model_fit.compression(2 * pin, out)
    assert 20 * math.log10(model_fit.intercept_amplitude(a1, a3)
                           / model_fit.intercept_amplitude(7.0, -20.0)) > 5


@pytest.mark.parametrize("pin, out", [
    ([0.01, 0.02], [0.07, 0.14]),
    ([0.01, 0.02, 0.03], [0.07, 0.14]),
    ([0.01, 0.02, float("nan")], [0.07, 0.14, 0.21]),
    ([0.01, 0.02, 0.03], [0.07, -0.14, 0.21]),
    ([0.01, 0.01, 0.03], [0.07, 0.07, 0.21]),
    (["a", 0.02, 0.03], [0.07, 0.14, 0.21]),
])
def test_compression_refuses_bad_tones(pin, out):
    with pytest.raises(FitError):
        model_fit.compression(pin, out)


def test_odd_polynomial_gives_back_its_coefficients():
    x = np.linspace(-0.15, 0.15, 61)
    k1, k3 = model_fit.odd_polynomial(x, -5.1 * x + 40 * x**3 - 200 * x**5 + 0.003)
    assert k1 == pytest.approx(-5.1, rel=1e-6)
    assert k3 == pytest.approx(40, rel=1e-4)


def test_odd_polynomial_needs_a_sweep_through_zero():
    x = np.linspace(0.01, 0.15, 30)
    with pytest.raises(FitError):
        model_fit.odd_polynomial(x, 5 * x)


def test_switching_voltage_of_a_known_tanh():
    x = np.linspace(0.4, -0.4, 81)
    assert model_fit.switching_voltage(x, -0.1 * np.tanh(x / 0.08) + 0.001) == pytest.approx(0.08, rel=1e-2)
    assert model_fit.switching_voltage(x, 0.1 * np.tanh(x / 0.04)) == pytest.approx(0.04, rel=1e-2)
    # the full value is read at the ends of the sweep, where tanh(2.5) is 1.3 % short of 1
    assert model_fit.switching_voltage(x, 0.1 * np.tanh(x / 0.16)) == pytest.approx(0.16, rel=3e-2)


def test_switching_voltage_of_a_quad_that_switches_late():
    x = np.linspace(0.4, -0.4, 81)
    late = -0.19 * np.tanh((x / 0.2) ** 3)
    assert model_fit.switching_voltage(x, late) == pytest.approx(0.2, rel=1e-2)


@pytest.mark.parametrize("y", [
    lambda x: 0.2 * x,
    lambda x: 0.1 * np.tanh(x / 0.04) ** 2,
    lambda x: 0.0 * x,
])
def test_switching_voltage_refuses_a_quad_that_does_not_switch(y):
    x = np.linspace(0.4, -0.4, 81)
    with pytest.raises(FitError):
        model_fit.switching_voltage(x, y(x))


def test_limiter_swing_round_trip():
    drive = 3.0 * 0.25 * np.cos(2 * np.pi * np.arange(4096) / 4096)
    output = model_fit.fundamental(0.23 * np.tanh(drive / 0.23))
    assert model_fit.limiter_swing(3.0, 0.25, output) == pytest.approx(0.23, rel=1e-6)


def test_limiter_swing_refuses_a_buffer_that_does_not_limit():
    with pytest.raises(FitError):
        model_fit.limiter_swing(3.0, 0.25, 0.8)


def test_commutation_of_a_hard_switch_is_four_over_pi():
    assert model_fit.commutation(0.25, 3.0, 0.25, 1e-4) == pytest.approx(4 / math.pi, rel=1e-3)
    assert model_fit.commutation(0.25, 3.0, 0.25, 10.0) < 0.1


def test_available_power_of_a_known_emf():
    assert model_fit.available_dbm(math.sqrt(8 * 100 * 1e-3)) == pytest.approx(0.0, abs=1e-9)
    assert model_fit.available_dbm(math.sqrt(8 * 100 * 1e-6)) == pytest.approx(-30.0, abs=1e-9)


def test_intercept_from_a_known_two_tone():
    assert model_fit.intercept_dbm(-35.0, 1.0, 0.01) == pytest.approx(-15.0, abs=1e-9)
    with pytest.raises(FitError):
        model_fit.intercept_dbm(-35.0, 1.0, 0.0)


@pytest.mark.parametrize("lower, upper", [(-14.4, -13.9), (-13.9, -14.4)])
def test_worst_intercept_is_the_lower_in_either_order(lower, upper):
    assert model_fit.worst_intercept(lower, upper) == -14.4


def network_injection(r_load, r_lp, c_lp, frequency):
    network = model_fit.Network(r_load, r_lp, c_lp)
    loaded = 1 / (1 / network.output_impedance(frequency) + model_fit.load_admittance(frequency))
    if_over_bb = r_load / network.r_out * (1 + 2j * math.pi * frequency * c_lp * network.r_out) if frequency < 1e4 \
        else None
    return loaded, (loaded * if_over_bb if if_over_bb is not None else 0)


def test_network_from_a_known_injection():
    low = network_injection(560.0, 480.0, 21e-12, 1e3)
    high = network_injection(560.0, 480.0, 21e-12, 1e6)
    network = model_fit.Network.from_injection(low, high, 1e6)
    assert network.r_load == pytest.approx(560.0, rel=1e-3)
    assert network.r_lp == pytest.approx(480.0, rel=1e-3)
    assert network.c_lp == pytest.approx(21e-12, rel=1e-3)
    expected = 560.0 * 20e3 / (560.0 + 960.0 + 20e3)
    assert abs(network.transimpedance(0)) == pytest.approx(expected, rel=1e-9)


def test_network_refuses_a_dead_injection():
    with pytest.raises(FitError):
        model_fit.Network.from_injection((0j, 0j), (1 + 0j, 0j), 1e6)


def synthetic_blocks(a1=7.0, a3=10.0, b1=0.0093, b3=-0.0136, division=0.78):
    """Block results that a model with these coefficients would give."""
    swing, switching, gain, lo = 0.23, 0.1, 2.9, 0.247
    drive = gain * lo * np.cos(2 * np.pi * np.arange(4096) / 4096)
    quad = model_fit.fundamental(swing * np.tanh(drive / swing))
    c1 = model_fit.commutation(lo, gain, swing, switching)
    network = model_fit.Network(560.0, 480.0, 21e-12)
    conversion = b1 * c1 / 2 * abs(network.transimpedance(0))
    pin, out = tones(a1, a3)
    x = np.linspace(-0.15, 0.15, 61)
    coupling = 0.93
    k1 = -5.1
    lo_x = np.linspace(0.4, -0.4, 81)
    lna = {"gain": a1, "division": division, "nf_db": 2.0, "tones": list(zip(pin, out))}
    mixer = {
        "lo_gain": gain, "lo_resistance": 9e3, "coupling": coupling,
        "conversion": [(0.0015, 0.0015 * conversion * 0.6), (0.0015, 0.0015 * conversion * 0.8)],
        "quad": quad, "lo": lo, "static_gain": 3.2, "static_noise": 2.6e-17,
        "injection": {1e3: network_injection(560.0, 480.0, 21e-12, 1e3),
                      1e6: network_injection(560.0, 480.0, 21e-12, 1e6)},
        "rf_transfer": (x, k1 * x + k1 * b3 / b1 / coupling**2 * x**3),
        "lo_transfer": (lo_x, -0.1 * np.tanh(lo_x / switching)),
    }
    return lna, mixer


def test_fit_gives_back_the_model_that_made_the_blocks():
    lna, mixer = synthetic_blocks()
    parameters, derived = model_fit.fit(lna, mixer, 300.15)
    assert parameters["a1"] == pytest.approx(7.0)
    assert parameters["a3"] == pytest.approx(10.0, rel=1e-6)
    assert parameters["gm1"] == pytest.approx(0.0093, rel=1e-3)
    assert parameters["gm3"] == pytest.approx(-0.0136, rel=1e-3)
    assert parameters["v_q"] == pytest.approx(0.23, rel=1e-4)
    assert parameters["v_sw"] == pytest.approx(0.1, rel=1e-2)
    assert parameters["r_in"] == pytest.approx(100 * 0.78 / 0.22)
    c3 = 0.0093 * 10.0 + -0.0136 * 7.0**3
    known = model_fit.available_dbm(model_fit.intercept_amplitude(7.0 * 0.0093, c3) / 0.78)
    assert derived["iip3_dbm"] == pytest.approx(known, abs=0.1)
    assert derived["dsb_nf_db"] > 2.0


def test_dsb_noise_counts_both_mixers():
    lna, mixer = synthetic_blocks()
    base = 10 ** (model_fit.fit(lna, mixer, 300.15)[1]["dsb_nf_db"] / 10)
    mixer["static_noise"] += 1e-17
    noisier = 10 ** (model_fit.fit(lna, mixer, 300.15)[1]["dsb_nf_db"] / 10)
    source = 4 * model_fit.BOLTZMANN * 290 * 100 * 0.78**2
    one_mixer = 1e-17 / 3.2**2 / (7.0**2 * source)
    assert noisier - base == pytest.approx(2 * one_mixer, rel=1e-6)


@pytest.mark.parametrize("a3", [60.0, -60.0])
def test_fit_keeps_the_sign_of_the_lna_cubic(a3):
    lna, mixer = synthetic_blocks(a3=a3)
    found = model_fit.fit(lna, mixer, 300.15)[1]["iip3_dbm"]
    known = model_fit.available_dbm(model_fit.intercept_amplitude(7.0 * 0.0093, 0.0093 * a3 - 0.0136 * 7.0**3)
                                    / 0.78)
    swapped = model_fit.available_dbm(model_fit.intercept_amplitude(7.0 * 0.0093, -0.0093 * a3 - 0.0136 * 7.0**3)
                                      / 0.78)
    assert abs(known - swapped) > 0.5
    assert found == pytest.approx(known, abs=0.02)


def test_fit_refuses_a_division_above_one():
    lna, mixer = synthetic_blocks(division=1.2)
    with pytest.raises(FitError):
        model_fit.fit(lna, mixer, 300.15)


def test_fit_refuses_a_missing_block_result():
    lna, mixer = synthetic_blocks()
    del mixer["lo_transfer"]
    with pytest.raises(KeyError):
        model_fit.fit(lna, mixer, 300.15)


def mixer_alone_dbm(a1, gm1, gm3, division):
    amplitude = math.sqrt(4 / 3 * abs(gm1 / gm3)) / a1 / division
    return 10 * math.log10(amplitude**2 / 800 / 1e-3)


def test_intercepts_of_known_terms():
    found = model_fit.intercepts(7.0, -10.0, -0.0136 / 0.0093, 0.78)
    assert found["mixer_iip3_dbm"] == pytest.approx(mixer_alone_dbm(7.0, 0.0093, -0.0136, 0.78), abs=1e-9)
    assert found["mixer_iip3_dbm"] == pytest.approx(-14.18, abs=0.01)
    assert found["lna_iip3_dbm"] == pytest.approx(10 * math.log10(4 / 3 * 0.7 / 0.78**2 / 0.8), abs=1e-9)
    c3 = 0.0093 * -10.0 - 0.0136 * 7.0**3
    cascade = model_fit.available_dbm(model_fit.intercept_amplitude(7.0 * 0.0093, c3) / 0.78)
    assert found["iip3_dbm"] == pytest.approx(cascade, abs=1e-9)
    assert found["iip3_dbm"] < found["mixer_iip3_dbm"]


def test_intercepts_catch_a_gain_off_by_two_and_a_swapped_sign():
    known = model_fit.intercepts(7.0, -10.0, -1.46, 0.78)
    doubled = model_fit.intercepts(14.0, -20.0, -1.46, 0.78)
    assert known["mixer_iip3_dbm"] - doubled["mixer_iip3_dbm"] == pytest.approx(20 * math.log10(2), abs=1e-9)
    swapped = model_fit.intercepts(7.0, 10.0, -1.46, 0.78)
    assert swapped["iip3_dbm"] - known["iip3_dbm"] > 0.02
    assert swapped["mixer_iip3_dbm"] == known["mixer_iip3_dbm"]


def test_intercepts_of_a_linear_mixer_are_infinite():
    assert model_fit.intercepts(7.0, -10.0, 0.0, 0.78)["mixer_iip3_dbm"] == math.inf


@pytest.mark.parametrize("division", [0.0, 1.0, 1.2, float("nan")])
def test_intercepts_refuse_a_division_out_of_range(division):
    with pytest.raises(FitError):
        model_fit.intercepts(7.0, -10.0, -1.46, division)


def test_mixer_cubic_of_a_known_transfer():
    x = np.linspace(-0.15, 0.15, 61)
    assert model_fit.mixer_cubic((x, -5.1 * x + 40 * x**3), 0.9) == pytest.approx(40 / -5.1 * 0.81, rel=1e-6)
    assert model_fit.mixer_cubic((x, 5.1 * x + 40 * x**3), 0.9) == pytest.approx(40 / 5.1 * 0.81, rel=1e-6)


@pytest.mark.parametrize("coupling", [0.0, -0.9, float("nan")])
def test_mixer_cubic_refuses_a_dead_coupling(coupling):
    x = np.linspace(-0.15, 0.15, 61)
    with pytest.raises(FitError):
        model_fit.mixer_cubic((x, -5.1 * x + 40 * x**3), coupling)


def test_mixer_cubic_refuses_a_flat_transfer():
    x = np.linspace(-0.15, 0.15, 61)
    with pytest.raises(FitError):
        model_fit.mixer_cubic((x, 0 * x), 0.9)


def test_lna_cubic_of_known_tones():
    pin, out = tones(7.2, -20.0)
    a1, a3 = model_fit.lna_cubic({"gain": 7.0, "division": 0.78, "tones": list(zip(pin, out))})
    assert a1 == 7.0
    assert a3 == pytest.approx(-20.0 * 7.0 / 7.2, rel=1e-6)


@pytest.mark.parametrize("gain", [0.0, -7.0, float("nan")])
def test_lna_cubic_refuses_a_dead_gain(gain):
    pin, out = tones(7.0, -20.0)
    with pytest.raises(FitError):
        model_fit.lna_cubic({"gain": gain, "division": 0.78, "tones": list(zip(pin, out))})
