.subckt lna RFP RFN LEP LEN LOUTP LOUTN LOADTAP VCCLNA VB CASC VDD GND

* input dc blocks, bottom plate on the pad side
XCDCP BP RFP cap_cmim w=120e-6 l=120e-6 $ 21.6 pF, -4.7 ohm at 1.575 GHz, small beside the 50 ohm input
XCDCN BN RFN cap_cmim w=120e-6 l=120e-6 $ 21.6 pF, as XCDCP

* base bias
XRBP VB BP GND rppd w=2e-6 l=154e-6 b=0 $ 20 kohm, one quarter of the 80 kohm reference base resistor; 308 um2 for 0.1 % sigma
XRBN VB BN GND rppd w=2e-6 l=154e-6 b=0 $ 20 kohm, as XRBP

* input match
XCBEP BP LEP cap_cmim w=28e-6 l=28e-6 $ 1.18 pF, with Cpi gives gm Le / Cin near 80 ohm at 1.1 mA and Le = 3 nH, matched from 50 ohm by Lb and the pad
XCBEN BN LEN cap_cmim w=28e-6 l=28e-6 $ 1.18 pF, as XCBEP

* Q1a, 32 units at 34 uA
* each unit is its own instance because the kit draws one area per instance
XQ1A01 CEP BP LEP GND npn13G2 Nx=1
XQ1A02 CEP BP LEP GND npn13G2 Nx=1
XQ1A03 CEP BP LEP GND npn13G2 Nx=1
XQ1A04 CEP BP LEP GND npn13G2 Nx=1
XQ1A05 CEP BP LEP GND npn13G2 Nx=1
XQ1A06 CEP BP LEP GND npn13G2 Nx=1
XQ1A07 CEP BP LEP GND npn13G2 Nx=1
XQ1A08 CEP BP LEP GND npn13G2 Nx=1
XQ1A09 CEP BP LEP GND npn13G2 Nx=1
XQ1A10 CEP BP LEP GND npn13G2 Nx=1
XQ1A11 CEP BP LEP GND npn13G2 Nx=1
XQ1A12 CEP BP LEP GND npn13G2 Nx=1
XQ1A13 CEP BP LEP GND npn13G2 Nx=1
XQ1A14 CEP BP LEP GND npn13G2 Nx=1
XQ1A15 CEP BP LEP GND npn13G2 Nx=1
XQ1A16 CEP BP LEP GND npn13G2 Nx=1
XQ1A17 CEP BP LEP GND npn13G2 Nx=1
XQ1A18 CEP BP LEP GND npn13G2 Nx=1
XQ1A19 CEP BP LEP GND npn13G2 Nx=1
XQ1A20 CEP BP LEP GND npn13G2 Nx=1
XQ1A21 CEP BP LEP GND npn13G2 Nx=1
XQ1A22 CEP BP LEP GND npn13G2 Nx=1
XQ1A23 CEP BP LEP GND npn13G2 Nx=1
XQ1A24 CEP BP LEP GND npn13G2 Nx=1
XQ1A25 CEP BP LEP GND npn13G2 Nx=1
XQ1A26 CEP BP LEP GND npn13G2 Nx=1
XQ1A27 CEP BP LEP GND npn13G2 Nx=1
XQ1A28 CEP BP LEP GND npn13G2 Nx=1
XQ1A29 CEP BP LEP GND npn13G2 Nx=1
XQ1A30 CEP BP LEP GND npn13G2 Nx=1
XQ1A31 CEP BP LEP GND npn13G2 Nx=1
XQ1A32 CEP BP LEP GND npn13G2 Nx=1

* Q1b, 32 units at 34 uA
XQ1B01 CEN BN LEN GND npn13G2 Nx=1
XQ1B02 CEN BN LEN GND npn13G2 Nx=1
XQ1B03 CEN BN LEN GND npn13G2 Nx=1
XQ1B04 CEN BN LEN GND npn13G2 Nx=1
XQ1B05 CEN BN LEN GND npn13G2 Nx=1
XQ1B06 CEN BN LEN GND npn13G2 Nx=1
XQ1B07 CEN BN LEN GND npn13G2 Nx=1
XQ1B08 CEN BN LEN GND npn13G2 Nx=1
XQ1B09 CEN BN LEN GND npn13G2 Nx=1
XQ1B10 CEN BN LEN GND npn13G2 Nx=1
XQ1B11 CEN BN LEN GND npn13G2 Nx=1
XQ1B12 CEN BN LEN GND npn13G2 Nx=1
XQ1B13 CEN BN LEN GND npn13G2 Nx=1
XQ1B14 CEN BN LEN GND npn13G2 Nx=1
XQ1B15 CEN BN LEN GND npn13G2 Nx=1
XQ1B16 CEN BN LEN GND npn13G2 Nx=1
XQ1B17 CEN BN LEN GND npn13G2 Nx=1
XQ1B18 CEN BN LEN GND npn13G2 Nx=1
XQ1B19 CEN BN LEN GND npn13G2 Nx=1
XQ1B20 CEN BN LEN GND npn13G2 Nx=1
XQ1B21 CEN BN LEN GND npn13G2 Nx=1
XQ1B22 CEN BN LEN GND npn13G2 Nx=1
XQ1B23 CEN BN LEN GND npn13G2 Nx=1
XQ1B24 CEN BN LEN GND npn13G2 Nx=1
XQ1B25 CEN BN LEN GND npn13G2 Nx=1
XQ1B26 CEN BN LEN GND npn13G2 Nx=1
XQ1B27 CEN BN LEN GND npn13G2 Nx=1
XQ1B28 CEN BN LEN GND npn13G2 Nx=1
XQ1B29 CEN BN LEN GND npn13G2 Nx=1
XQ1B30 CEN BN LEN GND npn13G2 Nx=1
XQ1B31 CEN BN LEN GND npn13G2 Nx=1
XQ1B32 CEN BN LEN GND npn13G2 Nx=1

