Design failures
===============

Each entry gives the failing case, its cause, the fix and the run that showed it. Runs
named ``signoff sim BENCH`` were made with ``signoff sim signoff/tokl1fe.toml BENCH``
on the schematic netlists at the corner given. Scratch runs were hand decks on the
same kit models and are not kept.

LNA
---

Input voltage ratio with Le of 2.0 nH
   With a 2.0 nH emitter inductor the 0.3 pF pad and the capacitive input left
   V(RFP/RFN) 4.3 to 4.4 dB above the source-side voltage at match, far outside the
   1.5 dB that the gain and IIP3 budgets assume. Le was raised to 3.0 nH a side with a
   2.05 pF base-emitter cap_cmim and a 21.6 pF DC block. The PTAT reference emitter
   resistor follows Le (4 x 1.98 ohm). Shown by a scratch .ac run at tt, then by
   ``signoff sim input_match`` at tt (1.49 dB).

Noise figure with the tank detuned
   The first cut gave 3.0 to 3.4 dB noise figure because the tank was tuned to 1.69 GHz
   and the LNA gain was only 13 dB, so the load noise counted fully. The tank resistor
   was raised and its capacitor retuned. Scratch .noise sweeps at tt.

Noise figure against the input voltage ratio
   The 2.1 dB noise figure target can't be met together with the 1.5 dB input voltage
   ratio at 1.1 mA a device. Collector shot noise behind the 2.2 pF input capacitance
   gives 0.39 of F - 1 and the tank resistor 0.27. Scratch sweeps at tt gave a best
   noise figure of about 2.8 dB at a 1.45 dB ratio, 2.3 dB at 2.0 dB and 2.0 dB at
   2.6 dB. The ratio is held at 1.5 dB, because the specification's IIP3 rests on it,
   and the noise figure stays inside its 3.0 dB limit with less margin than budgeted.

Source resistor noise temperature
   An ngspice-45 resistor with the instance parameter temp=16.85 makes noise at 317 K in
   .noise, not 290 K. The noise bench therefore makes its source resistors noiseless and
   adds their 290 K noise analytically (F = 1 + inoise^2 / (k 290 K 100 ohm)). Shown by
   a scratch .noise run of a lone resistor.

Chip ground bond wire
   ngspice reads a node named GND as node 0 inside every subcircuit, so the chip's GND
   port can't carry a bond wire to a separate board ground. The benches return their
   sources to a board ground that reaches node 0 through the ``ground_pin`` bond wire of
   board.spice, which puts the same impedance in the return path.

Cascode divider diode density
   The divider diodes can't run at the cascode's current density within the 0.1 mA
   divider budget. A unit diode at 0.1 mA sits about 0.1 V below the cascode's Vbe at
   1.1 mA, including the cascode's emitter-resistance drop, so a tap at half the divider
   would unbalance the two Vce. The tap was moved to 0.6 of the divider. Operating
   points at all three corners at 2.25 and 2.75 V by -20 and 85 C.

Benches
-------

Transient time of the whole chain
   The first conversion run took over 20 minutes of CPU at tt. Gear integration at
   reltol 1e-4 cost 3.5 times the default, and the trapezoidal LO edges forced rejected
   steps at every corner of the pulse. The conversion and headroom decks set
   ``method=trap reltol=1e-3``, the LO is a 500 mVpp differential sine from 50 ohm a
   side, and the step is held at 20 ps (31 points an RF period). Timed on 50 ns
   scratch copies of the tt deck (26 s gear, 16.7 s trapezoidal), and then by
   ``signoff sim conversion`` at tt.

Measures evaluated twice
   In a deck whose analyses run from a .control block, ngspice evaluated the .meas cards
   a second time after the run and reported the derived ``param`` measures as failed,
   which voided the figure. All measures of the conversion and headroom decks are made
   with control-mode ``meas`` and ``let``. ``signoff sim headroom`` and ``signoff sim
   conversion`` at tt.

Trim code search
   Sixteen separate operating points, one for each trim code, each started from scratch
   with gmin stepping and took minutes for the whole chain. The code is now one DC sweep
   of a source that drives the four trim pins, at 27 C and 2.5 V, which continues from
   point to point and takes seconds. ``signoff sim headroom`` at tt (258 s before,
   29 s after, with the shorter transient).
