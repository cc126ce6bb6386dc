Verilog-A model
===============

model/tokl1fe.va holds one module, ``tokl1fe_model``, that describes the front end from
the RF and LO pins to the baseband pins. It is continuous time and is compiled by OpenVAF
(``make model`` writes build/tokl1fe.osdi). Its parameters are fitted at each corner by
the model bench from block benches at that corner, and never from the chain transient of
the conversion bench, which fits the model in the same way and compares the two.

Equations
---------

The differential voltages are taken between the pins of each pair.

.. math::

   v_{in} &= V(RFP, RFN) + e_n \\
   v_{lna} &= a_1 v_{in} + a_3 v_{in}^3 \\
   v_{quad} &= v_q \tanh\left(g_{lo} V(LOP, LON) / v_q\right) \\
   i_{rf} &= g_{m1} v_{lna} + g_{m3} v_{lna}^3 \\
   i_{if} &= i_{rf} \tanh\left(v_{quad} / v_{sw}\right)

The RF pins are loaded by :math:`r_{in}` and the LO pins by :math:`r_{lo}`. The IF current
flows between two internal nodes, each loaded by :math:`r_{load}/2` to ground, and each
reaches its baseband pin through :math:`r_{lp}`. The capacitor :math:`c_{lp}` sits across
BBP and BBN, so the output pole depends on the baseband load as in the transistor circuit.
:math:`e_n` is a white noise voltage of density ``en`` and a white noise current of density
``in_if`` flows between the IF nodes. The load and low-pass resistors of the model are
noiseless, because ``in_if`` carries their noise.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 10 10 80

   * - Name
     - Unit
     - Meaning and the block bench that fits it
   * - r_in
     - ohm
     - Input resistance that gives the pin voltage of the matched input, including the
       board inductors and pads. From the ratio h of the pin voltage to the source emf in
       the .ac of lna_block: r_in = 100 ohm x h / (1 - h).
   * - a1
     - V/V
     - LNA voltage gain from RFP/RFN to LOUTP/LOUTN at 1.576 GHz, with the mixer as its
       load. From the .ac of lna_block.
   * - a3
     - 1/V\ :sup:`2`
     - Third-order coefficient of the LNA. From the fundamental of five single-tone
       transients of lna_block (emf from -40 to -16 dBm), fitted as
       out/in = a1 + 3/4 a3 A\ :sup:`2` + 5/8 a5 A\ :sup:`4` and scaled to the .ac gain.
   * - en
     - V/sqrt(Hz)
     - Input noise voltage of the LNA. From the noise factor F of the .noise of
       lna_block: en\ :sup:`2` = (F - 1) x 4 k 290 K x 100 ohm x h\ :sup:`2`.
   * - r_lo
     - ohm
     - LO input resistance, from the .ac of mixer_conversion.
   * - g_lo
     - V/V
     - Small-signal gain of the LO buffer into the quad at 1.575 GHz, from the .ac of
       mixer_conversion.
   * - v_q
     - V
     - Limit of the LO buffer's output. Solved so that the fundamental of
       v_q tanh(g_lo v / v_q) equals the fundamental at the quad in the transient of
       mixer_conversion, at the LO amplitude measured on its pins.
   * - v_sw
     - V
     - Switching voltage of the quad. From the DC sweep of the quad in mixer_static, with
       the RF pair's bases held 20 mV apart, as the LO difference at which the output,
       measured from the balance point, reaches tanh(1) of its value at the ends of the
       sweep, averaged over both sides. This is v_sw for a tanh, and it also reads a quad
       that switches late.
   * - gm1
     - S
     - Transconductance of the RF pair at 1.575 GHz, referred to the mixer pins. From the
       conversion at zero IF of mixer_conversion (RF at the LO in two phases, 90 degrees
       apart): gm1 = G / (c1/2 x Z(0)), where G is the conversion, c1 the fundamental of
       the model's switching function and Z(0) the transimpedance of the output network
       into the baseband load.
   * - gm3
     - A/V\ :sup:`3`
     - Third-order coefficient of the RF pair. From the DC sweep of the RF pair in
       mixer_static with the quad held one way, fitted as an odd polynomial to the fifth
       power, and referred to the mixer pins by the coupling of mixer_conversion's .ac.
   * - in_if
     - A/sqrt(Hz)
     - Output noise current of the mixer, from the .noise of mixer_noise at 1.575 GHz with
       the quad held one way and the Nyquist noise of the output network at 1 MHz.
   * - r_load, r_lp, c_lp
     - ohm, ohm, F
     - Output network. From the .ac of mixer_noise with a test current into the baseband
       pins at 1 kHz and 1 MHz and the baseband load removed from the result.

