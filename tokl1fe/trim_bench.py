"""Trim bench of the LNA bias, run in one libngspice instance for each corner and sample."""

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
RAMP = 5
START_TRIES = 3
# temperature steps of the sweeps up to 85 C and down to -20 C: the sweep up passes
# 27 C, the sweep down need not, and each step divides the span it must land on
HOT_STEP, COLD_STEP = 2, 4
ROOT = Path.cwd()

DECK = """trim: LNA and PTAT bias on their board parts
.include {header}
.include {netlist}
.include {root}/spice/board.spice
.temp {temperature}

* supplies and board ground; VCCB measures the VCCLNA current as the tester does
* BSTEP moves the supply from VDDB by v(dv) over the first 5 K of a temperature sweep
* that starts at v(ts), so that each sweep starts at 2.5 V and reaches its supply by
* continuation; with v(dv) at 0 the supply is VDDB
VDDB supply_set board {{vdd}}
BSTEP supply_dd supply_set v=v(dv)*min(1, abs(temper-v(ts))/{ramp})
VDV dv GND 0
VTS ts GND 0
VCCB supply_dd supply_cc 0
XPVDD supply_dd VDD GND pin
XPVCC supply_cc VCCLNA GND pin
XPGND board ground_pin

* trim pins from core logic, set by the code on VCODE
VCODE code GND {middle}
BT3 logic3 GND v={{vlogic}}*floor(v(code)/8+0.01)
BT2 logic2 GND v={{vlogic}}*(floor(v(code)/4+0.01)-2*floor(v(code)/8+0.01))
BT1 logic1 GND v={{vlogic}}*(floor(v(code)/2+0.01)-2*floor(v(code)/4+0.01))
BT0 logic0 GND v={{vlogic}}*(floor(v(code)+0.01)-2*floor(v(code)/2+0.01))
RT3 logic3 TRIM3 1k
RT2 logic2 TRIM2 1k
RT1 logic1 TRIM1 1k
RT0 logic0 TRIM0 1k

* enable, 1.2 V CMOS from 1 kohm
VEN enable GND {{vlogic}}
REN enable EN 1k

* quiet rf source, 50 ohm a side
RSP SP board 50
RSN SN board 50
XIN SP SN RFP RFN GND rf_input
XL LEP LEN LOUTP LOUTN LOADTAP GND lna_inductors

* lna and its bias
XLNA RFP RFN LEP LEN LOUTP LOUTN LOADTAP VCCLNA VB CASC EN VDD GND lna
XBIAS VB CASC IMIXI IMIXQ ILOI ILOQ IDIV TRIM3 TRIM2 TRIM1 TRIM0 EN CORE CORE SHIFT SHIFT VDD GND ptat_bias

* mixer, lo buffer and divider references
XQMIXI IMIXI IMIXI GND GND npn13G2 Nx=1
XQMIXQ IMIXQ IMIXQ GND GND npn13G2 Nx=1
XQLOI ILOI ILOI GND GND npn13G2 Nx=1
XQLOQ ILOQ ILOQ GND GND npn13G2 Nx=1
XQDIV IDIV IDIV GND GND npn13G2 Nx=1
XWMIXI IMIXI GND cparasitic c=40f
XWMIXQ IMIXQ GND cparasitic c=40f
XWLOI ILOI GND cparasitic c=40f
XWLOQ ILOQ GND cparasitic c=40f
XWDIV IDIV GND cparasitic c=40f
XWVB VB GND cparasitic c=15f
XWCASC CASC GND cparasitic c=30f
{options}
.end
"""

# Some operating points (ff, 85 C, 2.75 V) converge only with a shunt on every node, and
# others only without it, so a failed op is retried in a circuit loaded the other way.
# 100 Gohm moves the LNA current by about 0.03 %.
SHUNT = ".option rshunt=1e11"

PROBES = {
    "supply": "i(vccb)",
    "vdd": "v(supply_dd,board)",
    "device_p": "i(l.xl.xlep.l1)",
    "device_n": "i(l.xl.xlen.l1)",
    "core": "v(core)",
    "vb": "v(vb)",
}
FAILURE = re.compile(r"(?i)\berror\b|fatal|simulation\(s\) aborted|timestep too small|no convergence|iteration limit")


