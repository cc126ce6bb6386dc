wake_up: PTAT bias and LNA through an EN cycle after a 10 us supply ramp
.include ../spice/lna.spice
.include ../spice/board.spice

* supplies ramp from zero, VCCLNA read on its own
VSUP supply board pwl(0 0 10u {vdd})
VCCL supply supply_lna 0
XPVDD supply VDD GND pin
XPVCC supply_lna VCCLNA GND pin
XPGND board ground_pin

* trim code 8, logic supply ramps with the rest and holds the code through the cycle
VT3 logic GND pwl(0 0 10u {vlogic})
RT3 logic TRIM3 1k
RT2 TRIM2 GND 1k
RT1 TRIM1 GND 1k
RT0 TRIM0 GND 1k

* enable, up with the supply, low from 15 to 35 us, 10 ns edges
VEN enable GND pwl(0 0 10u {vlogic} 15u {vlogic} 15.01u 0 35u 0 35.01u {vlogic})
REN enable EN 1k

* quiet rf source, 50 ohm a side
RSP SP board 50
RSN SN board 50
XIN SP SN RFP RFN GND rf_input
XL LEP LEN LOUTP LOUTN LOADTAP GND lna_inductors

XLNA RFP RFN LEP LEN LOUTP LOUTN LOADTAP VCCLNA VB CASC EN VDD GND lna
XBIAS VB CASC IMIXI IMIXQ ILOI ILOQ IDIV TRIM3 TRIM2 TRIM1 TRIM0 EN CORE CORE SHIFT SHIFT VDD GND ptat_bias

* mixer, lo buffer and divider references, the I mixer's read on VMIXI
VMIXI IMIXI MIXI_DIODE 0
XQMIXI MIXI_DIODE MIXI_DIODE GND GND npn13G2 Nx=1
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

* PTAT and LNA currents before EN falls, their means over 14 to 15 us in A on
* v(ptat_before) and v(lna_before)
* Only the wake-up is kept from the transient, so the running state is integrated here
* while it lasts.
VWINDOW window GND pwl(0 0 13.999u 0 14u 1 14.999u 1 15u 0)
BPTAT GND ptat_before i=i(vmixi)*v(window)
CPTAT ptat_before GND 1u
RPTAT ptat_before GND 1e12
BLNA GND lna_before i=i(vccl)*v(window)
CLNA lna_before GND 1u
RLNA lna_before GND 1e12

.options interp

.control
* the wake-up alone is written, at 20 ns steps, with every node and device current
save allv alli
tran 20n 45u 34.9u
set filetype=binary
write wake.raw
listing e > listing.txt

let ptat_ref = v(ptat_before)[0]
let lna_ref = v(lna_before)[0]
let ideal_lna = 2 * 1.1e-3 * (v(temperature)[0] + 273.15) / 300
echo "before: ptat $&ptat_ref A, lna $&lna_ref A, ideal lna $&ideal_lna A"

* time from EN rising until both currents stay within 2 % of their running values
let ptat_error = abs(i(vmixi) / ptat_ref - 1)
let lna_error = abs(i(vccl) / lna_ref - 1)
let ptat_out = vecmax(time * (ptat_error gt 0.02))
let lna_out = vecmax(time * (lna_error gt 0.02))
let wake_us = (max(ptat_out, lna_out) - 35u) * 1e6
if wake_us < 0
  let wake_us = 0
end

* the same code after the cycle
meas tran lna_after avg i(vccl) from=44u to=45u
meas tran lna_low avg i(vccl) from=34.9u to=35u
meas tran ptat_low avg i(vmixi) from=34.9u to=35u
let return_pct = 100 * abs(lna_after / lna_ref - 1)
echo "en low: ptat $&ptat_low A, lna $&lna_low A; after: lna $&lna_after A"

* a part that never ran, or was not off with EN low, has no wake-up to judge
if (lna_ref < 0.5 * ideal_lna) or (ptat_ref < 1e-6)
  echo "wake_up: bias cell not conducting before EN fell"
  let wake_us = 1000
  let return_pct = 1000
end
if (lna_low > 0.01 * lna_ref) or (ptat_low > 0.01 * ptat_ref)
  echo "wake_up: the part was not off with EN low"
  let wake_us = 1000
end
echo "wake_us = $&wake_us"
echo "return_pct = $&return_pct"
.endc
.end
