"""Collector-emitter voltage of every HBT at the operating point, and its largest value
over a transient with the LO running, from an ngspice run.

The deck writes the expanded netlist (``listing e``) and the operating point as an
ASCII raw file. Each bipolar instance is found in the listing with its collector and
emitter nodes, and Vce is taken between those terminals, so the ohmic drops in rcx,
rci and re count against the limit.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class ReadError(ValueError):
    """A listing or raw file that can't be read as ngspice writes it."""


def bipolars(listing):
    """{device: (collector, base, emitter)} of every bipolar instance in an expanded listing."""
    found = {}
    for line in listing.splitlines():
        match = re.match(r"\s*\d+\s*:\s*(q\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s", line, re.I)
        if match:
            found[match[1].lower()] = (match[2].lower(), match[3].lower(), match[4].lower())
    if not found:
        raise ReadError("the listing names no bipolar device")
    return found


def shorted(terminals):
    """A dummy of a drawn array, with collector, base and emitter on one net."""
    return len({"0" if node == "gnd" else node for node in terminals}) == 1


def operating_point(raw, last=False):
    """{node: volts} from an ASCII raw file of one operating point.

    With last, the file may hold a DC sweep, and its final point is taken: the deck
    reaches its supply by continuation from 2.5 V, each point starting from the one
    before, where a fresh operating point at the corner's supply can fail.
    """
    names, points, section, count = [], [], "", None
    for line in raw.splitlines():
        if re.match(r"(?i)variables:", line):
            section = "variables"
        elif re.match(r"(?i)values:", line):
            section = "values"
        elif section == "" and re.match(r"(?i)no\. points:", line):
            try:
                count = int(line.split(":")[1])
            except ValueError:
                raise ReadError(f"unreadable point count: {line.strip()!r}") from None
            if count < 1 or (count != 1 and not last):
                raise ReadError(f"the raw file holds {count} points, not one")
        elif section == "variables" and line.strip():
            words = line.split()
            if len(words) < 3 or not words[0].isdigit():
                raise ReadError(f"unreadable variable line: {line.strip()!r}")
            names.append((words[1].lower(), words[2].lower()))
        elif section == "values" and line.strip():
            words = line.split()
            if len(words) == 2:
                if words[0] != str(len(points)):
                    raise ReadError(f"point {words[0]!r} out of order")
                points.append([])
            elif len(words) != 1 or not points:
                raise ReadError(f"unreadable value line: {line.strip()!r}")
            try:
                points[-1].append(float(words[-1]))
            except ValueError:
                raise ReadError(f"unreadable value: {words[-1]!r}") from None
    if count is None:
        raise ReadError("the raw file gives no point count")
    if not names or len(points) != count or any(len(point) != len(names) for point in points):
        raise ReadError(f"{len(names)} variables but {sum(map(len, points))} values in {len(points)} of {count} points")
    nodes = {"0": 0.0, "gnd": 0.0}
    for (name, kind), value in zip(names, points[-1]):
        match = re.fullmatch(r"v\((.*)\)", name)
        if kind == "voltage" and match:
            nodes[match[1]] = value
        elif kind == "voltage":
            nodes[name] = value
    return nodes


def collector_emitter(listing, raw, last=False):
    """[(device, vce)] for every bipolar but the shorted dummies, highest first."""
    nodes = operating_point(raw, last)
    table = []
    for device, (collector, base, emitter) in bipolars(listing).items():
        if shorted((collector, base, emitter)):
            continue
        if collector not in nodes or emitter not in nodes:
            raise ReadError(f"{device}: no voltage for node {collector if collector not in nodes else emitter}")
        vce = nodes[collector] - nodes[emitter]
        if not math.isfinite(vce):
            raise ReadError(f"{device}: Vce is not finite")
        table.append((device, vce))
    if not table:
        raise ReadError("every bipolar device in the listing is a shorted dummy")
    return sorted(table, key=lambda pair: -pair[1])


