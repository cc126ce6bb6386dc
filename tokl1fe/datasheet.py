"""Electrical characteristics table of the datasheet, from the values that ``signoff`` leaves in spec/values.csv."""

import argparse
import csv
import math
import re
import shlex
import statistics
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from tokl1fe.crossings import ReadError, values as read_values

TYPICAL = "tt"
NETLISTS = ("configured", "layout", "schematic")
COLUMNS = ("row", "where", "value", "unit", "netlist")


@dataclass
class Reading:
    run: int
    corner: str
    point: tuple
    sample: int | None
    statistic: str
    value: float
    netlist: str
    temp: float
    vdd: float
    distance: float


@dataclass
class Row:
    name: str
    home: str
    about: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    bench: str
    deck: bool = False
    readings: list = field(default_factory=list)


@dataclass
class Configuration:
    path: str
    rows: dict
    corners: dict


def bound(spec, key, path):
    value = spec.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReadError(f"{path}: {key} of row {spec.get('name')!r} is not a finite number")
    return float(value)


def configuration(config, root):
    """Rows and corners of a configuration and its includes; each row knows the file that defines it and whether a deck measures it."""
    rows, corners, decks = {}, {}, set()
    seen = set()

    def load(name):
        path = root / name
        if path.resolve() in seen:
            raise ReadError(f"{path}: included twice")
        seen.add(path.resolve())
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ReadError(f"{path}: {error}") from error

        # included files come first, so the specification's rows are listed ahead of the project's
        include = data.get("include", [])
        for other in [include] if isinstance(include, str) else include:
            load(other)

        for entry in data.get("corner", []):
            try:
                corners[entry["name"]] = (float(entry["temp"]), float(entry["vdd"]))
            except (KeyError, TypeError, ValueError):
                raise ReadError(f"{path}: a corner lacks its name, temp or vdd") from None
        for entry in data.get("bench", []):
            if entry.get("deck"):
                decks.add(entry.get("name"))
        for spec in data.get("spec", []):
            if "name" not in spec:
                raise ReadError(f"{path}: a spec row has no name")
            if spec["name"] in rows:
                raise ReadError(f"{path}: row {spec['name']} is defined twice")
            rows[spec["name"]] = Row(
                name=spec["name"],
                home=name,
                about=spec.get("about", ""),
                unit=spec.get("unit", ""),
                low=bound(spec, "min", path),
                high=bound(spec, "max", path),
                stretch=bool(spec.get("stretch")),
                bench=spec.get("figure", "").partition(".")[0],
            )

    load(config)
    if TYPICAL not in corners:
        raise ReadError(f"{root / config}: no {TYPICAL} corner")
    for row in rows.values():
        row.deck = row.bench in decks
    return Configuration(config, rows, corners)


def where(text):
    """(corner, point, sample, statistic) of a 'where' field, as in 'tt temp=85 vdd=2.25' or 'tt sample 3'."""
    statistic = ""
    match = re.fullmatch(r"(.+), (\S+ of \d+ samples)", text)
    if match:
        text, statistic = match.groups()
    corner, *words = text.split(" ")
    sample = None
    if len(words) >= 2 and words[-2] == "sample":
        if not words[-1].isdigit():
            raise ReadError(f"where {text!r}: sample {words[-1]!r} is not a number")
        sample = int(words[-1])
        words = words[:-2]
    if not re.fullmatch(r"\w[\w.+-]*", corner):
        raise ReadError(f"where {text!r}: no corner name")
    point = []
    for word in words:
        name, equals, value = word.partition("=")
        if not (name and equals and value):
            raise ReadError(f"where {text!r}: {word!r} is not NAME=VALUE")
        point.append((name, value))
    return corner, tuple(point), sample, statistic


def setting(point, name, default):
    text = dict(point).get(name)
    if text is None:
        return default
    try:
        value = float(text)
    except ValueError:
        raise ReadError(f"{name}={text} is not a number") from None
    if not math.isfinite(value):
        raise ReadError(f"{name}={text} is not finite")
    return value


