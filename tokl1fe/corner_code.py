"""Trim code for the benches, chosen by the production procedure.

A deck sweeps the code, reads the VCCLNA current in its own ngspice run, writes one
line ``code current`` a code (ngspice's wrdata), and calls this module. The code that
tokl1fe.trim picks is written back as an ASCII raw file, which the deck loads before it
measures, so the part is judged as it ships.

The RF decks read their table at 27 C and 2.5 V, the tester's condition, and aim at
2.2 mA exactly as the trim bench does. The headroom deck reads its table at its own
temperature, and --temperature scales the target by T/300.15 K for it.
"""

import argparse
import math
import sys
from pathlib import Path

from tokl1fe import trim

TESTER_TEMPERATURE = 27.0

RAW = """Title: trim code
Date: none
Plotname: trim code
Flags: real
No. Variables: 2
No. Points: 1
Variables:
\t0\ttrimcode\tnotype
\t1\ttrimrange\tnotype
Values:
 0\t{code}
\t{out_of_range}
"""


def read_table(text, bits=trim.BITS):
    """{code: current} from lines of ``code current``; every code must be there once."""
    table = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            value, current = float(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise trim.ReadingError(f"line {number} is not 'code current': {line.strip()!r}") from None
        code = round(value)
        if len(words) != 2 or abs(value - code) > 1e-6 or code in table or not 0 <= code < 1 << bits or not math.isfinite(current):
            raise trim.ReadingError(f"line {number} is out of place: {line.strip()!r}")
        table[code] = current
    missing = sorted(set(range(1 << bits)) - set(table))
    if missing:
        raise trim.ReadingError(f"no reading for codes {missing}")
    return table


def target(temperature):
    """The VCCLNA current that the tester's target at 27 C becomes at this temperature."""
    if not math.isfinite(temperature) or not -60 <= temperature <= 150:
        raise trim.TrimError(f"temperature {temperature} C is outside the range a deck can run at")
    return trim.TARGET * (temperature + 273.15) / (TESTER_TEMPERATURE + 273.15)


def choose(text, temperature=TESTER_TEMPERATURE):
    table = read_table(text)
    return trim.trim(table.__getitem__, target(temperature))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--temperature", type=float, default=TESTER_TEMPERATURE, help="deck temperature in C")
    parser.add_argument("table", type=Path)
    parser.add_argument("raw", type=Path)
    args = parser.parse_args(argv)
    try:
        result = choose(args.table.read_text(), args.temperature)
    except (OSError, trim.TrimError) as error:
        print(f"corner_code: {error}", file=sys.stderr)
        return 1
    args.raw.write_text(RAW.format(code=result.code, out_of_range=int(result.out_of_range)))
    print(f"corner_code: code {result.code}, {result.current * 1e3:.4f} mA" + ", out of range" * result.out_of_range)
    return 0


if __name__ == "__main__":
    sys.exit(main())
