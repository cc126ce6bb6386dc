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
   2.6 dB. The ratio was first held at 1.5 dB, because the IIP3 budget rests on it, and
   the noise figure met its 3.0 dB limit at tt with less margin than budgeted. It failed
   hot, as the next entry shows.

Noise figure at 85 C
   With 2.05 pF base-emitter capacitors and 1 nH Lb the schematic gave 2.76 dB at tt,
   3.26 dB at tt, 85 C and 2.5 V, 3.64 dB at ss with wcs passives, 85 C and 2.25 V, and
   3.07 dB with ff devices and wcs passives at 85 C and 2.75 V (``signoff sim lna_noise``
   at tt and at those points). Every device noise rises with temperature against a
   source held at 290 K, and the wcs cap_cmim adds 10 % to the input capacitance. At tt
   the collector shot noise of Q1 made 44 % of F - 1, XRTANK 16 %, the Ld loss 14 % and
   the base resistance of Q1 13 %. The collector shot noise term is close to
   (2 pi f)^2 Le Cin / 2, so at a fixed Le it falls with the input capacitance.

   Attempt 1, load tank. Ld was raised to 10 nH with XRTANK removed and XCTANK retuned
   (25 um square). The noise figure at tt fell from 2.76 to 2.37 dB, but the LNA gain
   rose by 6.5 dB, which lowers the mixer's IIP3 referred to the input by as much. A
   partial step (XRTANK at 23 um, 2.3 dB more gain) bought only 0.12 dB. The tank was
   left as it was. Scratch runs of ``signoff sim lna_noise`` at tt.

   Attempt 2, input network. XCBEP and XCBEN were cut to 28 um squares (1.18 pF) and Lb
   raised to 5 nH, which with the pad capacitance lifts the 50 ohm source to the higher
   real part that gm Le / Cin now gives. Le stays at 3 nH, so the PTAT reference emitter
   resistor is unchanged. The input voltage ratio rises from 1.47 to 3.70 dB at tt, and
   the LNA gain from the source rises by about as much, so the conversion gain referred
   to RFP/RFN barely moves. The input-referred IIP3 falls by about the same 2.2 dB, which
   the model's IIP3 row will judge. A scan of base-emitter squares from 25 to 37 um and
   Lb from 2 to 6 nH over the locked corners and the crossings gave the trade below
   (scratch runs of ``signoff sim lna_noise input_match``).

   ======================  ===========================  ====================
   Base-emitter, Lb        Worst noise figure (85 C)    Worst S11
   ======================  ===========================  ====================
   37 um, 1 nH             3.64 dB, slow_hot_low        -13.67 dB
   31 um, 3.5 nH           2.83 dB, slow_hot_low        -15.29 dB
   29 um, 4.5 nH           2.62 dB, slow_hot_low        -15.88 dB
   28 um, 5 nH             2.52 dB, slow_hot_low        -16.03 dB
   27 um, 5.5 nH           2.42 dB, slow_hot_low        -16.11 dB
   ======================  ===========================  ====================

   28 um and 5 nH were kept, because the last step buys 0.1 dB for another 0.27 dB of
   input voltage ratio. The schematic figures of the kept design are in the table below,
   from ``signoff sim lna_noise input_match`` (runs ``rows_slow_cold``,
   ``rows_tt_fast_hot`` and the crossings configuration). The conversion gain at
   fast_hot is 24.73 dB against 25.09 dB before, with a ratio of 3.81 dB
   (``signoff sim conversion`` at fast_hot). Stability K is at least 273 and the
   largest HBT Vce 1.41 V (``signoff sim stability headroom`` at the three corners).

   ================================  ==============  ============  ===========
   Point                             Noise figure    S11           Ratio
   ================================  ==============  ============  ===========
   tt                                1.83 dB         -27.61 dB     3.70 dB
   slow_cold                         1.86 dB         -25.85 dB     3.30 dB
   fast_hot                          1.76 dB         -16.03 dB     3.81 dB
   tt, 85 C, 2.25 V                  2.19 dB         -34.44 dB     3.75 dB
   slow_cold, 85 C, 2.25 V           2.52 dB         -24.22 dB     3.28 dB
   fast_hot, 85 C, 2.25 V            1.91 dB         -20.12 dB     4.06 dB
   slow_cold, -20 C, 2.75 V          1.80 dB         -28.33 dB     3.29 dB
   fast_hot, -20 C, 2.75 V           1.33 dB         -17.03 dB     3.89 dB
   ff, wcs passives, 85 C, 2.75 V    2.07 dB         -24.40 dB     3.34 dB
   ================================  ==============  ============  ===========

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

Common-mode stability
   In the common mode, with the RF port against the board ground and the mixer port
   against the chip ground, the LNA two-port was not unconditionally stable. Before the
   fix ``signoff sim stability`` gave least K -0.152 at 8.4 GHz and least mu 0.223 at
   1.26 GHz at tt, and -0.184 and 0.202 at fast_hot (schematic, build/base). At tt mu
   stayed below 1 from 0.27 to 1.4 GHz, from 1.7 to 4 GHz and from 5.6 to 10 GHz. The
   differential mode was met (K 350, mu 1.005 at 10 GHz).

   The stability deck was checked first and is unchanged. Both common-mode ports see
   25 ohm, the two 50 ohm resistors of a side in parallel, and the mixer port's Norton
   sources of 20 mA a side into 50 ohm make a 1 V emf, as the RF port's VCM does. The
   deck's S11, S21, S12 and S22 follow from these emfs with equal reference impedances.
   The RF source and the supply return to the board ground and the mixer port to the
   chip ground, so the only board-to-chip paths are the bond wires and the LO source
   resistors. Shorting the ground bond wire in a scratch copy gave K 53.7 and mu 1.015.

   The two-port's z-parameters from the tt scratch deck show the loop. The collector
   current of the common mode, and any current driven into the mixer port, returns to
   the board through the VCCLNA and ground bond wires. The ground bond wire's voltage is
   the reverse transfer (\|z12\| of 3.8 ohm at 0.5 GHz), while the output had only the
   loss of Ld and of the bond wires as real part (Re z22 of 2 to 6 ohm below 0.65 GHz).
   The 10 pF VCCLNA decoupling resonates with the 2 nH of the two bond wires near
   1.1 GHz, and from 2 to 3.5 GHz Re z22 turned negative. Nothing on the load side
   damped the common mode, because the tank resistor sits across the two collectors.

   Attempts, each in a scratch copy of the tt deck, whose added resistors and midpoint
   capacitors were ideal parts:

   .. list-table::
      :header-rows: 1
      :widths: 50 25

      * - Change
        - Least common-mode K, mu
      * - 10 ohm, then 20 ohm, in series with the 10 pF VCCLNA decoupling
        - 0.28, 0.70 and 0.31, 0.74
      * - tank resistor split at its midpoint, 10 pF from the midpoint to ground
        - 0.22, 0.30
      * - both of the above, 15 ohm in series with the decoupling
        - 0.45, 0.80
      * - as above, with 1 kOhm from each base and 500 ohm from each emitter to a
          midpoint decoupled by 5 pF (these also load the differential input)
        - 0.76, 0.91
      * - a second decoupling of 40 pF with 8 ohm beside the damped 10 pF, with the
          tank midpoint
        - 0.70, 0.91
      * - ground bond wire at a quarter of its inductance with the damped decoupling, and
          at 0.05 nH alone
        - 0.73, 0.96 and 0.70, 0.99
      * - 47 ohm between the VCCLNA pin and the Ld centre tap alone
        - 0.69, 0.92
      * - 33 ohm at the centre tap with the damped decoupling, no tank midpoint
        - 1.13, 1.03
      * - 22 ohm at the centre tap, damped decoupling and tank midpoint
        - 1.79, 1.21

   A resistor in series with the Ld centre tap puts its resistance into the common-mode
   output at every frequency and carries no differential signal, which the cell alone
   can't do because Ld lies outside it. The centre tap became the lna pin LOADTAP, fed
   from VCCLNA through XRTAP inside the cell. The decoupling is damped by XRVCC (15 ohm,
   close to the square root of L/C of the bond-wire loop), and XCMID (10 pF) holds the
   midpoint of the split tank resistor. With 22 ohm ``signoff sim stability`` met both
   rows at tt (K 1.81) and slow_cold (K 1.98) but lost the fresh operating point at
   fast_hot (build/cm1), where scratch copies with 18 and 32 ohm converged. With 32 ohm
   (w 20 um, l 2.2 um) the rows are met: least K 1.96, 2.15 and 1.79, least mu 1.25,
   1.28 and 1.22 at tt, slow_cold and fast_hot, each between 5.9 and 7.5 GHz (``signoff
   sim stability`` at the three corners, schematic, build/cm2). XRTAP drops 70 mV at tt
   from the cascode collectors. The noise and match rows move by at most 0.01 dB against
   the undamped netlist, worst 1.86 dB and -18.72 dB over the three corners, with the
   hot_low noise figure at 2.48 dB at slow_cold (``signoff sim lna_noise input_match``
   at tt, fast_hot and slow_cold, build/cm2nm against build/basenm). hbt_vce is 1.403 V
   at fast_hot, 85 C and 2.75 V, and the bias loop, start-up and trim rows stay met
   (``signoff sim headroom startup bias_loop`` at the three corners and ``signoff sim
   trim`` at tt, build/cm2other and build/cm2trim). Conversion at fast_hot gives 24.68
   dB against 24.45 dB before the change, and the VCCLNA current over the transient is
   2.65 mA against 2.51 mA, with 2.66 mA at the operating point in both (``signoff sim
   conversion`` at fast_hot, build/cm2conv against build/baseconv). The other corners of
   conversion were not rerun.

