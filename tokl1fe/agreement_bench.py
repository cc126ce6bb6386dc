"""Agreement bench: the model's conversion gain, fitted to the block benches at this corner,
against the transistors' conversion from the conversion bench's own deck."""

import os
import sys
from pathlib import Path

from tokl1fe import model_bench, spice_run


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    # The transistor run is the long one, so it starts first and the model's block decks
    # run beside it; the bench then takes about the time of the conversion deck alone.
    deck = spice_run.inline(model_bench.ROOT / "benches" / "conversion.sp", model_bench.ROOT, model_bench.CELLS,
                            os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    transistors = spice_run.start(deck, folder / "conversion", "conversion")
    model = model_bench.run(folder / "model")["cg_db"]
    gain = spice_run.figures(spice_run.finish(transistors), ["gain_db"])["gain_db"][0]

    print(f"conversion gain: model {model:.4f} dB, transistors {gain:.4f} dB")
    print(f"cg_error_db = {abs(model - gain):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