def read_run(text, config, run):
    """Adds the readings of one values.csv to the rows of its configuration, and returns its corners in run order."""
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not set(COLUMNS) <= set(reader.fieldnames):
        raise ReadError(f"values file lacks one of the columns {', '.join(COLUMNS)}")
    records = []
    for record in reader:
        if None in record or None in record.values():
            raise ReadError(f"line {reader.line_num}: {len(reader.fieldnames)} fields expected")
        records.append((reader.line_num, record))

    # numbers checked by the crossings reader, one reading for each record
    numbers = read_values(text)

    nominal = config.corners[TYPICAL]
    temps = [temp for temp, _ in config.corners.values()]
    supplies = [vdd for _, vdd in config.corners.values()]
    temp_span = (max(temps) - min(temps)) or 1.0
    vdd_span = (max(supplies) - min(supplies)) or 1.0
    corners = {}

    for (line, record), (_, _, _, value) in zip(records, numbers, strict=True):
        try:
            row = config.rows.get(record["row"])
            if row is None:
                raise ReadError(f"row {record['row']!r} is not in {config.path}")
            corner, point, sample, statistic = where(record["where"])
            if corner not in config.corners:
                raise ReadError(f"corner {corner!r} is not in {config.path}")
            if record["netlist"] not in NETLISTS:
                raise ReadError(f"netlist {record['netlist']!r} is none of {', '.join(NETLISTS)}")
            if record["unit"] != row.unit:
                raise ReadError(f"unit {record['unit']!r} of {row.name}, where {config.path} says {row.unit!r}")
            temp = setting(point, "temp", config.corners[corner][0])
            vdd = setting(point, "vdd", config.corners[corner][1])
        except ReadError as error:
            raise ReadError(f"line {line}: {error}") from None
        distance = math.hypot((temp - nominal[0]) / temp_span, (vdd - nominal[1]) / vdd_span)
        row.readings.append(Reading(run, corner, point, sample, statistic, value, record["netlist"], temp, vdd, distance))
        corners.setdefault(corner)
    return list(corners)


def typical(readings):
    """Mean of the tt readings of the first run that has any, at the point nearest the nominal one."""
    found = [reading for reading in readings if reading.corner == TYPICAL]
    if not found:
        return None
    first = min(reading.run for reading in found)
    found = [reading for reading in found if reading.run == first]
    nearest = min(found, key=lambda reading: (reading.distance, reading.temp, reading.vdd, reading.point))
    return statistics.fmean(reading.value for reading in found if reading.point == nearest.point)


def summary(row):
    """(min, typ, max) of a row, or None where nothing was measured."""
    if not row.readings:
        return None
    numbers = [reading.value for reading in row.readings]
    return min(numbers), typical(row.readings), max(numbers)


def limit(row):
    if row.low is not None and row.high is not None:
        text = f"{row.low:g} to {row.high:g}"
    elif row.low is not None:
        text = f"at least {row.low:g}"
    elif row.high is not None:
        text = f"at most {row.high:g}"
    else:
        return "stretch" if row.stretch else "none"
    return f"{text} (stretch)" if row.stretch else text


def span(numbers, unit):
    low, high = min(numbers), max(numbers)
    return f"{low:g} {unit}" if low == high else f"{low:g} to {high:g} {unit}"


def conditions(row):
    if not row.readings:
        return ""
    parts = []
    if row.deck:
        parts += [span([reading.temp for reading in row.readings], "C"), span([reading.vdd for reading in row.readings], "V")]
    corners = dict.fromkeys(reading.corner for reading in row.readings)
    parts.append(f"{TYPICAL} only" if list(corners) == [TYPICAL] else f"{len(corners)} corners")
    samples = {}
    for reading in row.readings:
        if reading.sample is not None:
            samples.setdefault((reading.run, reading.corner, reading.point), set()).add(reading.sample)
    if samples:
        parts.append(f"{max(map(len, samples.values()))} samples each")
    parts += dict.fromkeys(reading.statistic for reading in row.readings if reading.statistic)
    return ", ".join(parts)


def number(value, row):
    if value is None:
        return ""
    text = f"{value:.4g}"
    if (row.low is not None and value < row.low) or (row.high is not None and value > row.high):
        text += " *missed*"
    return text


def source(row):
    if not row.readings:
        return "not measured"
    found = dict.fromkeys((reading.run, reading.netlist) for reading in row.readings)
    return ", ".join(f"{run} ({netlist})" for run, netlist in sorted(found))


def cell(text):
    return f"     - {text}".rstrip()


