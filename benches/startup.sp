startup: PTAT bias and LNA from a 10 us supply ramp
.include ../spice/lna.spice
.include ../spice/board.spice

* supplies ramp from zero
VSUP supply board dc {vdd} pwl(0 0 10u {vdd})
XPVDD supply VDD GND pin
XPVCC supply VCCLNA GND pin
XPGND board ground_pin

* trim code 8, logic supply ramps with the rest
VT3 logic GND dc {vlogic} pwl(0 0 10u {vlogic})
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
XBIAS VB CASC IMIXI IMIXQ ILOI ILOQ IDIV TRIM3 TRIM2 TRIM1 TRIM0 EN CORE CORE SHIFT SHIFT VDD GND ptat_bias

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

* die temperature, for the dead-cell check
BTEMP temperature GND v=temper

* reference loop held off for the release run
* The ramp run starts at 0 V, where these values are already the solution, so they
* change nothing there. In the release run the core starts at full supply while the
* replica, the reference and VB are held at ground, a state the start-up can't see.
.ic v(vb)=0 v(shift)=0 v(xbias.x)=0 v(xbias.cr)=0 v(xbias.bref)=0 v(xbias.eref)=0


.control
save v(temperature) v(core) v(vb) @q.xqmixi.qnpn13g2[ic] @q.xlna.xq2a1.qnpn13g2[ic] @q.xlna.xq2a2.qnpn13g2[ic] @q.xlna.xq2a3.qnpn13g2[ic] @q.xlna.xq2a4.qnpn13g2[ic]
op
let ptat_op = @q.xqmixi.qnpn13g2[ic]
let lna_op = (@q.xlna.xq2a1.qnpn13g2[ic] + @q.xlna.xq2a2.qnpn13g2[ic] + @q.xlna.xq2a3.qnpn13g2[ic] + @q.xlna.xq2a4.qnpn13g2[ic])
let core_op = v(core)
let ideal_op = 1.1e-3 * (v(temperature) + 273.15) / 300
echo "op: ptat $&ptat_op A, lna $&lna_op A, core $&core_op V, ideal lna $&ideal_op A"
set ptat_op = $&ptat_op
set lna_op = $&lna_op
set core_op = $&core_op
set ideal_op = $&ideal_op

tran 5n 16u
let ptat_error = abs(@q.xqmixi.qnpn13g2[ic] / $ptat_op - 1)
let lna_ic = (@q.xlna.xq2a1.qnpn13g2[ic] + @q.xlna.xq2a2.qnpn13g2[ic] + @q.xlna.xq2a3.qnpn13g2[ic] + @q.xlna.xq2a4.qnpn13g2[ic])
let lna_error = abs(lna_ic / $lna_op - 1)
* last time outside the band; a current that never settles leaves at the end of the run
let ptat_out = vecmax(time * (ptat_error gt 0.02))
let lna_out = vecmax(time * (lna_error gt 0.02))
meas tran lna_end find lna_ic at=16u
let settle = (max(ptat_out, lna_out) - 10u) * 1e6
if settle < 0
  let settle = 0
end
* a cell that never started is within 2 % of its own dead state, so it is failed here
if ($core_op < 0.9) or (lna_end < 0.5 * $ideal_op) or ($lna_op < 0.5 * $ideal_op)
  echo "startup: bias cell not conducting"
  let settle = 1000
end
echo "settle_us = $&settle"

* release from the forced-off reference loop at full supply
let supply_value = @vsup[dc]
let logic_value = @vt3[dc]
alter @vsup[pwl] = [ 0 $&supply_value 1 $&supply_value ]
alter @vt3[pwl] = [ 0 $&logic_value 1 $&logic_value ]
tran 5n 10u
let ptat_error = abs(@q.xqmixi.qnpn13g2[ic] / $ptat_op - 1)
let lna_ic = (@q.xlna.xq2a1.qnpn13g2[ic] + @q.xlna.xq2a2.qnpn13g2[ic] + @q.xlna.xq2a3.qnpn13g2[ic] + @q.xlna.xq2a4.qnpn13g2[ic])
let lna_error = abs(lna_ic / $lna_op - 1)
let lna_start = lna_ic[0]
let vb_start = v(vb)[0]
let core_start = v(core)[0]
echo "held: lna $&lna_start A, VB $&vb_start V, core $&core_start V"
let ptat_out = vecmax(time * (ptat_error gt 0.02))
let lna_out = vecmax(time * (lna_error gt 0.02))
meas tran lna_released find lna_ic at=10u
let release_us = max(ptat_out, lna_out) * 1e6
if (lna_released < 0.5 * $ideal_op) or (vb_start > 0.1)
  echo "startup: reference loop not released from its off state"
  let release_us = 1000
end
echo "release_us = $&release_us"
.endc
.end
