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
     - conversion at every corner; the mixer-alone conversion of the model bench
       (mixer_conversion), which sets the model's transconductance; mixer_alone at the
       crossings.
   * - 8
     - The IIP3 budget counted the mixer alone, while the LNA's own cubic term brings the
       cascade below the limit at the corners.
     - medium
     - IIP3 is budgeted as a cascade, and the LNA's cubic term gets its own block bench.
     - The model bench fits the LNA's cubic term from single tones of lna_block and the
       mixer's from the DC sweep of mixer_static, and prints the LNA's and the mixer's
       intercepts apart beside the cascade (``fit:`` line of its log), with the row iip3 at
       every corner.
   * - 9
     - The delta-Vbe loop has positive feedback below unity and no crossing, so a phase
       margin is undefined.
     - medium
     - The bias cell is judged by its peak loop gain over frequency, at most -6 dB.
     - bias_loop at every corner.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - A start-up circuit that fails at slow and cold leaves the PTAT cell at zero. A
       settling band centred on the run's own last value then reads as settled at once,
       and bias_loop also passes on a dead cell.
     - high
     - The startup bench centres its 2 % band on the conducting operating point of the same
       corner and fails the run when the final LNA current is below half of
       1.1 mA x T/300 K.
     - startup at -20 and 85 C at every corner.
   * - P2
     - Fifteen steps of 2.3 % span about +-17 %, while rppd at -10 % and three sigma of the
       random term give about +21 %, and the end codes were rejected outright.
     - high
     - Trim step and unit counts sized to span the spread, and an end code reported out of
       range only when it leaves more than half a step of error.
     - trim at every corner with 20 samples, and the trim procedure's end-code tests.
   * - P3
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

The first schematic that converted at every corner was read as a design review, with the
logs of a full CI run and short runs at the crossings of the ranges.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - The trimmed LNA current misses 5 % (13.6 % tt, 21.9 % fast_hot). From 2.25 to
       2.75 V, Q1's Vce rises by 0.31 V and weak avalanche cuts its base current by
       140 nA, so V(BP) rises by 2.9 mV through 20 kOhm while VB stays flat, because the
       reference sits at a Vcb near zero.
     - high
     - Reference devices under a replica of the LNA cascode on the same cascode-base
       node, with a tracking level shift back to VB and a compensated loop.
     - trim at every corner with 20 mismatch samples, both devices judged: worst device
       2.98 % at tt, 2.74 % at slow_cold and 3.95 % at fast_hot, every sample with a
       figure (Failures, trimmed LNA current over supply, attempt 2).
   * - 11
     - The LNA noise figure fails hot: 3.26 dB at tt, 85 C, 2.5 V and 3.72 dB at ss,
       85 C, 2.25 V with wcs passives. The locked fast_hot corner reads low because of its
       ff models and higher current.
     - high
     - Smaller base-emitter capacitors (1.18 pF) and a larger Lb (5 nH) raise the real
       part that the source is matched to, so Q1's collector shot noise falls with the
       input capacitance. The conversion gain, referred to RFP/RFN, barely moves.
     - Project rows ``lna_noise_figure_hot_low`` and ``lna_noise_figure_cold_high`` with
       their input-match twins at every corner, and the crossing table (Crossings).
   * - 12
     - At fast_hot the pre-trim current is +13.0 % mean with 2.5 % sigma, +20.5 % at three
       sigma, while code 0 reaches about -16.5 %.
     - medium
     - The replica takes the avalanche share out of the pre-trim current (fast_hot mean
       +9.3 %, sigma 2.5 %), and code 0 to 15 spans -16.6 % to +20.9 %, so the steps and
       centre were kept.
     - trim at every corner with 20 samples, codes and pre-trim spread printed.
   * - 13
     - The RF decks trimmed at their own temperature against 2.2 mA x T/300.15 K, so at
       fast_hot they judged a part about 4 % weaker than the part trimmed at 27 C.
     - medium
     - Every RF deck trims at 27 C and 2.5 V as the tester does, then reaches its corner's
       temperature and supply by continuation.
     - Each RF deck prints ``code``, which equals the trim bench's
       code without mismatch (8 at tt, 3 at fast_hot); ``tests/test_corner_code.py``
   * - 14
     - At ff, 2.75 V, -20 C with bcs passives, lna_noise and input_match found no operating
       point.
     - medium
     - The decks reach the corner by a DC continuation from the trim point and set a gmin
       factor of 2 before the fresh operating point, and fail when the analysis ran at
       another current than the continuation's end.
     - Project rows at -20 C and 2.75 V at every corner, and the fast_cold_high column of
       the crossing table.
   * - 15
     - Stability was shown in the differential mode only, and a common-mode loop through
       the shared VCCLNA and ground bond wires was never looked at.
     - medium
     - A common-mode two-port with the board's bond wires beside the differential one.
     - Project row ``lna_stability_common_mode``; the stability bench prints mu in both
       modes. Least common-mode K 1.79 and mu 1.22 at fast_hot after
       the fix of C1.
   * - 16
     - A 0 V source inside ptat_bias broke the PTAT loop for Tian's method. It is an ideal
       element in a product cell, and it would fail LVS.
     - low
     - The loop breaks are port pairs of ptat_bias that the top level joins and the
       bias_loop bench opens.
     - bias_loop at every corner, and LVS of the drawn bias cell in
       signoff/ptat_bias.toml, whose 14 ports include the two loop-break pairs.
   * - 17
     - The LO sources returned to chip ground past the ground bond wire, and the LO
       amplitude at LOP/LON was never measured.
     - low
     - LO sources return to the board ground, and the conversion deck prints the LO at the
       pins.
     - conversion prints ``lo_pins_mvpp`` (494 mVpp at tt on the
       schematic).

