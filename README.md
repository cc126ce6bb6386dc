# tokl1fe

tokl1fe is a GPS L1 receive front end, delivered as a hard macro for a fitness-watch SoC on
IHP SG13G2. It takes the 1.575 GHz antenna signal from a 100 ohm differential source to
zero-IF I and Q baseband. A differential npn13G2 cascode LNA with inductive emitter
degeneration drives two Gilbert mixers through cap_cmim coupling. A static CML
divide-by-two takes the LO at twice its frequency from LOP/LON and gives the I phase from
its master latch and the Q phase from its slave latch. A resistively loaded LO buffer for
each channel switches its mixer, and a first-order RC low-pass filter drives each pair of
baseband pins. A PTAT bias cell with a 4-bit trim of its reference resistor sets the LNA
current and feeds every other block, and a Python procedure picks the trim code on the
tester from the VCCLNA supply current.

```
                                          ┌──────────┐   ┌─────────┐
                                    ┌────►│ mixer I  ├──►│ lowpass ├──► BBIP/BBIN
 RFP/RFN ── Lb ── bond ── pad ──┐   │     └────▲─────┘   └─────────┘
                          ┌─────┴───┴─┐        │  ┌─────────────┐
                          │    lna    │        └──┤ lo_buffer I │◄─┐ I
                          └─┬───┬───┬─┘           └─────────────┘  │   ┌─────────┐
          Le, Ld, LOADTAP ──┘   │   │     ┌──────────┐   ┌─────────┐├───┤ divider │◄── LOP/LON, 2 x LO
                                │   └────►│ mixer Q  ├──►│ lowpass ├──► BBQP/BBQN
                            VB, │         └────▲─────┘   └─────────┘│   └─────────┘
                           CASC │              │  ┌─────────────┐  │ Q
                          ┌─────┴─────┐        └──┤ lo_buffer Q │◄─┘
        TRIM3..TRIM0 ────►│ ptat_bias ├──► IMIXI, IMIXQ, ILOI, ILOQ, IDIV (to GND with EN low)
                  EN ────►│           │
                          └───────────┘
                  EN also opens the LNA's cascode divider
```

The LNA bias current comes from a reference branch inside ptat_bias that copies one LNA
device at a quarter of its size: 8 unit HBTs at the LNA's emitter density, fed through an
80 kOhm base resistor matched to the LNA's 20 kOhm isolation resistors, over an emitter
resistor of four times the series resistance of Le. The reference sits under a replica of
the LNA cascode on the same cascode base, so it sees the input device's collector voltage,
and its collector returns to VB through a follower and a level shift that tracks the
cascode base. A 0.6 pF Miller capacitor compensates that loop. The base-current drop, the
beta spread, the Le loss and the weak avalanche at high supply then cancel to first order,
and what is common is trimmed at 27 C.

The divider's clock buffer is DC coupled to the clock pairs of both latches with its output
common mode at VDD - 0.55 V, so the clock pairs sit a fixed drop below VDD at every supply
and the latch tails take the supply change. Each latch output drives the other latch and
one LO buffer, so I and Q see the same load. The slave's inverted output feeds the master,
so Q lags I by a quarter LO period from every start.

## Results

The figures below are from `.ci/run` on a clean clone of commit c03b6d4 with an empty HOME
and CI=true, on 8 cores. It ended in SIGNOFF PASS for signoff/lna.toml, signoff/ptat_bias.toml
and signoff/tokl1fe.toml: every row met and every planted fault caught. The LNA core and
the bias cell are simulated from their extracted layouts, with Magic's wiring capacitance
and no wire resistance, as `make extracted` reduces them. The divider, both LO buffers,
both mixers and both low-pass filters are simulated from their schematics with estimated
wire loads. Each figure is the worst of its corner, over the temperatures, supplies and
mismatch samples that the row names. Each RF bench first runs the production trim
procedure at 27 C and 2.5 V on its own corner and sample, reaches its corner by a DC
continuation and measures at the code it returns. The rows iip3, iip3_stretch,
dsb_noise_figure and mixer_iip3 come from the Verilog-A model of the I channel and its
fitted terms, fitted at each corner to the block benches on the same netlists. The locked
conversion rows judge the I channel, and supply_current the whole front end with both
channels, the divider and the enable's pull-up. iip3_stretch is printed as missed at tt and
slow_cold and gates nothing. That run used 227.4 CPU minutes, against the 180 budgeted
(signoff/pending, ci_cpu_time).

