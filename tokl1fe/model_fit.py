"""Parameters of the Verilog-A model from the block benches' results."""

import math

import numpy as np

MIXERS = 2
BOLTZMANN = 1.380649e-23
NOISE_TEMPERATURE = 290.0
SOURCE_RESISTANCE = 100.0
BB_LOAD_RESISTANCE = 20e3
BB_LOAD_CAPACITANCE = 1e-12
IF_FREQUENCY = 1e6


class FitError(ValueError):
    """Block results that the model can't be fitted to."""


def _array(values, name, least):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{name} is not a list of numbers") from None
    if array.ndim != 1 or len(array) < least:
        raise FitError(f"{name} needs at least {least} values, not {array.size}")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name} holds a value that is not finite")
    return array


def _pair(x, y, what, least):
    x = _array(x, f"{what} input", least)
    y = _array(y, f"{what} output", least)
    if len(x) != len(y):
        raise FitError(f"{what} input and output differ in number")
    return x, y


def compression(pin, out):
    """a1 and a3 of out = a1 v + a3 v^3 (+ a5 v^5) from single-tone fundamental amplitudes."""
    pin, out = _pair(pin, out, "single-tone", 3)
    if np.any(pin <= 0) or np.any(out <= 0):
        raise FitError("an amplitude is not positive")
    if len(set(np.round(pin / pin.max(), 9))) != len(pin):
        raise FitError("two input amplitudes are equal")

    # out / pin = a1 + 3/4 a3 A^2 + 5/8 a5 A^4, for the fundamental of an odd polynomial
    powers = [np.ones_like(pin), 0.75 * pin**2] + ([0.625 * pin**4] if len(pin) > 3 else [])
    coefficients = np.linalg.lstsq(np.column_stack(powers), out / pin, rcond=None)[0]
    return float(coefficients[0]), float(coefficients[1])


def odd_polynomial(x, y):
    """k1 and k3 of y = k1 x + k3 x^3 + k5 x^5, least squares over a swept transfer."""
    x, y = _pair(x, y, "swept", 7)
    if x.min() >= 0 or x.max() <= 0:
        raise FitError("the sweep does not cross zero")
    basis = np.column_stack([np.ones_like(x), x, x**3, x**5])
    coefficients = np.linalg.lstsq(basis, y, rcond=None)[0]
    return float(coefficients[1]), float(coefficients[2])


def switching_voltage(x, y):
    """V_sw of a swept switching quad: the LO difference at which its output, measured from
    the balance point, reaches tanh(1) of its full value on each side (x = V_sw for
    y = Y tanh(x / V_sw) + offset), averaged over both sides."""
    x, y = _pair(x, y, "swept quad", 7)
    order = np.argsort(x)
    x, y = x[order], y[order] - np.interp(0.0, x[order], y[order])
    span = min(-x[0], x[-1])
    if span <= 0:
        raise FitError("the sweep does not cross zero")
    if y[0] * y[-1] >= 0:
        raise FitError("the quad's output does not change sign across the sweep")

    # fully switched: a quarter of the sweep in from each end the output is within 20 %
    for end, inner in ((y[0], np.interp(x[0] + span / 4, x, y)), (y[-1], np.interp(x[-1] - span / 4, x, y))):
        if abs(inner) < 0.8 * abs(end):
            raise FitError("the quad does not switch fully within the sweep")

    level = math.tanh(1) * (abs(y[0]) + abs(y[-1])) / 2
    crossings = []
    for side in (x >= 0, x <= 0):
        distance, output = np.abs(x[side]), np.abs(y[side])
        order = np.argsort(distance)
        distance, output = distance[order], output[order]
        beyond = np.nonzero(output >= level)[0][0]
        if beyond == 0:
            raise FitError("the quad's output is past its level at the balance point")
        crossings.append(np.interp(level, output[beyond - 1:beyond + 1], distance[beyond - 1:beyond + 1]))
    return float(sum(crossings) / 2)


def fundamental(waveform):
    """Amplitude of the first cosine harmonic of one period sampled evenly from phase 0."""
    waveform = np.asarray(waveform, dtype=float)
    phase = 2 * np.pi * np.arange(len(waveform)) / len(waveform)
    return float(2 * np.mean(waveform * np.cos(phase)))


def _cosine(points=4096):
    return np.cos(2 * np.pi * np.arange(points) / points)