def rst(rows, runs, nominal, command):
    """The include file: a list-table and its notes. runs is [(label, [values files], [corners])]."""
    lines = [
        ".. Generated by tokl1fe/datasheet.py, so edit the runs or the generator rather than this file. Command:",
        f"   {command}",
        "",
        ".. list-table:: Electrical characteristics",
        "   :header-rows: 1",
        "   :widths: 34 18 8 8 8 12 5 12",
        "",
    ]
    lines += ["   * - Parameter"] + [cell(title) for title in ("Condition", "Min", "Typ", "Max", "Limit", "Unit", "Source")]
    for row in rows:
        about = row.about[:1].upper() + row.about[1:] if row.about else row.name
        found = summary(row) or (None, None, None)
        lines.append(f"   * - {about} (``{row.name}``)")
        lines += [cell(conditions(row))]
        lines += [cell(number(value, row)) for value in found]
        lines += [cell(limit(row)), cell(row.unit), cell(source(row))]

    temp, vdd = nominal
    lines += [
        "",
        "Min and max are taken over every corner, point and sample of every run below. Typ is the",
        f"{TYPICAL} figure at the point nearest {temp:g} C and {vdd:g} V, where the distance is measured in",
        "fractions of the temperature and supply ranges of the corners, and a tie goes to the lower",
        "temperature and then the lower supply. A sampled row gives the mean of its samples there, and a",
        "row printed as a statistic gives the mean of its values there (the mean of the samples, for the",
        f"two bounds of 3sigma). Where more than one run holds {TYPICAL}, the first run listed gives typ, and",
        f"typ is left blank where {TYPICAL} was not run.",
        "",
        "The condition gives the range of temperature and supply over which a row was read and the",
        "number of corners. A row measured by a command bench (the trim search) sets its own",
        "temperature and supply, which its parameter states, so its condition gives only the corners",
        "and samples. A value marked *missed* is outside its limit, and a stretch row gates nothing.",
        "",
        "The source gives the run and the netlist as signoff records it. Configured means that every",
        "block of the bench has a layout and was simulated from the netlist that its configuration",
        "names for it, layout means the extracted layout of a drawn cell, and schematic means that at",
        "least one block of the bench was simulated from its schematic. The runs are:",
        "",
    ]
    for index, (label, files, corners) in enumerate(runs, start=1):
        lines.append(f"{index}. {label[:1].upper()}{label[1:]}, corners {', '.join(corners)} ({', '.join(files)}).")
    return "\n".join(lines) + "\n"


def build(configs, runs, root):
    """Rows in configuration order, the runs for the notes and the nominal point.

    configs lists configuration paths; runs is [(configuration, values file, label)].
    """
    if not runs:
        raise ReadError("no values file given")
    loaded, rows, labels = {}, {}, {}

    # a row that two configurations share through an include collects the readings of both
    def open_config(path):
        if path not in loaded:
            config = configuration(path, root)
            config.rows = {name: rows.setdefault((row.home, name), row) for name, row in config.rows.items()}
            loaded[path] = config
        return loaded[path]

    for path in configs:
        open_config(path)
    for path, values_file, label in runs:
        config = open_config(path)
        index, files, corners = labels.setdefault(label, (len(labels) + 1, [], []))
        try:
            found = read_run((root / values_file).read_text(), config, index)
        except (OSError, ReadError) as error:
            raise ReadError(f"{values_file}: {error}") from error
        files.append(str(values_file))
        corners.extend(corner for corner in found if corner not in corners)

    nominal = loaded[(configs or [runs[0][0]])[0]].corners[TYPICAL]
    return list(rows.values()), [(label, files, corners) for label, (_, files, corners) in labels.items()], nominal


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", action="append", default=[], help="a configuration whose rows are listed")
    parser.add_argument("--run", action="append", nargs=3, default=[], metavar=("CONFIG", "VALUES", "LABEL"),
                        help="the configuration that a values.csv was run with, the file and the run's label")
    parser.add_argument("--root", type=Path, default=Path.cwd())
    parser.add_argument("--output", type=Path, required=True)
    arguments = parser.parse_args(argv)
    try:
        rows, runs, nominal = build(arguments.config, arguments.run, arguments.root)
    except ReadError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    command = shlex.join(["python3", "-m", "tokl1fe.datasheet", *argv])
    arguments.output.write_text(rst(rows, runs, nominal, command))
    measured = sum(bool(row.readings) for row in rows)
    print(f"datasheet: {len(rows)} rows, {measured} measured, {len(runs)} runs; table in {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
