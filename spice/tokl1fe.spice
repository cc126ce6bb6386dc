* tokl1fe top level: LNA, PTAT bias, divide-by-two quadrature LO, two Gilbert mixers, LO buffers and RC low-passes
.subckt tokl1fe RFP RFN LEP LEN LOUTP LOUTN LOADTAP VCCLNA LOP LON BBIP BBIN BBQP BBQN TRIM3 TRIM2 TRIM1 TRIM0 EN VDD GND
XLNA RFP RFN LEP LEN LOUTP LOUTN LOADTAP VCCLNA VB CASC EN VDD GND lna
XBIAS VB CASC IMIXI IMIXQ ILOI ILOQ IDIV TRIM3 TRIM2 TRIM1 TRIM0 EN CORE CORE SHIFT SHIFT VDD GND ptat_bias

* quadrature lo from 2 x LO
XDIV LOP LON DIVIP DIVIN DIVQP DIVQN IDIV VDD GND divider
XLOI DIVIP DIVIN LOIP LOIN ILOI VDD GND lo_buffer
XLOQ DIVQP DIVQN LOQP LOQN ILOQ VDD GND lo_buffer

* i channel
XMIXI LOUTP LOUTN LOIP LOIN IFIP IFIN IMIXI VDD GND mixer
XLPI IFIP IFIN BBIP BBIN GND lowpass

* q channel
XMIXQ LOUTP LOUTN LOQP LOQN IFQP IFQN IMIXQ VDD GND mixer
XLPQ IFQP IFQN BBQP BBQN GND lowpass

* est. wire: LNA to both mixers, 300 um of M5 to each, each side
XWOUTP LOUTP GND cparasitic c=60f
XWOUTN LOUTN GND cparasitic c=60f
* est. wire: LO pins to the divider, 100 um each side
XWCKP LOP GND cparasitic c=10f
XWCKN LON GND cparasitic c=10f
* est. wire: divider to the LO buffers, 150 um each
XWDIVIP DIVIP GND cparasitic c=15f
XWDIVIN DIVIN GND cparasitic c=15f
XWDIVQP DIVQP GND cparasitic c=15f
XWDIVQN DIVQN GND cparasitic c=15f
* est. wire: LO buffers to the quads, 200 um each side
XWLOIP LOIP GND cparasitic c=20f
XWLOIN LOIN GND cparasitic c=20f
XWLOQP LOQP GND cparasitic c=20f
XWLOQN LOQN GND cparasitic c=20f
* est. wire: bias lines across the macro
XWMIXI IMIXI GND cparasitic c=40f
XWMIXQ IMIXQ GND cparasitic c=40f
XWLOI ILOI GND cparasitic c=40f
XWLOQ ILOQ GND cparasitic c=40f
XWDIV IDIV GND cparasitic c=40f
XWVB VB GND cparasitic c=15f
XWCASC CASC GND cparasitic c=30f
.ends tokl1fe
