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
`make gds` installs the Python package and its test dependency first.

| Command | What it does |
|---|---|
| `make conversion` | runs the whole front end at tt and prints `gain_db` (about 10 CPU minutes) |
| `make test` | runs the tests of the trim procedure and of the measurement scripts |
| `make gds` | draws the LNA core into build/gds, which every configuration reads |
| `make signoff` | runs `signoff run signoff/tokl1fe.toml`, every bench at every corner |

`signoff` is the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is
signed off. While items stand in signoff/pending a clean run ends in `SIGNOFF OPEN`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block (lna, ptat_bias, mixer, lo_buffer, lowpass), the top level tokl1fe.spice and the board parts board.spice used by the benches |
| benches/ | ngspice decks, one a bench, and the production-trim step that the RF decks include |
| tokl1fe/ | the trim procedure, the trim bench, and the measurement scripts that benches call |
| tests/ | pytest tests, their inputs in tests/cases and planted faults in tests/faults |
| signoff/ | the configuration, the specification's limits and the list of open items |
| layout/ | draw.py, which writes build/gds/CELL.gds for each drawn cell, the cell's own drawing (lna.py) and picture.py |
| doc/ | the design review findings, the design failures and the layout picture |
