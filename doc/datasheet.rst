tokl1fe GPS L1 receive front end
================================

tokl1fe is a hard macro on IHP SG13G2 that takes the 1.575 GHz GPS L1 signal from a
100 ohm differential antenna port to zero-IF I and Q baseband. It is meant for a
fitness-watch SoC, which supplies the LO, drives the trim pins from its core logic and
trims the part on the tester.

A differential npn13G2 cascode LNA with inductive emitter degeneration drives two Gilbert
mixers through cap_cmim coupling. A static CML divide-by-two takes the LO at twice its
frequency and gives I from its master latch and Q from its slave latch. An LO buffer
for each channel switches its mixer, and a first-order RC low-pass filter drives each
pair of baseband pins. A PTAT bias cell sets the LNA
current through a reference branch that copies one LNA device at a quarter of its size
under a replica of its cascode, and a 4-bit trim of its reference resistor removes what
is common.

Block diagram
-------------

::

                                             +----------+   +---------+
                                        +--->| mixer I  |-->| lowpass |--> BBIP/BBIN
    RFP/RFN -- Lb -- bond -- pad --+    |    +----^-----+   +---------+
                             +-----+----+-+       |  +-------------+
                             |    lna     |       +--| lo_buffer I |<--+ I
                             +--+----+----+          +-------------+   |   +---------+
                Le, Ld, LOADTAP |    |       +----------+   +---------+ +---| divider |<-- LOP/LON
                                |    +------>| mixer Q  |-->| lowpass |--> BBQP/BBQN
                       VB, CASC |            +----^-----+   +---------+ |   +---------+
                             +--+--------+        |  +-------------+   | Q
                             | ptat_bias |        +--| lo_buffer Q |<--+
           TRIM3..TRIM0 ---->|           |--> IMIXI, IMIXQ, ILOI, ILOQ, IDIV
                     EN ---->|           |    (clamped to GND with EN low)
                             +-----------+
                     EN also opens the LNA cascode divider

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Type
     - Function
   * - RFP, RFN
     - input
     - RF input, AC coupled inside. The conversion gain is referred to these pins.
   * - LEP, LEN
     - inout
     - LNA emitters, each to a 3.0 nH emitter inductor to ground.
   * - LOUTP, LOUTN
     - inout
     - LNA collectors, to the centre-tapped 8 nH load inductor.
   * - LOADTAP
     - inout
     - Centre tap of the load inductor, fed from VCCLNA through 32 ohm inside the core.
   * - VCCLNA
     - supply
     - LNA collector supply, from the same supply as VDD. It carries only the LNA
       collector current, which the trim reads.
   * - LOP, LON
     - input
     - LO at twice its frequency, 3.15 GHz, 500 mVpp differential from 50 ohm a side.
   * - BBIP, BBIN
     - output
     - I baseband, into 2 pF on each pin and 20 kOhm differential.
   * - BBQP, BBQN
     - output
     - Q baseband, leading I by 90 deg for RF above the LO (the Q LO lags the I LO), same load as I.
   * - TRIM3 to TRIM0
     - input
     - Trim code in 1.2 V CMOS levels, TRIM3 the MSB. A higher code gives a higher LNA
       current.
   * - EN
     - input
     - Enable in 1.2 V CMOS levels. High runs the part; low or unpowered turns every
       current off, and the trim pins keep their code.
   * - VDD, GND
     - supply
     - Supply of the bias cell, divider, LO buffers, mixers and low-pass filters.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - VDD and VCCLNA, one supply on both pins
     - 2.25 V
     - 2.5 V
     - 2.75 V
   * - Junction temperature
     - -20 C
     - 27 C
     - 85 C
   * - Trim pin and EN high level (from 1 kohm)
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Frequency at LOP/LON (2 x LO)
     -
     - 3.15 GHz
     -
   * - Amplitude at LOP/LON, differential
     - 250 mVpp
     - 500 mVpp
     -
   * - RF source, differential
     -
     - 100 ohm
     -
   * - Baseband load of each channel, each pin to ground / differential
     -
     - 2 pF / 20 kOhm
     -

