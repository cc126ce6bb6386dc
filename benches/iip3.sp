iip3: two-tone intercept of the whole front end, I channel, tones at LO + 1.0 and LO + 1.5 MHz
.include ../spice/tokl1fe.spice
.include ../spice/board.spice

.param flo=1.575e9 f1=1e6 f2=1.5e6
.param tone_dbm=-40
.param alo=125m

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

* two tones from 100 ohm differential, tone_dbm available a tone
* a tone of P dBm available from 100 ohm has an emf of sqrt(8e-3 100 10^(P/10)) differential
.param emf={sqrt(0.8*10**(tone_dbm/10))/2}
VRFP srcp_emf board dc 0 sin(0 {emf} {flo+f1})
VRFP2 srcp srcp_emf dc 0 sin(0 {emf} {flo+f2})
VRFN srcn_emf board dc 0 sin(0 {-emf} {flo+f1})
VRFN2 srcn srcn_emf dc 0 sin(0 {-emf} {flo+f2})
RSP srcp SP 50
RSN srcn SN 50

* lo generator at 2 x LO, 50 ohm a side, 500 mVpp differential sine, returned to the board ground
VLOP lop_emf board dc 0 sin(0 {alo} {2*flo})
VLON lon_emf board dc 0 sin(0 {-alo} {2*flo})
RLOP lop_emf LOP 50
RLON lon_emf LON 50

* front end on its board parts
XIN SP SN RFP RFN GND rf_input
XL LEP LEN LOUTP LOUTN LOADTAP GND lna_inductors
XFE RFP RFN LEP LEN LOUTP LOUTN LOADTAP VCCLNA LOP LON BBIP BBIN BBQP BBQN TRIM3 TRIM2 TRIM1 TRIM0 EN VDD GND tokl1fe

* baseband loads
CBBIP BBIP GND 2p
CBBIN BBIN GND 2p
RBBI BBIP BBIN 20k
CBBQP BBQP GND 2p
CBBQN BBQN GND 2p
RBBQ BBQP BBQN 20k

* tone level, read back by the control block
VTONE tone_level GND {tone_dbm}

* baseband tones and third-order products
BLC low_c GND v={(v(BBIP)-v(BBIN))*cos(2*pi*(2*f1-f2)*time)}
BLS low_s GND v={(v(BBIP)-v(BBIN))*sin(2*pi*(2*f1-f2)*time)}
B1C one_c GND v={(v(BBIP)-v(BBIN))*cos(2*pi*f1*time)}
B1S one_s GND v={(v(BBIP)-v(BBIN))*sin(2*pi*f1*time)}
B2C two_c GND v={(v(BBIP)-v(BBIN))*cos(2*pi*f2*time)}
B2S two_s GND v={(v(BBIP)-v(BBIN))*sin(2*pi*f2*time)}
BHC high_c GND v={(v(BBIP)-v(BBIN))*cos(2*pi*(2*f2-f1)*time)}
BHS high_s GND v={(v(BBIP)-v(BBIN))*sin(2*pi*(2*f2-f1)*time)}

.save v(tone_level) v(low_c) v(low_s) v(one_c) v(one_s) v(two_c) v(two_s) v(high_c) v(high_s) i(vsup) i(vccl) v(supply) v(board)

* 10 ps steps, as the conversion bench
* Sparse with pivrel 1e-5, because with KLU the continuation from 27 C failed at its first
* point at slow_cold in this deck, while the conversion deck ran through it.
.options method=trap reltol=1e-3 pivrel=1e-5

.control
.include production_trim.inc
let code = $trim_code
print code
tran 10p 2.3u 0 10p

* the window holds 1, 2, 3 and 4 periods of the 0.5, 1.0, 1.5 and 2.0 MHz lines
meas tran low_cos integ v(low_c) from=0.3u to=2.3u
meas tran low_sin integ v(low_s) from=0.3u to=2.3u
meas tran one_cos integ v(one_c) from=0.3u to=2.3u
meas tran one_sin integ v(one_s) from=0.3u to=2.3u
meas tran two_cos integ v(two_c) from=0.3u to=2.3u
meas tran two_sin integ v(two_s) from=0.3u to=2.3u
meas tran high_cos integ v(high_c) from=0.3u to=2.3u
meas tran high_sin integ v(high_s) from=0.3u to=2.3u
let low_mv = 1e3*sqrt(low_cos^2 + low_sin^2)/1e-6
let one_mv = 1e3*sqrt(one_cos^2 + one_sin^2)/1e-6
let two_mv = 1e3*sqrt(two_cos^2 + two_sin^2)/1e-6
let high_mv = 1e3*sqrt(high_cos^2 + high_sin^2)/1e-6

* low-pass corner from the fall between the two tones, which see the same rf gain
* |H(f)|^2 = 1/(1 + (f/fc)^2), so fc^2 = (f2^2 - r f1^2)/(r - 1) with r = (one/two)^2
let ratio = (one_mv/two_mv)^2
let corner_mhz = sqrt((2.25 - ratio)/(ratio - 1))
let low_referred_mv = low_mv*sqrt((1 + 0.25/corner_mhz^2)/(1 + 1/corner_mhz^2))
let high_referred_mv = high_mv*sqrt((1 + 4/corner_mhz^2)/(1 + 2.25/corner_mhz^2))
let tone = v(tone_level)[0]
let iip3_low_dbm = tone + 10*log10(one_mv/low_referred_mv)
let iip3_high_dbm = tone + 10*log10(two_mv/high_referred_mv)
let iip3_dbm = iip3_low_dbm
if iip3_high_dbm < iip3_low_dbm
  let iip3_dbm = iip3_high_dbm
end
print tone one_mv two_mv low_mv high_mv corner_mhz iip3_low_dbm iip3_high_dbm iip3_dbm
.endc
.end