def limiter_swing(gain, amplitude, output):
    """v_q of v_q tanh(gain v / v_q) that gives the fundamental output for a sine of amplitude."""
    if min(gain, amplitude, output) <= 0:
        raise FitError("LO gain and amplitudes must be positive")
    if output >= gain * amplitude:
        raise FitError("the LO buffer does not limit: its output is not below gain times input")
    drive = gain * amplitude * _cosine()
    low, high = output * math.pi / 4 * 0.999, 1e3 * gain * amplitude
    for _ in range(200):
        middle = math.sqrt(low * high)
        if fundamental(middle * np.tanh(drive / middle)) < output:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def commutation(amplitude, gain, swing, switching):
    """Fundamental of tanh(v_q tanh(gain v / v_q) / V_sw) for a sine of amplitude on the LO pins;
    4/pi for hard switching."""
    drive = gain * amplitude * _cosine()
    return fundamental(np.tanh(swing * np.tanh(drive / swing) / switching))


def intercept_amplitude(c1, c3):
    """Input amplitude at the third-order intercept of c1 v + c3 v^3."""
    if c3 == 0:
        return math.inf
    return math.sqrt(4 / 3 * abs(c1 / c3))


def available_dbm(emf):
    """Available power of a sine of peak emf from the 100 ohm differential source, in dBm."""
    return 10 * math.log10(emf**2 / (8 * SOURCE_RESISTANCE) / 1e-3)


def intercept_dbm(tone_dbm, wanted, product):
    """IIP3 from one tone's input power and the output amplitudes of a tone and its IM3."""
    if wanted <= 0 or product <= 0:
        raise FitError("two-tone amplitudes must be positive")
    return tone_dbm + 10 * math.log10(wanted / product)


class Network:
    """The output network: load r_load, series arms r_lp and c_lp across the baseband pins."""

    def __init__(self, r_load, r_lp, c_lp):
        self.r_load, self.r_lp, self.c_lp = r_load, r_lp, c_lp
        self.r_out = r_load + 2 * r_lp

    @classmethod
    def from_injection(cls, low, high, high_frequency):
        """From (bb, if) complex voltages per ampere into the baseband pins at a low frequency
        and at high_frequency, with the baseband load in place."""
        bb_low, if_low = low
        bb_high, _ = high
        if bb_low == 0 or bb_high == 0:
            raise FitError("no voltage at the baseband pins")
        admittance = 1 / bb_low - load_admittance(0)
        r_out = 1 / admittance.real
        r_load = r_out * (if_low / bb_low).real
        c_lp = (1 / bb_high - load_admittance(high_frequency)).imag / (2 * math.pi * high_frequency)
        if not 0 < r_load < r_out or c_lp <= 0:
            raise FitError(f"output network out of shape: {r_out:.4g} ohm, {r_load:.4g} ohm, {c_lp:.4g} F")
        return cls(r_load, (r_out - r_load) / 2, c_lp)

    def output_impedance(self, frequency):
        return self.r_out / (1 + 2j * math.pi * frequency * self.c_lp * self.r_out)

    def transimpedance(self, frequency):
        """Baseband voltage per ampere of IF current, with the baseband load."""
        loaded = 1 / (1 / self.output_impedance(frequency) + load_admittance(frequency))
        return self.r_load * loaded / self.r_out

    def noise(self, frequency, temperature):
        """Thermal noise of the network at the loaded baseband pins, V^2/Hz."""
        impedance = self.output_impedance(frequency)
        load = 1 / load_admittance(frequency)
        return 4 * BOLTZMANN * temperature * impedance.real * abs(load / (impedance + load)) ** 2


def load_admittance(frequency):
    return 1 / BB_LOAD_RESISTANCE + 2j * math.pi * frequency * BB_LOAD_CAPACITANCE


def lna_cubic(lna):
    """a1 and a3 of the LNA from its small-signal gain and its single tones; the tones' own
    gain only scales the cubic, so that a1 is the AC gain."""
    division = lna["division"]
    if not 0 < division < 1:
        raise FitError(f"pin division {division} is not between 0 and 1")
    gain_small, cubic = compression(*zip(*lna["tones"]))
    a1 = lna["gain"]
    if not math.isfinite(a1) or a1 <= 0:
        raise FitError(f"LNA gain {a1} is not positive")
    return a1, a1 * cubic / gain_small


def mixer_cubic(rf_transfer, coupling):
    """gm3 over gm1 of the RF pair, from its swept DC transfer at the bases and the AC
    coupling from the mixer pins to the bases."""
    if not math.isfinite(coupling) or coupling <= 0:
        raise FitError(f"coupling {coupling} is not positive")
    k1, k3 = odd_polynomial(*rf_transfer)
    if k1 == 0:
        raise FitError("the RF pair's transfer has no linear term")
    return k3 / k1 * coupling**2


