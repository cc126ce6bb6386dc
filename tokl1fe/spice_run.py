"""Decks of the command benches: included as signoff includes them, run in ngspice, read back."""

import math
import os
import re
import subprocess
import time
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S.*?)\s*$")
# a singular matrix that ngspice only warns of, while gmin stepping goes on, is not a failure,
# also where the warning shares its line with the OSDI models' own output;
# the decks check their operating point against the trim continuation themselves
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                     r"(?<!warning: )singular matrix", re.IGNORECASE)


class SimulationError(RuntimeError):
    """A deck that failed, or a log that lacks a figure the bench needs."""


def inline(deck, root, cells, header, netlist):
    """The deck as one text: the header and netlist after the title, its own .include lines
    expanded in place, and its copies of the listed cells dropped."""
    deck = Path(deck)
    lines = deck.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{deck} is empty")
    listed = {(Path(root) / "spice" / f"{cell}.spice").resolve() for cell in cells}
    body = [lines[0], f".include {header}", f".include {netlist}"]
    body += _expand(lines[1:], deck.parent, listed, str(root), depth=0)
    return "\n".join(body) + "\n"


def _expand(lines, folder, listed, root, depth):
    if depth > 8:
        raise SimulationError("includes nested more than 8 deep")
    out = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".include":
            path = (folder / words[1].strip("'\"")).resolve()
            if path in listed:
                continue
            if not path.is_file():
                raise SimulationError(f"{path} is included but missing")
            out += _expand(path.read_text().splitlines(), path.parent, listed, root, depth + 1)
        else:
            out.append(line.replace("$ROOT", root))
    return out


def start(text, folder, name):
    """Starts one deck in batch mode in folder; finish() waits for it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=os.environ.copy())
    return process, folder, name


def run(text, folder, name):
    """Runs one deck in batch mode in folder and returns its log."""
    return finish(start(text, folder, name))


def finish(started):
    """Waits for a started deck and returns its log."""
    process, folder, name = started
    status = process.wait()
    output = (folder / f"{name}.log").read_text(errors="replace")
    failed = [line for line in output.splitlines() if FAILURE.search(line)]
    if status != 0 or failed:
        reason = failed[0].strip() if failed else f"exit status {status}"
        raise SimulationError(f"{name}: {reason} (see {folder / name}.log)")
    return output


def printed(started, names, poll=0.5):
    """The figures names of a started deck as soon as its log holds them all, while it runs
    on. A failure in the log, or a deck that ends without them, raises."""
    process, folder, name = started
    while True:
        ended = process.poll() is not None
        log = (folder / f"{name}.log").read_text(errors="replace")
        if ended:
            finish(started)
        else:
            # a line still being written is left for the next look
            log = log[:log.rfind("\n") + 1]
        failed = [line for line in log.splitlines() if FAILURE.search(line)]
        if failed:
            raise SimulationError(f"{name}: {failed[0].strip()} (see {folder / name}.log)")
        try:
            return figures(log, names)
        except SimulationError:
            if ended:
                raise
        time.sleep(poll)


def stop(started):
    """Ends a started deck that is still running."""
    process = started[0]
    if process.poll() is None:
        process.kill()
        process.wait()


def figures(log, names):
    """{name: [numbers]} for each name, printed exactly once as 'name = number ...'."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise SimulationError(f"{name} is printed twice")
        try:
            numbers = [float(word) for word in match.group(2).split()]
        except ValueError:
            raise SimulationError(f"{name}: {match.group(2)!r} is not a list of numbers") from None
        if not numbers or not all(math.isfinite(number) for number in numbers):
            raise SimulationError(f"{name}: {match.group(2)!r} is not finite")
        found[name] = numbers
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("missing from the log: " + ", ".join(missing))
    return found


def nodeset(raw):
    """.nodeset lines for every circuit node of an ASCII operating-point raw file."""
    try:
        lines = Path(raw).read_text().splitlines()
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        first = lines.index("Values:") + 1
        values = [float(line.split()[-1]) for line in lines[first:first + count]]
    except (OSError, StopIteration, ValueError, IndexError) as error:
        raise SimulationError(f"{raw} is not an ASCII operating point: {error}") from None
    if len(values) != count:
        raise SimulationError(f"{raw} holds {len(values)} values for {count} variables")
    nodes = [f".nodeset {name}={value:.12g}" for name, value in zip(names, values)
             if name.startswith("v(") and "#" not in name]
    if not nodes:
        raise SimulationError(f"{raw} holds no node voltage")
    return "\n".join(nodes) + "\n"
