mixer block: bias, LO buffer gain and the conversion at zero IF, RF at the LO in one phase
.include mixer_common.inc

.param code=8 flo=1.575e9 alo=125m arf=20m phase=0

* lo generator, 50 ohm a side, 500 mVpp differential sine, as the conversion bench
VLOP lop_emf 0 dc 0 ac 0 sin(0 {alo} {flo})
VLON lon_emf 0 dc 0 ac 0 sin(0 {-alo} {flo})
RLOP lop_emf lop 50
RLON lon_emf lon 50

* quadrature products at the LO
BPC pinc 0 v={(v(rfp)-v(rfn))*cos(2*pi*flo*time)}
BPS pins 0 v={(v(rfp)-v(rfn))*sin(2*pi*flo*time)}
BQC quadc 0 v={(v(loqp)-v(loqn))*cos(2*pi*flo*time)}
BQS quads 0 v={(v(loqp)-v(loqn))*sin(2*pi*flo*time)}
BLC loc 0 v={(v(lop)-v(lon))*cos(2*pi*flo*time)}
BLS los 0 v={(v(lop)-v(lon))*sin(2*pi*flo*time)}
BBD bbd 0 v={v(bbp)-v(bbn)}

* 20 ps steps hold 31 points an LO period, as in the conversion bench
.options method=trap reltol=1e-3

.control
* gmin stepped by a factor of 2, as in the decks that hold the quad, where the default
* factor of 10 lost the operating point
option gminfactor=2
op
set filetype=ascii
write mixer_op.raw
let base_p = v(xmix.bp)
let base_n = v(xmix.bn)
let quad_cm = (v(loqp) + v(loqn))/2
echo "bias_point = $&base_p $&base_n $&quad_cm"
destroy all

* LO buffer gain into the quad and its input resistance
alter vlop ac = 1
alter vlon ac = -1
ac lin 1 1.575e9 1.575e9
let lo_gain = abs((v(loqp)-v(loqn))/(v(lop)-v(lon)))
let lo_current = (v(lop_emf) - v(lop))/50
let lo_resistance = 1/real(lo_current/(v(lop)-v(lon)))
echo "lo_gain = $&lo_gain"
echo "lo_resistance = $&lo_resistance"
destroy all
alter vlop ac = 0
alter vlon ac = 0

* coupling from the mixer pins to the rf pair's bases
alter vrfp ac = 1
alter vrfn ac = -1
ac lin 1 1.575e9 1.575e9
let coupling = abs((v(xmix.bp)-v(xmix.bn))/(v(rfp)-v(rfn)))
echo "coupling = $&coupling"
destroy all
alter vrfp ac = 0
alter vrfn ac = 0

* zero-IF conversion, the baseband averaged over 63 LO periods in two windows to
* show that it has settled; the bench runs a second copy 90 degrees apart
tran 20p 250n 0 20p
meas tran bb_early avg v(bbd) from=170n to=210n
meas tran bb_late avg v(bbd) from=210n to=250n
meas tran pin_cos integ v(pinc) from=210n to=250n
meas tran pin_sin integ v(pins) from=210n to=250n
meas tran quad_cos integ v(quadc) from=210n to=250n
meas tran quad_sin integ v(quads) from=210n to=250n
meas tran lo_cos integ v(loc) from=210n to=250n
meas tran lo_sin integ v(los) from=210n to=250n
let pin_amplitude = 2*sqrt(pin_cos^2 + pin_sin^2)/40e-9
let quad_amplitude = 2*sqrt(quad_cos^2 + quad_sin^2)/40e-9
let lo_amplitude = 2*sqrt(lo_cos^2 + lo_sin^2)/40e-9
echo "conversion = $&pin_amplitude $&bb_early $&bb_late $&quad_amplitude $&lo_amplitude"
.endc
.end
