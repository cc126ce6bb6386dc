"""Model bench: the block benches at one corner, the Verilog-A model's parameters fitted to
them, and the model's IIP3, conversion gain and a Friis estimate of the DSB noise figure."""

import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from tokl1fe import model_fit, spice_run

ROOT = Path.cwd()
CELLS = ("lna", "ptat_bias", "divider", "mixer", "lo_buffer", "lowpass")
BLOCKS = ROOT / "benches" / "model"
TONES = 5
PHASES = (0, 90)
BASE_OFFSET = 0.02
SETTLED = 0.01
TONE_DBM = -35.0
FLO, FIRST, SECOND = 1.575e9, 1.0e6, 1.2e6

MODEL_CONVERSION = """model conversion: RF at LO + {fif:g} Hz, -50 dBm, as the conversion bench
.param flo={flo} fif={fif} frf={{flo+fif}}
VRFP srcp 0 dc 0 sin(0 1.4142m {{frf}})
VRFN srcn 0 dc 0 sin(0 -1.4142m {{frf}})
RSP srcp rfp 50
RSN srcn rfn 50
{common}
BRFC rfc 0 v={{(v(rfp)-v(rfn))*cos(2*pi*frf*time)}}
BRFS rfs 0 v={{(v(rfp)-v(rfn))*sin(2*pi*frf*time)}}
BBBC bbc 0 v={{(v(bbp)-v(bbn))*cos(2*pi*fif*time)}}
BBBS bbs 0 v={{(v(bbp)-v(bbn))*sin(2*pi*fif*time)}}
.options method=trap reltol=1e-4
.control
tran 20p {stop} 0 20p
meas tran rf_cos integ v(rfc) from=0.3u to={stop}
meas tran rf_sin integ v(rfs) from=0.3u to={stop}
meas tran bb_cos integ v(bbc) from=0.3u to={stop}
meas tran bb_sin integ v(bbs) from=0.3u to={stop}
let gain = 20*log10(sqrt(bb_cos^2 + bb_sin^2)/sqrt(rf_cos^2 + rf_sin^2))
echo "model_gain_db = $&gain"
.endc
.end
"""

MODEL_TWO_TONE = """model two-tone: {tone_dbm} dBm a tone at LO + 1.0 and LO + 1.2 MHz
.param flo={flo} f1={{flo+{first}}} f2={{flo+{second}}}
VRF1P srcp mid_p dc 0 sin(0 {half} {{f1}})
VRF2P mid_p 0 dc 0 sin(0 {half} {{f2}})
VRF1N srcn mid_n dc 0 sin(0 -{half} {{f1}})
VRF2N mid_n 0 dc 0 sin(0 -{half} {{f2}})
RSP srcp rfp 50
RSN srcn rfn 50
{common}
{products}
.options method=trap reltol=1e-4
.control
tran 20p 5.3u 0 20p
{measures}
.endc
.end
"""

MODEL_COMMON = """VLOP lop_emf 0 dc 0 sin(0 125m {{flo}})
VLON lon_emf 0 dc 0 sin(0 -125m {{flo}})
RLOP lop_emf lop 50
RLON lon_emf lon 50
NFE rfp rfn lop lon bbp bbn 0 front_end
.model front_end tokl1fe_model {parameters}
CBBP bbp 0 2p
CBBN bbn 0 2p
RBB bbp bbn 20k"""


def deck(name, values=None, nodeset=""):
    """A block deck with its parameters set and, if given, nodesets ahead of its control block."""
    text = spice_run.inline(BLOCKS / f"{name}.sp", ROOT, CELLS, os.environ["SIGNOFF_HEADER"],
                            os.environ["SIGNOFF_NETLIST"])
    for key, value in (values or {}).items():
        text = _set_parameter(text, key, value)
    if nodeset:
        if "\n.control\n" not in text:
            raise spice_run.SimulationError(f"{name} has no .control block")
        text = text.replace("\n.control\n", "\n" + nodeset + ".control\n", 1)
    return text


def trim_code(started):
    """The code that the LNA block's production trim printed, read while the deck runs on."""
    process, folder, name = started
    while True:
        ended = process.poll() is not None
        match = re.search(r"^trim_code = (\S+)\s*$", (folder / f"{name}.log").read_text(errors="replace"),
                          re.MULTILINE)
        if match:
            return int(round(float(match.group(1))))
        if ended:
            spice_run.finish(started)
            raise spice_run.SimulationError(f"{name} printed no trim code")
        time.sleep(0.5)


