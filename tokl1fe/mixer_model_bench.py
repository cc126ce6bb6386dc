"""Mixer model bench: the mixer's third-order term from its own block decks, referred to the
RF input through the LNA block's small-signal gain, without the model's transient runs."""

import os
import sys
from pathlib import Path

from tokl1fe import model_bench, model_fit, spice_run

LNA_FIGURES = ["trim_code", "lna_gain", "pin_division"]


def intercept(lna_log, conversion_log, rf_transfer):
    """IIP3 of the mixer alone in dBm at the RF input, and the terms it comes from."""
    lna = spice_run.figures(lna_log, LNA_FIGURES)
    coupling = spice_run.figures(conversion_log, ["coupling"])["coupling"][0]
    ratio = model_fit.mixer_cubic(rf_transfer, coupling)
    gain, division = lna["lna_gain"][0], lna["pin_division"][0]
    terms = {"lna_gain": gain, "pin_division": division, "coupling": coupling, "gm3_over_gm1": ratio}
    return model_fit.mixer_intercept_dbm(gain, ratio, division), terms


def run(folder):
    # The LNA block's noise and single tones follow its gain and pin division and are not
    # needed here, so the deck is stopped once those are printed.
    lna_run = spice_run.start(model_bench.deck("lna_block"), folder, "lna_block")
    try:
        spice_run.printed(lna_run, LNA_FIGURES)
    finally:
        spice_run.stop(lna_run)
    lna_log = (folder / "lna_block.log").read_text(errors="replace")
    code = int(round(spice_run.figures(lna_log, ["trim_code"])["trim_code"][0]))

    conversion_log = spice_run.run(model_bench.deck("mixer_conversion", {"code": code, "phase": 0}),
                                   folder / "conversion", "mixer_conversion")
    base_p, base_n, quad_cm = spice_run.figures(conversion_log, ["bias_point"])["bias_point"]

    # as in the model bench, the DC sweeps start from the free block's operating point
    nodes = spice_run.nodeset(folder / "conversion" / "mixer_op.raw")
    spice_run.run(model_bench.deck("mixer_static", {"code": code, "quad_cm": quad_cm, "base_p": base_p,
                                                    "base_n": base_n}, nodes), folder, "mixer_static")
    found, terms = intercept(lna_log, conversion_log, model_bench.rf_transfer(folder))
    print(f"blocks: trim code {code}, " + ", ".join(f"{key} {value:.5g}" for key, value in terms.items()))
    return found


def main():
    print(f"mixer_iip3_dbm = {run(Path(os.environ['SIGNOFF_DIR'])):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