class SimulationError(RuntimeError):
    """ngspice failed, or left the bias cell without current."""


class Ngspice:
    """A libngspice instance driven by commands, with its output kept for the caller."""

    def __init__(self):
        self.library = ctypes.CDLL("libngspice.so.0")
        self.lines = []
        self.exited = False
        printer = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        status = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        leave = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
        # the callbacks must outlive the instance, so they are kept on the instance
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


class Bench:
    """The circuit at one temperature. The code and the supply are swept by DC analyses,
    which continue from point to point where separate operating points would each start
    from nothing."""

    def __init__(self, spice, folder):
        self.spice = spice
        self.folder = folder
        self.temperature = self.shunt = None
        self.code, self.supply, self.path = MIDDLE_CODE, None, (0, 0)

    def load(self, temperature, shunt=False):
        # The deck's .temp overrides the header's, and the header's seed draws the same
        # mismatch again when the deck is loaded a second time.
        deck = self.folder / f"trim_{temperature}c.sp"
        deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                    root=ROOT, temperature=temperature, middle=MIDDLE_CODE, ramp=RAMP,
                                    options=SHUNT if shunt else ""))
        self.spice.command(f"source {deck}")
        # No fallback transient: where gmin and source stepping fail, the sweep fails at
        # once and is retried on a fresh load, rather than crawling in a transient whose
        # end state can leave the loop part started.
        self.spice.command("optran 1 1 1 0 10u 0")
        self.temperature, self.shunt = temperature, shunt
        self.spice.command(f"alter vcode dc={self.code}")
        if self.supply is not None:
            self.spice.command(f"alter vddb dc={self.supply}")
        self.spice.command(f"alter vdv dc={self.path[0]}")
        self.spice.command(f"alter vts dc={self.path[1]}")

    def set(self, code=None, supply=None):
        if code is not None:
            self.spice.command(f"alter vcode dc={code}")
            self.code = code
        if supply is not None:
            self.spice.command(f"alter vddb dc={supply}")
            self.supply = supply

    def set_path(self, step, start):
        """The supply moves by step over the first RAMP kelvin of a sweep from start."""
        self.spice.command(f"alter vdv dc={step}")
        self.spice.command(f"alter vts dc={start}")
        self.path = (step, start)

    def sweep(self, analysis, points):
        """(sweep value, PROBES values) for each point of a DC sweep."""
        try:
            self.spice.command(analysis)
        except SimulationError:
            self.load(self.temperature, shunt=not self.shunt)
            print(f"'{analysis}' failed at code {self.code}, {self.temperature} C, retried "
                  + ("with" if self.shunt else "without") + " the node shunt")
            self.spice.command(analysis)
        rows = self.columns(points)
        where = f"'{analysis}' at code {self.code}, {self.temperature} C"
        # gmin and source stepping may fail on the way and the fallback transient can
        # leave the loop off, so the operating point is judged by the cell itself
        for _, (supply, _, device_p, device_n, core, vb) in rows:
            if core < 0.9 or vb < 0.5:
                raise SimulationError(f"the bias cell is not conducting in {where} (A at {core:.3f} V, VB at {vb:.3f} V)")
        return rows

    def columns(self, points):
        table = self.folder / "sweep.txt"
        table.unlink(missing_ok=True)
        self.spice.command(f"wrdata {table} " + " ".join(PROBES.values()))
        rows = []
        for line in table.read_text().splitlines():
            words = line.split()
            if not words:
                continue
            try:
                numbers = [float(word) for word in words]
            except ValueError:
                raise SimulationError(f"unreadable line in {table.name}: {line.strip()!r}") from None
            if len(numbers) != 2 * len(PROBES):
                raise SimulationError(f"{len(numbers)} columns in {table.name}, not {2 * len(PROBES)}")
            rows.append((numbers[0], numbers[1::2]))
        if len(rows) != points:
            raise SimulationError(f"the sweep gave {len(rows)} points, not {points}")
        return rows