* cascodes, 4 units each
* four units put the cascode at the density of a one-unit replica in the bias cell and
* average their area draws, so the two input devices see the same Vcb
XQ2A1 LOUTP CASC CEP GND npn13G2 Nx=1
XQ2A2 LOUTP CASC CEP GND npn13G2 Nx=1
XQ2A3 LOUTP CASC CEP GND npn13G2 Nx=1
XQ2A4 LOUTP CASC CEP GND npn13G2 Nx=1
XQ2B1 LOUTN CASC CEN GND npn13G2 Nx=1
XQ2B2 LOUTN CASC CEN GND npn13G2 Nx=1
XQ2B3 LOUTN CASC CEN GND npn13G2 Nx=1
XQ2B4 LOUTN CASC CEN GND npn13G2 Nx=1

* cascode base, VDD/2 + Vbe
* the divider diodes run below Q2's density, so the tap is set near half of VDD - 2 Vbe
* to share the supply between Q1 and Q2 at 2.75 V and -20 C
XRTOP VDD CASC GND rppd w=1e-6 l=17.6e-6 b=0 $ 4.63 kohm, 0.1 mA with XRBOT at 2.5 V
XRBOT CASC DTOP GND rppd w=1e-6 l=19.1e-6 b=0 $ 5.0 kohm, tap at 0.52 of VDD - 2 Vbe
XQD1 DTOP DTOP DMID GND npn13G2 Nx=1 $ unit diode, same Vbe law as Q2
XQD2 DMID DMID GND GND npn13G2 Nx=1 $ as XQD1
XCCASC CASC GND cap_cmim w=58e-6 l=58e-6 $ 5 pF, 20 ohm at 1.575 GHz against the 2.4 kohm divider

* tank, tuned with Ld = 8 nH and the mixer input
XCTANK LOUTP LOUTN cap_cmim w=28.2e-6 l=28.2e-6 $ 1.19 pF differential
XRTANKP LOUTP TANKMID GND rppd w=4e-6 l=7.9e-6 b=0 $ 530 ohm, half of the 1.06 kohm differential load, about 17.8 dB with the Ld loss and the mixer input
XRTANKN TANKMID LOUTN GND rppd w=4e-6 l=7.9e-6 b=0 $ 530 ohm, as XRTANKP

* common-mode damping
* The centre tap and the tank midpoint carry no differential signal, so these parts load
* only the common mode, which the shared VCCLNA and ground bond wires would otherwise
* leave with K below 1 from 0.3 to 10 GHz.
XCMID TANKMID GND cap_cmim w=82e-6 l=82e-6 $ 10 pF, 265 ohm common-mode load on the tank from 0.2 GHz up
XRTAP VCCLNA LOADTAP GND rppd w=20e-6 l=2.2e-6 b=0 $ 33 ohm in series with the Ld centre tap, 73 mV at 2.2 mA
XCVCC VCCLNA DAMP cap_cmim w=82e-6 l=82e-6 $ 10 pF supply decoupling
XRVCC DAMP GND GND rppd w=20e-6 l=0.9e-6 b=0 $ 15 ohm, near sqrt(L/C) of the 2 nH bond loop, damps its 1.1 GHz resonance

* est. wire
XWRFP RFP GND cparasitic c=100f $ est. pad to dc block with its bottom plate
XWRFN RFN GND cparasitic c=100f $ est. as XWRFP
XWBP BP GND cparasitic c=20f $ est. base rail across 32 units
XWBN BN GND cparasitic c=20f $ est. as XWBP
XWEP LEP GND cparasitic c=60f $ est. emitter rail to the Le spiral with the XCBEP bottom plate
XWEN LEN GND cparasitic c=60f $ est. as XWEP
XWCP CEP GND cparasitic c=10f $ est. Q1a collectors to Q2a
XWCN CEN GND cparasitic c=10f $ est. as XWCP
XWOP LOUTP GND cparasitic c=20f $ est. tank to the Ld spiral
XWON LOUTN GND cparasitic c=25f $ est. as XWOP with the XCTANK bottom plate
XWCASC CASC GND cparasitic c=10f $ est. cascode base line
XWTAP LOADTAP GND cparasitic c=20f $ est. centre tap line to XRTAP
XWMID TANKMID GND cparasitic c=10f $ est. tank midpoint
.ends lna
