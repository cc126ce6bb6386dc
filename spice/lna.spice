.subckt lna RFP RFN LEP LEN LOUTP LOUTN LOADTAP VCCLNA VB CASC EN VDD GND

* input dc blocks, bottom plate on the pad side, four 60 um squares a side
* the kit allows at most 5625 um2 of MIM in one device
XCDCP1 BP RFP cap_cmim w=60e-6 l=60e-6 $ 21.6 pF with XCDCP2..4, -4.7 ohm at 1.575 GHz, small beside the 50 ohm input
XCDCP2 BP RFP cap_cmim w=60e-6 l=60e-6 $ as XCDCP1
XCDCP3 BP RFP cap_cmim w=60e-6 l=60e-6 $ as XCDCP1
XCDCP4 BP RFP cap_cmim w=60e-6 l=60e-6 $ as XCDCP1
XCDCN1 BN RFN cap_cmim w=60e-6 l=60e-6 $ as XCDCP1
XCDCN2 BN RFN cap_cmim w=60e-6 l=60e-6 $ as XCDCP1
XCDCN3 BN RFN cap_cmim w=60e-6 l=60e-6 $ as XCDCP1
XCDCN4 BN RFN cap_cmim w=60e-6 l=60e-6 $ as XCDCP1

* base bias
XRBP VB BP GND rppd w=2e-6 l=154e-6 b=0 $ 20 kohm, one quarter of the 80 kohm reference base resistor; 308 um2 for 0.1 % sigma
XRBN VB BN GND rppd w=2e-6 l=154e-6 b=0 $ 20 kohm, as XRBP

* input match
XCBEP BP LEP cap_cmim w=28e-6 l=28e-6 $ 1.18 pF, with Cpi gives gm Le / Cin near 80 ohm at 1.1 mA and Le = 3 nH, matched from 50 ohm by Lb and the pad
XCBEN BN LEN cap_cmim w=28e-6 l=28e-6 $ 1.18 pF, as XCBEP

* Q1a, 32 units at 34 uA
* each unit is its own instance because the kit draws one area per instance
XQ1A01 CEP1 BP LEP GND npn13G2 Nx=1
XQ1A02 CEP1 BP LEP GND npn13G2 Nx=1
XQ1A03 CEP1 BP LEP GND npn13G2 Nx=1
XQ1A04 CEP1 BP LEP GND npn13G2 Nx=1
XQ1A05 CEP1 BP LEP GND npn13G2 Nx=1
XQ1A06 CEP1 BP LEP GND npn13G2 Nx=1
XQ1A07 CEP1 BP LEP GND npn13G2 Nx=1
XQ1A08 CEP1 BP LEP GND npn13G2 Nx=1
XQ1A09 CEP2 BP LEP GND npn13G2 Nx=1
XQ1A10 CEP2 BP LEP GND npn13G2 Nx=1
XQ1A11 CEP2 BP LEP GND npn13G2 Nx=1
XQ1A12 CEP2 BP LEP GND npn13G2 Nx=1
XQ1A13 CEP2 BP LEP GND npn13G2 Nx=1
XQ1A14 CEP2 BP LEP GND npn13G2 Nx=1
XQ1A15 CEP2 BP LEP GND npn13G2 Nx=1
XQ1A16 CEP2 BP LEP GND npn13G2 Nx=1
XQ1A17 CEP3 BP LEP GND npn13G2 Nx=1
XQ1A18 CEP3 BP LEP GND npn13G2 Nx=1
XQ1A19 CEP3 BP LEP GND npn13G2 Nx=1
XQ1A20 CEP3 BP LEP GND npn13G2 Nx=1
XQ1A21 CEP3 BP LEP GND npn13G2 Nx=1
XQ1A22 CEP3 BP LEP GND npn13G2 Nx=1
XQ1A23 CEP3 BP LEP GND npn13G2 Nx=1
XQ1A24 CEP3 BP LEP GND npn13G2 Nx=1
XQ1A25 CEP4 BP LEP GND npn13G2 Nx=1
XQ1A26 CEP4 BP LEP GND npn13G2 Nx=1
XQ1A27 CEP4 BP LEP GND npn13G2 Nx=1
XQ1A28 CEP4 BP LEP GND npn13G2 Nx=1
XQ1A29 CEP4 BP LEP GND npn13G2 Nx=1
XQ1A30 CEP4 BP LEP GND npn13G2 Nx=1
XQ1A31 CEP4 BP LEP GND npn13G2 Nx=1
XQ1A32 CEP4 BP LEP GND npn13G2 Nx=1