def sweep_start(end, tries):
    """First temperature and signed step of a sweep to end: at least RAMP kelvin beyond
    27 C, on the step grid of end, and tries steps further out. The sweep up lands on
    27 C as well."""
    if end > TEST_TEMPERATURE:
        step = HOT_STEP
        if (end - TEST_TEMPERATURE) % step:
            raise ValueError(f"a {step} K step from 27 C doesn't land on {end} C")
        start = TEST_TEMPERATURE - step * (-(-RAMP // step) + tries)
    else:
        step = -COLD_STEP
        start = end + COLD_STEP * (-(-(TEST_TEMPERATURE + RAMP - end) // COLD_STEP) + tries)
    return start, step


def ideal(temperature):
    return DEVICE_CURRENT * (temperature + 273.15) / 300


def error_pct(current, temperature):
    return 100 * (current / ideal(temperature) - 1)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    spice = Ngspice()
    # libngspice skips the start-up file that SPICE_USERINIT_DIR names, so its lines
    # (the kit's OSDI models among them) are sent here as commands
    start_up = Path(os.environ["SPICE_USERINIT_DIR"], ".spiceinit")
    for line in start_up.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("*"):
            spice.command(line)
    os.chdir(folder)
    bench = Bench(spice, folder)
    bench.load(TEST_TEMPERATURE)
    bench.set(supply=TEST_SUPPLY)

    # every code at the tester's condition, then trim as the tester does
    rows = [values for _, values in bench.sweep(f"dc vcode 0 {(1 << BITS) - 1} 1", 1 << BITS)]
    reads = []

    def read(code):
        reads.append(code)
        supply = rows[code][0]
        print(f"trim read: code {code:2d}  VCCLNA {supply * 1e3:.4f} mA")
        return supply

    result = trim(read, TARGET)
    pretrim = sum(error_pct(current, TEST_TEMPERATURE) for current in rows[MIDDLE_CODE][2:4]) / 2
    print(f"trim result: code {result.code}, {result.current * 1e3:.4f} mA, "
          + ("out of range" if result.out_of_range else "in range") + f", {len(reads)} readings")

    # trimmed part over supply and temperature
    # A DC sweep that restarts away from its last point (a new supply at 27 C after 85 C)
    # failed at fast_hot, so each supply has two sweeps of its own, one up to 85 C from
    # 21 C in 2 K steps, which passes 27 C, and one down to -20 C from 32 C in 4 K steps.
    # Each starts at 2.5 V and reaches its supply over the first 5 K by continuation.
    # A fresh operating point that fails at one start temperature may converge at the
    # next, so up to START_TRIES start points, each one step further out, are tried in turn.
    bench.set(code=result.code)
    found = {}
    for supply in SUPPLIES:
        for end in (TEMPERATURES[-1], TEMPERATURES[0]):
            for tries in range(START_TRIES):
                start, step = sweep_start(end, tries)
                bench.set_path(round(supply - TEST_SUPPLY, 6), start)
                try:
                    rows = bench.sweep(f"dc temp {start} {end} {step}", abs(end - start) // abs(step) + 1)
                    break
                except SimulationError:
                    if tries == START_TRIES - 1:
                        raise
                    print(f"the sweep from {start} C did not converge; it starts again at {sweep_start(end, tries + 1)[0]} C")
            for temperature, (_, vdd, device_p, device_n, _, vb) in rows:
                temperature = round(temperature)
                if temperature not in (TEST_TEMPERATURE, end):
                    continue
                if abs(vdd - supply) > 1e-3:
                    raise SimulationError(f"the supply is {vdd:.4f} V at {temperature} C, not {supply} V")
                found.setdefault((temperature, supply), (device_p, device_n, vb))
    worst = 0.0
    for temperature in TEMPERATURES:
        for supply in SUPPLIES:
            if (temperature, supply) not in found:
                raise SimulationError(f"no point at {temperature} C and {supply} V in the sweeps")
            device_p, device_n, vb = found[temperature, supply]
            errors = [error_pct(current, temperature) for current in (device_p, device_n)]
            worst = max(worst, *map(abs, errors))
            print(f"trimmed: {temperature:4d} C {supply:.2f} V  LEP {device_p * 1e3:.4f} mA ({errors[0]:+.2f} %)"
                  f"  LEN {device_n * 1e3:.4f} mA ({errors[1]:+.2f} %)  VB {vb:.4f} V")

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