def intercepts(a1, a3, ratio, division):
    """IIP3 in dBm available at the RF input of the LNA alone, the mixer alone behind the
    LNA's gain, and the two in cascade; ratio is the mixer's gm3 over gm1."""
    return {
        "lna_iip3_dbm": _referred(intercept_amplitude(a1, a3), division),
        "mixer_iip3_dbm": mixer_intercept_dbm(a1, ratio, division),
        "iip3_dbm": _referred(intercept_amplitude(a1, a3 + ratio * a1**3), division),
    }


def mixer_intercept_dbm(a1, ratio, division):
    """IIP3 of the mixer alone in dBm at the RF input, behind the LNA's gain a1; ratio is the
    mixer's gm3 over gm1."""
    if not math.isfinite(a1) or a1 <= 0:
        raise FitError(f"LNA gain {a1} is not positive")
    return _referred(intercept_amplitude(1.0, ratio) / a1, division)


def _referred(amplitude, division):
    if not 0 < division < 1:
        raise FitError(f"pin division {division} is not between 0 and 1")
    return available_dbm(amplitude / division) if math.isfinite(amplitude) else math.inf


def fit(lna, mixer, temperature):
    """Model parameters and the Friis figures from the block results.

    lna: gain, division (pin over source emf), nf_db, tones [(pin, out)].
    mixer: lo_gain, lo_resistance, coupling, conversion [(pin, bb)] at phases 0 and 90 deg,
    quad and lo (amplitudes at the quad and the LO pins), static_gain, static_noise,
    injection {frequency: (bb, if)}, rf_transfer (x, y), lo_transfer (x, y).
    """
    division = lna["division"]
    a1, a3 = lna_cubic(lna)
    if lna["nf_db"] <= 0:
        raise FitError("the LNA noise figure is not positive")
    lna_factor = 10 ** (lna["nf_db"] / 10)
    source_noise = 4 * BOLTZMANN * NOISE_TEMPERATURE * SOURCE_RESISTANCE * division**2

    frequencies = sorted(mixer["injection"])
    network = Network.from_injection(mixer["injection"][frequencies[0]], mixer["injection"][frequencies[-1]],
                                     frequencies[-1])
    swing = limiter_swing(mixer["lo_gain"], mixer["lo"], mixer["quad"])
    switching = switching_voltage(*mixer["lo_transfer"])
    c1 = commutation(mixer["lo"], mixer["lo_gain"], swing, switching)

    (pin_i, bb_i), (pin_q, bb_q) = mixer["conversion"]
    conversion = math.hypot(bb_i, bb_q) / ((pin_i + pin_q) / 2)
    gm1 = conversion / (c1 / 2 * abs(network.transimpedance(0)))
    ratio = mixer_cubic(mixer["rf_transfer"], mixer["coupling"])
    gm3 = gm1 * ratio

    # Friis, with the mixer's white noise referred to its pins from the quad held one way.
    # Both mixers add their own uncorrelated noise, as in "A SiGe RF Front-End with On-Chip
    # VCO for a GPS Receiver", section 3, equation 7.
    if_conversion = gm1 * c1 / 2 * abs(network.transimpedance(IF_FREQUENCY))
    mixer_noise = mixer["static_noise"] / mixer["static_gain"] ** 2
    load_noise = network.noise(IF_FREQUENCY, temperature)
    added = (mixer_noise + load_noise / (2 * if_conversion**2)) / (a1**2 * source_noise)
    dsb_factor = lna_factor + MIXERS * added

    parameters = {
        "r_in": SOURCE_RESISTANCE * division / (1 - division),
        "a1": a1,
        "a3": a3,
        "en": math.sqrt((lna_factor - 1) * source_noise),
        "r_lo": mixer["lo_resistance"],
        "g_lo": mixer["lo_gain"],
        "v_q": swing,
        "v_sw": switching,
        "gm1": gm1,
        "gm3": gm3,
        "in_if": math.sqrt((gm1 * c1) ** 2 / 2 * mixer_noise
                           + load_noise / abs(network.transimpedance(IF_FREQUENCY)) ** 2),
        "r_load": network.r_load,
        "r_lp": network.r_lp,
        "c_lp": network.c_lp,
    }
    found = intercepts(a1, a3, ratio, division)
    derived = {
        "lna_iip3_dbm": found["lna_iip3_dbm"],
        "mixer_iip3_dbm": found["mixer_iip3_dbm"],
        "commutation": c1,
        "mixer_conversion_db": 20 * math.log10(conversion),
        "dsb_nf_db": 10 * math.log10(dsb_factor),
        "lna_nf_db": lna["nf_db"],
        "iip3_dbm": found["iip3_dbm"],
    }
    return parameters, derived


def worst_intercept(*intercepts):
    """The lowest of the IIP3 figures taken on either side of the tones."""
    return min(intercepts)