| Row | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| conversion_gain_typical | 26.52 dB |  |  | at least 22 dB |
| conversion_gain | 26.52 dB | 24.89 dB | 24.76 dB | at least 22 dB |
| conversion_gain_q | 26.52 dB | 24.89 dB | 24.76 dB | at least 22 dB |
| iq_gain_error (nominal) | 0.0000 dB | 0.0002 dB | 0.0000 dB | at most 0.5 dB |
| iq_phase_error (nominal) | 0.001 deg | 0.001 deg | 0.001 deg | at most 3 deg |
| supply_current | 12.73 mA |  |  | at most 14 mA |
| model_agreement | 0.02 dB | 0.15 dB | 0.09 dB | at most 1.0 dB |
| lna_noise_figure | 1.96 dB | 1.97 dB | 2.02 dB | at most 3.0 dB |
| input_match | -27.89 dB | -23.52 dB | -20.43 dB | at most -10 dB |
| lna_stability | 181 | 164 | 213 | at least 1.0 |
| lna_stability_common_mode (baseband loads on the die) | 1.93 | 2.08 | 1.85 | at least 1.0 |
| lna_stability_common_mode_mu (baseband loads on the die) | 1.22 | 1.25 | 1.21 | at least 1.0 |
| lna_noise_figure_hot_low | 2.29 dB | 2.67 dB | 2.03 dB | at most 3.0 dB |
| input_match_hot_low | -27.89 dB | -21.98 dB | -20.52 dB | at most -10 dB |
| lna_noise_figure_cold_high | 1.69 dB | 1.97 dB | 1.49 dB | at most 3.0 dB |
| input_match_cold_high | -27.74 dB | -23.63 dB | -20.15 dB | at most -10 dB |
| hbt_vce | 1.449 V | 1.455 V | 1.445 V | at most 1.5 V |
| hbt_vce_dividing | 1.456 V | 1.462 V | 1.452 V | at most 1.5 V |
| lna_current_trimmed | 2.38 % | 2.89 % | 2.74 % | at most 5 % (20 samples) |
| bias_startup | 0.702 us | 0.644 us | 0.718 us | at most 2.0 us |
| bias_loop_stability | -9.72 dB | -9.71 dB | -9.76 dB | at most -6 dB |
| reference_loop_phase_margin | 64.31 deg | 64.10 deg | 64.44 deg | at least 45 deg |
| reference_loop_gain_margin | 31.24 dB | 30.82 dB | 29.85 dB | at least 10 dB |
| reference_pmos_saturation | 0.080 V | 0.040 V | 0.080 V | at least 0 V |
| reference_loop_release | 2.49 us | 2.55 us | 2.31 us | at most 5 us |
| iip3 (model) | -14.53 dBm | -14.13 dBm | -11.92 dBm | at least -18 dBm |
| iip3_stretch (model, stretch) | -14.53 dBm | -14.13 dBm | -11.92 dBm | at least -14 dBm |
| dsb_noise_figure (model, Friis estimate, stretch) | 2.43 dB | 2.64 dB | 2.69 dB | at most 3.5 dB |
| mixer_iip3 (fitted mixer terms) | -14.26 dBm | -13.14 dBm | -12.16 dBm | at least -18 dBm |
| lo_quadrature | 1.01 deg (20 samples) | not run | not run | at most 2 deg |
| lo_quadrature_nominal | 0.137 deg | 0.124 deg | 0.114 deg | at most 2 deg |
| divider_sensitivity | 43.56 mVpp | 43.57 mVpp | 43.55 mVpp | at most 250 mVpp |
| power_down_current (85 C, 2.75 V) | 0.032 uA | 0.030 uA | 0.035 uA | at most 5 uA |
| power_down_current_corner | 0.013 uA | 0.009 uA | 0.035 uA | at most 5 uA |
| power_down_unpowered_logic | 0.0045 uA | 0.0042 uA | 0.0057 uA | at most 5 uA |
| wake_up (-20 and 85 C) | 2.52 us | 2.72 us | 2.30 us | at most 5 us |
| wake_return | 0.0013 % | 0.0013 % | 0.0013 % | at most 0.5 % |