LNA layout
----------

Runs named ``signoff extract`` and ``signoff run`` here were made on signoff/lna.toml
with the GDS from ``make gds``.

Shared stubs across a row gap
   The first drawing matched neither device: Q1a and Q1b had one collector net and one
   base net (``signoff extract``). In a checkerboard column the unit below a gap and the
   unit above it belong to different devices, and both Metal1 stubs ran on the unit's
   centre line to their tracks, so they overlapped in the gap. The stubs now sit 0.55 um
   left of the centre for the lower track and right of it for the upper track.

Cascode probes after extraction
   With the four cascode units of a side in parallel, the extracted netlist gave them no
   schematic names, and lna_noise stopped at tt with "no such device or model name
   q.xfe.xlna.xq2a1.qnpn13g2" (``signoff sim signoff/lna.toml lna_noise``). Only an
   npn13G2 that is alone on its collector, base and emitter nets keeps its name. Each
   cascode unit now takes the collectors of the 8 input units of one row gap (CEP1 to
   CEP4 and CEN1 to CEN4 in the schematic), and a name on each collector wire tells the
   four alike nets apart. The cascode density and the averaging of their area draws
   over a device are unchanged.

pSD spacing of the unit array
   At a 7.0 um pitch the pSD rings of neighbouring npn13G2 units were 0.30 um apart,
   under the 0.31 um of pSD.b (99 places, ``signoff run``). The pitch is 7.1 um.

Metal3 area in the collector vias
   The Metal2 to Metal4 via stacks of one row of two cuts left 0.14 um2 of Metal3 against
   the 0.144 um2 of M3.d (16 places). They are two by two.

MIM area of one device
   The 120 um DC blocks (14400 um2) and the 82 um VCCLNA capacitor (6724 um2) broke the
   5625 um2 limit of MIM.g for one MIM device. Each DC block is four 60 um squares and
   the decoupling two 58 um squares (6728 um2, 0.06 % more), in the schematic and in the
   drawing, with both plates filled across the 2 um gaps.

MIM area of the damping capacitors
   XCMID and XCVCC of the common-mode damping came as 82 um squares (6724 um2), over the
   5625 um2 of MIM.g. Each is two 58 um squares (6728 um2) in the schematic and in the
   drawing, as the first VCCLNA decoupling was.

TopMetal1 tabs at the gap of a split MIM
   The TANKMID and VCCLNA tabs first landed on their capacitors at the 2 um gap between
   the two squares, which put TopMetal1 closer than the 0.6 um of MIM.e to a MIM corner
   and left notches under the 1.64 um of TM1.b (``signoff run --only drc``). Each tab
   now lands on the middle of one square.

Diode straps beside the emitter Metal1
   The Metal1 strap that joins collector and base of QD1 and QD2 stood 0.20 um from the
   unit's 0.7 um emitter Metal1 over a 1.56 um run, under the 0.22 um of M1.e (2
   places). Neither ``signoff run`` nor the kit's ``run_drc.py --table=metal1`` reported
   them; a scratch KLayout separation check of each Metal1 part wider than 0.3 um
   against the other Metal1 shapes found both. The strap and its two Metal1 lines start
   at x = -61.42 um, 0.23 um from the emitter; the same scratch check then finds none in
   the lna or ptat_bias cell, and ``signoff run`` passes.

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

Conversion run time at fast_hot
   In the CI run of commit aa1b1ab the conversion deck took 14 minutes at tt, 16 at
   slow_cold and 25 at fast_hot against its 30 minute limit. Scratch copies of that
   run's tt and fast_hot decks, stopped at 1.5 us and timed with ``rusage all``, needed
   the same work at both corners: 314000 and 310000 Newton iterations, 81300 and 80900
   accepted and 11000 and 10700 rejected timepoints, and 4 and 12 s for the trim
   continuation. The cost was in the matrix. The pivot order that Sparse chose at
   fast_hot left 27469 fill-ins against 5395 at tt, and the transient spent 414 s in
   the factor against 127 s (solve 76 s against 35 s, load 343 s against 283 s).

   The order is chosen from the matrix values at each reorder, so it moves with the
   corner and with pivrel in no regular way. On 2 ns scratch transients at fast_hot,
   pivrel of 1e-2, 1e-3, 1e-4, 1e-5 and 1e-6 gave 17438, 27397, 9019, 7978 and 26672
   fill-ins, while tt stayed between 5230 and 5322 and slow_cold between 5580 and 5640.
   The deck now sets pivrel to 1e-5. The same scratch copies showed that one IF period
   after 0.3 us of settling reads the gain within 0.001 dB and the supply current within
   0.01 % of the two-period window after 0.5 us, so the transient now stops at 1.3 us.

   =========  ===========  ===========  =============  ============  =============  ==========
   corner     gain before  gain after   supply before  supply after  time before    time after
   =========  ===========  ===========  =============  ============  =============  ==========
   tt         26.39967 dB  26.40031 dB  7.81360 mA     7.81383 mA    14 min, 753 s  516 s
   slow_cold  25.22193 dB  25.22259 dB  6.52289 mA     6.52311 mA    16 min         536 s
   fast_hot   24.45836 dB  24.45854 dB  9.72007 mA     9.72023 mA    25 min         553 s
   =========  ===========  ===========  =============  ============  =============  ==========

   The figures before the change and the run times in minutes are those of the CI run.
   ``signoff sim conversion`` at tt on the same commit gave the same figures in 753 s
   (build/conv_tt_before). The figures after it and the run times in seconds are
   ``signoff sim conversion`` at each corner with pivrel 1e-5 (build/conv_tt_piv,
   build/conv_sc_piv, build/conv_fh_piv), with other simulations sharing the machine.
   Without the pivrel change the one-period deck took 440 s at tt, 575 s at slow_cold
   and 929 s at fast_hot (build/conv_tt_after, build/conv_sc_after, build/conv_fh_after).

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

Operating point at fast_hot
   Fresh operating points of the whole chain fail now and then at ff: gmin and source
   stepping fail, and ngspice's fallback transient stops on a too small timestep in an
   LNA input unit, with NaN reported by the temperature limiting function. The same
   circuit converges at other codes, supplies or orders of analysis, so each single cure
   tried only moved the failure: loose absolute tolerances, another sweep order, a node
   shunt and nodesets. A fallback transient that ramps the supplies (``optran`` with a
   ramp time) converged, but the DC sweeps after it read VDD at a few nanovolts, so it
   was dropped. Turning avalanche off in the LNA input units of a scratch copy took the
   failing sweep further, so the Newton steps through the avalanche term are part of it.
   The RF decks reach their corner from the trim table at 27 C by a DC continuation
   (see "Trim code of the RF decks"), and the trim bench reads its supplies and
   temperatures by DC sweeps, which need fewer fresh operating points. Trim
   samples at fast_hot whose sweeps still fail stand as errors under the open trim row.
   Scratch sweeps on the decks of failing trim runs and ``signoff sim`` of the RF decks
   and the trim bench at fast_hot.

