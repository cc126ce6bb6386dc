"""Conversion bench: the whole front end on transistors from benches/conversion.sp, and the
Verilog-A model fitted to the block benches at the same corner, run side by side."""

import math
import os
import re
import sys
from pathlib import Path

from tokl1fe import model_bench, spice_run

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
DECK_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
NEEDED = ("gain_db", "gain_q_db", "iq_gain_error_db", "iq_phase_error_deg", "supply_ma")


def deck_figures(log):
    """{name: value} of every 'name = value' line of the conversion deck's log, in the
    order first printed, with the last value of a name. A value that is not a number is
    kept as nan, so that a row that reads it fails."""
    found = {}
    for line in log.splitlines():
        match = DECK_FIGURE.match(line)
        if match:
            value = match.group(2)
            found[match.group(1)] = float(value) if NUMBER.fullmatch(value) else math.nan
    spice_run.figures(log, NEEDED)
    return found


def agreement_db(model_db, transistors_db):
    return abs(model_db - transistors_db)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    # The transistor deck is the long one, so it starts first, and the model's block decks
    # run one at a time beside it.
    deck = spice_run.inline(model_bench.ROOT / "benches" / "conversion.sp", model_bench.ROOT, model_bench.CELLS,
                            os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    transistors = spice_run.start(deck, folder / "conversion", "conversion")
    try:
        parameters, _ = model_bench.fitted(folder / "model", side_by_side=False)
        model = model_bench.model_gain(parameters, folder / "model")
        figures = deck_figures(spice_run.finish(transistors))
    finally:
        process = transistors[0]
        if process.poll() is None:
            process.kill()
            process.wait()

    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    print(f"model_gain_db = {model:.6g}")
    print(f"cg_error_db = {agreement_db(model, figures['gain_db']):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