Review of the replica reference
-------------------------------

The change to the reference branch was worked by hand on the operating points of the CI
run, its trim logs and the kit's npn13G2 model card, before it was designed.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 18
     - A one-unit replica cascode at 275 uA runs at a quarter of Q2's density, so the
       reference collector sits 50 to 68 mV above Q1's and sees 1.6 to 1.75 times its
       avalanche. The supply error then changes sign.
     - high
     - Q2A and Q2B are each 4 separate units, so that a one-unit replica runs at their
       density, and the cascode divider is retuned (tap at 0.52 of VDD - 2 Vbe, later 0.43,
       which keeps Q1 below the knee of its avalanche base current).
     - headroom at tt showed Q1 at 1.368 V and Q2 at 1.373 V at -20 C and 2.75 V with the
       0.52 tap; trim over supply at every corner; the 0.43 tap in the design failures,
       "Trimmed current and the LNA's avalanche".
   * - 19
     - A fixed level shift from the replica collector back to VB can't keep both the
       replica and the PMOS cascode out of saturation from 2.25 to 2.75 V.
     - high
     - The shift carries a current set by CASC - 2 Vbe, so the replica collector rises
       with the cascode base, and its offset is taken off before the PMOS mirror.
     - headroom at 2.25 and 2.75 V by -20 and 85 C lists the replica and the follower;
       trim at slow_cold and fast_hot.
   * - 20
     - The new loop had no compensation and would cross unity near 1.8 GHz, past its base
       and VB poles.
     - medium
     - A 0.6 pF Miller capacitor from the replica collector to the reference base, which
       the 80 kOhm base resistor turns into an integrator with unity near 2 MHz.
     - Project rows ``reference_loop_phase_margin`` (at least 45 degrees) and
       ``reference_loop_gain_margin`` (at least 10 dB) at every corner; startup cold and
       hot.
   * - 21
     - Single-unit cascodes give the two LNA devices different Vcb through their 10 %
       area draws, and no shared replica removes it: 4.75 % pair difference at 2.75 V at
       fast_hot, 6.6 % total against 5 %.
     - high
     - 4 units a cascode (as 18), which averages the draws.
     - trim at every corner with 20 samples, each device judged.
   * - 22
     - A working replica lowers the pre-trim current by 3.0 to 5.4 %, so the worst
       slow_cold sample needs code 14 or 15.
     - medium
     - The range reaches -16.6 % at code 0 and +20.9 % at code 15, and the slow_cold
       samples take codes 11 to 13.
     - trim at slow_cold with 20 samples, codes printed.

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
   * - C1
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

Review of the signed-off I channel
----------------------------------