The pre-trim spread (stretch row lna_current_pretrim) was -10.9 % at 3 sigma at tt. The
trimmed current and the headroom moved with the cascode tap at 0.43 of VDD - 2 Vbe and
the rsil part of the PTAT resistor (doc/failures.rst, "Trimmed current and the LNA's
avalanche"): the worst trimmed error fell from 5.34 to 2.89 %, and the largest Vce at an
operating point rose from 1.404 to 1.455 V, now on the bias cell's tracking follower XQTF,
whose emitter follows the lower cascode base.

The conversion window runs from 0.3 to 2.3 us, two periods of the 1 MHz baseband. The
I/Q errors of the conversion bench come from nominal devices and are near zero, because
the two channels are built alike; the quadrature bench gives the mismatch of the LO path
with 20 samples at tt. Before the enable circuit and the cascode tap at 0.43 of
VDD - 2 Vbe, the supply current at tt divided as follows (2.5 V, 27 C, code 9, LO quiet,
from a copy of the conversion deck with a meter on each block's supply, on the schematic
cells). The tap now draws about 0.11 mA in the LNA's divider and as much in the bias
cell's tracking branch, and supply_current reads the whole in the table above.

| Block | Current |
|---|---|
| LNA, VCCLNA | 2.19 mA |
| LNA cascode divider, VDD | 0.10 mA |
| bias cell with its five outputs | 0.95 mA |
| divider | 1.36 mA |
| LO buffer, each | 1.08 mA |
| mixer, each | 2.87 mA |
| total | 12.49 mA |

The specification's crossings of temperature, supply and process were run once with the
benches of `make crossings` on commit 96b3ce0, with the extracted LNA core and bias cell,
and doc/crossings.rst gives the table. Every row was met there, the divider divided down
to 31 to 62 mVpp, and the LO phase error without mismatch was 0.10 to 0.16 deg. The
mixer-alone bench was left out of that run. Every open item, with its reason, is in
signoff/pending.

A fresh operating point of the whole chain is fragile. Every RF deck, the headroom deck
among them, reads its trim table at 27 C and 2.5 V and reaches its corner by a DC
continuation. The decks with analyses of their own fail when the fresh operating point
of an analysis differs from the continuation's end (doc/failures.rst, "Operating point
after the continuation"). The headroom deck reads its operating point at the
continuation's last point, and prints the same code as the trim and RF benches at each
corner.

## Model

model/tokl1fe.va is a continuous-time Verilog-A model of the front end from the RF and LO
pins to the baseband pins, compiled by OpenVAF (`make model`). It carries the LNA's gain,
third-order term and input noise, a limiting LO buffer, the RF transconductance with its
own third-order term switched by tanh(v_quad / v_sw), the load and the low-pass. Its
equations and parameters are in doc/model.rst.

The model bench (`tokl1fe.model_bench`) runs four block benches at its corner, fits the
parameters to them and simulates the model. lna_block gives the LNA's gain, pin voltage,
noise figure and single-tone compression with the mixer as its load. mixer_conversion gives
the mixer-alone conversion at zero IF, the LO buffer's gain and swing and the coupling to
the RF pair. mixer_noise gives the noise with the quad held one way and the output network.
mixer_static gives the DC transfers of the RF pair and of the quad. No parameter comes
from the chain transient. The conversion bench (`tokl1fe.conversion_bench`) fits the model
in the same way beside the transistor deck benches/conversion.sp and prints both. The mixer
model bench (`tokl1fe.mixer_model_bench`) runs lna_block and the mixer's conversion and DC
decks alone and prints the intercepts of the fitted cubics. The DSB noise figure is
a Friis estimate from each block's .noise, because ngspice has no periodic noise analysis.

The model's figures and the transistors' conversion at each corner, from the `.ci/run` of
commit c03b6d4:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| conversion gain, model | 26.54 dB | 25.04 dB | 24.66 dB |
| conversion gain, transistors | 26.52 dB | 24.89 dB | 24.76 dB |
| IIP3, model two-tone | -14.53 dBm | -14.13 dBm | -11.92 dBm |
| IIP3 from the fitted cubics | -14.44 dBm | -14.12 dBm | -11.82 dBm |
| IIP3 of the LNA alone / the mixer alone, referred to the input | -0.5 / -14.3 dBm | -7.2 / -13.1 dBm | -0.8 / -12.2 dBm |
| DSB noise figure, Friis estimate with both mixers | 2.43 dB | 2.64 dB | 2.69 dB |
| LNA noise figure (lna_block) | 1.96 dB | 1.98 dB | 2.02 dB |
| mixer-alone conversion at zero IF | 9.65 dB | 9.71 dB | 9.48 dB |

The mixer's third-order term sets the IIP3 at every corner. The LNA's own term is small and
changes sign between corners, so its intercept moves widely without moving the cascade
much.

## Curves

The curves below were drawn on the I-channel part, before the quadrature path and the
retuned tank, and each names the commit it was drawn from. They have not been redrawn.

`make plots` draws the curves below from the extracted LNA core and bias cell, with the
mixer, LO buffer and low-pass on their schematics, as signoff/tokl1fe.toml simulates them.
The sweeps are decks in benches/plots, run by `signoff sim plots/plots.toml` at tt,
slow_cold and fast_hot. Each deck first trims the part at 27 C and 2.5 V as the RF benches
do, and the code curve is the table that this trim reads. The pre-trim histogram takes the
20 samples a corner of a trim run from the trim bench's logs (`PRETRIM_RUN`, by default the
folder that `make signoff` leaves). Each picture names its run and commit. The pictures here
were made by `make plots PRETRIM_RUN=build/trimrun`, after
`signoff sim signoff/tokl1fe.toml trim --corner tt,slow_cold,fast_hot --samples 20 --out build/trimrun`.

