* inductor, loss at 1.575 GHz as a series resistor
.subckt inductor A B l=1n q=15
L1 A MID {l}
R1 MID B {2*3.14159265*1.575e9*l/q}
.ends inductor

* bond wire
.subckt bond_wire BOARD CHIP
XL BOARD CHIP inductor l=1n q=20
.ends bond_wire

* pin: bond wire and pad
.subckt pin BOARD CHIP GND
XBOND BOARD CHIP bond_wire
CPAD CHIP GND 0.3p
.ends pin

* ground pin
* ngspice reads a node named GND as node 0 inside every subcircuit, so the chip
* ground is the simulator reference. Benches return their sources to a separate
* board ground, which reaches node 0 through this bond wire.
.subckt ground_pin BOARD
XBOND BOARD 0 bond_wire
.ends ground_pin

* rf input, from the source resistors to RFP and RFN
* lb = 5 nH with the pad lifts the 50 ohm source to the real part of the LNA input,
* which puts V(RFP) about 3.7 dB above the source side at tt.
.subckt rf_input SP SN RFP RFN GND lb=5n
XLBP SP WIREP inductor l={lb} q=40
XLBN SN WIREN inductor l={lb} q=40
XPINP WIREP RFP GND pin
XPINN WIREN RFN GND pin
.ends rf_input

* lna emitter inductors and centre-tapped load inductor, ld/2 a side
* The PTAT reference emitter resistor copies the loss of le (4 x 1.98 ohm at 3 nH),
* so the two must change together.
.subckt lna_inductors LEP LEN LOUTP LOUTN LOADTAP GND le=3n ld=8n
XLEP LEP GND inductor l={le} q=15
XLEN LEN GND inductor l={le} q=15
XLDP LOUTP LOADTAP inductor l={ld/2} q=15
XLDN LOUTN LOADTAP inductor l={ld/2} q=15
.ends lna_inductors
