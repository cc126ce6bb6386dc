"""Conversion gain of the Verilog-A model against IF, with the parameters that the model
bench fitted at each corner of a run."""

import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

from tokl1fe import model_bench, spice_run

CORNERS = ("tt", "slow_cold", "fast_hot")
PARAMETERS = ("r_in", "a1", "a3", "en", "r_lo", "g_lo", "v_q", "v_sw", "gm1", "gm3", "in_if", "r_load", "r_lp",
              "c_lp")
# whole periods of each in the 4 us window
FREQUENCIES_MHZ = (0.25, 0.5, 1, 2, 3, 4, 5, 6, 8, 10, 15, 20)
LINE = re.compile(r"^model parameters: (.*)$", re.MULTILINE)

class CurveError(ValueError):
    """A model bench log that can't be read."""


def parameters(log):
    """{name: value} of the one 'model parameters:' line of a model bench log."""
    lines = LINE.findall(log)
    if len(lines) != 1:
        raise CurveError(f"{len(lines)} lines of model parameters, not 1")
    found = {}
    for item in lines[0].split(","):
        words = item.split()
        if len(words) != 2 or words[0] not in PARAMETERS or words[0] in found:
            raise CurveError(f"can't read {item.strip()!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise CurveError(f"{words[0]}: {words[1]!r} is not a number") from None
        if not math.isfinite(value):
            raise CurveError(f"{words[0]} is not finite")
        found[words[0]] = value
    missing = [name for name in PARAMETERS if name not in found]
    if missing:
        raise CurveError("missing: " + ", ".join(missing))
    return found


def curve(values, osdi, folder):
    gains = []
    for frequency in FREQUENCIES_MHZ:
        title, body = model_bench.conversion_deck(values, fif=frequency * 1e6, stop="4.3u").split("\n", 1)
        deck = f"{title}\n.control\npre_osdi {osdi}\n.endc\n{body}"
        log = spice_run.run(deck, folder, f"if_{frequency:g}")
        gains.append(spice_run.figures(log, ["model_gain_db"])["model_gain_db"][0])
    return gains


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="signoff run folder, as build/signoff/tokl1fe")
    parser.add_argument("--osdi", type=Path, default=Path("build/tokl1fe.osdi"))
    parser.add_argument("--label", required=True, help="the run's name for the caption")
    parser.add_argument("--output", type=Path, required=True)
    args = parser.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    try:
        fitted = {}
        for corner in CORNERS:
            path = args.run / "spec" / "model" / corner / "command.log"
            try:
                fitted[corner] = parameters(path.read_text())
            except OSError as error:
                raise CurveError(f"{path}: {error.strerror}") from None
        with tempfile.TemporaryDirectory() as folder:
            gains = {corner: curve(fitted[corner], args.osdi.resolve(), Path(folder)) for corner in CORNERS}
    except (CurveError, spice_run.SimulationError) as error:
        print(f"model_curve: {error}", file=sys.stderr)
        return 1

    canvas = pyplot.figure(figsize=(6, 4), dpi=100)
    axes = canvas.add_subplot()
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:green", "tab:red")):
        axes.semilogx(FREQUENCIES_MHZ, gains[corner], "o-", color=colour, label=corner, markersize=3)
    axes.axhline(22, color="black", linestyle="--", linewidth=0.8, label="22 dB limit at 1 MHz")
    axes.set_xlabel("IF (MHz)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title("Conversion gain against IF, Verilog-A model", fontsize=10)
    canvas.text(0.01, 0.01, f"model fitted at each corner by the model bench of the {args.label}", fontsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    canvas.tight_layout(rect=(0, 0.03, 1, 1))
    canvas.savefig(args.output, dpi=100)
    print(f"model_curve: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