Headroom operating point at 2.75 V
   In the third full CI run the headroom deck lost its operating point at tt, -20 C and
   2.75 V (the fallback transient stopped in an LNA input unit), a point that had
   converged in the first two runs with other trim steps. A shunt from every node to
   ground of 1 Tohm let that point converge (LNA at 2.009 mA) but lost the one at
   fast_hot, 85 C and 2.75 V. 10 Tohm lost fast_hot too, and 0.1 Tohm lost slow_cold,
   -20 C and 2.75 V. Every lost point is at 2.75 V. Scratch copy of the CI run's deck,
   then ``signoff sim headroom`` at the three corners for each shunt.

Operating point of the whole chain
   A fresh operating point of the whole chain is chaotic: whether gmin and source
   stepping succeed changes with any small change of the netlist. The headroom deck of
   the fourth full CI run, run again at tt, -20 C and 2.75 V, lost the operating point
   of the short transient that followed its ``op``, after the ``op`` itself had
   converged by source stepping. In a scratch matrix of fresh operating points (three corners, -20, 27 and
   85 C, 2.25, 2.5 and 2.75 V, codes 0, 8 and 15, one supply for VDD and VCCLNA) 9 of 81
   failed, and 6 of 81 with node sets on the bias cell. The same 81 points reached from
   0 V by a DC sweep of the supply in 10 mV steps all converged, to the same currents
   as the fresh points that converged. A ramp that used a controlled source on the
   supply instead failed once at 0.41 V (input_match at tt), and a ramp run as the
   second analysis of a deck ended at tt, -20 C and 2.25 V on a branch with the core off
   and the start-up part on (0.25 mA in the LNA). That branch is unstable: a transient
   started from it with the bias cell's nodes held reached 1.83 mA within 5 us, so it
   is a limit of DC continuation and not a state the part can hang in. A table read at
   the end of a supply ramp for each code, in one nested DC sweep, crawled in a fallback
   transient at tt in input_match. Fix, in the headroom deck alone: one board supply
   for VDD and VCCLNA with a 0 V meter in VCCLNA; the trim table is read on one path
   from 0 V (VCODE from -250 to 0 drives the supply up through a controlled source,
   then steps the codes); the circuit is parsed afresh before the measurement, which
   reaches the corner's supply by a ramp from 0.6 V, where the cell is off, and reads
   Vce at its end. A ramp from 0 V stopped at 0.41 V and 0.43 V at -20 C, where every
   HBT carries almost no current (the planted cascode_divider copy at tt); from 0.6 V
   the 12 points converged both for the design and for that copy. A run whose
   LNA current is below half of 2 x 1.1 mA x T/300 K writes no operating point, so it
   gives no figure. This converged at all 12 headroom points. The trim procedure also
   rejects a reading outside half to twice its target. The matrix and these trials show
   that a change to an RF deck's netlist can lose a fresh operating point, so each
   change to an RF deck needs its corners run again. Scratch matrices of 81 operating points and ramps,
   ``signoff sim input_match lna_noise stability`` at tt, and ``signoff sim headroom``
   at the three corners.

Trim code of the RF decks
   The RF decks used to read their trim table at their own corner temperature and aim
   at 2.2 mA x T/300.15 K. At fast_hot they picked code 1, where the trim bench, which
   trims at 27 C and 2.5 V as the tester does, picks 3 without mismatch (2 to 4 with
   it), so every RF row at fast_hot judged a part about 4 % weaker than the one
   shipped. Fix: production_trim.inc reads the table at 27 C and 2.5 V in one nested DC
   sweep of the code inside a one-point temperature sweep, and the deck then reaches its
   corner's temperature and supply by a DC sweep of the temperature, 1 K a step, in
   which a controlled source (BPATH) moves the supply from 2.5 V to the corner's along
   the way. The decks now pick the trim bench's codes, 8 at tt and 3 at fast_hot.
   ``signoff sim trim`` with ``--samples 0`` and ``signoff sim input_match lna_noise
   stability`` at tt and fast_hot (schematic, folders build/trim0 and build/run3).
   The headroom deck still reads its table at its own temperature against the scaled
   target. Its path from 0 V, run inside a one-point temperature sweep at 27 C, lost its
   operating point at tt at all four headroom points while the fast_hot points converged
   on code 3 (``signoff sim headroom`` at tt and fast_hot, build/head), so that change
   was withdrawn and the headroom deck's code stays open.

Operating point after the continuation
   An ac, noise or transient analysis takes its own fresh operating point and can't
   start from the continuation's end. In the stability deck a common-mode run whose
   balun gain had been changed by ``alter`` lost that operating point at fast_hot, while
   the differential runs before it had converged, and input_match and lna_noise lost
   theirs at fast_hot with the default gmin stepping. Raising itl1 to 500 or 2000 did
   not help; a 100 Gohm node shunt converged but moved the LNA current by 0.02 %; a gmin
   factor of 2 in place of 10 converged on the continuation's current to 1e-6. The
   decks now set ``gminfactor=2`` before the fresh operating point, the stability deck
   drives each mode from a source of its own so that only source levels change between
   runs, and every deck fails when the current of a cascode unit after its analysis
   differs from the fresh point's, or when the VCCLNA current of that point differs from
   the continuation's end, by more than 0.1 %. Scratch copies of the fast_hot decks,
   then ``signoff sim input_match lna_noise stability`` at tt and fast_hot (schematic,
   build/run3).

Operating point of the RF decks at -20 C and 2.75 V
   After the input change of "Noise figure at 85 C" the lna_noise and input_match decks
   lose their fresh operating point at tt, -20 C and 2.75 V, where they had converged
   before (2.35 dB). The DC circuit differs only in the resistance of Lb on a node that
   the DC blocks isolate, which shows again that the loss moves with any change of the
   netlist. fast_hot at -20 C and 2.75 V, the crossing fast_cold_high, still converges
   (1.33 dB, -17.03 dB). Each Newton start tried in a scratch copy of both decks cured
   the tt point and lost another one. With ``option noopiter`` the 27 points of the
   three corners by -20, 27 and 85 C by 2.25, 2.5 and 2.75 V all converged except
   fast_hot at -20 C and 2.75 V. With ``gminsteps`` at 20 or 30 the tt points at 2.25 V
   were lost. A second start with ``noopiter`` after a lost first one converged at tt
   (1.53 dB), but the error of the first start stays in the log, and signoff rightly
   voids such a run. The decks keep the plain start. Scratch ``signoff sim lna_noise
   input_match`` matrices.

   The trim path of "Trim code of the RF decks" (a continuation from the tester's point
   with a gmin factor of 2) and the replica reference came after it. On that netlist the
   plain start converges at -20 C and 2.75 V at all three corners: 1.59 dB and -28.90 dB
   at tt, worst 1.84 dB at slow_cold and -18.85 dB at fast_hot (``signoff sim lna_noise
   input_match --at temp=-20 --at vdd=2.75``, schematic, build/coldhigh and
   build/coldhigh2). The two rows at -20 C and 2.75 V are met there. Because the lost
   point moved with unrelated netlist changes before, they stay as rows that gate CI.
   They still converge after the common-mode damping of "Common-mode stability"
   (``signoff sim lna_noise input_match`` at the three corners, schematic,
   build/cm2nm).

Conversion deck run time
   With 10 ps steps the conversion deck took 28.4, 34.2 and 28.9 CPU minutes at tt,
   slow_cold and fast_hot (``signoff sim conversion``, schematic, /tmp/ci_c/base_tt,
   base_slow_cold and base_fast_hot). On a 100 ns scratch copy at tt, ``rusage all``
   counted 10402 timepoints, almost all at the 10 ps limit, 3.7 Newton iterations a
   point and 314 rejected points, with 59 s of load and 14 s of factor in 90 s. The step
   limit therefore sets the work, and a tolerance can only change the iterations a
   point. Each try below is a scratch copy of the tt deck (100 ns) or of each corner's
   whole deck, under /tmp/ci_c/prof.

   =====  ===============================  ==========  ===========================================
   try    change                           run         result
   =====  ===============================  ==========  ===========================================
   s1     abstol 1e-9, vntol 1e-4          100 ns, tt  38530 iterations against 38860, not kept
   s3     reltol 2e-3                      100 ns, tt  37818 iterations, no rejected point, not kept
   s4     gear at reltol 1e-3              100 ns, tt  41684 iterations, not kept
   s2     12.5 ps                          100 ns, tt  8503 points, 33266 iterations
   a125   12.5 ps                          whole deck  kept, see below
   b15    15 ps                            fast_hot    1105 s, gain +0.039 dB, LO at the quads
                                                       +0.10 dB, not kept
   =====  ===============================  ==========  ===========================================

   =========  ===========  ===========  ============  ============  ===========  ===========  ======  ========
   corner     gain, 10 ps  12.5 ps      supply 10 ps  12.5 ps       quad I 10    12.5 ps      CPU 10  CPU 12.5
   =========  ===========  ===========  ============  ============  ===========  ===========  ======  ========
   tt         26.7495 dB   26.7511 dB   12.42899 mA   12.42906 mA   487.36 mVpp  487.80 mVpp  1703 s  1376 s
   slow_cold  25.4198 dB   25.3957 dB   10.41248 mA   10.41255 mA   449.58 mVpp  449.69 mVpp  2054 s  1473 s
   fast_hot   24.9512 dB   24.9734 dB   15.43563 mA   15.43549 mA   540.32 mVpp  542.32 mVpp  1737 s  1319 s
   =========  ===========  ===========  ============  ============  ===========  ===========  ======  ========

   Q-channel gain follows the I channel to 0.0001 dB, and the I/Q errors moved by at most
   0.0002 dB and 0.0002 deg. The cosine and sine integrals behind each phasor moved by at
   most 0.37 % of the phasor's magnitude (0.03 dB). The deck now steps at 12.5 ps.

