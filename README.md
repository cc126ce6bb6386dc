# tokl1fe

tokl1fe is a GPS L1 receive front end, delivered as a hard macro for a fitness-watch SoC on
IHP SG13G2. It takes the 1.575 GHz antenna signal from a 100 ohm differential source to a
zero-IF I-channel baseband. A differential npn13G2 cascode LNA with inductive emitter
degeneration drives one Gilbert mixer through cap_cmim coupling. A resistively loaded LO
buffer switches the mixer, and a first-order RC low-pass filter drives the baseband pins. A
PTAT bias cell with a 4-bit trim of its reference resistor sets the LNA current, and a Python
procedure picks the trim code on the tester from the VCCLNA supply current.

```
 RFP/RFN ── Lb ── bond ── pad ──┐                        ┌── Ld ── LOADTAP
                                ▼                        │
                          ┌───────────┐  cmim   ┌──────────────┐    ┌──────────┐
                          │    lna    ├────────►│    mixer     ├───►│ lowpass  ├──► BBP/BBN
                          └─────┬─────┘         └──────▲───────┘    └──────────┘
                            Le  │  VB, 20 kOhm a side  │ quad bases
                          ┌─────┴─────┐         ┌──────┴───────┐
        TRIM3..TRIM0 ────►│ ptat_bias ├────────►│  lo_buffer   │◄── LOP/LON
                          └───────────┘ IMIX,ILO└──────────────┘
```

The LNA bias current comes from a reference branch inside ptat_bias that copies one LNA
device at a quarter of its size: 8 unit HBTs at the LNA's emitter density, diode-connected
through an 80 kOhm base resistor matched to the LNA's 20 kOhm isolation resistors, over an
emitter resistor of four times the series resistance of Le. The base-current drop, the beta
spread and the Le loss cancel to first order, and what is common is trimmed at 27 C.

## Results

The figures in this table are from the schematic netlists, simulated by
`signoff run signoff/tokl1fe.toml` in the CI run of commit d01a1a6, before the LNA core was
drawn. Each RF bench first
runs the production trim procedure on its own corner and sample, and measures at the code it
returns. The model rows have no model yet.

| Row | Figure (worst) | Limit | Status | From |
|---|---|---|---|---|
| conversion_gain_typical | 26.85 dB at tt | at least 22 dB | met | schematic |
| conversion_gain | 25.09 dB at fast_hot | at least 22 dB | met | schematic |
| supply_current | 7.54 mA at tt | at most 14 mA | met | schematic |
| lna_noise_figure | 2.84 dB at tt | at most 3.0 dB | met | schematic |
| input_match | -13.59 dB at fast_hot | at most -10 dB | met | schematic |
| lna_stability | 250 at slow_cold | at least 1 | met | schematic |
| lna_stability_common_mode | 1.79 at fast_hot | at least 1 | met | schematic |
| lna_stability_common_mode_mu | 1.22 at fast_hot | at least 1 | met | schematic |
| hbt_vce | 1.415 V at fast_hot, 85 C and 2.75 V, over all 12 points | at most 1.5 V | met | schematic |
| lna_current_trimmed | 13.6 % at tt (20 of 20 samples), 7.7 % at slow_cold (20 of 20), 21.9 % at fast_hot (17 of 20; 3 lost their operating point) | at most 5 % | open | schematic |
| lna_current_pretrim (stretch) | mean +0.9 %, sigma 1.8 % at tt; -9.8 %, 1.4 % at slow_cold; +13.0 %, 2.5 % at fast_hot (17 samples) | printed | not judged (samples missing at fast_hot) | schematic |
| bias_startup | 0.18 us at fast_hot, 85 C | at most 2 us | met | schematic |
| bias_loop_stability | -9.71 dB at slow_cold | at most -6 dB | met | schematic |
| iip3 | not built | at least -18 dBm | open | model |
| iip3_stretch (stretch) | not built | at least -14 dBm | open | model |
| dsb_noise_figure (stretch) | not built | at most 3.5 dB | open | model |
| model_agreement | not built | at most 1.0 dB | open | model |

The two common-mode stability rows are from `signoff sim signoff/tokl1fe.toml stability` at
tt, slow_cold and fast_hot on the schematic after the common-mode damping of the LNA
(32 ohm in series with the load centre tap, a damped VCCLNA decoupling and a decoupled tank
midpoint), not from the CI run above.

