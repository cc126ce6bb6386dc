Design review findings
======================

The architecture was reviewed against the specification before any circuit was drawn,
and a second review of the plan and the specification followed. Each finding below is a
failing case worked by hand. The fix is carried in the circuits and benches, and the last
column names the test or run that shows it. Figures quoted in the right column come from
the schematic runs listed in the README's results table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The 50 ohm source reaches each LNA base through Lb, the bond wire and the pad, all
       DC paths, and pulls the base to a few millivolts, so the LNA is off.
     - high
     - cap_cmim DC blocks between RFP/RFN and the bases inside the lna cell, with the
       20 kOhm resistors on the base side. Every LNA bench keeps the whole source network.
     - input_match, lna_noise, stability, headroom, startup, trim and conversion all run
       with the source network attached; the trim bench prints each device's current.
   * - 2
     - Gain referred to the source side of Lb reads about 6 dB higher than gain referred to
       RFP/RFN when Lb is large and Le small.
     - high
     - Gain is referred to RFP/RFN. A large on-chip Le with a base-emitter cap_cmim and a
       small Lb keeps V(RFP/RFN) within 1.5 dB of the source side.
     - conversion prints ``rf_ratio_db`` beside ``gain_db``.
   * - 3
     - An emitter-follower base-current buffer driving VB forms a loop with the VB decoupling that has little or
       negative phase margin near 150 to 190 MHz.
     - high
     - No base-current buffer. The reference HBT is diode-connected through its matched 80 kOhm
       base resistor and the base-current error is trimmed out.
     - bias_loop at every corner, startup at -20 and 85 C.
   * - 4
     - A base-current buffer stacks two Vbe on the reference, a PTAT core HBT on a diode-connected
       PMOS sits near VDD - Vsg, and divider diodes at a lower density push the cascode to
       1.46 V. Each is near or over the 1.5 V limit.
     - high
     - Diode-connected reference, a cascode on every PTAT core HBT, divider diodes at the
       cascode's current density, every HBT listed by the headroom bench.
     - headroom at 2.25 and 2.75 V by -20 and 85 C at every corner, printing every HBT's
       Vce (``tokl1fe.headroom``).
   * - 5
     - With 8 units a device the pair's own area mismatch is 2.5 % sigma, and the worst of
       20 samples alone takes 3.7 % of the 5 % current budget.
     - high
     - 32 separate unit instances a device.
     - trim at every corner with 20 mismatch samples, both devices judged.
   * - 6
     - A plain SAR ends up to one step from the target, and with small unit counts the
       spread exceeds what 4 bits can span.
     - high
     - Larger reference and core unit counts, SAR followed by a choice between the code and
       its neighbour, end codes reported.
     - pytest cases of the trim procedure (answer one code above the plain SAR, end codes),
       and the trim bench.
   * - 7
     - With a 0.40 V mixer load drop the chain reaches only about 22 dB after the corner
       allowance.
     - medium
     - 0.5 V load drop and a low-pass series resistor of at most 500 ohm.
     - mixer_alone block bench and conversion.
   * - 8
     - The IIP3 budget counted the mixer alone, while the LNA's own cubic term brings the
       cascade below the limit at the corners.
     - medium
     - IIP3 is budgeted as a cascade, and the LNA's cubic term gets its own block bench.
     - Not built yet: the model and its LNA two-tone bench are listed in signoff/pending.
   * - 9
     - The delta-Vbe loop has positive feedback below unity and no crossing, so a phase
       margin is undefined.
     - medium
     - The bias cell is judged by its peak loop gain over frequency, at most -6 dB.
     - bias_loop at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - A start-up circuit that fails at slow and cold leaves the PTAT cell at zero. A
       settling band centred on the run's own last value then reads as settled at once,
       and bias_loop also passes on a dead cell.
     - high
     - The startup bench centres its 2 % band on the conducting operating point of the same
       corner and fails the run when the final LNA current is below half of
       1.1 mA x T/300 K.
     - startup at -20 and 85 C at every corner.
   * - 11
     - Fifteen steps of 2.3 % span about +-17 %, while rppd at -10 % and three sigma of the
       random term give about +21 %, and the end codes were rejected outright.
     - high
     - Trim step and unit counts sized to span the spread, and an end code reported out of
       range only when it leaves more than half a step of error.
     - trim at every corner with 20 samples, and the trim procedure's end-code tests.
   * - 12
     - RF benches at the middle code judge an untrimmed part, whose mixer and LO currents
       differ from the trimmed part's by up to 10 % at the process corners.
     - medium
     - Every RF deck first sweeps the trim code at 27 C and 2.5 V on the same corner and
       sample, runs the production trim procedure on the VCCLNA currents (target
       2.2 mA), reaches its corner by a DC continuation and measures at the code it
       returns, as the trim bench does. The headroom deck still trims at its own
       temperature against the target scaled by the PTAT law (an open item).
     - conversion, lna_noise, input_match, stability and headroom print the ``code`` they
       ran at; ``tests/test_corner_code.py``.

Review of the first transistor run
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - The RF decks trimmed at their own temperature against 2.2 mA x T/300.15 K and
       picked code 1 at fast_hot, where the trim at 27 C gives 2 to 4, so every RF row
       at fast_hot judged a weaker part than the one shipped.
     - medium
     - The RF decks read the code table at 27 C and 2.5 V and reach the corner by a DC
       continuation, judging the LNA current against 2.2 mA x T/300 K. The headroom
       deck is still open.
     - input_match, lna_noise, stability and conversion print ``code``: 8 at tt and 3 at
       fast_hot, as the trim bench without mismatch.
   * - 14
     - Stability was shown in the differential mode only, which can't see a common-mode
       loop through the shared VCCLNA and ground bond wires.
     - medium
     - stability adds a common-mode K and mu with both bond wires inside the two-port,
       and prints mu in both modes.
     - Project rows lna_stability_common_mode and lna_stability_common_mode_mu, both
       missed (doc/failures.rst, "Common-mode stability").
   * - 15
     - The LO sources returned to chip ground, bypassing the ground bond wire of the RF
       return, and the LO at LOP/LON was never measured.
     - low
     - Every LO source and termination returns to the board ground, and conversion
       prints ``lo_pins_mvpp``.
     - conversion at tt: 494 mVpp differential at the pins (schematic, ``signoff sim
       conversion``, build/conv).

Load centre tap
---------------

The load-inductor centre tap became a pin of the lna cell after the common-mode stability
rows were missed. The failing case below comes from the stability runs, not from a hand
calculation.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 16
     - In the common mode the LNA two-port had K -0.15 and mu 0.22 at tt and K -0.18 at
       fast_hot. Its output current returns through the VCCLNA and ground bond wires,
       whose voltage couples back to the RF source, and the output's only loss was that
       of Ld and the bond wires. Damping inside the cell with VCCLNA and Ld still on one
       node reached K 0.76 at best.
     - high
     - New pin LOADTAP for the Ld centre tap, fed from VCCLNA through 32 ohm (XRTAP), a
       15 ohm rppd in series with the VCCLNA decoupling and a 10 pF cap_cmim at the
       midpoint of the split tank resistor. All three carry no differential signal.
       XRTAP drops 70 mV at tt, which the cascode headroom absorbs.
     - stability at tt, slow_cold and fast_hot (least common-mode K 1.79 and mu 1.22,
       at fast_hot), with lna_noise, input_match, headroom, startup and bias_loop at the
       three corners, trim at tt and conversion at fast_hot on the new netlist (Design
       failures, "Common-mode stability").
