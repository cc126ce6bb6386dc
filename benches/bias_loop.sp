bias_loop: PTAT loop and LNA reference loop by Tian's method, each opened at its break ports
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
REN logic EN 1k

* quiet rf source, 50 ohm a side
RSP SP board 50
RSN SN board 50
XIN SP SN RFP RFN GND rf_input
XL LEP LEN LOUTP LOUTN LOADTAP GND lna_inductors

XLNA RFP RFN LEP LEN LOUTP LOUTN LOADTAP VCCLNA VB CASC EN VDD GND lna
XBIAS VB CASC IMIXI IMIXQ ILOI ILOQ IDIV TRIM3 TRIM2 TRIM1 TRIM0 EN CORE MIRROR FOLLOWER SHIFT VDD GND ptat_bias

* mixer, lo buffer and divider references
XQMIXI IMIXI IMIXI GND GND npn13G2 Nx=1
XQMIXQ IMIXQ IMIXQ GND GND npn13G2 Nx=1
XQLOI ILOI ILOI GND GND npn13G2 Nx=1
XQLOQ ILOQ ILOQ GND GND npn13G2 Nx=1
XQDIV IDIV IDIV GND GND npn13G2 Nx=1
XWMIXI IMIXI GND cparasitic c=40f
XWMIXQ IMIXQ GND cparasitic c=40f
XWLOI ILOI GND cparasitic c=40f
XWLOQ ILOQ GND cparasitic c=40f
XWDIV IDIV GND cparasitic c=40f
XWVB VB GND cparasitic c=15f
XWCASC CASC GND cparasitic c=30f

* loop breaks, each a voltage probe from the driving side with a current injection on
* the loop side; the top level joins these port pairs
VPTAT MIRROR CORE dc 0 ac 0
IPTAT GND CORE dc 0 ac 0
VREF FOLLOWER SHIFT dc 0 ac 0
IREF GND SHIFT dc 0 ac 0

.control
op
let core = v(core)
let replica = v(xbias.x) - v(xbias.cr)
echo "core node at $&core V, replica Vce $&replica V"
set core = $&core

* PTAT loop, voltage then current injection
alter vptat acmag=1
ac dec 20 1k 10g
let tv = v(mirror) / v(core)
alter vptat acmag=0
alter iptat acmag=1
ac dec 20 1k 10g
let ti = i(vptat) / (i(vptat) + 1)
alter iptat acmag=0

* both runs combined, written for a positive-feedback loop
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti - 2)
let loop_db = db(loop)
meas ac loop_gain_peak_db max loop_db from=1k to=10g
meas ac loop_gain_dc_db find loop_db at=1k
let phase_dc = cph(loop)[0] * 180 / pi
echo "loop phase at 1 kHz $&phase_dc deg"

* reference loop, voltage then current injection
alter vref acmag=1
ac dec 20 1k 10g
let tv = v(follower) / v(shift)
alter vref acmag=0
alter iref acmag=1
ac dec 20 1k 10g
let ti = i(vref) / (i(vref) + 1)

* both runs combined, written for a negative-feedback loop
let ref = (ac3.tv * ti - 1) / (2 - ac3.tv - ti)
let ref_db = db(ref)
let ref_phase = cph(ref) * 180 / pi
meas ac ref_gain_dc_db find ref_db at=1k
meas ac ref_unity_hz when ref_db=0 fall=1
meas ac ref_phase_unity find ref_phase when ref_db=0 fall=1
let ref_phase_margin_deg = 180 + ref_phase_unity
print ref_phase_margin_deg

* gain margin at the first -180 deg crossing; a loop whose phase never reaches it
* within the sweep is given the margin at the sweep's end, which is a lower bound
let points = length(ref_db)
let index = vector(points)
let past = index + points * (ref_phase gt -180)
let first = vecmin(past)
if first < points
  let ref_gain_margin_db = -ref_db[first]
else
  let ref_gain_margin_db = -ref_db[points - 1]
  echo "reference loop phase stays above -180 deg up to 10 GHz"
end
print ref_gain_margin_db

if $core < 0.9
  echo "bias_loop: bias cell not conducting"
  echo "loop_gain_peak_db = 1000"
  echo "ref_phase_margin_deg = -1000"
  echo "ref_gain_margin_db = -1000"
end
.endc
.end