Figures
-------

The model bench runs lna_block, mixer_conversion, mixer_noise and mixer_static (in
benches/model) at its corner, fits the parameters (tokl1fe/model_fit.py) and simulates the
model. It prints three figures. In mixer_static the RF pair's bases and the quad are pulled
to each sweep's drive by current sources whose conductance rises from 10 uS to 10 S over
the sweep's first 12 points, so that every sweep starts at the free block's own operating
point; the transfer is read from the 13th point on.

- ``iip3_dbm`` comes from a two-tone transient of the model with -35 dBm a tone from the
  100 ohm differential source at LO + 1.0 MHz and LO + 1.2 MHz. Each third-order product is
  referred back through the low-pass to its tone's frequency, and the lower of the two
  sides is printed. In the CI run of commit 606dffe the fitted cubics gave the same figure
  within 0.13 dB at every corner, and the log also gives the LNA and the mixer alone.
- ``cg_db`` comes from a transient of the model with the conversion bench's source, LO,
  baseband load and definition.
- ``dsb_nf_db`` is a Friis estimate from each block's .noise:
  F = F\ :sub:`lna` + 2 (e\ :sub:`mix`\ :sup:`2` + N\ :sub:`load` / (2 G\ :sup:`2`)) /
  (a1\ :sup:`2` x 4 k 290 K x 100 ohm x h\ :sup:`2`), where e\ :sub:`mix` is the mixer's
  input noise with the quad held one way, N\ :sub:`load` the output network's noise and G
  the mixer's conversion at 1 MHz. The factor of two counts the uncorrelated noise of the
  I and Q mixers, as in "A SiGe RF Front-End with On-Chip VCO for a GPS Receiver",
  section 3, equation 7. ngspice has no periodic noise analysis, so the noise of the
  switching transitions is left out.

The conversion bench (tokl1fe/conversion_bench.py) starts benches/conversion.sp on
transistors, fits the model beside it one block deck at a time, and runs the model's
conversion deck alone. It prints every figure of the transistor deck, the model's
``model_gain_db`` and ``cg_error_db``, the magnitude of the difference of the two I-channel
conversion gains.

The mixer model bench (tokl1fe/mixer_model_bench.py) runs lna_block, mixer_conversion at
one phase and mixer_static, and no transient of the model. The fitted gm1 cancels from the
ratio gm3/gm1 = (k3/k1) h\ :sup:`2`, where k1 and k3 are the odd-polynomial terms of the RF
pair's DC transfer and h the coupling from the mixer pins to its bases, so these decks fix
every third-order term of the model. The bench prints three intercepts in dBm available
from the 100 ohm source, each referred to the RF input through the pin division.

=====================  ==================================================================
figure                 intercept
=====================  ==================================================================
``lna_iip3_dbm``       the LNA alone, sqrt(4/3 a1/|a3|)
``mixer_iip3_dbm``     the mixer alone behind the LNA, sqrt(4/3 gm1/|gm3|) / a1
``iip3_dbm``           the cascade, sqrt(4/3 a1/|a3 + (gm3/gm1) a1\ :sup:`3`|)
=====================  ==================================================================

These are the fitted cubics that the model bench also prints in its log. The row
mixer_iip3 holds ``mixer_iip3_dbm`` to the specification's -18 dBm. Where the LNA's cubic compresses, the cascade's intercept lies
below the mixer's own, so the mixer must meet the front end's limit alone. Where it
expands, as at tt, it lifts the cascade a little above the mixer's term.

The model describes the I channel alone. Its LO pins take the LO at its own frequency, in
place of the divider and the I-channel LO buffer that the transistor circuit has, and the
mixer block benches drive the LO buffer at the LO from 50 ohm a side. It has no Q channel.

The LNA's third-order term comes from 16 RF periods after 19 periods of settling, before
the 320 ns networks on the LNA bases move, so it is the fast cubic of the device and not
the slow bias shift under a strong tone.

IIP3 of the transistors
-----------------------