The signed-off part was read as a design review (netlists, benches, layouts and the logs
of a CI run), and points inside the ranges that no configuration runs were tried with
the short benches.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 23
     - The conversion bench integrated over one 1 MHz period after 0.3 us, while the
       specification measures conversion gain over two baseband periods after settling.
     - medium
     - Two full periods from 0.3 to 2.3 us, in the one conversion deck that the agreement
       bench also runs.
     - conversion prints ``window_start_us`` and ``window_stop_us`` and the gain of each
       period alone.
   * - 24
     - The whole-chain transient spent about 60 % of its time loading devices and 27 %
       factoring with Sparse.
     - low
     - KLU in the conversion, two-tone and mixer-alone transients. Decks with .noise stay
       on Sparse, and so do the divider, start-up and mixer block decks, whose operating
       points KLU lost (Design failures, "KLU in the divider decks", "KLU in the start-up
       deck").
     - The run time of each bench in the CI log.
   * - 25
     - The headroom deck trimmed at its own temperature, so hbt_vce judged a part whose
       code could differ from the tester's by two codes at fast_hot.
     - low
     - The deck trims at 27 C and 2.5 V with the production trim of the RF decks and
       continues to each point.
     - headroom prints ``code``, which matches the trim and RF benches at each corner.
   * - 26
     - The fast_hot end of the trim range left 0.9 % to code 0 at three sigma of 20
       samples, against a half step of about 1.0 %.
     - low
     - Re-stepped, then re-centred (Design failures, "Trim range, third attempt").
     - trim at the three corners with 20 samples, codes printed.
   * - 32
     - The iip3 row judges the model, and nothing compared the model's IIP3 with the
       transistors. A transistor two-tone of the whole chain came out 1.1 to 1.4 dB below
       the model at every corner.
     - medium
     - A transistor two-tone deck of the whole front end at tt, ``make iip3``, outside CI.
     - ``make iip3``, its figure beside the model's in the model document.

Review of the quadrature plan
-----------------------------

The plan for the quadrature path and power-down was read by hand from the netlists, the
operating points of a CI run and the kit's npn13G2 card, before any of it was designed.
Findings 27 and 30 were closed later by the enable circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 27
     - A 2 us wake-up can't be met: the reference loop's release alone takes up to 2.6 us
       at -20 C, and the LNA base must recharge through 20 kOhm into 22.8 pF.
     - high
     - The wake_up row is at most 5 us, measured from the power-down operating point.
     - wake_up at -20 and 85 C, every corner.
   * - 28
     - A clock-pair bias that tracks VDD/2 + Vbe leaves the latch clock pairs about
       0.1 V at 2.25 V and -20 C.
     - high
     - The clock buffer is DC coupled to the clock pairs with its output common mode at
       VDD - 0.55 V, so the clock pairs sit a fixed drop below VDD and the tails take the
       supply change.
     - headroom lists every divider HBT at 2.25 and 2.75 V by -20 and 85 C;
       divider_sensitivity at every corner.
   * - 29
     - Two mixers at 2.8 mA with the old loads lose 2.2 dB of gain and the second mixer's
       bias resistors load the tank, so fast_hot conversion falls to about 21.8 dB.
     - high
     - RF pair at 1.44 mA a side with Re of 44 ohm, loads of 357 ohm, and the tank
       resistor raised to 1.18 kOhm differential with the tank retuned.
     - conversion_gain and conversion_gain_q at every corner.
   * - 30
     - Power-down left branches on: a clock bias divider from VDD, the start-up pull-up
       and a level shifter's pull-up.
     - medium
     - The divider's clock bias is a mirrored current through a resistor, with no
       divider from VDD; the switches follow with power-down.
     - power_down_current, each branch printed.
   * - 31
     - The LO buffer at a 1.0 mA tail with its old loads gives at most 390 mVpp and lifts
       its output common mode, which raises the mixer RF pair towards 1.5 V.
     - medium
     - Loads of 250 ohm and XRC of 425 ohm.
     - conversion prints the LO at each quad in mVpp; headroom lists the mixer RF pair.

Review of the power-down and CI plan
------------------------------------

With the quadrature path signed off, the plan for power-down, the CI time and the drawn
macro was read by hand from the netlists, the operating points and the logs of the CI
run of commit 3fd78dc. Findings 27 and 30 above are closed by the enable circuit that
came from it.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 33
     - iq_gain_error and iq_phase_error come from the nominal conversion, where I and Q
       are the same netlist, so they read 0.000 dB and 0.001 deg and can't fail. The
       mixer reference unit alone gives about 0.10 dB sigma of I against Q.
     - medium
     - The conversion with mismatch runs outside CI over eight samples at tt with both
       errors, the image rejection and the baseband offsets. The two rows say that they
       are nominal.
     - ``make iq_mismatch``, every sample listed in the datasheet.
   * - 34
     - On a 2-core machine the CI run needs 130 to 140 minutes against the 120-minute
       landing limit once power-down and the drawn blocks are added.
     - high
     - One conversion command bench that also prints the model's agreement; the divider
       fault on a nominal quadrature row; the mixer fault on a model figure from the
       mixer's own decks; the wake-up on the bias cell and LNA alone; the conversion and
       trim benches profiled. Budget 180 CPU minutes.
     - .ci/run prints the CPU time it used; the bench times are in the README.
   * - 35
     - The README's results came from a run that ended in SIGNOFF FAIL, with the
       agreement figures put together from two logs.
     - low
     - Results from a run that ends in SIGNOFF PASS.
     - The README names its run.
   * - 36
     - Extraction keeps capacitance only and headroom reads the operating point, so a Vce
       row on a drawn block reads the same from any layout, while 20 fF more on one
       divider output is 3.5 deg of quadrature error.
     - medium
     - Each drawn block is judged on a figure that wiring capacitance moves: nominal LO
       quadrature for the divider, LO amplitude at the quads for the buffer, the mixer's
       own conversion gain for the mixer.
     - Not built: the divider, LO buffers and mixers are not drawn (signoff/pending).
   * - 37
     - hbt_vce reads the divider balanced with the LO at rest. While it divides, the
       clock-buffer tail rides up on each 2 x LO peak, from 1.41 V to about 1.51 V at
       fast_hot, -20 C and 2.75 V.
     - medium
     - The headroom bench also runs 20 ns with the LO running and reads every HBT's largest
       Vce. The transient gave 1.514 V on XQCT and 1.502 V on the mixer RF pair (``signoff
       sim headroom`` with dividing=1 at fast_hot, -20 C and 2.75 V, schematic), so the
       clock buffer's input bias moved to VDD - 0.7 V and the LO buffer's output common
       mode to VDD - 0.65 V.
     - hbt_vce_dividing at 2.75 V, -20 and 85 C, every corner.
   * - 38
     - With EN low no load carries current, so collectors rise towards VDD.
     - medium
     - The 1.5 V ceiling judges devices carrying current. An off HBT whose base is held
       is limited by collector-base breakdown. No base floats with EN low, every HBT's
       Vce and Vcb are printed with EN low, and the wake-up prints the largest Vce while a
       device carries more than a tenth of its current.
     - power_down log (off_vce_max_v, off_vcb_max_v); wake_up log (wake_vce_max_v).
   * - 39
     - With the mirror outputs stopped, the five bias lines float and discharge through
       their diode references as C VT / t, about 9 uA at 1 us and 0.9 uA at 10 us at 85 C.
     - low
     - VB and the five bias lines are clamped to GND with EN low, and the current is the
       mean over the last microsecond of 20 us.
     - power_down_current, each branch printed.
   * - 40
     - An active-high PD from the 1.2 V domain reads 0 V when that domain is unpowered, so
       the macro draws about 12 mA at trim code 0.
     - medium
     - An active-high enable EN. Its level-shift pull-up conducts only while the part
       runs, and the clamps have VDD-level gates.
     - power_down_unpowered_logic.
   * - 41
     - The model's IIP3 was compared with the transistors at tt alone. The other corners
       give -14.84 dBm at slow_cold and -13.01 dBm at fast_hot on transistors against
       the model's -14.16 and -11.61, 1.40 dB optimistic at fast_hot.
     - medium
     - ``make iip3`` at every corner, and the model's cubic terms refitted until each
       corner agrees within 1 dB, or an open item with both figures.
     - ``make iip3`` at three corners, recorded in the model document.
   * - 42
     - The datasheet let VCCLNA exceed VDD, lifting the LNA cascodes past 1.5 V, and gave
       every pin a bond wire, under which Le, Ld or bonded-out baseband loads fail.
     - medium
     - The datasheet states both conditions.
     - Datasheet, operating conditions.
