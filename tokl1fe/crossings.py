"""Table of the crossing runs, from the values that ``signoff sim`` leaves in spec/values.csv."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path


class ReadError(ValueError):
    """A values file or configuration that can't be read."""


def limits(config, root):
    """{row: (min, max, unit)} of every [[spec]] row in a configuration and its includes."""
    found = {}
    pending = [config]
    while pending:
        path = root / pending.pop()
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ReadError(f"{path}: {error}") from error
        include = data.get("include", [])
        pending.extend([include] if isinstance(include, str) else include)
        for spec in data.get("spec", []):
            if spec.get("stretch"):
                continue
            found[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("unit", ""))
    return found


def values(text):
    """[(row, corner, point, value)] from a values.csv; point is the rest of 'where'."""
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise ReadError("values file lacks the row, where and value columns")
    table = []
    for line, record in enumerate(reader, start=2):
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise ReadError(f"line {line}: value {record['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise ReadError(f"line {line}: value {record['value']!r} is not finite")
        corner, _, point = record["where"].partition(" ")
        if not corner:
            raise ReadError(f"line {line}: no corner")
        table.append((record["row"], corner, point, value))
    if not table:
        raise ReadError("values file holds no value")
    return table


def worst(readings, low, high):
    """The reading furthest on the failing side: the largest for a max, the least for a min."""
    if high is not None:
        return max(readings, key=lambda reading: reading[1])
    if low is not None:
        return min(readings, key=lambda reading: reading[1])
    raise ReadError("a row without a bound has no worst value")


def meets(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def table(readings, bounds):
    """[(row, limit, unit, {corner: (value, point, met)})], rows and corners in run order."""
    rows = {}
    for row, corner, point, value in readings:
        if row not in bounds:
            raise ReadError(f"row {row} has no bound in the configuration")
        rows.setdefault(row, {}).setdefault(corner, []).append((point, value))
    result = []
    for row, corners in rows.items():
        low, high, unit = bounds[row]
        limit = " and ".join(
            text for text in (low is not None and f"at least {low:g}", high is not None and f"at most {high:g}") if text
        )
        cells = {}
        for corner, found in corners.items():
            point, value = worst(found, low, high)
            cells[corner] = (value, point, meets(value, low, high))
        result.append((row, limit, unit, cells))
    return result


def rst(rows, commit):
    corners = []
    for _, _, _, cells in rows:
        corners.extend(corner for corner in cells if corner not in corners)
    lines = [
        "Crossings",
        "=========",
        "",
        "Each block's short benches were run once at the crossings of the specification's ranges",
        "that the three locked corners leave out, with the configuration in crossings/crossings.toml",
        "and the netlists that it names (the LNA core and bias cell extracted, the other blocks on",
        "their schematics). The table gives the worst value of each row at each corner,",
        f"and a value marked *missed* is outside the row's limit. Run: ``make crossings`` on commit {commit}.",
        "This file is written by tokl1fe/crossings.py from the run's values.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
    ]
    lines += [f"     - {corner}" for corner in corners]
    for row, limit, unit, cells in rows:
        lines += [f"   * - {row}", f"     - {limit} {unit}".rstrip()]
        for corner in corners:
            if corner not in cells:
                lines.append("     - not run")
                continue
            value, point, met = cells[corner]
            text = f"{value:.4g}"
            if point:
                text += f" at {point}"
            if not met:
                text += " *missed*"
            lines.append(f"     - {text}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path)
    parser.add_argument("--config", default="crossings/crossings.toml")
    parser.add_argument("--root", type=Path, default=Path.cwd())
    parser.add_argument("--commit", required=True)
    parser.add_argument("--output", type=Path, required=True)
    arguments = parser.parse_args(argv)
    try:
        rows = table(values(arguments.values.read_text()), limits(arguments.config, arguments.root))
    except (OSError, ReadError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(rst(rows, arguments.commit))
    missed = sum(not met for _, _, _, cells in rows for _, _, met in cells.values())
    print(f"crossings: {len(rows)} rows, {missed} values missed; table in {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
