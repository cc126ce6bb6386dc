"""Trim bench of the LNA bias, run in one libngspice session for each corner and sample."""

import ctypes
import os
import re
import sys
from pathlib import Path

from tokl1fe.trim import BITS, TARGET, TrimError, trim

DEVICE_CURRENT = 1.1e-3
MIDDLE_CODE = 1 << (BITS - 1)
SUPPLIES = (2.25, 2.5, 2.75)
TEMPERATURES = (-20, 27, 85)
TEST_SUPPLY, TEST_TEMPERATURE = 2.5, 27
ROOT = Path.cwd()

DECK = """trim: LNA and PTAT bias on their board parts
.include {header}
.include {netlist}
.include {root}/spice/board.spice
.temp {temperature}

* supplies and board ground
VDDB supply_dd board {{vdd}}
VCCB supply_cc board {{vdd}}
XPVDD supply_dd VDD GND pin
XPVCC supply_cc VCCLNA GND pin
XPGND board ground_pin

* trim pins from core logic
VT3 logic3 GND {{vlogic}}
VT2 logic2 GND 0
VT1 logic1 GND 0
VT0 logic0 GND 0
RT3 logic3 TRIM3 1k
RT2 logic2 TRIM2 1k
RT1 logic1 TRIM1 1k
RT0 logic0 TRIM0 1k

* quiet rf source, 50 ohm a side
RSP SP board 50
RSN SN board 50
XIN SP SN RFP RFN GND rf_input
XL LEP LEN LOUTP LOUTN VCCLNA GND lna_inductors

* lna and its bias
XLNA RFP RFN LEP LEN LOUTP LOUTN VCCLNA VB VDD GND lna
XBIAS VB IMIX ILO TRIM3 TRIM2 TRIM1 TRIM0 VDD GND ptat_bias

* mixer and lo buffer references
XQMIX IMIX IMIX GND GND npn13G2 Nx=1
XQLO ILO ILO GND GND npn13G2 Nx=1
XWMIX IMIX GND cparasitic c=40f
XWLO ILO GND cparasitic c=40f
XWVB VB GND cparasitic c=15f
{options}
.end
"""

# Some operating points (ff, 85 C, 2.75 V) converge only with a shunt on every node, and
# others only without it, so a failed op is retried in a circuit loaded the other way.
# 100 Gohm moves the LNA current by about 0.03 %.
SHUNT = ".option rshunt=1e11"

PROBES = {
    "supply": "i(vccb)",
    "device_p": "i(l.xl.xlep.l1)",
    "device_n": "i(l.xl.xlen.l1)",
    "core": "v(xbias.a)",
    "vb": "v(vb)",
}
FAILURE = re.compile(r"(?i)\berror\b|fatal|simulation\(s\) aborted|timestep too small|no convergence|iteration limit")


class SimulationError(RuntimeError):
    """ngspice failed, or left the bias cell without current."""