def waveforms(data):
    """{node: samples} of the voltages in an ngspice binary raw file of one real analysis."""
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ReadError("the transient raw file has no binary section")
    header = data[:marker].decode("ascii", errors="replace")
    fields = dict(re.findall(r"(?im)^(flags|no\. variables|no\. points):\s*(.*?)\s*$", header))
    fields = {key.lower(): value for key, value in fields.items()}
    if fields.get("flags", "").split()[:1] != ["real"]:
        raise ReadError(f"the transient raw file is not real data: {fields.get('flags')!r}")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise ReadError("the transient raw file gives no variable or point count") from None
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+(\S+)", re.split(r"(?m)^Variables:\s*$", header)[-1])
    if len(names) != count or points < 1:
        raise ReadError(f"{len(names)} variables listed, {count} announced, {points} points")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise ReadError(f"the binary section holds {len(body)} bytes, not {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise ReadError("the transient holds a value that is not finite")
    nodes = {"0": np.zeros(points), "gnd": np.zeros(points)}
    if names[0][1].lower() == "time":
        nodes["time"] = values[:, 0]
    for index, (name, kind) in enumerate(names):
        if kind.lower() == "voltage":
            match = re.fullmatch(r"v\((.*)\)", name.lower())
            nodes[match[1] if match else name.lower()] = values[:, index]
    return nodes


def largest_during(listing, data, start=0.0):
    """[(device, largest vce)] over a transient from start on, for every bipolar but the
    shorted dummies, highest first."""
    nodes = waveforms(data)
    if "time" not in nodes:
        raise ReadError("the transient raw file has no time axis")
    kept = nodes["time"] >= start
    if not np.any(kept):
        raise ReadError(f"the transient ends before {start} s")
    nodes = {node: samples[kept] for node, samples in nodes.items()}
    table = []
    for device, (collector, base, emitter) in bipolars(listing).items():
        if shorted((collector, base, emitter)):
            continue
        if collector not in nodes or emitter not in nodes:
            raise ReadError(f"{device}: no waveform for node {collector if collector not in nodes else emitter}")
        table.append((device, float(np.max(nodes[collector] - nodes[emitter]))))
    if not table:
        raise ReadError("every bipolar device in the listing is a shorted dummy")
    return sorted(table, key=lambda pair: -pair[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--listing", default="listing.txt")
    parser.add_argument("--raw", default="op.raw")
    parser.add_argument("--last-point", action="store_true",
                        help="take the final point of a DC sweep (the supply reached by continuation)")
    parser.add_argument("--transient", default="dividing.raw",
                        help="binary raw file of a transient with the LO running, read where the deck wrote one")
    parser.add_argument("--transient-start", type=float, default=10e-9,
                        help="time from which the transient is judged, once the divider divides (s)")
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    try:
        raw = (folder / args.raw).read_text()
        listing = (folder / args.listing).read_text()
        table = collector_emitter(listing, raw, args.last_point)
        dummies = sum(shorted(terminals) for terminals in bipolars(listing).values())
        sweep_end = operating_point(raw, args.last_point).get("v-sweep")
        dividing = None
        if (folder / args.transient).exists():
            dividing = largest_during(listing, (folder / args.transient).read_bytes(), args.transient_start)
    except (OSError, ReadError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    for device, vce in table:
        print(f"vce {device} {vce:.4f} V")
    if sweep_end is not None:
        print(f"sweep_end_v = {sweep_end:.4f}")
    print(f"hbt_count = {len(table)}")
    print(f"dummy_count = {dummies}")
    print(f"vce_max_v = {table[0][1]:.5f}")
    print(f"vce_min_v = {table[-1][1]:.5f}")
    if dividing is not None:
        for device, vce in dividing[:10]:
            print(f"vce while dividing {device} {vce:.4f} V")
        print(f"vce_dividing_max_v = {dividing[0][1]:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