At tt the conversion ran at trim code 7, with 1.58 mV differential at RFP/RFN for -50 dBm
available (1.48 dB above the source side of Lb) and 34.7 mV differential at BBP/BBN. The
trimmed LNA current misses its limit because the LNA current rises with the supply at
2.75 V, which the reference branch does not copy; doc/failures.rst gives the analysis. The
headroom bench lists every HBT's Vce; the lowest is the cascode-gate diode of ptat_bias at
0.36 V at slow_cold, 2.25 V and 85 C. Every open item, with its reason, is in
signoff/pending. A fresh operating point of the whole chain is fragile: in a scratch matrix (schematic)
of 81 corners, temperatures, supplies and codes, 9 failed to converge. The headroom deck
therefore reads its trim table on a path from 0 V and reaches its supply by a DC ramp from
0 V, and gives no figure when the LNA draws less than half its target current. The other RF
decks read their trim table at 27 C and 2.5 V, as the tester does, reach their corner by a
DC continuation, and fail when the fresh operating point of their analysis differs from the
continuation's end (doc/failures.rst, "Operating point after the continuation"). The first point of the
headroom deck's trim path, with the supply at 0 V, converges only by ngspice's fallback
transient, which signoff notes; every later point of that path is a DC solution continued
from it, and the measurement itself starts from a fresh solution at 0.6 V.

## LNA core layout

layout/lna.py draws the LNA core from the kit's npn13G2 cell and its cmim, rppd, ptap1 and
via PCells, and `make gds` writes build/gds/lna.gds. `make doc/layout_lna.png` renders the
picture below from that file with layout/picture.py.

![LNA core layout](doc/layout_lna.png)

The 64 input units form an 8 by 8 checkerboard of Q1a and Q1b inside a ring of 36 dummy
units, whose collector, base and emitter are tied to the GND ring. Rows alternate in
orientation, so each gap between two rows carries either the two collector tracks or the
two base tracks of both rows. The 8 Q1a collectors of one gap feed one cascode unit in the
row above the array on Metal4 (CEP1 to CEP4, mirrored as CEN1 to CEN4), which keeps every
cascode unit a single device that the benches can probe after extraction. The DC blocks
(four 60 um MIM squares a side), the base-emitter capacitors and the base resistors are
mirrored about the centre line. The base resistors run under the array from VB at the
centre. The tank resistor is drawn as its halves XRTANKP and XRTANKN, end to end across the
centre line below the tank capacitor, and their midpoint TANKMID rises on the centre line to
XCMID at the top. The cascode divider with its decoupling sits on the left. The VCCLNA
decoupling on the right sits on DAMP, which XRVCC returns to the ring, and XRTAP joins its
top plate to the LOADTAP pin.

| Port | Layer | Place |
|---|---|---|
| RFP, RFN | Metal5 | outer edges of the DC block bottom plates |
| LEP, LEN | Metal3 | emitter trunks beside the array |
| LOUTP, LOUTN | Metal3 | risers to the tank above the cascode row |
| LOADTAP | Metal1 | top end of XRTAP, above the VCCLNA decoupling |
| VCCLNA | TopMetal1 | top plate of the VCCLNA decoupling |
| VB | Metal1 | between the two base resistors, below the array |
| CASC | Metal2 | cascode base line, left of the cascode row |
| VDD | Metal1 | top end of XRTOP |
| GND | Metal1 | ring around the array |

`signoff run signoff/lna.toml` ends in SIGNOFF PASS on the extracted layout:

| Item | Result |
|---|---|
| DRC, the kit's KLayout deck | no error |
| LVS | match |
| area | 115806 um2 |
| extracted wiring capacitance | 1030 fF |
| lna_noise_figure | 1.973 dB at tt, 1.967 dB at slow_cold, 1.998 dB at fast_hot (at most 3.0 dB) |

signoff/tokl1fe.toml simulates the same extracted core in every bench. `signoff sim
signoff/tokl1fe.toml lna_noise input_match stability --corner tt`, and the stability bench
at slow_cold and fast_hot, gave with the other blocks as schematics:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| lna_noise nf_db | 1.973 dB | not run | not run |
| input_match s11_max_db | -27.76 dB | not run | not run |
| stability rollett_k_min, mu_min | 174.8, 1.005 | 154.1, 1.004 | 201.8, 1.006 |
| stability rollett_k_min_cm, mu_min_cm | 1.83, 1.23 | 1.98, 1.25 | 1.71, 1.21 |

## Bias cell layout

layout/ptat_bias.py draws the bias cell with klayout.db from the kit's PCells, and places
the kit's own npn13G2 cell for every HBT; `make gds` writes build/gds/ptat_bias.gds. The
devices sit in rows. Each terminal is taken up to a Metal3 lane of its net over its row,
the lanes of a net meet on a Metal4 spine beside the rows, and the nets used both by the
core side and by the mirror side cross on Metal4 buses in a band between them.