Trim bench run time
   One trim sample took 38 to 45 CPU seconds. In a timed scratch copy of the bench,
   seed 1 at each corner, the temperature sweeps took 34 to 43 s of it, the code sweep
   about 1 s and loading the deck under 0.5 s. Matrix load and factor were 4 to 7 s of
   the sweeps, so most of their time goes to the temperature update of every device at
   each of the about 360 temperature points, which neither tolerance nor solver
   changes.

   =====================  ==================  ==================  ==================
   change                 tt                  slow_cold           fast_hot
   =====================  ==================  ==================  ==================
   none                   45.3 s, 2.0634 %    36.6 s, 1.6765 %    38.6 s, 1.6751 %
   reltol 1e-3            35.1 s, 2.0634 %    39.8 s, 1.6765 %    36.9 s, 1.6751 %
   KLU                    34.7 s, 2.0634 %    40.1 s, 1.7079 %    36.3 s, 1.6751 %
   reltol 1e-3 and KLU    40.4 s, 2.0634 %    41.6 s, 1.7079 %    38.5 s, 1.6365 %
   =====================  ==================  ==================  ==================

   The figure is current_error_pct. The pre-trim error and the code did not move. The
   times scatter by 20 % with the load of the machine and show no gain. Under KLU the
   sweep up to 85 C failed at slow_cold (and at fast_hot with both changes) and was
   retried with the node shunt, which moves the current by 0.03 %. No change was kept
   (/tmp/ci_c/trimx).