def _set_parameter(text, key, value):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.lower().startswith(".param "):
            words = line.split()
            for position, word in enumerate(words):
                if word.startswith(f"{key}="):
                    words[position] = f"{key}={value}"
                    lines[index] = " ".join(words)
                    return "\n".join(lines) + "\n"
    raise spice_run.SimulationError(f"no .param line sets {key}")


def transfer(path):
    """(x, y) columns of a two-column wrdata file."""
    try:
        rows = [[float(word) for word in line.split()] for line in Path(path).read_text().splitlines()
                if line.strip()]
    except (OSError, ValueError) as error:
        raise spice_run.SimulationError(f"{path}: {error}") from None
    if not rows or any(len(row) != 2 for row in rows):
        raise spice_run.SimulationError(f"{path} is not two columns")
    return np.array(rows).T


def rf_transfer(folder):
    """The RF pair's DC transfer from mixer_static's two sweeps, against the difference at the
    bases from the balance point."""
    rising, falling = transfer(folder / "rf_rising.txt"), transfer(folder / "rf_falling.txt")
    swept = np.concatenate([falling[:, ::-1], rising[:, 1:]], axis=1)
    swept[0] += BASE_OFFSET
    return swept


def blocks(folder, side_by_side=True):
    """The block results. Side by side, up to three decks run at a time and the mixer's
    start as soon as the LNA block has printed its trim code; otherwise one at a time. A
    failure stops the decks still running."""
    running = []
    try:
        return _blocks(folder, running, side_by_side)
    finally:
        for process, _, _ in running:
            if process.poll() is None:
                process.kill()
                process.wait()


def _blocks(folder, running, side_by_side):
    def start(text, where, name):
        if not side_by_side:
            for process, _, _ in running:
                process.wait()
        running.append(spice_run.start(text, where, name))
        return running[-1]

    lna_run = start(deck("lna_block"), folder, "lna_block")
    code = trim_code(lna_run)
    phase_runs = [start(deck("mixer_conversion", {"code": code, "phase": phase}), folder / f"phase_{phase}",
                        "mixer_conversion") for phase in PHASES]
    names = ["bias_point", "lo_gain", "lo_resistance", "coupling", "conversion"]
    conversions = [spice_run.figures(spice_run.finish(run), names) for run in phase_runs]
    conversion = conversions[0]
    base_p, base_n, quad_cm = conversion["bias_point"]

    # A fresh operating point with the quad or the bases held lost the bias cell, so those
    # decks start from the free mixer block's operating point.
    nodes = spice_run.nodeset(folder / f"phase_{PHASES[0]}" / "mixer_op.raw")
    noise_run = start(deck("mixer_noise", {"code": code, "quad_cm": quad_cm}, nodes), folder, "mixer_noise")
    static_run = start(deck("mixer_static", {"code": code, "quad_cm": quad_cm, "base_p": base_p,
                                             "base_n": base_n}, nodes), folder, "mixer_static")
    noise = spice_run.figures(spice_run.finish(noise_run), ["static_gain", "static_noise", "inject_1e3",
                                                            "inject_1e6"])
    spice_run.finish(static_run)
    lna = spice_run.figures(spice_run.finish(lna_run), ["trim_code", "lna_gain", "pin_division", "lna_nf_db"]
                            + [f"tone_{index}" for index in range(TONES)])

    # each phase's last change is judged against the magnitude of both, since one phase
    # can be near zero
    phases = [result["conversion"] for result in conversions]
    magnitude = math.hypot(*(late for _, _, late, _, _ in phases))
    for (pin, early, late, _, _), phase in zip(phases, PHASES):
        if abs(late - early) > SETTLED * magnitude:
            raise spice_run.SimulationError(f"the baseband at {phase} deg moved from {early} to {late} V, "
                                            f"more than {SETTLED:.0%} of {magnitude:.4g} V")
    phases = [(pin, late, quad, lo) for pin, _, late, quad, lo in phases]
    injection = {}
    for key, frequency in (("inject_1e3", 1e3), ("inject_1e6", 1e6)):
        bb_re, bb_im, if_re, if_im = noise[key]
        injection[frequency] = (complex(bb_re, bb_im), complex(if_re, if_im))
    lna_results = {
        "gain": lna["lna_gain"][0],
        "division": lna["pin_division"][0],
        "nf_db": lna["lna_nf_db"][0],
        "tones": [tuple(lna[f"tone_{index}"][1:]) for index in range(TONES)],
    }
    mixer_results = {
        "lo_gain": conversion["lo_gain"][0],
        "lo_resistance": conversion["lo_resistance"][0],
        "coupling": conversion["coupling"][0],
        "conversion": [(pin, late) for pin, late, _, _ in phases],
        "quad": sum(quad for _, _, quad, _ in phases) / 2,
        "lo": sum(lo for _, _, _, lo in phases) / 2,
        "static_gain": noise["static_gain"][0],
        "static_noise": noise["static_noise"][0],
        "injection": injection,
        "rf_transfer": rf_transfer(folder),
        "lo_transfer": transfer(folder / "lo_transfer.txt"),
    }
    print(f"blocks: trim code {code}")
    return lna_results, mixer_results