class Ngspice:
    """A libngspice session driven by commands, with its output kept for the caller."""

    def __init__(self):
        self.library = ctypes.CDLL("libngspice.so.0")
        self.lines = []
        self.exited = False
        printer = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        status = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        leave = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
        # the callbacks must outlive the session, so they are kept on the instance
        self.callbacks = (printer(self._print), status(lambda *_: 0), leave(self._exit))
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Init(*self.callbacks, None, None, None, None)

    def _print(self, text, ident, user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exited = True
        return 0

    def command(self, text):
        start = len(self.lines)
        failed = self.library.ngSpice_Command(text.encode())
        output = self.lines[start:]
        bad = [line for line in output if FAILURE.search(line)]
        if failed or bad or self.exited:
            raise SimulationError(f"'{text}' failed: " + ("; ".join(bad) or "ngspice stopped"))
        return output

    def values(self, names):
        found = {}
        for line in self.command("print " + " ".join(names)):
            match = re.match(r"(?:stdout )?\s*(\S+)\s*=\s*(\S+)", line)
            if match:
                found[match[1].lower()] = float(match[2])
        missing = [name for name in names if name.lower() not in found]
        if missing:
            raise SimulationError(f"ngspice printed no value for {', '.join(missing)}")
        return [found[name.lower()] for name in names]


class Bench:
    """The circuit at one temperature, with its trim code and supply set by alter."""

    def __init__(self, spice, folder, vlogic):
        self.spice = spice
        self.folder = folder
        self.vlogic = vlogic
        self.supply = self.temperature = self.code = self.vb = None

    def load(self, temperature, shunt=False):
        # The deck is loaded again for each temperature, because an op after 'option temp'
        # fails to converge where the same circuit read with its own .temp does not. Its
        # .temp overrides the header's, and the header's seed draws the same mismatch again.
        deck = self.folder / f"trim_{temperature}c.sp"
        deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                    root=ROOT, temperature=temperature, options=SHUNT if shunt else ""))
        self.spice.command(f"source {deck}")
        self.temperature, self.shunt = temperature, shunt
        self.supply = self.code = None

    def set(self, code=None, supply=None):
        if code is not None and code != self.code:
            for bit in range(BITS):
                level = self.vlogic if code >> bit & 1 else 0
                self.spice.command(f"alter vt{bit} dc={level}")
            self.code = code
        if supply is not None and supply != self.supply:
            self.spice.command(f"alter vddb dc={supply}")
            self.spice.command(f"alter vccb dc={supply}")
            self.supply = supply

    def operating_point(self):
        try:
            self.spice.command("op")
        except SimulationError:
            code, supply = self.code, self.supply
            self.load(self.temperature, shunt=not self.shunt)
            print(f"op failed at code {code}, {supply} V, {self.temperature} C, retried "
                  + ("with" if self.shunt else "without") + " the node shunt")
            self.set(code, supply)
            self.spice.command("op")
        supply, device_p, device_n, core, vb = self.spice.values(list(PROBES.values()))
        where = f"code {self.code}, {self.supply} V, {self.temperature} C"
        # gmin and source stepping may fail on the way and the fallback transient can
        # leave the loop off, so the operating point is judged by the cell itself
        if core < 0.9 or vb < 0.5:
            raise SimulationError(f"the bias cell is not conducting at {where} (A at {core:.3f} V, VB at {vb:.3f} V)")
        self.vb = vb
        return -supply, device_p, device_n


def ideal(temperature):
    return DEVICE_CURRENT * (temperature + 273.15) / 300


def error_pct(current, temperature):
    return 100 * (current / ideal(temperature) - 1)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vlogic = float(os.environ["SIGNOFF_VLOGIC"])

    spice = Ngspice()
    # libngspice skips the start-up file that SPICE_USERINIT_DIR names, so its lines
    # (the kit's OSDI models among them) are sent here as commands
    start_up = Path(os.environ["SPICE_USERINIT_DIR"], ".spiceinit")
    for line in start_up.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("*"):
            spice.command(line)
    os.chdir(folder)
    bench = Bench(spice, folder, vlogic)
    bench.load(TEST_TEMPERATURE)
    bench.set(supply=TEST_SUPPLY)

    # trim as the tester does
    devices = {}

    def read(code):
        bench.set(code=code)
        supply, device_p, device_n = bench.operating_point()
        devices[code] = (device_p, device_n)
        print(f"trim read: code {code:2d}  VCCLNA {supply * 1e3:.4f} mA")
        return supply

    result = trim(read, TARGET)
    if MIDDLE_CODE not in devices:
        read(MIDDLE_CODE)
    pretrim = sum(error_pct(current, TEST_TEMPERATURE) for current in devices[MIDDLE_CODE]) / 2
    print(f"trim result: code {result.code}, {result.current * 1e3:.4f} mA, "
          + ("out of range" if result.out_of_range else "in range"))

    # trimmed part over supply and temperature
    worst = 0.0
    for temperature in TEMPERATURES:
        if temperature != bench.temperature:
            bench.load(temperature)
        bench.set(code=result.code)
        for supply in SUPPLIES:
            bench.set(supply=supply)
            _, device_p, device_n = bench.operating_point()
            errors = [error_pct(current, temperature) for current in (device_p, device_n)]
            worst = max(worst, *map(abs, errors))
            print(f"trimmed: {temperature:4d} C {supply:.2f} V  LEP {device_p * 1e3:.4f} mA ({errors[0]:+.2f} %)"
                  f"  LEN {device_n * 1e3:.4f} mA ({errors[1]:+.2f} %)  VB {bench.vb:.4f} V")

    print(f"current_error_pct = {worst:.4f}")
    print(f"pretrim_error_pct = {pretrim:.4f}")
    print(f"code = {result.code}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, TrimError, KeyError, OSError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
