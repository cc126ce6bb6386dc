"""Reduce an extracted netlist as LVS reads it: shorted dummies out, parallel fingers merged.

Magic writes every finger of a drawn MOS array as a device of its own, and every dummy of
an HBT array as a full npn13G2. With those, a transient of the bias cell ran about five
times longer than the schematic, and the 68 shorted npn13G2 dummies alone took most of
it. A device whose four terminals sit on one net carries no current and is dropped, as
LVS drops it. MOS fingers with the same model, gate, bulk, length and finger width, whose
drain and source join the same two nets in either order, are written as one device with
the summed width, ng set to the finger count and the summed junction areas and
perimeters. Every other line, the capacitors among them, is copied unchanged.
"""

import argparse
import re
import sys
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(ValueError):
    """An extracted netlist that can't be read as Magic writes it."""


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def mos_line(line, models):
    """(name, drain, gate, source, bulk, model, {param: text}) of a MOS line, else None."""
    words = line.split()
    if len(words) < 6 or not words[0].lower().startswith("x") or words[5].lower() not in models:
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"{words[0]}: unreadable parameter {word!r}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{words[0]}: no {key}")
    return words[0], words[1], words[2], words[3], words[4], words[5].lower(), params


def shorted_dummy(line, models):
    words = line.split()
    return (len(words) >= 6 and words[0].lower().startswith("x") and words[5].lower() in models
            and len(set(words[1:5])) == 1)


def reduce(text, models=("sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos"), dummies=("npn13g2",)):
    """The reduced netlist, and (MOS fingers, MOS devices written, shorted dummies dropped)."""
    groups, order, lines = {}, [], []
    devices = dropped = 0
    for line in text.splitlines():
        if shorted_dummy(line, models + dummies):
            dropped += 1
            continue
        device = mos_line(line, models)
        if device is None:
            lines.append(line)
            continue
        devices += 1
        name, drain, gate, source, bulk, model, params = device
        fingers = int(number(params.get("ng", "1")))
        if fingers < 1:
            raise NetlistError(f"{name}: ng of {fingers}")
        finger_w = number(params["w"]) / fingers
        rest = tuple(sorted((key, value) for key, value in params.items() if key not in SUMMED + ("l", "ng")))
        key = (model, gate, bulk, frozenset((drain, source)), number(params["l"]), round(finger_w * 1e12), rest)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
                           "model": model, "l": params["l"], "rest": rest, "ng": 0,
                           "sums": dict.fromkeys(SUMMED, 0.0)}
            order.append(key)
            lines.append(key)
        group = groups[key]
        swapped = drain != group["drain"]
        group["ng"] += fingers
        for param in SUMMED:
            source_param = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(param, param) if swapped else param
            group["sums"][param] += number(params.get(source_param, "0"))
    if devices == 0 and not any(re.match(r"\s*x", line, re.I) for line in lines if isinstance(line, str)):
        raise NetlistError("the netlist has no device")
    out = []
    for line in lines:
        if isinstance(line, str):
            out.append(line)
            continue
        group = groups[line]
        sums = group["sums"]
        words = [group["name"], group["drain"], group["gate"], group["source"], group["bulk"], group["model"],
                 f"w={sums['w']:.6g}", f"l={group['l']}", f"ng={group['ng']}"]
        words += [f"{param}={sums[param]:.6g}" for param in ("ad", "as", "pd", "ps")]
        words += [f"{key}={value}" for key, value in group["rest"]]
        out.append(" ".join(words))
    return "\n".join(out) + "\n", (devices, len(order), dropped)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        text = args.netlist.read_text()
        if ".subckt" not in text.lower() or ".ends" not in text.lower():
            raise NetlistError("no complete .subckt")
        reduced, (before, after, dropped) = reduce(text)
    except (OSError, NetlistError) as error:
        print(f"reduce: {args.netlist}: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    summary = f"{before} MOS fingers as {after} devices, {dropped} shorted dummies dropped"
    header = f"* generated by tokl1fe/reduce.py from {args.netlist.name}: {summary}\n"
    args.output.write_text(header + reduced)
    print(f"reduce: {args.netlist} -> {args.output}, {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