| Group | Arrangement |
|---|---|
| Q1, Q2 (16:128) | 12 x 12 common centroid, Q1 on rows and columns 3, 6, 7 and 10, in a ring of 52 shorted dummies |
| XQR1 to XQR8 | 2 x 4 in a ring of 16 shorted dummies, with the replica, follower, tracking mirror, level-shift resistors and Miller capacitor beside it |
| XRB1 to XRB4 | 2 um by 154 um rppd units (the LNA's 20 kOhm unit) in the order 1, 3, 2, 4 between shorted dummies |
| trim units | 15 units interleaved by bit (3 2 3 1 3 2 3 0 3 2 3 1 3 2 3) between shorted dummies |
| PMOS mirror and cascodes | two 4 x 10 point-symmetric arrays of 12.5 uA units (XMPR 22, XMPM 8, XMPL 8, XMP1 and XMP2 at the centre), a dummy at each row end |
| XCVB | two 40 um by 80 um halves, because the MIM area rule limits one device to 5625 um2 |

Every port is labelled on its Metal3 lane. The figures below are from
`signoff run -j 2 signoff/ptat_bias.toml` on the extracted layout of commit e08241c, which
ended in `SIGNOFF PASS`.

| Check | Result |
|---|---|
| DRC, kit deck | no violation |
| LVS | 210 devices and 14 ports match |
| extraction | 3408 fF of wiring capacitance, no wire resistance |
| area | 108,204 um2 |
| bias_startup | 0.683 us at fast_hot and -20 C, the worst of 6 runs (at most 2 us) |

`signoff sim signoff/tokl1fe.toml bias_loop startup --corner tt -j 2` on the extracted
bias cell of commit f96b82e and the LNA schematic gave these figures.

| Row | Figure at tt | Limit |
|---|---|---|
| bias_startup | 0.655 us at -20 C | at most 2 us |
| reference_loop_release | 2.49 us at -20 C | at most 5 us |
| bias_loop_stability | -9.72 dB | at most -6 dB |
| reference_loop_phase_margin | 64.6 deg | at least 45 deg |
| reference_loop_gain_margin | 32.9 dB | at least 10 dB |

`make doc/layout_ptat_bias.png` renders the picture below with layout/picture.py.

![Bias cell layout](doc/layout_ptat_bias.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFP, RFN | input | RF input, AC coupled inside; conversion gain is referred to these pins |
| LEP, LEN | inout | LNA emitters, to the emitter inductors (3.0 nH each) |
| LOUTP, LOUTN | inout | LNA collectors, to the centre-tapped load inductor (8 nH) |
| LOADTAP | inout | LNA load-inductor centre tap, fed from VCCLNA through 32 ohm inside the core |
| VCCLNA | supply | LNA collector supply, decoupled in the core; carries only the LNA collector current, which the trim reads |
| LOP, LON | input | LO, 1.575 GHz, 500 mVpp differential from 50 ohm a side |
| BBP, BBN | output | I baseband, into 2 pF on each pin and 20 kOhm differential |
| TRIM3..TRIM0 | input | trim code, 1.2 V CMOS levels, TRIM3 the MSB; a higher code gives a higher current |
| VDD, GND | supply | 2.25 to 2.75 V |

## Production trim

The tester holds the part at 27 C and 2.5 V, reads the VCCLNA current for each code that the
procedure asks for, and programs the code it returns:

```python
from tokl1fe.trim import trim

result = trim(read_vcclna_amps)  # read_vcclna_amps(code) -> current in A
result.code, result.current, result.out_of_range
```

The search is a successive approximation from the MSB towards 2.2 mA, followed by a choice
between the code found and the next one up. An end code is reported out of range only when it
still leaves more than half a step of error. A missing, non-finite, non-positive or
implausible reading raises `tokl1fe.trim.ReadingError`.

## Set-up and use

The project needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT` and the `signoff` command,
which are part of the machine image, and Python 3.11 or newer. Each of these commands but
`make gds` and `make extracted` installs the Python package and its test dependency first.

| Command | What it does |
|---|---|
| `make conversion` | runs the whole front end at tt and prints `gain_db` (about 10 CPU minutes) |
| `make test` | runs the tests of the trim procedure and of the measurement scripts |
| `make gds` | draws the LNA core and the bias cell into build/gds, which every configuration reads |
| `make extracted` | extracts both drawn cells and writes the reduced netlists that signoff/tokl1fe.toml simulates |
| `make signoff` | runs `signoff run signoff/tokl1fe.toml`, every bench at every corner |

`signoff` is the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is
signed off. While items stand in signoff/pending a clean run ends in `SIGNOFF OPEN`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block (lna, ptat_bias, mixer, lo_buffer, lowpass), the top level tokl1fe.spice and the board parts board.spice used by the benches |
| benches/ | ngspice decks, one a bench, and the production-trim step that the RF decks include |
| tokl1fe/ | the trim procedure, the trim bench, and the measurement scripts that benches call |
| layout/ | the klayout.db drawing of the bias cell, draw.py that writes every drawn cell, and the PNG renderer |
| tests/ | pytest tests, their inputs in tests/cases and planted faults in tests/faults |
| signoff/ | the configuration, the specification's limits and the list of open items |
| layout/ | draw.py, which writes build/gds/CELL.gds for each drawn cell, the cell's own drawing (lna.py) and picture.py |
| doc/ | the design review findings, the design failures and the layout picture |