VDD and VCCLNA take one supply, each through its own pin. The cascode base CASC is divided
from VDD, while the cascode collectors hang from VCCLNA through LOADTAP and Ld, so any
excess of VCCLNA over VDD adds one for one to the cascodes' collector-emitter voltage:
with VCCLNA above VDD the LNA cascodes exceed the 1.5 V ceiling.

RFP, RFN, VDD and VCCLNA each reach the board through a 1 nH bond wire and a 0.3 pF pad,
and GND through a 1 nH bond wire. The board carries Lb (5 nH at a Q of 40) between each 50
ohm side of the source and its bond wire. Le (3.0 nH a side, to GND) and the centre-tapped
Ld (8 nH) are lumped parts at a Q of 15 on the die, wired to LEP, LEN, LOUTP, LOUTN and
LOADTAP with no bond wire or pad. Behind bond wires they tune the LNA below the band, and
the conversion gain fails.

The LO source (50 ohm a side, returned to the board ground), the baseband loads and the
trim and EN drivers connect to their pins on the die, with no bond wire or pad, and the
baseband loads return to GND. With the baseband pins bonded out to loads on the board, the
common-mode Rollett K of the LNA falls below 1. Every bench that holds these parts places
them so.

Enable and power-down
---------------------

EN drives one thick-oxide NMOS whose drain is pulled up from VDD by a long PMOS, so the
macro needs no 1.2 V supply. The pull-up conducts only while EN is high (1.2 uA at tt, 0.7
to 1.9 uA over the corners, from scratch operating points of the schematic), and the inverted level swings from GND to VDD to drive every
switch and clamp. With EN low the PTAT core and its mirrors are held off and the start-up
pull-up is opened in series, so the start-up can't restart the cell. The level-shift
follower and the tracking branch are opened in their emitter paths, VB and the five bias
outputs are clamped to GND, and the LNA's cascode divider is opened by an NMOS on EN inside
the lna cell. The mixers, LO buffers and divider stop with their bias lines. An SoC whose
1.2 V domain is unpowered therefore leaves the macro off.

When EN rises the start-up releases the core, which returns to its one operating point at
the programmed code. The LNA current is back within 2 % in at most 2.72 us and settles
within 0.002 % of its value before the power-down.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure (each at its worst corner)
     - Value
     - Limit
     - Condition
   * - VDD plus VCCLNA current with EN low, mean over 19 to 20 us after EN falls
     - 0.035 uA
     - 5 uA
     - fast_hot, 85 C, 2.75 V
   * - The same with EN and the trim pins at 0 V through a 10 us VDD ramp
     - 0.006 uA
     - 5 uA
     - fast_hot, 85 C, 2.75 V
   * - Wake-up, EN rising to PTAT and LNA currents within 2 %
     - 2.72 us
     - 5 us
     - slow_cold, -20 C
   * - LNA current after an EN cycle against before it
     - 0.0013 %
     - 0.5 %
     - every corner

These figures are from ``signoff sim`` of the power_down, power_down_unpowered and wake_up
benches at tt, slow_cold and fast_hot on commit 4313f8d, with the LNA core and bias cell
extracted and the other blocks on their schematics. With EN low at fast_hot and 85 C the
bias cell leaks 32 nA, the LNA and its divider 1 nA, and each other block under 0.4 nA.
Collectors rise towards VDD with EN low, so an off HBT sees up to 2.75 V from collector
to emitter with its base held. The power_down bench lists every HBT's Vce and Vcb in that
state.

I/Q balance
-----------

The I and Q channels are built alike, so the nominal conversion gives no gain or phase
error. Mismatch sets both. ``make iq_mismatch`` runs the conversion bench with mismatch at
tt over eight samples and lists each sample's gain error (Q less I), phase error (Q
against I less 90 deg), the image rejection that they give and the differential DC offset
at each pair of baseband pins. The LO path alone is sampled in CI by the lo_quadrature row.