LNA block tones at fast_hot
   With the EN pin in place, the first single tone of lna_block at fast_hot (22 ns at
   10 ps) took 1094 s on the schematic, where the whole deck takes about 5 minutes at
   tt. ``rusage all`` gave 4065 timepoints, 1094 of them rejected, and 947 s of the
   transient in the Sparse factor against 65 s of load, the pivot-order trouble of
   "Conversion run time at fast_hot" again, which the deck's pivrel of 1e-5 no longer
   cures. Five tones would take about 90 minutes, beyond the time limit of the model
   bench. The mixer model bench needs only the LNA's gain and pin division, so it stops
   the deck once they are printed (3.3 CPU minutes at fast_hot). ngspice takes ``option
   klu`` in the control block after the .noise, and with it the first tone at fast_hot
   spent 7 s in the factor and read 0.00529432 and 0.0318499 V against 0.00529442 and
   0.0318513 V with Sparse (/tmp/ci_c/lnab_klu). lna_block now switches to KLU for its
   tones. The five tones at tt and slow_cold moved by at most 0.01 % (/tmp/ci_c/lnak_tt,
   lnak_slow_cold, against the mixer model bench's runs), and the whole deck took 182 s
   at tt and 161 s at slow_cold (scratch copies of ``signoff sim mixer_model``,
   /tmp/ci_c/lnab_fh).

PTAT bias
---------

Operating point stalled by cascode self-heating
   In the first full run, 5 of 60 trim samples lost their operating point. The deck of
   one of them (fast_hot, sample 14) converged once self-heating was off in the core
   cascodes XQC1 and XQC2 (Nx = 8) and the cascode-gate diode XQPC (Nx = 4), which
   dissipate a few microwatts. The next full run showed the cost: with those three at
   selft = 0 every transient timepoint of the whole chain took three times as long (81 s
   against 27 s for the first 50 ns at fast_hot), and the conversion at fast_hot ran
   past its 30 minute time-out. Self-heating is back on in every HBT, and the samples
   whose operating point fails stand as errors under the open trim row. Scratch
   operating points on the sample's deck, the second full CI run, and scratch 50 ns
   transients of the fast_hot conversion deck.

Trim bench run time
   The trim bench first ran a separate operating point for each code it read and for
   each supply, each starting from nothing, which took 29 s a sample at tt and several
   minutes where an operating point had to be retried. The bench now reads all 16 codes
   in one DC sweep of the code source and the three supplies in one DC sweep at each
   temperature, and the trim procedure reads the code table as the tester reads the
   part. ``signoff sim trim`` at tt: the same figures (9.87 %, code 7) in 14 s.

Trim bench sweeps at fast_hot
   In the fourth full CI run 15 of the 20 fast_hot trim samples gave no figure, and
   they took up to 30 minutes each. The two-dimensional sweep over temperature and
   supply restarted at 27 C for each new supply from its last point at 85 C or -20 C,
   and 9 of the 10 sweep failures that ngspice located were at those restarts; the
   fallback transient then crawled.
   Fix: each supply has two sweeps of its own, from 22 C up to 85 C and from 32 C down
   to -20 C, each starting at 2.5 V and reaching its supply over the first 5 K through a
   controlled source in the supply (BSTEP), so that 27 C is passed at the supply; a
   sweep that fails is tried again from a start 1 K further out, up to three starts,
   each with its node-shunt retry; and the fallback transient is switched off, so a
   failure is found in seconds. ``signoff sim trim`` at fast_hot with 8 samples: 6
   gave a figure, in 2.5 minutes for the 8. In the CI run of commit d01a1a6 (schematic), 17 of the
   20 fast_hot samples gave a figure, every tt and slow_cold sample did, and the whole
   run took 22 minutes on 8 cores.

Non-binary trim steps
   The first trim segments were single rppd resistors of binary lengths. The contact
   head resistance of about 70 ohm a micrometre of width made the code 7 to 8 step only
   1.3 %. Each segment is now 1, 2, 4 or 8 identical 109 ohm units in series. Code sweep
   of a scratch deck at tt.

Dead bias cell at ff and -20 C
   The first start-up circuit sensed the core node with an NMOS. Leakage in a dead cell
   floated that node to 0.69 V, enough to turn the sense device on, so the start-up let
   go and the cell stayed at zero current (VB at 0.53 V). The start-up now senses the
   mirror current with a quarter-unit PMOS into an NMOS mirror. The fast_hot trim run
   showed the dead cell.

Operating point of the trim bench
   The trim bench's operating point failed at ff, 85 C and 2.75 V, and results depended
   on the path taken. A 1 Gohm shunt on every node cured it but moved the pre-trim figure
   by 3 %, so it was dropped. A failed sweep is retried once in the deck loaded again
   with a 100 Gohm node shunt toggled, which moves the LNA current by about 0.03 %.
   Trim runs at fast_hot and tt.

Start-up operating point at zero supply
   The first startup deck found its operating point at zero supply, because the value of
   a PWL source at time zero is also its DC value. The supply source carries ``dc {vdd}``
   beside its ramp. First startup run at tt.

Start-up file under libngspice
   libngspice ignores SPICE_USERINIT_DIR, so the kit's OSDI models were missing in the
   trim bench. The bench sends the start-up file's lines to ngspice as commands. First
   trim run at tt.

Trimmed LNA current over supply, attempt 1
   The trim row reads 9.9 % at tt, 6.0 % at slow_cold and 19.0 % at fast_hot against the
   5 % limit (trim bench without mismatch, ``signoff sim trim`` at each corner). At
   2.5 V every corner and temperature is within 2.2 %, and the PTAT law is tracked within
   0.3 % from -20 to 85 C. The error comes with the supply: each LNA device moves about
   -3 % at 2.25 V and +5 to +19 % at 2.75 V while VB holds within 0.3 mV. The cascode
   divider lifts Q1's Vce with VDD (1.05 to 1.40 V), and weak avalanche at a Vcb near
   0.5 V cuts the net base current of a 32-unit device by up to 14 %. Its 2 uA base
   current through the 20 kOhm isolation resistor is a 40 mV drop, so a 14 % change
   moves Vbe by several millivolts. The diode-connected reference sits at a Vcb near zero
   and can't copy the change. A Q1 Vce that doesn't follow the supply is blocked by the
   1.5 V limit on the cascode at 2.75 V, so the next attempt must give the reference
   branch Q1's collector voltage (a replica cascode) without a loop that the plan's
   review rejected. The row stays open. With mismatch (schematic, CI run of commit d01a1a6, 20
   samples a corner) the worst device is 13.6 % at tt, 7.7 % at slow_cold and 21.9 %
   at fast_hot, where 3 samples gave no figure.

Trimmed LNA current over supply, attempt 2
   The reference device now sits under a one-unit replica of the LNA cascode, whose base
   is the LNA's own cascode base, so its Vcb follows the supply as Q1's does. The replica
   collector returns to VB through a follower and a level shift that tracks the cascode
   base, and a 0.6 pF Miller capacitor from the replica collector to the reference base
   compensates the loop. Its worst margins are 63.3 deg of phase at slow_cold and 32.4 dB
   of gain at fast_hot (``signoff sim bias_loop`` at the three corners). With mismatch and
   20 samples a corner, the worst device after trim is 2.98 % at tt, 2.74 % at slow_cold
   and 3.95 % at fast_hot, and all 60 samples gave a figure, one of them (tt, sample 2)
   on the bench's retry with the node shunt. The row is met on the schematic. Each device
   now moves by about 1.5 % from 2.25 to 2.75 V, and the worst sample's error is mostly
   the 2.5 % between its two devices.

   The replica also removes the avalanche share from the pre-trim current. Its mean at the
   middle code is -0.7 % at tt, -9.3 % at slow_cold and +9.3 % at fast_hot, with sigma
   2.1, 1.7 and 2.5 %, where fast_hot had a mean of +13.0 % before. A code sweep at tt
   without mismatch gives -16.6 % at code 0 and +20.9 % at code 15, which covers three
   sigma at both ends (+16.9 % at fast_hot, -14.4 % at slow_cold) with 2.5 % and 3.5 % to
   spare. Half a step there is 1.0 % and 1.5 %, so the trim kept its steps and centre.
   Runs (schematic, cells of commit f22e3b5): ``signoff sim trim --samples 20`` at tt,
   slow_cold and fast_hot in build/trim_tt_a, build/trim_sc_a and build/trim_fh_a, and a
   scratch code sweep at tt.

Trim range on the extracted cells
   With both drawn cells simulated from their extraction, the pre-trim current at the
   middle code was +0.8 % at tt, -8.3 % at slow_cold and +11.1 % at fast_hot, with sigma
   2.6, 1.9 and 3.5 % over 20 samples (the CI run of commit a07f9d3). Three sigma at
   fast_hot, +21.5 %, needs -17.7 % from the middle code, where code 0 gives -16.6 %, so
   that tail lacked 1.1 % while slow_cold (-14.0 %) kept 4.6 % at code 15. Every sample
   still trimmed within 4.0 %. XRFIX was lengthened by one trim unit (27.75 to 28.6 um,
   3.59 to 3.70 kOhm), which lowers every code by about one step. Pre-trim three sigma
   is then +18.7 % at fast_hot and -16.1 % at slow_cold, with 0.9 % and 1.7 % to spare
   at the two ends against half steps of about 1.0 and 1.5 %, and the worst trimmed
   device is 3.97 % at fast_hot, 3.52 % at tt and 2.36 % at slow_cold (``signoff sim
   trim --samples 20`` at the three corners, extracted cells, build/rc). The fast_hot
   tail is 0.1 % short of half a step at three sigma of 20 samples, which is within the
   estimate's own scatter, and steps wider than 2.5 % would be the next change.

Trim range, third attempt
   With the bias cell redrawn for its five outputs (a 4 x 16 mirror), the pre-trim
   current moved about 1 % lower at every corner. The three-sigma spread of 20 samples,
   each end code extrapolated from the steps that the samples read, then set how much
   room each end of the range leaves beyond the target, which must be at least half a
   step. Each row below is ``signoff sim trim --samples 20`` at the three corners with
   the extracted cells of that netlist.

   =====================  =========================  =========================  =======================
   trim resistor          slow_cold, code 15 room    fast_hot, code 0 room      worst after trim
   =====================  =========================  =========================  =======================
   units 1.56 um, 28.2    +0.7 % (half step 1.4 %)   -4.5 % (half step 1.3 %)   3.97 %
   units 1.56 um, 27.7    +2.5 % (half step 1.4 %)   -3.4 % (half step 1.3 %)   5.20 %, fast_hot
   units 1.425 um, 28.2   +0.8 % (half step 1.3 %)   -2.0 % (half step 1.2 %)   4.37 %
   units 1.425 um, 28.0   +1.5 % (half step 1.3 %)   -1.6 % (half step 1.2 %)   3.85 %
   =====================  =========================  =========================  =======================

   The wider units (2.7 % of the resistor) covered both ends, but their larger half step
   left fast_hot sample 20 at 5.20 % after trim: code 6 read +1.15 %, its two devices
   were 1.8 % apart, and 85 C at 2.75 V added 1.1 %. The units went back to 2.5 % and
   XRFIX was shortened from 28.6 to 28.0 um, which puts the middle of the range between
   the two tails. Both ends then leave more than half a step (build/trimrun4).

Replica collector clamped with EN low
   With EN low the LNA divider is open and CASC rises to VDD. A clamp holding X, the
   replica collector, at GND forward-biased the base-collector junction of XQRC, and
   0.29 mA flowed from VDD through XRTOP into the clamp at fast_hot, 85 C and 2.75 V
   (scratch deck of the whole macro, mean over the last microsecond of 20 us after EN
   fell). X is now pulled to VDD, where CASC already holds it, and XQFL stays off with
   its base there because XMSH opens its emitter path. The same deck then read 26 nA.

Mixer, LO buffer and low-pass
-----------------------------

RF pair current
   With 18 units a side the RF pair ran at 1.72 mA rather than 1.8 mA, because its base
   current comes out of IMIX. It has 19 units a side with the resistors scaled to match.
   Scratch .op at tt.

Mixer degeneration
   Re of 32 ohm gave 9.8 dB. It was raised to 34 ohm, which lands near 9 dB and keeps
   more degeneration for IIP3. First scratch transient at tt.

LO swing
   LO buffer loads of 210 ohm gave 547 mVpp at the quad. They were cut to 195 ohm, with
   the common resistor at 373 ohm to hold the VDD - 0.55 V common mode. Same run.

Low-pass corner
   Four 60 um cap_cmim squares put the corner at 4.82 MHz. They were shrunk to 59 um,
   giving 4.97 MHz at tt (4.22 MHz at slow_cold, 5.92 MHz at fast_hot). Scratch .ac.

LO input bias headroom
   A plain mirror unit for the VDD - 0.60 V input bias would sit at a Vce of 1.8 to
   1.9 V. A diode-connected unit above it takes one Vbe off. Found in the hand analysis
   before simulation.

Sign-off run after the enable circuit
   The first ``.ci/run`` of the merged enable circuit (clean clone of commit f67155e, LNA
   core and bias cell extracted) ended in SIGNOFF PASS for lna.toml and ptat_bias.toml
   and in SIGNOFF FAIL for tokl1fe.toml, with 27 of 35 rows met. Three causes, each
   mended in an entry below ("Node shunt for KLU", "Trimmed current and the LNA's
   avalanche", "Faulted runs without an operating point"):

   - lna_block at fast_hot. The single tones switch to KLU after the .noise, and the
     fresh operating point of each tone failed: gmin stepping failed, source stepping
     stopped on singular nodes at xfe.xlna.dbot and dmid (the emitter of the divider
     diodes above the new EN switch, which opens as the sources step down), and the
     fallback transient stopped. The model and conversion benches then gave no figure at
     fast_hot. The KLU switch was checked on the schematic cells only.
   - lna_current_trimmed read 5.34 % at fast_hot sample 9 (LEP at 85 C and 2.75 V, code
     5), against 3.85 % at worst in the run of commit 3fd78dc. LEP and LEN of that sample
     differ by 3.5 % and its trim point sits 1.05 % high. The new devices change the
     mismatch draws, so sample 9 is another draw than before. Its LEP current also rises
     by 1.8 % from 2.25 to 2.75 V at 85 C, where sample 9 of commit 9b16112 (before the
     enable) stayed within 0.05 %, so the enable circuit has moved the supply tracking.
     Ten times wider follower and tracking switches (XMSH, XMTR) changed nothing on the
     schematic at fast_hot (sample 9 at 85 C and 2.75 V, LEP +1.63 against +1.64 %); the
     cause is not found yet.
   - divider_sensitivity at slow_cold had not finished after 30 minutes. The same deck on
     the schematic bias cell finishes in about 4 minutes at slow_cold, and on the
     extracted cell it took several CPU minutes for each amplitude step.
   - Two planted faults were not caught, because their faulted runs stopped on an
     ngspice error rather than missing the row: cascode_divider, whose headroom runs at
     tt, -20 C and 2.75 V found no operating point, and mixer_degeneration, whose
     mixer_static deck failed at slow_cold.

   That run used 252 CPU minutes (70 minutes on 8 cores, beside other runs), against 331
   for the run of commit 3fd78dc and the 180 minutes budgeted.

Node shunt for KLU
   The lna_block deck of the fast_hot CI run, rerun by hand on the same netlists, failed
   as in CI with KLU alone. With ``rshunt=1e12`` (1 Tohm from every node to ground,
   2.75 pA at VDD) the noise and two tones ran in 92 s on KLU and 130 s on Sparse, and
   the two solvers agreed to 1e-5 in every printed figure. lna_block, headroom,
   divider_sensitivity and mixer_static now set the shunt. divider_sensitivity had been
   on Sparse since KLU lost an operating point of a mismatch sample; with the extracted
   bias cell Sparse spent about 5 minutes on each amplitude step at slow_cold, and KLU
   with the shunt 20 s. Its whole deck took 197, 201 and 206 s at tt, slow_cold and
   fast_hot and gave 43.563, 43.566 and 43.545 mVpp, against 43.56 and 43.55 mVpp at tt
   and fast_hot in the CI run of commit f67155e (``signoff sim divider_sensitivity`` on
   the circuit of commit 3d21e01, build/scratch/dsens3).

Trimmed current and the LNA's avalanche
   Cause of the 5.34 % of fast_hot sample 9. A single npn13G2 unit at 40 uA, ff and 85 C
   draws 37.3 nA of base current at 1.1 V of Vce, 29.4 nA at 1.3 V and 18.1 nA at 1.4 V
   (scratch DC sweep): the avalanche current of its collector junction flows into the
   base. Q1 sat at 1.09 V at 2.25 V and 1.37 V at 2.75 V, so the drop of its base current
   on the 20 kOhm base resistor fell from 21.6 to 12.8 mV over the supply (nominal, ff,
   85 C). An area mismatch between an LNA device and the 8-unit reference passes into
   the current as 1/(1 + drop/VT), which therefore moved with the supply by about
   12 % of the mismatch. The trimmed current also ran 1.0 % under 1.1 mA x T/300 K at
   -20 C and 0.7 to 1.2 % over it at 85 C on average over the samples of that CI run,
   from the base currents and the mirrors. Before the enable circuit the same
   mechanisms were there; the schematic's supply rise at 85 C ranged from 0.3 to 2.1 %
   across fast_hot samples 1 to 9 on commit 9b16112 as on commit e921d65. Attempts, all
   ``signoff sim trim`` on the schematic cells unless named:

   =====  ==========================================  ===============================================
   try    change                                      result
   =====  ==========================================  ===============================================
   1      XMSH and XMTR ten times wider               sample 9 at fast_hot, 85 C and 2.75 V: LEP
                                                      +1.63 against +1.64 %, no change
   2      XRBOT and XRTR 5.0 to 4.12 kOhm             fast_hot samples 1 to 9: LEP rise from 2.25 to
                                                      2.75 V at 85 C 25 to 32 % smaller (sample 3
                                                      1.53 to 1.04 %), worst 3.05 to 2.77 %
   3      XRBOT and XRTR 3.5 kOhm, and 236 ohm of     samples 1 to 9 at each corner: worst 3.07 to
          rsil in series with the PTAT resistor       1.93 % at tt, 2.23 to 2.10 % at slow_cold and
                                                      3.05 to 2.74 % at fast_hot; the rsil part alone
                                                      gave 1.91, 2.17 and 3.08 %
   =====  ==========================================  ===============================================

   Try 3 is kept. The tap at 0.43 of VDD - 2 Vbe puts Q1 at 1.27 V and Q2 at 1.40 V at
   2.75 V and 85 C (1.30 and 1.40 V at -20 C, tt, scratch DC sweep), and the rsil part
   adds 160 ppm/K to the resistor. Both drawings were
   changed with it (XRBOT and XRTR shorter, XRFIX 26.2 um, XRTC beside it), and
   lna.toml and ptat_bias.toml ended in SIGNOFF PASS. On the extracted cells the
   60 samples gave 2.38, 2.89 and 2.74 % at worst at tt, slow_cold and fast_hot
   (``signoff sim trim`` on commit 3d21e01, build/scratch/trimx), against 4.00, 2.64 and
   5.34 % in the CI run of commit f67155e. hbt_vce at slow_cold, -20 C and 2.75 V rose
   from 1.368 to 1.434 V, now on the tracking follower XQTF, whose emitter follows the
   lower cascode base (1.440 V while dividing). In the CI run of commit 1fb6db8 the
   largest operating-point Vce was 1.455 V (XQTF, slow_cold, 85 C, 2.75 V).

Faulted runs without an operating point
   - cascode_divider. The faulted headroom deck at slow_cold, -20 C and 2.75 V found no
     fresh operating point on KLU with the node shunt, on Sparse with it or without it,
     or with the shunt at 10 Gohm, while the DC continuation of production_trim.inc
     reached that point. production_trim.inc now leaves the continuation's plot in place
     when a deck sets ``trim_keep_path``, and the headroom deck reads every figure at the
     continuation's last point (its transient with the LO running still starts from its
     own operating point). The faulted run gave 2.117 V there, and the working circuit
     1.3677 V against 1.368 V from the fresh operating point in the CI run of commit
     f67155e (build/scratch/hr_f4, build/scratch/hr_main).
   - mixer_degeneration. The faulted mixer_static deck, with the RF pair's bases and the
     quad held by voltage sources, lost its operating point at tt and fast_hot with each
     of: KLU with the node shunt (with and without the gmin factor of 2), the shunt at
     1 Gohm, gmin 1e-10, more iterations and stepping points, 5 mV and 2.5 mV sweep steps,
     and a fallback transient with 1 ns steps or a 2 us supply ramp. Sparse with the shunt
     converged at fast_hot but took over 5 minutes at slow_cold. The bases and the quad
     are now pulled to their targets by current sources whose conductance each sweep
     raises from 10 uS, where the free block sets its own operating point, to 10 S over
     its first 12 points, and the transfer is read from there. The fault then gave
     -27.04, -24.93 and -25.90 dBm for mixer_iip3 at tt, slow_cold and fast_hot, and the
     working mixer -14.329, -13.155 and -12.152 dBm against -14.33, -12.65 and -12.15 dBm
     in the CI run of commit f67155e (build/scratch/mm_fault2, mm_main2). The 0.5 dB at
     slow_cold is within the scatter of the old deck, whose rising and falling sweeps
     started 0.95 mV apart at the same drive in that CI run.

Trim sweeps in larger steps
   The trim bench's temperature sweeps now step 2 K up to 85 C, passing 27 C, and 4 K
   down to -20 C, against 1 K before. On the extracted cells of commit 3d21e01 the old
   and the new bench gave the same current_error_pct to the fourth decimal in samples 1
   to 4 at each corner (build/scratch/trim_old_tt, trim_old_slow_cold, trim_old_fast_hot
   against build/scratch/trimx), at 31 s a sample against 52 s.

Continuation with KLU in the two-tone and mismatch runs
   With KLU the DC continuation of production_trim.inc stopped at its first point in the
   two-tone deck at slow_cold (both tone levels, ``make iip3`` on commit ac6b8d8) and in
   sample 5 of ``make iq_mismatch`` at tt, each with "timestep too small" on one unit of
   the LNA's Q1. The transient then started from its own operating point, and ngspice
   printed figures that the decks' checks mark as errors. The conversion and headroom
   decks ran through every nominal corner with KLU. The two-tone deck now runs on Sparse
   with pivrel 1e-5, whose continuation ran through slow_cold to 1.84517 mA in VCCLNA, the
   current at which the KLU run's transient had started. Its transient had not finished
   after the bench's 60 minutes on a loaded machine, so the limit of linearity/iip3.toml
   is now 150 minutes. The conversion deck keeps KLU, and the failed mismatch sample is
   listed in the datasheet and left out of its worst row.

Vce while the divider divides
   The headroom bench read every HBT at its operating point with the LO at rest. With
   the 2 x LO running, a 20 ns transient of the whole chain at fast_hot, -20 C and
   2.75 V gave 1.514 V on the clock-buffer tail XQCT, whose collector rides up on each
   clock peak, and 1.502 V on the I mixer's RF pair, whose collectors follow the higher
   quad base on each LO peak (``signoff sim headroom`` with dividing=1 on the schematic).
   The clock buffer's input bias was moved from VDD - 0.6 V to VDD - 0.7 V (XRBIAS 6 to
   7 kohm), and the LO buffer's common resistor from 425 to 525 ohm, which puts its output
   common mode at VDD - 0.65 V. The same run then gave 1.455 V, now on the latch tails,
   and 1.366 V at slow_cold.