* Q1b, 32 units at 34 uA
XQ1B01 CEN1 BN LEN GND npn13G2 Nx=1
XQ1B02 CEN1 BN LEN GND npn13G2 Nx=1
XQ1B03 CEN1 BN LEN GND npn13G2 Nx=1
XQ1B04 CEN1 BN LEN GND npn13G2 Nx=1
XQ1B05 CEN1 BN LEN GND npn13G2 Nx=1
XQ1B06 CEN1 BN LEN GND npn13G2 Nx=1
XQ1B07 CEN1 BN LEN GND npn13G2 Nx=1
XQ1B08 CEN1 BN LEN GND npn13G2 Nx=1
XQ1B09 CEN2 BN LEN GND npn13G2 Nx=1
XQ1B10 CEN2 BN LEN GND npn13G2 Nx=1
XQ1B11 CEN2 BN LEN GND npn13G2 Nx=1
XQ1B12 CEN2 BN LEN GND npn13G2 Nx=1
XQ1B13 CEN2 BN LEN GND npn13G2 Nx=1
XQ1B14 CEN2 BN LEN GND npn13G2 Nx=1
XQ1B15 CEN2 BN LEN GND npn13G2 Nx=1
XQ1B16 CEN2 BN LEN GND npn13G2 Nx=1
XQ1B17 CEN3 BN LEN GND npn13G2 Nx=1
XQ1B18 CEN3 BN LEN GND npn13G2 Nx=1
XQ1B19 CEN3 BN LEN GND npn13G2 Nx=1
XQ1B20 CEN3 BN LEN GND npn13G2 Nx=1
XQ1B21 CEN3 BN LEN GND npn13G2 Nx=1
XQ1B22 CEN3 BN LEN GND npn13G2 Nx=1
XQ1B23 CEN3 BN LEN GND npn13G2 Nx=1
XQ1B24 CEN3 BN LEN GND npn13G2 Nx=1
XQ1B25 CEN4 BN LEN GND npn13G2 Nx=1
XQ1B26 CEN4 BN LEN GND npn13G2 Nx=1
XQ1B27 CEN4 BN LEN GND npn13G2 Nx=1
XQ1B28 CEN4 BN LEN GND npn13G2 Nx=1
XQ1B29 CEN4 BN LEN GND npn13G2 Nx=1
XQ1B30 CEN4 BN LEN GND npn13G2 Nx=1
XQ1B31 CEN4 BN LEN GND npn13G2 Nx=1
XQ1B32 CEN4 BN LEN GND npn13G2 Nx=1

* cascodes, 4 units each, every unit over 8 input units
* four units put the cascode at the density of a one-unit replica in the bias cell and average
* their area draws over each input device; kept apart, each is one device that benches can probe
XQ2A1 LOUTP CASC CEP1 GND npn13G2 Nx=1
XQ2A2 LOUTP CASC CEP2 GND npn13G2 Nx=1
XQ2A3 LOUTP CASC CEP3 GND npn13G2 Nx=1
XQ2A4 LOUTP CASC CEP4 GND npn13G2 Nx=1
XQ2B1 LOUTN CASC CEN1 GND npn13G2 Nx=1
XQ2B2 LOUTN CASC CEN2 GND npn13G2 Nx=1
XQ2B3 LOUTN CASC CEN3 GND npn13G2 Nx=1
XQ2B4 LOUTN CASC CEN4 GND npn13G2 Nx=1

* cascode base, 2 Vbe + 0.43 (VDD - 2 Vbe)
* Above about 1.2 V of Vce the avalanche current of Q1's collector junction cuts its base
* current, by 40 % from 1.09 to 1.37 V at ff and 85 C, and the base-resistor drop that
* holds each device's area mismatch then changes with the supply. The tap is therefore
* set low, so that Q1 stays near 1.3 V at 2.75 V and Q2 takes the rest, 1.40 V at tt.
XRTOP VDD CASC GND rppd w=1e-6 l=17.6e-6 b=0 $ 4.63 kohm, 0.11 mA with XRBOT at 2.5 V
XRBOT CASC DTOP GND rppd w=1e-6 l=13.37e-6 b=0 $ 3.5 kohm, tap at 0.43 of VDD - 2 Vbe
XQD1 DTOP DTOP DMID GND npn13G2 Nx=1 $ unit diode, same Vbe law as Q2
XQD2 DMID DMID DBOT GND npn13G2 Nx=1 $ as XQD1
XMEN DBOT EN GND GND sg13_hv_nmos w=40u l=0.5u ng=4 as=11.4p ad=7.6p ps=62.28u pd=41.52u $ opens the divider with EN low, thick oxide for the open drain; 15 mV at 0.11 mA from the 1.2 V EN
XCCASC CASC GND cap_cmim w=58e-6 l=58e-6 $ 5 pF, 20 ohm at 1.575 GHz against the 2.4 kohm divider

* tank, tuned with Ld = 8 nH and both mixer inputs
* The extracted cell resonates about 5 MHz below the schematic, so the schematic is set
* 5 MHz high to put the drawn tank on 1.575 GHz.
XCTANK LOUTP LOUTN cap_cmim w=28.0e-6 l=28.0e-6 $ 1.17 pF differential
XRTANKP LOUTP TANKMID GND rppd w=4e-6 l=8.82e-6 b=0 $ 590 ohm, half of 1.18 kohm differential, about 17 dB beside the Ld loss and the 10 kohm of each mixer's bias
XRTANKN TANKMID LOUTN GND rppd w=4e-6 l=8.82e-6 b=0 $ 590 ohm, as XRTANKP

* common-mode damping
* The centre tap and the tank midpoint carry no differential signal, so these parts load
* only the common mode, which the shared VCCLNA and ground bond wires would otherwise
* leave with K below 1 from 0.3 to 10 GHz.
* The 10 pF capacitors are two 58 um squares each, within the kit's 5625 um2 of one MIM.
XCMID1 TANKMID GND cap_cmim w=58e-6 l=58e-6 $ 10 pF with XCMID2, 265 ohm common-mode load on the tank from 0.2 GHz up
XCMID2 TANKMID GND cap_cmim w=58e-6 l=58e-6 $ as XCMID1
XRTAP VCCLNA LOADTAP GND rppd w=20e-6 l=2.2e-6 b=0 $ 33 ohm in series with the Ld centre tap, 73 mV at 2.2 mA
XCVCC1 VCCLNA DAMP cap_cmim w=58e-6 l=58e-6 $ 10 pF supply decoupling with XCVCC2
XCVCC2 VCCLNA DAMP cap_cmim w=58e-6 l=58e-6 $ as XCVCC1
XRVCC DAMP GND GND rppd w=20e-6 l=0.9e-6 b=0 $ 15 ohm, near sqrt(L/C) of the 2 nH bond loop, damps its 1.1 GHz resonance
.ends lna
