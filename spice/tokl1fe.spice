* tokl1fe top level: LNA, PTAT bias, Gilbert mixer, LO buffer and RC low-pass
.subckt tokl1fe RFP RFN LEP LEN LOUTP LOUTN LOADTAP VCCLNA LOP LON BBP BBN TRIM3 TRIM2 TRIM1 TRIM0 VDD GND
XLNA RFP RFN LEP LEN LOUTP LOUTN LOADTAP VCCLNA VB CASC VDD GND lna
XBIAS VB CASC IMIX IMIXQ ILO ILOQ IDIV TRIM3 TRIM2 TRIM1 TRIM0 CORE CORE SHIFT SHIFT VDD GND ptat_bias
* outputs of the Q channel and the divider, parked at VDD until those blocks are wired
VPARKQ IMIXQ VDD 0
VPARKL ILOQ VDD 0
VPARKD IDIV VDD 0
XMIX LOUTP LOUTN LOQP LOQN IFP IFN IMIX VDD GND mixer
XLO LOP LON LOQP LOQN ILO VDD GND lo_buffer
XLP IFP IFN BBP BBN GND lowpass

* est. wire: LNA to mixer, 300 um of M5 each side
XWOUTP LOUTP GND cparasitic c=30f
XWOUTN LOUTN GND cparasitic c=30f
* est. wire: LO buffer to quad, 200 um each side
XWLOP LOQP GND cparasitic c=20f
XWLON LOQN GND cparasitic c=20f
* est. wire: bias lines across the macro
XWMIX IMIX GND cparasitic c=40f
XWLO ILO GND cparasitic c=40f
XWVB VB GND cparasitic c=15f
XWCASC CASC GND cparasitic c=30f
.ends tokl1fe