.. include:: iq_mismatch.inc

The run was made on commit ac6b8d8, which has neither the enable circuit nor the LO
buffer's output common mode at VDD - 0.65 V, with 10 ps steps. In sample 5 the DC
continuation at 27 C stopped at its first point, so the transient started from its own
operating point (2.199 mA in VCCLNA at code 7). Its figures are listed as ngspice printed
them and are left out of the worst row. The worst sample gives 35.4 dB of image rejection,
0.24 dB of gain error and 1.95 deg of phase error. The generator is ``python3 -m
tokl1fe.iq_balance``, which ``make iq_mismatch`` calls.

Trim procedure
--------------

The tester holds the part at 27 C and 2.5 V and reads the VCCLNA current for each code that
the procedure asks for. The procedure (``tokl1fe.trim.trim``) runs a successive
approximation from the MSB towards 2.2 mA, then keeps the nearer of the code it found and
the next one up, and returns the code, the current read at it and whether an end code left
more than half a step of error. A missing, non-finite, non-positive or implausible reading
raises ``tokl1fe.trim.ReadingError``. The code is then programmed on TRIM3 to TRIM0. After
trim the LNA current follows 2.2 mA x T / 300.15 K within the limit of the table below over
supply and temperature.

Model
-----

model/tokl1fe.va describes the front end from the RF and LO pins to the baseband pins with
an LNA gain that has a cubic term and an input noise voltage, an RF transconductance with
its own cubic term that is switched by tanh(v_quad / v_sw), a limiting LO buffer, the load
and the low-pass. The equations, the parameters and the block benches that fit them are in
the model document (doc/model.rst). ``make model`` compiles it with OpenVAF into
build/tokl1fe.osdi. In ngspice it is loaded with ``osdi build/tokl1fe.osdi`` in the
start-up file, or ``pre_osdi`` in a control block ahead of the netlist, and is used as::

    NFE RFP RFN LOP LON BBP BBN GND front_end
    .model front_end tokl1fe_model r_in=365 a1=7.15 a3=-21.7 en=0.75n
    + r_lo=8.90k g_lo=3.28 v_q=0.249 v_sw=0.0862 gm1=7.35m gm3=-10.4m in_if=13.8p
    + r_load=713 r_lp=482 c_lp=20.9p

These values are the fit at tt by the model bench in the CI run of commit c03b6d4, with
the LNA core and bias cell extracted and the other blocks on their schematics. Each corner
has its own fit, which the model bench prints in its log. In that run the model's
conversion gain was 26.54, 25.04 and 24.66 dB at tt, slow_cold and fast_hot, against
26.52, 24.89 and 24.76 dB from the transistors. The model describes the I
channel alone, with its LO input at the LO frequency in place of the divider, and has no Q
channel yet. It is meant for gain, in-band linearity and noise at baseband. It has no memory in the LNA bias, no
harmonics of the LO beyond those of its tanh, and no DC offset.

Electrical characteristics
--------------------------

.. include:: characteristics.inc

Curves
------

.. figure:: plot_rf.png

   S11 and LNA noise figure against frequency.

.. figure:: plot_conversion_if.png

   Conversion gain against IF, from the model.

.. figure:: plot_trim_code.png

   LNA current against trim code at 27 C and 2.5 V.

.. figure:: plot_trim_temperature.png

   LNA current error after trim against temperature.

.. figure:: plot_pretrim.png

   Pre-trim spread of the LNA current, 20 samples a corner.

Each picture names its run and commit and whether it comes from the extracted LNA core
and bias cell, the schematic or the model.

Layout
------

.. figure:: layout_lna.png

   LNA core, 115806 um2 (signoff/lna.toml in .ci/run of commit 5248334).

.. figure:: layout_ptat_bias.png

   Bias cell, 122931 um2 (signoff/ptat_bias.toml in .ci/run of commit 5248334).
