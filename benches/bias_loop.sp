bias_loop: PTAT loop gain by Tian's method, broken at the mirror output
.include ../spice/board.spice

* supplies
VSUP supply board {vdd}
XPVDD supply VDD GND pin
XPVCC supply VCCLNA GND pin
XPGND board ground_pin

* trim code 8
VT3 logic GND {vlogic}
RT3 logic TRIM3 1k
RT2 TRIM2 GND 1k
RT1 TRIM1 GND 1k
RT0 TRIM0 GND 1k

* quiet rf source, 50 ohm a side
RSP SP board 50
RSN SN board 50
XIN SP SN RFP RFN GND rf_input
XL LEP LEN LOUTP LOUTN VCCLNA GND lna_inductors

XLNA RFP RFN LEP LEN LOUTP LOUTN VCCLNA VB VDD GND lna
XBIAS VB IMIX ILO TRIM3 TRIM2 TRIM1 TRIM0 VDD GND ptat_bias

* mixer and lo buffer references
XQMIX IMIX IMIX GND GND npn13G2 Nx=1
XQLO ILO ILO GND GND npn13G2 Nx=1
XWMIX IMIX GND cparasitic c=40f
XWLO ILO GND cparasitic c=40f
XWVB VB GND cparasitic c=15f

* current injection at the core side of the cell's loop probe
ILOOP GND xbias.a dc 0 ac 0

.control
op
let core = v(xbias.a)
echo "core node at $&core V"
set core = $&core

* voltage injection through the probe
alter v.xbias.vloop_probe acmag=1
ac dec 20 1k 10g
let tv = v(xbias.am) / v(xbias.a)

* current injection
alter v.xbias.vloop_probe acmag=0
alter iloop acmag=1
ac dec 20 1k 10g
let ti = i(v.xbias.vloop_probe) / (i(v.xbias.vloop_probe) + 1)

* both runs combined, written for a positive-feedback loop
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti - 2)
let loop_db = db(loop)
meas ac loop_gain_peak_db max loop_db from=1k to=10g
meas ac loop_gain_dc_db find loop_db at=1k
let phase_dc = cph(loop)[0] * 180 / pi
echo "loop phase at 1 kHz $&phase_dc deg"
if $core < 0.9
  echo "bias_loop: bias cell not conducting"
  echo "loop_gain_peak_db = 1000"
end
.endc
.end