![S11 and LNA noise figure](doc/plot_rf.png)

![LNA current against trim code](doc/plot_trim_code.png)

![Trimmed LNA current over temperature](doc/plot_trim_temperature.png)

![Pre-trim spread](doc/plot_pretrim.png)

`make plots` also draws the model's conversion gain against IF with the parameters that the
model bench fitted at each corner of a signoff run (`MODEL_RUN`). The picture here is from
the CI run of commit 606dffe.

![Conversion gain against IF, model](doc/plot_conversion_if.png)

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

`signoff run signoff/lna.toml` ended in SIGNOFF PASS on the extracted layout in `.ci/run`
on a clean clone of commit 5248334:

| Item | Result |
|---|---|
| DRC, the kit's KLayout deck | no error |
| LVS | match |
| area | 115806 um2 |
| extracted wiring capacitance | 1031 fF |
| lna_noise_figure | 2.01 dB worst, at fast_hot (at most 3.0 dB) |
| planted fault layout_lna_base_resistor | caught by LVS |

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
| PMOS mirror and cascodes | two 4 x 16 point-symmetric arrays of 12.5 uA units (XMPR 22, each of the five outputs 8, XMP1 and XMP2 at the centre), a dummy at each row end |
| XCVB | two 40 um by 80 um halves, because the MIM area rule limits one device to 5625 um2 |

The cascode rows carry all sixteen drain and source nets over the 10 um finger, so their
lanes sit at a 0.56 um pitch against 0.75 um in the other rows. A 24 um strip left of the
start-up and mirror rows is kept clear and outside the well for the NMOS power-down
switches on PG and PC, and the start-up row leaves room on its right for the series switch
in the XMSW pull-up and the switches of the VDD-fed branches (XRFC with XQFL, and XQTF).

Every port is labelled on its Metal3 lane. `signoff run signoff/ptat_bias.toml` ended in
SIGNOFF PASS on the extracted layout in `.ci/run` on a clean clone of commit 5248334:

| Check | Result |
|---|---|
| DRC, kit deck | no violation |
| LVS | 17 ports match |
| extraction | 5581 fF of wiring capacitance, no wire resistance |
| area | 122931 um2 |
| bias_startup | 0.68 us worst, at fast_hot and -20 C (at most 2 us) |
| planted fault layout_base_resistor | caught by LVS |

`make doc/layout_ptat_bias.png` renders the picture below with layout/picture.py.

