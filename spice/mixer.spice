.subckt mixer RFP RFN LOP LON IFP IFN IMIX VDD GND

* input coupling
XCP RFP BP cap_cmim w=26u l=26u $ 1 pF against 70 fF at the base, 0.6 dB of loss
XCN RFN BN cap_cmim w=26u l=26u $ as XCP
XRBP IMIX BP GND rppd w=1u l=19.19u b=0 $ 5 kohm, light on the LNA tank
XRBN IMIX BN GND rppd w=1u l=19.19u b=0 $ as XRBP

* bias reference, one unit at IMIX
* The pair's base current is taken from IMIX, so 15 units leave about 96 uA in the reference.
XRBREF IMIX BREF GND rppd w=1u l=291.7u b=0 $ 75 kohm, 15 x XRBP so the base-current drops match
XQREF IMIX BREF EREF GND npn13G2 Nx=1 $ unit device
XREREF EREF GND GND rppd w=2u l=4.82u b=0 $ 660 ohm, 15 x XREP at the same length
XCREF IMIX GND cap_cmim w=36u l=36u $ 2 pF, holds the bias node quiet at RF

* RF pair, 15 units a side
XQ1P1 CP BP EP GND npn13G2 Nx=1 $ 15 x 96 uA, mirror ratio to XQREF
XQ1P2 CP BP EP GND npn13G2 Nx=1
XQ1P3 CP BP EP GND npn13G2 Nx=1
XQ1P4 CP BP EP GND npn13G2 Nx=1
XQ1P5 CP BP EP GND npn13G2 Nx=1
XQ1P6 CP BP EP GND npn13G2 Nx=1
XQ1P7 CP BP EP GND npn13G2 Nx=1
XQ1P8 CP BP EP GND npn13G2 Nx=1
XQ1P9 CP BP EP GND npn13G2 Nx=1
XQ1P10 CP BP EP GND npn13G2 Nx=1
XQ1P11 CP BP EP GND npn13G2 Nx=1
XQ1P12 CP BP EP GND npn13G2 Nx=1
XQ1P13 CP BP EP GND npn13G2 Nx=1
XQ1P14 CP BP EP GND npn13G2 Nx=1
XQ1P15 CP BP EP GND npn13G2 Nx=1

XQ1N1 CN BN EN GND npn13G2 Nx=1 $ 15 x 96 uA, mirror ratio to XQREF
XQ1N2 CN BN EN GND npn13G2 Nx=1
XQ1N3 CN BN EN GND npn13G2 Nx=1
XQ1N4 CN BN EN GND npn13G2 Nx=1
XQ1N5 CN BN EN GND npn13G2 Nx=1
XQ1N6 CN BN EN GND npn13G2 Nx=1
XQ1N7 CN BN EN GND npn13G2 Nx=1
XQ1N8 CN BN EN GND npn13G2 Nx=1
XQ1N9 CN BN EN GND npn13G2 Nx=1
XQ1N10 CN BN EN GND npn13G2 Nx=1
XQ1N11 CN BN EN GND npn13G2 Nx=1
XQ1N12 CN BN EN GND npn13G2 Nx=1
XQ1N13 CN BN EN GND npn13G2 Nx=1
XQ1N14 CN BN EN GND npn13G2 Nx=1
XQ1N15 CN BN EN GND npn13G2 Nx=1

* degeneration
XREP EP GND GND rppd w=30u l=4.82u b=0 $ 44 ohm, 15 x the reference width; 2 VT + I Re as at 1.8 mA keeps the IIP3
XREN EN GND GND rppd w=30u l=4.82u b=0 $ as XREP

* switching quad
XQ2P1 IFP LOP CP GND npn13G2 Nx=1 $ two units a device keep 0.7 mA each well below ikf
XQ2P2 IFP LOP CP GND npn13G2 Nx=1
XQ3P1 IFN LON CP GND npn13G2 Nx=1
XQ3P2 IFN LON CP GND npn13G2 Nx=1
XQ2N1 IFN LOP CN GND npn13G2 Nx=1
XQ2N2 IFN LOP CN GND npn13G2 Nx=1
XQ3N1 IFP LON CN GND npn13G2 Nx=1
XQ3N2 IFP LON CN GND npn13G2 Nx=1

* loads
XRLP VDD IFP GND rppd w=8u l=10.72u b=0 $ 357 ohm, 0.5 V at 1.4 mA, scaled with the current to hold the gain
XRLN VDD IFN GND rppd w=8u l=10.72u b=0 $ as XRLP

* est. wire
XWCP CP GND cparasitic c=10f $ est. RF pair to quad
XWCN CN GND cparasitic c=10f $ est. as XWCP
XWIFP IFP GND cparasitic c=15f $ est. loads to the low-pass
XWIFN IFN GND cparasitic c=15f $ est. as XWIFP

.ends mixer