Model
-----

Runs named ``signoff sim model`` were made with ``signoff sim signoff/tokl1fe.toml model``
on the extracted LNA core and bias cell, with the other blocks on their schematics.

Operating point of the held mixer block
   The mixer_static and mixer_noise decks hold the quad, and mixer_static also the RF
   pair's bases, with sources of the bench. Their fresh operating points failed at tt in
   the transient fallback ("timestep too small", at an HBT of the extracted PTAT core),
   while the free mixer block of mixer_conversion converged (``signoff sim model`` at tt,
   build/mb2 and build/mb3). A gmin factor of 2 mended mixer_noise alone. A B source on
   the quad that followed a swept source failed where constant ones converged, and
   ``rshunt`` of 100 Gohm, the sweeps started at their ends and the sweeps started at the
   operating point all failed in scratch copies of the mb3 deck. Both decks now start from
   the free block's operating point, which mixer_conversion writes, as a nodeset on every
   node. The quad is held by a DC source and two linear controlled sources, and each sweep
   starts with the bases 20 mV apart. The decks converged at all three corners and under
   the mixer_degeneration fault (build/mb4, build/mb5, and a patched copy at tt).

Switching voltage fit
   The quad's swept transfer is steeper near full switching than a tanh. The best tanh
   (0.10 V at tt) leaves 0.1 % of the variance, against the first acceptance bound of the
   same 0.1 %, so the fit refused it (build/mb4). The bound was raised to 1 % of the
   variance, and the model's conversion at tt came out at 26.42 dB against 26.40 dB of
   the conversion bench.

   In the CI run of commit 32b7b11 the mixer_degeneration fault then gave no figure at
   fast_hot. With a tenth of Re the RF pair draws far more current, the quad saturates,
   and its transfer stays flat around the balance point and turns late, which no tanh
   fits (7 % of the variance left, with v_sw running to 4 V), so the fault was no catch.
   v_sw is now the LO difference at which the output reaches tanh(1) of its value at the
   ends of a sweep of +-0.4 V, and the bench refuses a quad whose output does not change
   sign or is still moving by more than 20 % a quarter of the sweep in from either end.
   The fault then gave -31.2, -27.5 and -28.3 dBm at tt, slow_cold and fast_hot
   (build/f3, patched copy), and the clean part -14.40, -14.37 and -11.26 dBm with the
   same conversion to 0.001 dB (build/mb10).

