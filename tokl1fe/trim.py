"""Production trim of the LNA bias current from VCCLNA readings at 27 C and 2.5 V."""

import math
import numbers
from dataclasses import dataclass

TARGET = 2.2e-3
BITS = 4


class TrimError(Exception):
    """The trim can't give a code that the part can be judged by."""


class ReadingError(TrimError):
    """A current reading that is missing or not a plausible current."""


@dataclass(frozen=True)
class TrimResult:
    code: int
    current: float
    out_of_range: bool


def _checked(code, value, target):
    if value is None:
        raise ReadingError(f"no reading for code {code}")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ReadingError(f"reading for code {code} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ReadingError(f"reading for code {code} is not finite: {value!r}")
    if value <= 0:
        raise ReadingError(f"reading for code {code} is not a positive current: {value!r}")
    # The trim covers -17 % to +21 % of the target. A reading in the wrong unit, from an
    # open or shorted part, or from a bias cell left part-started lands outside half to
    # twice the target.
    if not target / 2 <= value <= target * 2:
        raise ReadingError(f"reading for code {code} is {value:.4g} A, implausible against a target of {target:.4g} A")
    return value


def trim(read, target=TARGET, rising=True, bits=BITS):
    """Find the code whose current is nearest the target.

    read(code) returns the supply current in A. rising says whether the current
    rises with the code, as it does in ptat_bias.
    """
    if not (isinstance(target, numbers.Real) and math.isfinite(target) and target > 0):
        raise TrimError(f"target must be a positive current, not {target!r}")
    last = (1 << bits) - 1
    readings = {}

    def current(code):
        if code not in readings:
            readings[code] = _checked(code, read(code), target)
        return readings[code]

    def below(value):
        return value <= target if rising else value >= target

    # successive approximation
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if below(current(trial)):
            code = trial

    # a plain SAR can stop one code below the best, so the next one up is compared
    if code < last and abs(current(code + 1) - target) < abs(current(code) - target):
        code += 1

    # end codes
    out_of_range = False
    if code in (0, last):
        inner = 1 if code == 0 else last - 1
        half_step = abs(current(code) - current(inner)) / 2
        out_of_range = abs(current(code) - target) > half_step

    _check_direction(readings, rising)
    return TrimResult(code, readings[code], out_of_range)


def _check_direction(readings, rising):
    ordered = [readings[code] for code in sorted(readings)]
    pairs = list(zip(ordered, ordered[1:]))
    wrong = [pair for pair in pairs if (pair[1] < pair[0]) == rising and pair[1] != pair[0]]
    if wrong:
        sense = "fall" if rising else "rise"
        raise TrimError(f"the currents {sense} with the code, against the direction given: {sorted(readings.items())}")