![Bias cell layout](doc/layout_ptat_bias.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFP, RFN | input | RF input, AC coupled inside; conversion gain is referred to these pins |
| LEP, LEN | inout | LNA emitters, to the emitter inductors (3.0 nH each) |
| LOUTP, LOUTN | inout | LNA collectors, to the centre-tapped load inductor (8 nH) |
| LOADTAP | inout | LNA load-inductor centre tap, fed from VCCLNA through 32 ohm inside the core |
| VCCLNA | supply | LNA collector supply, from the same supply as VDD, decoupled in the core; carries only the LNA collector current, which the trim reads |
| LOP, LON | input | 2 x LO, 3.15 GHz, 500 mVpp differential from 50 ohm a side |
| BBIP, BBIN | output | I baseband, into 2 pF on each pin and 20 kOhm differential |
| BBQP, BBQN | output | Q baseband, leading I by 90 deg for RF above the LO, same load |
| TRIM3..TRIM0 | input | trim code, 1.2 V CMOS levels, TRIM3 the MSB; a higher code gives a higher current |
| EN | input | enable, 1.2 V CMOS levels; high runs the part, low or unpowered turns every current off and the trim pins keep their code |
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

The project needs ngspice 45, OpenVAF, the IHP SG13G2 PDK under `$PDK_ROOT` and the
`signoff` command, which are part of the machine image, and Python 3.11 or newer. Each of these commands but
`make model`, `make gds`, `make extracted` and `make characteristics` installs the Python package with its
dependencies (NumPy for the model fit, KLayout's Python module for the drawings) and pytest first, and
`make plots` adds Matplotlib through the package's `plots` extra.

| Command | What it does |
|---|---|
| `make conversion` | runs the whole front end at tt beside the model fitted to the block benches, and prints every figure of benches/conversion.sp with the model's agreement `cg_error_db` (about 30 CPU minutes) |
| `make test` | runs the tests of the trim procedure and of the measurement scripts |
| `make iip3` | runs the two-tone deck of the whole front end on transistors at tt, slow_cold and fast_hot at two tone levels and prints `iip3_dbm` (outside CI, six runs of about half an hour) |
| `make iq_mismatch` | runs the conversion with mismatch at tt over eight samples and writes each sample's I/Q gain and phase error, image rejection and baseband offsets into doc/iq_mismatch.inc (outside CI, eight runs of about half an hour) |
| `make model` | compiles model/tokl1fe.va with OpenVAF into build/tokl1fe.osdi, which every run of signoff/tokl1fe.toml loads |
| `make gds` | draws the LNA core and the bias cell into build/gds, which every configuration reads |
| `make extracted` | extracts both drawn cells and writes the reduced netlists that signoff/tokl1fe.toml simulates |
| `make signoff` | runs `signoff run signoff/tokl1fe.toml`, every bench at every corner |
| `make crossings` | runs each block's short benches at the crossings of the ranges and writes doc/crossings.rst (outside CI) |
| `make characteristics` | writes the datasheet's table of electrical characteristics, doc/characteristics.inc, from the signoff run in build/signoff and the crossings run (outside CI) |
| `make plots` | runs the sweeps of plots/plots.toml and draws the curves into doc/plot_*.png (outside CI, about 5 minutes on 2 cores) |
| `make doc/layout_lna.png` | renders a drawn cell's picture from its GDS (also `doc/layout_ptat_bias.png`) |

`signoff` is the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is
signed off. While items stand in signoff/pending a clean run ends in `SIGNOFF OPEN`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block (lna, ptat_bias, divider, mixer, lo_buffer, lowpass), the top level tokl1fe.spice and the board parts board.spice used by the benches |
| model/ | tokl1fe.va, the Verilog-A model of the front end |
| benches/ | ngspice decks, one a bench, the production-trim step that the RF decks include, in benches/model the block benches of the model bench, and in benches/plots the sweeps behind the curves |
| tokl1fe/ | the trim procedure, the trim bench, the model, mixer model and conversion benches with the model's fit, the measurement scripts that benches call, the reduction of extracted netlists and the drawing of the curves |
| tests/ | pytest tests, their inputs in tests/cases and planted faults in tests/faults |
| signoff/ | the configuration, the specification's limits and the list of open items |
| plots/ | the configuration of the sweeps behind the curves, which includes signoff/tokl1fe.toml |
| linearity/ | the configuration of the transistor two-tone behind `make iip3`, which includes signoff/tokl1fe.toml |
| layout/ | draw.py, which writes build/gds/CELL.gds for each drawn cell, the klayout.db drawings lna.py and ptat_bias.py, and picture.py |
| doc/ | the datasheet, the design review findings, the design failures, the crossing table, the table of electrical characteristics, the curves and the layout pictures |