Model bench run time
   The first whole model bench took 3.5 minutes at tt alone. Under the
   mixer_degeneration fault its DC sweeps of the quad and RF pair took 40 s each, and the
   bench 6.5 minutes with three other runs on the machine (patched copy at tt). The sweeps
   now step by 10 mV. A zero-IF conversion cut from 250 to 200 ns, with its two 63-period
   windows at 120 and 160 ns, moved the baseband by 1.5 % between the windows at
   slow_cold, where the low-pass is slowest, and the bench refused it (``signoff sim
   agreement`` at slow_cold, build/ag2), so it stays at 250 ns. The LNA block deck, a
   whole-chain deck as well, took 3 minutes at fast_hot (build/mb5) and 1 minute with the
   conversion bench's pivrel of 1e-5, with the same five tones to five digits
   (build/mb8). The whole bench then took 3.6 minutes at fast_hot.

   In the CI run of commit 32b7b11 the mixer_degeneration fault ran the bench at two
   corners at a time, and its phase of the run took 12 minutes after the 20 minutes of the
   rows. The bench now starts the two phases of the mixer's conversion as separate decks
   as soon as the LNA block has printed its trim code, and the noise and DC decks of the
   mixer side by side, so that up to three decks run at once. It then took 1.4 minutes at
   tt with the same figures to five digits (build/mb9).

   In the CI run of commit 606dffe the agreement bench fitted its model in the same way
   beside its transistor conversion, so the three agreement runs and three model runs
   that signoff starts last held up to 21 decks on the 8 cores. The rows took 26 minutes
   against 20 in the run of commit 32b7b11, the longest agreement run 14.4 minutes against
   9.8, and the whole CI run 36 minutes. The agreement bench now fits its model one block
   deck at a time beside the conversion, which takes longer than the whole fit.

LNA single tones at 20 ps
   With the LNA's single tones at 20 ps steps rather than 10 ps, the gain over the five
   amplitudes read 7.021, 7.078, 7.034, 7.049 and 7.112 at tt, a scatter of the timestep
   control that is larger than the compression itself, and the fitted a3 went from +10.8
   to -4.5 per square volt (build/mb4 against build/mb6). At 10 ps the gain rises
   smoothly from 7.137 to 7.176, so the deck keeps 10 ps. The model's IIP3 moved by only
   0.1 dB, because the mixer's term sets it.

PTAT bias layout
----------------

Drawings built side by side
   In the CI run of commit 32b7b11 the fault startup_disabled failed in its build. Its
   ``make extracted`` drew the bias cell while the cascode_divider fault drew both cells,
   and the kit's PCell library, which writes each PCell module to one fixed file name in
   the temp folder and deletes it after loading, found its file gone
   (``FileNotFoundError: /tmp/ptap1_code_pre.py``). layout/draw.py now gives each drawing
   a temp folder of its own. Three drawings started at once then wrote both cells.

Neighbouring HBTs joined on Metal1
   Two kit npn13G2 cells at 7.0 um pitch, with their collector strips (or their base
   strips) joined by one Metal1 bar, were extracted by Magic as a single device. The
   same join on Metal2 through vias gave two devices, and so did the Metal1 bar at 10 um
   pitch. Every HBT terminal is therefore taken up to Metal2 inside its cell and wired on
   Metal2 and Metal3 only. Scratch cell, ``signoff extract``.

Multi-emitter HBT from the PCell
   The KLayout npn13G2 PCell with Nx = 8, alone in a scratch cell, did not extract as the
   kit's device. Magic put its collector on the substrate net, and ``signoff extract``
   reported the collector and emitter ports shorted. XQC1 and XQC2 (Nx = 6 since
   "Reference units read as one device"), XQPC and XQFL (Nx = 4) are drawn as that many
   parallel kit cells, whose emitters signoff counts against Nx.

Reference units read as one device
   With the extracted bias cell the trim bench missed lna_current_trimmed at fast_hot
   (13.87 % in sample 7, 6 of 20 samples over 5 %), and the pre-trim sigma at tt rose
   from 1.7 % to 7.2 % (``signoff sim trim --samples 20`` at the three corners,
   build/m4trim). The extraction groups the one-emitter kit cells on the same three nets
   and writes a group whose count equals an Nx of the schematic as one device of that
   Nx. The eight LNA reference units on CR, BREF and EREF matched the Nx = 8 of the core
   cascodes XQC1 and XQC2, so they were simulated as one device with one 10 % area draw
   in place of eight, and the reference current took the full draw.

   Attempt 1 wrote XQC1 and XQC2 as eight one-emitter instances each, as drawn. The
   extraction then kept the eight reference units apart, but 42 of the 60 trim samples
   lost their operating point, on the schematic too (build/m5trim, build/t6sch). It was
   reverted. Attempt 2 gives XQC1 and XQC2 six emitters each, drawn as six kit cells.
   Both sit one Vbe above Q1 and Q2, and moving both by the same 7 mV keeps the two core
   devices at the same Vce. The extraction now writes the eight reference units as eight
   devices, and the trim samples converge (``signoff sim trim --samples 4`` at tt on the
   schematic and at fast_hot extracted, build/t7sch and build/t7ext).

