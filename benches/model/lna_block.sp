lna block: gain, input division, noise and compression at 1.576 GHz with both mixers as its load
.include ../../spice/tokl1fe.spice
.include ../../spice/board.spice

.param frf=1.576e9 arf=0
.param tsettle=12.06n tstop=22.212n

* one board supply for VDD and VCCLNA, with VCCL reading VCCLNA as the tester does
* BPATH is 0 V once v(hold) is 0, and production_trim.inc uses it to trim at 2.5 V
VSUP supply_set board {vdd}
BPATH supply supply_set v=(2.5-v(supply_set,board))*v(hold)*max(0, 1-abs(temper-27)/v(span))
VHOLD hold GND 0
VSPAN span GND 1
VCCL supply_lna supply 0
XPVDD supply VDD GND pin
XPVCC supply_lna VCCLNA GND pin
XPGND board ground_pin

* trim pins, 1.2 V CMOS from 1 kohm, set by the code on VCODE
VCODE code GND 8
BT3 drive3 GND v={vlogic}*floor(v(code)/8+0.01)
BT2 drive2 GND v={vlogic}*(floor(v(code)/4+0.01)-2*floor(v(code)/8+0.01))
BT1 drive1 GND v={vlogic}*(floor(v(code)/2+0.01)-2*floor(v(code)/4+0.01))
BT0 drive0 GND v={vlogic}*(floor(v(code)+0.01)-2*floor(v(code)/2+0.01))
RT3 drive3 TRIM3 1k
RT2 drive2 TRIM2 1k
RT1 drive1 TRIM1 1k
RT0 drive0 TRIM0 1k

* enable, 1.2 V CMOS from 1 kohm
VEN enable GND {vlogic}
REN enable EN 1k

* 100 ohm differential source through a balun of controlled sources, as lna_noise
VRF srcp board dc 0 ac 1 sin(0 {arf} {frf})
ERF srcn board srcp board -1
RSP srcp SP 50 noisy=0
RSN srcn SN 50 noisy=0

* front end on its board parts
XIN SP SN RFP RFN GND rf_input
XL LEP LEN LOUTP LOUTN LOADTAP GND lna_inductors
XFE RFP RFN LEP LEN LOUTP LOUTN LOADTAP VCCLNA LOP LON BBIP BBIN BBQP BBQN TRIM3 TRIM2 TRIM1 TRIM0 EN VDD GND tokl1fe

* quiet LO from 50 ohm, returned to the board ground
RLOP LOP board 50
RLON LON board 50

* baseband loads
CBBIP BBIP GND 2p
CBBIN BBIN GND 2p
RBBI BBIP BBIN 20k
CBBQP BBQP GND 2p
CBBQN BBQN GND 2p
RBBQ BBQP BBQN 20k

* quadrature products at the rf
BPC pinc GND v={(v(RFP)-v(RFN))*cos(2*pi*frf*time)}
BPS pins GND v={(v(RFP)-v(RFN))*sin(2*pi*frf*time)}
BOC loutc GND v={(v(LOUTP)-v(LOUTN))*cos(2*pi*frf*time)}
BOS louts GND v={(v(LOUTP)-v(LOUTN))*sin(2*pi*frf*time)}

* the conversion bench's pivot setting, against the slow pivot order of the whole chain
* at fast_hot
* A 1 Tohm shunt on every node (2.75 pA at VDD) gives KLU a pivot where the fresh
* operating point of each tone found the matrix singular at fast_hot, on an internal
* node of a kit resistor and, with the sources stepped down, under the open EN switch.
.options pivrel=1e-5 rshunt=1e12

.control
.include ../production_trim.inc
let code = $trim_code
echo "trim_code = $&code"

* small-signal gain and the pin voltage against the source emf, which is 2 vrf
ac lin 1 1.576e9 1.576e9
let gain = abs((v(loutp)-v(loutn))/(v(rfp)-v(rfn)))
let division = abs((v(rfp)-v(rfn))/2)
echo "lna_gain = $&gain"
echo "pin_division = $&division"
destroy

* differential source emf is 2 vrf, so F = 1 + inoise^2 / (k 290 K 100 ohm)
noise v(loutp,loutn) vrf dec 1 1.576e9 1.576e9
let nf = 10*log10(1 + inoise_spectrum^2/(1.380649e-23*290*100))
echo "lna_nf_db = $&nf"
destroy all

* single-tone compression: 16 rf periods after 19 of settling, the tank's ringing
* and the input network gone, before the 320 ns base networks move
* the emf steps from -40 to -16 dBm available from 100 ohm
set amplitudes = ( 3.2m 10m 17.8m 31.6m 50m )
* KLU from here on, after the .noise that it breaks. Sparse's pivot order at fast_hot
* spent 947 s of a 1094 s tone in the factor, KLU 7 s.
option klu
let index = 0
foreach amplitude $amplitudes
  alter @vrf[sin] = [ 0 $amplitude 1.576e9 ]
  tran 10p 22.212n 0 10p
  meas tran pin_cos integ v(pinc) from=12.06n to=22.212n
  meas tran pin_sin integ v(pins) from=12.06n to=22.212n
  meas tran out_cos integ v(loutc) from=12.06n to=22.212n
  meas tran out_sin integ v(louts) from=12.06n to=22.212n
  let pin_amplitude = 2*sqrt(pin_cos^2 + pin_sin^2)/10.152e-9
  let out_amplitude = 2*sqrt(out_cos^2 + out_sin^2)/10.152e-9
  echo "tone_$&index = $amplitude $&pin_amplitude $&out_amplitude"
  let index = index + 1
  destroy all
end
.endc
.end