``make iip3`` runs benches/iip3.sp, a two-tone transient of the whole front end on
transistors at tt, with the LNA core and bias cell extracted and the other blocks on their
schematics. The tones are at LO + 1.0 and LO + 1.5 MHz from the 100 ohm differential
source, at -40 and -34 dBm a tone, and the I baseband is integrated over 2 us after 0.3 us.
Each third-order product (0.5 and 2.0 MHz) is referred back to its tone through a
single pole whose corner comes from the fall between the two tones, and the lower of the
two intercepts is printed.

=============================================  ==============  ==============
figure, tt                                     before re-bias  after re-bias
=============================================  ==============  ==============
transistors, -40 dBm a tone (lower, upper)     -15.53, -16.01  -15.44, -15.47
transistors, -34 dBm a tone (lower, upper)     -15.89, -15.95  -15.84, -15.85
slope of the products between the two levels   3.07            3.08
model (model bench)                            -14.40          -14.51
=============================================  ==============  ==============

The column before the re-bias is the I-channel part of commit 54d932a (one mixer at 1.8 mA
a side, LO at 1.575 GHz), run by ``signoff sim`` on that commit with this deck and 20 ps
steps, and its model figure is from the CI run of commit 606dffe. The column after it is
``make iip3`` on commit 385deb8 (two mixers at 1.44 mA a side, the divider, 10 ps steps),
and its model figure is the model bench's fit in the agreement bench at tt on commit
1c2e041, which has the same circuit and benches. The slope is that of the lower product between the two levels.

The model is optimistic by 1.6 dB before the re-bias and by 0.96 dB after it at -40 dBm a
tone, where compression is smallest, so it now meets the 1 dB aim with little to spare.
Its cubic terms come from the DC sweep of the RF pair and from single tones of the LNA,
which leave out the dynamic third-order terms of the degenerated RF pair at 1.575 GHz,
and they have not been refitted to a two-tone block bench.

At every corner
~~~~~~~~~~~~~~~

``make iip3`` on commit ac6b8d8 (the circuit of commit 3fd78dc, before the enable) ran
the two-tone deck at tt, slow_cold and fast_hot with KLU. The model's figures are from
the model bench in the CI run of commit 3fd78dc, on the same circuit.

============================================  ==============  ==============  ==============
figure                                        tt              slow_cold       fast_hot
============================================  ==============  ==============  ==============
transistors, -40 dBm a tone (lower, upper)    -15.44, -15.47  -14.74, -14.84  -13.01, -13.00
transistors, -34 dBm a tone (lower, upper)    -15.84, -15.85  -15.06, -15.11  -13.29, -13.27
model (model bench)                           -14.51          -14.16          -11.61
model less transistors at -40 dBm             0.96 dB         0.68 dB         1.40 dB
============================================  ==============  ==============  ==============

At slow_cold the deck's DC continuation stopped at its first point with KLU, so both runs
there started the transient from their own operating point. It drew 1.84517 mA in VCCLNA,
the current at which the continuation of the same deck on Sparse later ended, so the
figures are taken as they came. The deck now runs on Sparse (doc/failures.rst,
"Continuation with KLU in the two-tone and mismatch runs").

The model meets the 1 dB aim at tt and slow_cold and misses it by 0.40 dB at fast_hot.
The mixer's cubic term was checked first, because the mixer alone sets most of the
intercept (about -14.6 dBm at tt and -12.2 dBm at fast_hot referred to the RF input,
against the LNA's +2.6 and -0.5 dBm). Scratch copies of the mixer block decks gave the
RF pair's gm3/gm1 at 1.575 GHz from single tones at three or four levels (-1.428 /V\
:sup:`2` at tt and -1.149 at fast_hot) and from a mixer-alone two-tone at the chain's
tone spacing and level (-1.52 and -1.18), against -1.467 and -1.144 from the DC sweep.
With the two-tone term the model would give -14.69 and -11.76 dBm, still 0.78 and 1.25 dB
above the transistors, so no mixer refit closes the gap, and none was made. The rest of
the chain's third-order term is as large as the mixer's own at each corner. The LNA's
bias network (20 kOhm into about 22.8 pF, a 350 kHz corner) partly follows the 0.5 MHz
envelope of the two tones, which its single-tone fit leaves out, and is the likeliest
cause. A run to measure it did not finish. The gap at fast_hot stays an open item in
signoff/pending with both figures.