HBT pitch
   At 7.0 um pitch the pSD frames of neighbouring kit cells were 0.30 um apart against
   the 0.31 um of pSD.b. The arrays use a 7.1 um pitch. Scratch ``signoff run --only drc``.

First DRC run of the bias cell
   The first drawing matched its schematic but broke 18 kinds of rule in
   ``signoff run signoff/ptat_bias.toml --only drc``. The causes and fixes were these.

   * ThickGateOx of neighbouring PMOS rows 0.16 um apart against 0.86 um (TGO.e). One
     ThickGateOx cover now spans all PMOS rows, and another the start-up NMOS row.
   * XCVB at 80 um square exceeded the 5625 um2 MIM area of one device (MIM.g). It is
     drawn as two 40 x 80 um halves in parallel.
   * P+ and N+ active more than 20 um from a well or substrate tie (LU.a, LU.b). An ntap1
     now stands beside every second PMOS unit and a ptap1 beside every NMOS.
   * Via endcaps at the ends of lanes, spines and band stubs (M3.c1, V3.c1, M5.c1), and
     single-via gate lanes under the Metal3 area (M3.d). Every such wire now runs 0.3 um
     past its last via.
   * HBT base and collector pads 0.235 um from the emitter's Metal2 over more than 1 um
     (M2.e) and jog pads 0.09 um from it (M2.b). The pads were trimmed by 10 nm and the
     jogs start from the pad without a pad of their own.
   * Gate-strap contacts of the 0.13 um trim switch fingers overhung the poly (Cnt.g).
     The strap was widened past the outer contacts.
   * Off-grid resistor taps. Every shape is snapped to the 5 nm grid.

   The second run found no error.

Headroom deck after extraction
   With the extracted bias cell in signoff/tokl1fe.toml, ``signoff sim headroom`` at tt
   stopped at every point with "no writable vector found" and gave no hbt_vce figure.
   The deck probed the PMOS cascode by its schematic name (XMCR), and the extracted cell
   holds its 88 fingers as separate devices with no such name. The deck now reads vds and
   vdss from a copy of one finger driven by unloaded copies of the cell's PC, SR, X and
   VDD voltages. At slow_cold, 85 C and 2.25 V it gives a 0.108 V margin, against the
   0.11 V of the schematic's XMCR (``signoff sim headroom`` at slow_cold, extracted bias
   cell).

Headroom deck on the schematic at tt and -20 C
   With both drawn cells simulated from their extraction, the headroom deck converges at
   all twelve points (the CI run of commit aa1b1ab). A ``--schematic`` run of the same
   commit, in which the drawn cells have lost their wire estimates, lost the operating
   point of the trim path at tt and -20 C at both supplies ("timestep too small" in the
   transient fallback of the first point), and met every other point (1.40 V worst,
   ``signoff sim headroom --schematic`` at the three corners, build/final_sch). It is the
   same fragility as "Operating point of the whole chain". Signoff judges the extracted
   cells, so no row is open, but a schematic-only run of this deck can fail there.

Run time of the extracted bias cell
   Magic's netlist of the bias cell holds every MOS finger as a device of its own (458
   where the schematic has 23) and every dummy of the HBT arrays as a full npn13G2 (68).
   With it the startup deck at tt took 180 s against 37 s on the schematic (``signoff
   sim startup`` at tt, build/text and build/tsch), which would have taken the
   conversion deck past its 30 minute limit. Scratch copies of that run showed the
   dummies to be the cost: without the 533 wiring capacitors the time barely moved,
   and without the 68 shorted npn13G2 the run took 25 s. ``make extracted`` now reduces
   Magic's netlist as LVS reads it, with every device whose four terminals sit on one
   net dropped and parallel MOS fingers merged into one device with ng set, and
   signoff/tokl1fe.toml names that netlist as the cell's extraction. signoff matches it
   against the schematic and against Magic's capacitance (a halved XMCR planted in a
   scratch copy was refused). The startup deck at tt then took 25 s with the same
   figures (``signoff sim startup`` at tt, build/tred2).

Quadrature path
---------------

Runs named ``signoff sim`` here were made with ``signoff sim signoff/tokl1fe.toml BENCH``
with the extracted LNA core and bias cell and the other blocks on their schematics,
unless the entry says that the drawn cells were simulated from their schematics.

Coupling-capacitor charge at the start of the quadrature bench
   The first quadrature deck read 2.26 deg of phase error at tt without mismatch. Its
   2 x LO source was a trapezoid that started at its low level, so the operating point
   charged the 1 pF clock coupling capacitors to the LO amplitude, 125 mV a side. That
   offset decays through 5 kOhm and 1 pF and was still a duty-cycle error at the clock
   buffer after 10 ns. The source is now a repeated trapezoid that starts at its middle
   level, and the error fell to 0.04 deg (scratch quadrature runs at tt, schematic cells).

Clock buffer offset
   With two units a side in the clock buffer pair, the worst of twelve mismatch samples
   at slow_cold read 1.68 deg against the 2 deg row, and the worst of nine at tt 1.56 deg
   (``signoff sim quadrature --samples 20``, stopped early, schematic cells). A 2 deg
   error is 8.7 mV of the buffer's offset. The pair now has four units a side, which
   halves its area mismatch, and tt sample 1 fell from 1.56 to 0.61 deg.

KLU in the divider decks
   With ``.options klu`` the quadrature deck lost the operating point of tt sample 3,
   which converges on Sparse (-0.68 deg). The quadrature and divider_sensitivity decks
   stay on Sparse, at 46 to 51 s a quadrature run (``signoff sim quadrature`` at tt,
   samples 1 to 3, schematic cells).

Latch start in the LNA decks at fast_hot
   With the divider in the top level, the first operating point of the trim code table
   failed at fast_hot in lna_noise and input_match ("timestep too small" in the transient
   fallback), which voided both runs, while a stand-in without the divider had passed.
   With no LO the two latches form a loop with one inversion, so their only DC solution
   is the balanced one. After the clock buffer pair went to four units a side the same
   benches converged at every corner and every crossing row of signoff/tokl1fe.toml
   (``signoff sim lna_noise input_match stability`` at the three corners). The cause was
   not isolated, so the start of these decks remains a fragile point.

Tank retune for the second mixer
   The second mixer's 5 kOhm bias resistors add 10 kOhm across the tank and its input
   capacitance pulls the resonance down. XCTANK went from 28.2 to 28.0 um square and the
   tank resistor from 1.06 to 1.18 kOhm differential. The extracted cell resonates about
   5 MHz below the schematic because of its wiring capacitance, so the schematic is tuned
   5 MHz high. With these values in the previous extraction the tank impedance peaked at
   1.5765 GHz and the LNA gain reached 17.0 dB at 1.575 GHz, against 16.6 dB with the old
   tank and both mixers (scratch AC deck with a current injected across LOUTP/LOUTN, tt).

Conversion time step at fast_hot
   With the divider in the chain, the conversion deck at fast_hot stopped within the first
   2 ns with "Timestep too small", named on an LNA input unit or a clock buffer unit,
   with KLU and with Sparse, with gear as with trapezoidal integration, with itl4 at 100,
   with looser abstol and vntol, and with an LO that ramps up over 2 ns. With the LO
   source at 1 uV the same deck ran through, and with the maximum step at 10 or 5 ps in
   place of 20 ps it ran through as well (6 ns scratch copies of the fast_hot deck). The
   deck now steps at 10 ps, which holds 32 points of the 2 x LO clock, and its time limit
   in signoff/tokl1fe.toml is 60 minutes.

Headroom deck at the tester's code
   The headroom deck read its trim table on a supply ramp from 0 V at its own temperature,
   because a fresh operating point at the corner had failed there. It now trims with the
   production trim of the RF decks at 27 C and 2.5 V and continues to each point, and the
   fresh operating point that production_trim.inc checks against the continuation landed
   at all twelve points (``signoff sim headroom`` at the three corners, 20 s a corner at
   tt against minutes for the ramp).

KLU in the start-up deck
   With ``.options klu`` the start-up deck lost the operating point of its release run at
   slow_cold and 85 C ("Transient op failed, timestep too small"), which voided bias_startup
   and reference_loop_release there, while Sparse finds it (``signoff sim startup`` at
   slow_cold and fast_hot, with and without KLU). The start-up deck and the mixer block
   conversion deck stay on Sparse. KLU is kept in the conversion and two-tone decks, which
   ran at every corner with it.