def _common(parameters):
    return MODEL_COMMON.format(parameters=" ".join(f"{key}={value:.9g}" for key, value in parameters.items()))


def conversion_deck(parameters, fif=1e6, stop="2.3u"):
    """The model's conversion deck, its window whole IF periods from 0.3 us to stop."""
    return MODEL_CONVERSION.format(flo=FLO, fif=fif, stop=stop, common=_common(parameters))


def model_gain(parameters, folder):
    """Conversion gain of the model from its own transient run."""
    log = spice_run.run(conversion_deck(parameters), folder, "model_conversion")
    return spice_run.figures(log, ["model_gain_db"])["model_gain_db"][0]


def model_figures(parameters, folder):
    """Conversion gain and IIP3 of the model, from its own transient runs."""
    common = _common(parameters)
    gain = model_gain(parameters, folder)

    network = model_fit.Network(parameters["r_load"], parameters["r_lp"], parameters["c_lp"])
    products, measures, names = [], [], []
    for name, frequency in (("first", FIRST), ("second", SECOND), ("lower", 2 * FIRST - SECOND),
                            ("upper", 2 * SECOND - FIRST)):
        products.append(f"B{name}c {name}_c 0 v={{(v(bbp)-v(bbn))*cos(2*pi*{frequency:g}*time)}}")
        products.append(f"B{name}s {name}_s 0 v={{(v(bbp)-v(bbn))*sin(2*pi*{frequency:g}*time)}}")
        measures.append(f"meas tran {name}_cos integ v({name}_c) from=0.3u to=5.3u")
        measures.append(f"meas tran {name}_sin integ v({name}_s) from=0.3u to=5.3u")
        measures.append(f"let {name}_amplitude = 2*sqrt({name}_cos^2 + {name}_sin^2)/5e-6")
        measures.append(f'echo "{name}_amplitude = ${name}_amplitude"'.replace("$", "$&"))
        names.append(f"{name}_amplitude")
    half = math.sqrt(8 * model_fit.SOURCE_RESISTANCE * 1e-3 * 10 ** (TONE_DBM / 10)) / 2
    text = MODEL_TWO_TONE.format(tone_dbm=TONE_DBM, flo=FLO, first=FIRST, second=SECOND, half=f"{half:.9g}",
                                 common=common, products="\n".join(products), measures="\n".join(measures))
    found = spice_run.figures(spice_run.run(text, folder, "model_two_tone"), names)
    amplitude = {name: found[f"{name}_amplitude"][0] for name in ("first", "second", "lower", "upper")}

    # each product is taken back through the low-pass to its tone's frequency
    def referred(name, frequency, tone):
        return amplitude[name] * abs(network.transimpedance(tone) / network.transimpedance(frequency))

    lower = model_fit.intercept_dbm(TONE_DBM, amplitude["first"], referred("lower", 2 * FIRST - SECOND, FIRST))
    upper = model_fit.intercept_dbm(TONE_DBM, amplitude["second"], referred("upper", 2 * SECOND - FIRST, SECOND))
    return gain, lower, upper


def fitted(folder, side_by_side=True):
    """The model's parameters and the fit's own figures at this corner."""
    lna, mixer = blocks(folder, side_by_side)
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    parameters, derived = model_fit.fit(lna, mixer, temperature)
    print("model parameters: " + ", ".join(f"{key} {value:.5g}" for key, value in parameters.items()))
    print("fit: " + ", ".join(f"{key} {value:.4g}" for key, value in derived.items()))
    return parameters, derived


def run(folder, side_by_side=True):
    parameters, derived = fitted(folder, side_by_side)
    gain, lower, upper = model_figures(parameters, folder)
    print(f"model two-tone: IIP3 {lower:.3f} dBm below and {upper:.3f} dBm above the tones, "
          f"{derived['iip3_dbm']:.3f} dBm from the fitted cubic")
    return {"iip3_dbm": model_fit.worst_intercept(lower, upper), "dsb_nf_db": derived["dsb_nf_db"], "cg_db": gain}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    figures = run(folder)
    print("dsb_nf_db is a Friis estimate from each block's .noise")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
