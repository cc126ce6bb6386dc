.subckt lo_buffer LOP LON OUTP OUTN ILO VDD GND

* input coupling
XCP LOP BP cap_cmim w=26u l=26u $ 1 pF, 100 ohm at 1.575 GHz
XCN LON BN cap_cmim w=26u l=26u $ as XCP
XRBP BIAS BP GND rppd w=1u l=19.19u b=0 $ 5 kohm, 50 times the coupling reactance
XRBN BIAS BN GND rppd w=1u l=19.19u b=0 $ as XRBP

* input bias at VDD - 0.6 V
* The diode above the mirror unit takes a Vbe off its collector to keep its Vce below 1.45 V.
XRBIAS VDD BIAS GND rppd w=1u l=23.08u b=0 $ 6 kohm, 0.6 V at 100 uA
XQDIODE BIAS BIAS DBIAS GND npn13G2 Nx=1 $ unit device
XQBIAS DBIAS ILO EBIAS GND npn13G2 Nx=1 $ unit device, 1:1 with XQREF
XREBIAS EBIAS GND GND rppd w=1u l=3.62u b=0 $ 1 kohm, as XREREF
XCBIAS BIAS GND cap_cmim w=36u l=36u $ 2 pF

* tail reference
XQREF ILO ILO EREF GND npn13G2 Nx=1 $ unit device
XREREF EREF GND GND rppd w=1u l=3.62u b=0 $ 1 kohm, 0.1 V at ILO
XCREF ILO GND cap_cmim w=26u l=26u $ 1 pF, keeps LO kickback off the mirror

* tail, 10 units
XQT1 TAIL ILO ET GND npn13G2 Nx=1 $ 10 x 100 uA
XQT2 TAIL ILO ET GND npn13G2 Nx=1
XQT3 TAIL ILO ET GND npn13G2 Nx=1
XQT4 TAIL ILO ET GND npn13G2 Nx=1
XQT5 TAIL ILO ET GND npn13G2 Nx=1
XQT6 TAIL ILO ET GND npn13G2 Nx=1
XQT7 TAIL ILO ET GND npn13G2 Nx=1
XQT8 TAIL ILO ET GND npn13G2 Nx=1
XQT9 TAIL ILO ET GND npn13G2 Nx=1
XQT10 TAIL ILO ET GND npn13G2 Nx=1
XRET ET GND GND rppd w=10u l=3.62u b=0 $ 100 ohm, 10 x the XREREF width

* pair
XQ1A OUTN BP TAIL GND npn13G2 Nx=1 $ two units a side, 0.5 mA each when switched
XQ1B OUTN BP TAIL GND npn13G2 Nx=1
XQ2A OUTP BN TAIL GND npn13G2 Nx=1
XQ2B OUTP BN TAIL GND npn13G2 Nx=1

* loads
XRC VDD CM GND rppd w=4u l=7.86u b=0 $ 525 ohm, output common mode at VDD - 0.65 V, so the RF pair below the quad stays within 1.5 V Vce on the LO peaks
XRLP CM OUTP GND rppd w=4u l=3.60u b=0 $ 250 ohm, 500 mVpp differential into the quad
XRLN CM OUTN GND rppd w=4u l=3.60u b=0 $ as XRLP

* est. wire
XWTAIL TAIL GND cparasitic c=10f $ est. tail array to the pair

.ends lo_buffer
