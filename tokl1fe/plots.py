"""Datasheet curves, drawn from the run folders that ``signoff sim`` leaves."""

import argparse
import csv
import math
import re
import statistics
import sys
from pathlib import Path

CORNERS = ("tt", "slow_cold", "fast_hot")
SUPPLIES = ("2.25", "2.50", "2.75")
TARGET_MA = 2.2
TESTER_KELVIN = 300.15
CURRENT_LIMIT_PCT = 5.0
BAND_GHZ = (1.565, 1.585)
SOURCE = "extracted LNA core and bias cell, other blocks on the schematic"
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
DASHES = {"2.25": ":", "2.50": "-", "2.75": "--"}
PRETRIM_ROW = "lna_current_pretrim"
PRETRIM_FIGURE = re.compile(r"^pretrim_error_pct = (\S+)\s*$", re.MULTILINE)


class PlotError(ValueError):
    """A run folder or file that can't be read."""


def read_columns(path):
    """[(scale, value)] from a wrdata file of one real vector."""
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise PlotError(f"{path}:{number}: not two numbers: {line.strip()!r}") from None
        if len(numbers) != 2 or not all(map(math.isfinite, numbers)):
            raise PlotError(f"{path}:{number}: not two finite numbers: {line.strip()!r}")
        rows.append(tuple(numbers))
    if not rows:
        raise PlotError(f"{path}: no data")
    return rows


def read_code(path):
    """The trim code that production_trim.inc loaded, from its ASCII raw file."""
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    found = re.search(r"^Values:\s*\n\s*0\s+(\S+)\s*\n\s*(\S+)\s*$", text, re.MULTILINE)
    try:
        code, out_of_range = float(found[1]), float(found[2])
    except (TypeError, ValueError):
        raise PlotError(f"{path}: no trim code and range flag after 'Values:'") from None
    if not math.isfinite(code) or code != round(code) or not 0 <= code <= 15 or out_of_range not in (0, 1):
        raise PlotError(f"{path}: code {found[1]} and range flag {found[2]} are out of place")
    return int(code), bool(out_of_range)


def code_table(rows):
    """{code: VCCLNA mA} from the code table (code, A) of production_trim.inc; every code once."""
    table = {}
    for code, current in rows:
        if not math.isfinite(code) or code != round(code) or not 0 <= code <= 15 or round(code) in table:
            raise PlotError(f"code {code:g} is out of place in the code table")
        table[round(code)] = 1e3 * current
    if len(table) != 16:
        raise PlotError(f"the code table holds {len(table)} codes, not 16")
    return table


def ideal_ma(temperature):
    return TARGET_MA * (temperature + 273.15) / TESTER_KELVIN


def error_pct(current_ma, temperature):
    """Error of the VCCLNA current against 2.2 mA scaled by T/300.15 K."""
    return 100 * (current_ma / ideal_ma(temperature) - 1)


def temperature_curve(hot, cold):
    """[(temperature, error %)] from -20 to 85 C, joining the two sweeps that leave 27 C."""
    if hot[0][0] != 27 or cold[0][0] != 27:
        raise PlotError("a temperature sweep does not start at 27 C")
    if abs(hot[0][1] / cold[0][1] - 1) > 1e-3:
        raise PlotError(f"the two sweeps start at 27 C with {hot[0][1]:.4f} and {cold[0][1]:.4f} mA")
    points = sorted(cold[1:] + hot)
    if points[0][0] > -20 or points[-1][0] < 85:
        raise PlotError(f"the sweeps reach {points[0][0]:g} to {points[-1][0]:g} C, not -20 to 85 C")
    return [(temperature, error_pct(current, temperature)) for temperature, current in points]


