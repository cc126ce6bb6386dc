"""HBT voltages with EN low and through the wake-up, from an ngspice transient.

The deck writes the expanded netlist (``listing e``) and a raw file of its transient,
ASCII or binary. Every bipolar instance is found in the listing with its terminals, as
the headroom script does, and its voltages are taken between those terminals.

With EN low the script lists Vce and Vcb of every HBT at the last point. Through a
wake-up it lists the largest Vce of each HBT at the points where its collector current
is above a tenth of its operating current, which is the current at the last point, when
the part has returned to its operating point. A device that is off in operation would
then count at any current, so the threshold is never below 1 nA.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from tokl1fe.headroom import ReadError, bipolars, shorted

FRACTION = 0.1
FLOOR_A = 1e-9


def read_raw(data):
    """({name: column}, values) of the one plot in a raw file, values as points by variables.

    Node voltages are keyed by node name without v(), device quantities as @device[param]
    without i().
    """
    marker = re.search(rb"^(Values|Binary):[ \t]*\r?\n", data, re.M)
    if not marker:
        raise ReadError("the raw file has no Values or Binary section")
    header = data[:marker.start()].decode("ascii", "replace")
    count = variables = None
    names = []
    in_variables = False
    for line in header.splitlines():
        if re.match(r"(?i)flags:", line) and "complex" in line.lower():
            raise ReadError("the raw file holds complex values")
        elif re.match(r"(?i)no\. variables:", line):
            variables = integer(line)
        elif re.match(r"(?i)no\. points:", line):
            count = integer(line)
        elif re.match(r"(?i)variables:", line):
            in_variables = True
        elif in_variables and line.strip():
            words = line.split()
            if len(words) < 3 or words[0] != str(len(names)):
                raise ReadError(f"unreadable variable line: {line.strip()!r}")
            names.append(key(words[1]))
    if count is None or variables is None:
        raise ReadError("the raw file gives no point or variable count")
    if count < 1 or variables != len(names):
        raise ReadError(f"{len(names)} variables listed of {variables}, {count} points")
    body = data[marker.end():]
    if marker[1] == b"Binary":
        if len(body) != 8 * count * variables:
            raise ReadError(f"{len(body)} bytes of values, not {8 * count * variables}")
        values = np.frombuffer(body, dtype="<f8").reshape(count, variables)
    else:
        values = ascii_values(body.decode("ascii", "replace"), count, variables)
    if not np.all(np.isfinite(values)):
        raise ReadError("the raw file holds values that are not finite")
    return {name: column for column, name in enumerate(names)}, values


def integer(line):
    try:
        return int(line.split(":", 1)[1])
    except ValueError:
        raise ReadError(f"unreadable count: {line.strip()!r}") from None


def key(name):
    name = name.lower()
    match = re.fullmatch(r"[vi]\((.*)\)", name)
    return match[1] if match else name


def ascii_values(text, count, variables):
    words = text.split()
    if len(words) != count * (variables + 1):
        raise ReadError(f"{len(words)} words of values, not {count * (variables + 1)}")
    rows = []
    for point in range(count):
        row = words[point * (variables + 1):(point + 1) * (variables + 1)]
        if row[0] != str(point):
            raise ReadError(f"point {row[0]!r} out of order")
        try:
            rows.append([float(word) for word in row[1:]])
        except ValueError:
            raise ReadError(f"unreadable value in point {point}") from None
    return np.array(rows)


def node(columns, values, name, device):
    if name in ("0", "gnd"):
        return np.zeros(len(values))
    if name not in columns:
        raise ReadError(f"{device}: no voltage for node {name}")
    return values[:, columns[name]]


def terminals(listing):
    """{device: (collector, base, emitter)} of every HBT but the shorted dummies."""
    found = {device: nodes for device, nodes in bipolars(listing).items() if not shorted(nodes)}
    if not found:
        raise ReadError("every bipolar device in the listing is a shorted dummy")
    return found


def enable_low(listing, data):
    """[(device, vce, vcb)] at the last point, highest Vce first."""
    columns, values = read_raw(data)
    table = []
    for device, (collector, base, emitter) in terminals(listing).items():
        vc = node(columns, values, collector, device)[-1]
        vb = node(columns, values, base, device)[-1]
        ve = node(columns, values, emitter, device)[-1]
        table.append((device, vc - ve, vc - vb))
    return sorted(table, key=lambda row: -row[1])


def wake(listing, data):
    """[(device, largest vce while conducting, its time, operating current)], highest first.

    A device that never carries its threshold current is left out.
    """
    columns, values = read_raw(data)
    if "time" not in columns:
        raise ReadError("the raw file has no time vector")
    time = values[:, columns["time"]]
    table = []
    for device, (collector, base, emitter) in terminals(listing).items():
        current = f"@{device}[ic]"
        if current not in columns:
            raise ReadError(f"{device}: no collector current")
        collector_current = values[:, columns[current]]
        threshold = max(FRACTION * abs(collector_current[-1]), FLOOR_A)
        conducting = np.abs(collector_current) > threshold
        if not conducting.any():
            continue
        vce = node(columns, values, collector, device) - node(columns, values, emitter, device)
        worst = int(np.argmax(np.where(conducting, vce, -math.inf)))
        table.append((device, float(vce[worst]), float(time[worst]), float(collector_current[-1])))
    if not table:
        raise ReadError("no HBT carries current at any point")
    return sorted(table, key=lambda row: -row[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("mode", choices=["enable-low", "wake"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--listing", default="listing.txt")
    parser.add_argument("--raw", required=True)
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    try:
        listing = (folder / args.listing).read_text()
        data = (folder / args.raw).read_bytes()
        if args.mode == "enable-low":
            table = enable_low(listing, data)
        else:
            table = wake(listing, data)
    except (OSError, ReadError) as error:
        print(f"power_down: {error}", file=sys.stderr)
        return 1
    if args.mode == "enable-low":
        for device, vce, vcb in table:
            print(f"off {device} vce {vce:.4f} V vcb {vcb:.4f} V")
        print(f"off_hbt_count = {len(table)}")
        print(f"off_vce_max_v = {table[0][1]:.5f}")
        print(f"off_vcb_max_v = {max(row[2] for row in table):.5f}")
        print(f"off_vcb_min_v = {min(row[2] for row in table):.5f}")
    else:
        for device, vce, time, current in table:
            print(f"wake {device} vce {vce:.4f} V at {time * 1e6:.4f} us, operating ic {current:.4e} A")
        print(f"wake_hbt_count = {len(table)}")
        print(f"wake_vce_max_v = {table[0][1]:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