def pretrim_spread(text):
    """{corner: (low, high, samples)} of the 3sigma rows of lna_current_pretrim in a values.csv."""
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise PlotError("values file lacks the row, where and value columns")
    found = {}
    for line, record in enumerate(reader, start=2):
        if record["row"] != PRETRIM_ROW:
            continue
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise PlotError(f"line {line}: value {record['value']!r} is not a number") from None
        spread = re.fullmatch(r"(\w+), 3sigma of (\d+) samples", record["where"] or "")
        if not math.isfinite(value) or not spread:
            raise PlotError(f"line {line}: can't read {record['where']!r} = {record['value']!r}")
        found.setdefault((spread[1], int(spread[2])), []).append(value)
    spreads = {}
    for (corner, count), values in found.items():
        if len(values) != 2 or corner in spreads:
            raise PlotError(f"{corner} has {len(values)} 3sigma values of {count} samples, not 2")
        spreads[corner] = (*sorted(values), count)
    return spreads


def sample_logs(folder, corner):
    """[pre-trim %] of each sample that the trim bench printed in its run folders."""
    values = {}
    for log in folder.glob(f"spec/trim/{corner}_sample_*/command.log"):
        found = PRETRIM_FIGURE.findall(log.read_text())
        if len(found) != 1:
            raise PlotError(f"{log}: {len(found)} pretrim_error_pct lines, not 1")
        try:
            value = float(found[0])
        except ValueError:
            raise PlotError(f"{log}: pretrim_error_pct {found[0]!r} is not a number") from None
        values[int(log.parent.name.rpartition("_")[2])] = value
    return [values[key] for key in sorted(values)]


def pretrim(folder):
    """{corner: [pre-trim %]} of a trim run.

    values.csv keeps only the mean +- 3 sigma of each corner, so the samples are read from
    the trim bench's log of each sample and must give those two values back.
    """
    path = folder / "spec" / "values.csv"
    try:
        spreads = pretrim_spread(path.read_text())
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    except PlotError as error:
        raise PlotError(f"{path}: {error}") from None
    samples = {}
    for corner in CORNERS:
        if corner not in spreads:
            raise PlotError(f"{path}: no {PRETRIM_ROW} rows at {corner}")
        low, high, count = spreads[corner]
        values = sample_logs(folder, corner)
        if len(values) != count or count < 2:
            raise PlotError(f"{folder}: {len(values)} trim sample logs at {corner}, where values.csv has {count}")
        mean, sigma = statistics.mean(values), statistics.stdev(values)
        if abs(mean - 3 * sigma - low) > 1e-3 or abs(mean + 3 * sigma - high) > 1e-3:
            raise PlotError(f"{folder}: the sample logs at {corner} give {mean - 3 * sigma:.4f} to "
                            f"{mean + 3 * sigma:.4f} %, values.csv {low:.4f} to {high:.4f} %")
        samples[corner] = values
    return samples


def figure(pyplot, title, caption):
    canvas = pyplot.figure(figsize=(6, 4), dpi=100)
    canvas.suptitle(title, fontsize=10)
    canvas.text(0.5, 0.01, caption, ha="center", va="bottom", fontsize=6.5, color="0.3", linespacing=1.4)
    return canvas


def save(pyplot, canvas, path):
    canvas.tight_layout(rect=(0, 0.06, 1, 0.97))
    canvas.savefig(path, dpi=100)
    pyplot.close(canvas)
    print(f"plots: wrote {path} ({path.stat().st_size // 1024} kB)")


def rf_plot(pyplot, runs, caption, path):
    canvas = figure(pyplot, "Input match and LNA noise figure", caption)
    match, noise = canvas.subplots(2, 1, sharex=True)
    for corner in CORNERS:
        for axes, bench, name in ((match, "input_match_sweep", "s11.txt"), (noise, "lna_noise_sweep", "nf.txt")):
            rows = read_columns(runs / "spec" / bench / corner / name)
            axes.plot([hertz / 1e9 for hertz, _ in rows], [value for _, value in rows],
                      color=COLOURS[corner], label=corner, linewidth=1.2)
    for axes, limit, label in ((match, -10, "S11 (dB)"), (noise, 3.0, "NF (dB)")):
        axes.axvspan(*BAND_GHZ, color="0.9", zorder=0)
        axes.axhline(limit, color="black", linestyle="--", linewidth=0.8)
        axes.set_ylabel(label)
        axes.grid(True, linewidth=0.3)
    match.legend(fontsize=7, loc="lower left")
    noise.set_xlabel("frequency (GHz)")
    noise.set_xlim(1.45, 1.70)
    save(pyplot, canvas, path)


def code_plot(pyplot, runs, caption, path):
    canvas = figure(pyplot, "LNA current (VCCLNA) against trim code at 27 C and 2.5 V", caption)
    axes = canvas.subplots()
    for corner in CORNERS:
        folder = runs / "spec" / "lna_current_temperature" / corner
        table = code_table(read_columns(folder / "trim_table.txt"))
        code, _ = read_code(folder / "trim_code.raw")
        axes.plot(list(table), list(table.values()), marker="o", markersize=3, linewidth=1,
                  color=COLOURS[corner], label=f"{corner} (trimmed to code {code})")
        axes.plot([code], [table[code]], marker="o", markersize=8, fillstyle="none", color=COLOURS[corner])
    axes.axhline(TARGET_MA, color="black", linestyle="--", linewidth=0.8, label="2.2 mA target")
    axes.set_xlabel("trim code")
    axes.set_ylabel("VCCLNA current (mA)")
    axes.set_xticks(range(16))
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    save(pyplot, canvas, path)


def temperature_plot(pyplot, runs, caption, path):
    canvas = figure(pyplot, "Trimmed LNA current against 2.2 mA x T/300.15 K", caption)
    axes = canvas.subplots()
    for corner in CORNERS:
        folder = runs / "spec" / "lna_current_temperature" / corner
        for supply in SUPPLIES:
            try:
                curve = temperature_curve(read_columns(folder / f"current_{supply}v_hot.txt"),
                                          read_columns(folder / f"current_{supply}v_cold.txt"))
            except PlotError as error:
                raise PlotError(f"{folder}, {supply} V: {error}") from None
            axes.plot([point[0] for point in curve], [point[1] for point in curve], color=COLOURS[corner],
                      linestyle=DASHES[supply], linewidth=1.2, label=f"{corner}, {float(supply):g} V")
    for limit in (-CURRENT_LIMIT_PCT, CURRENT_LIMIT_PCT):
        axes.axhline(limit, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VCCLNA current error (%)")
    axes.set_xlim(-20, 85)
    axes.set_ylim(-6.5, 6.5)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=3, loc="lower center")
    save(pyplot, canvas, path)


def pretrim_plot(pyplot, samples, caption, path):
    canvas = figure(pyplot, "LNA device current before trim, middle code, 27 C and 2.5 V", caption)
    axes = canvas.subplots()
    every = [value for values in samples.values() for value in values]
    edges = range(math.floor(min(every)) - 1, math.ceil(max(every)) + 2)
    for corner, values in samples.items():
        axes.hist(values, bins=edges, histtype="stepfilled", alpha=0.45, color=COLOURS[corner],
                  edgecolor=COLOURS[corner], label=f"{corner}, {len(values)} samples")
    axes.set_xlabel("mean device current error against 1.1 mA x T/300 K (%)")
    axes.set_ylabel("samples")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    save(pyplot, canvas, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="run folder of plots/plots.toml")
    parser.add_argument("pretrim", type=Path, nargs="?", default=Path("build/signoff/tokl1fe"),
                        help="run folder of the trim bench with 20 samples a corner")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--output", type=Path, default=Path("doc"))
    arguments = parser.parse_args(argv)

    try:
        samples = pretrim(arguments.pretrim)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    caption = f"{SOURCE}\nsignoff sim plots/plots.toml, run {arguments.runs}, commit {arguments.commit}"
    pretrim_caption = f"{SOURCE}\ntrim bench run {arguments.pretrim}, plotted at commit {arguments.commit}"
    try:
        rf_plot(pyplot, arguments.runs, caption, arguments.output / "plot_rf.png")
        code_plot(pyplot, arguments.runs, caption, arguments.output / "plot_trim_code.png")
        temperature_plot(pyplot, arguments.runs, caption, arguments.output / "plot_trim_temperature.png")
        pretrim_plot(pyplot, samples, pretrim_caption, arguments.output / "plot_pretrim.png")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
