conversion: whole front end, RF at LO + 1 MHz, gain referred to RFP/RFN
.include ../spice/tokl1fe.spice
.include ../spice/board.spice

.param flo=1.575e9 fif=1e6 frf={flo+fif}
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

* rf source, -50 dBm available from 100 ohm differential
VRFP srcp_emf board dc 0 sin(0 1.4142m {frf})
VRFN srcn_emf board dc 0 sin(0 -1.4142m {frf})
RSP srcp_emf SP 50
RSN srcn_emf SN 50

* lo generator, 50 ohm a side, 500 mVpp differential sine, returned to the board ground
VLOP lop_emf board dc 0 sin(0 {alo} {flo})
VLON lon_emf board dc 0 sin(0 {-alo} {flo})
RLOP lop_emf LOP 50
RLON lon_emf LON 50

* front end on its board parts
XIN SP SN RFP RFN GND rf_input
XL LEP LEN LOUTP LOUTN LOADTAP GND lna_inductors
XFE RFP RFN LEP LEN LOUTP LOUTN LOADTAP VCCLNA LOP LON BBP BBN TRIM3 TRIM2 TRIM1 TRIM0 VDD GND tokl1fe

* baseband load
CBBP BBP GND 2p
CBBN BBN GND 2p
RBB BBP BBN 20k

* quadrature products
BRFC rfc GND v={(v(RFP)-v(RFN))*cos(2*pi*frf*time)}
BRFS rfs GND v={(v(RFP)-v(RFN))*sin(2*pi*frf*time)}
BSRC src_c GND v={(v(SP)-v(SN))*cos(2*pi*frf*time)}
BSRS src_s GND v={(v(SP)-v(SN))*sin(2*pi*frf*time)}
BBBC bbc GND v={(v(BBP)-v(BBN))*cos(2*pi*fif*time)}
BBBS bbs GND v={(v(BBP)-v(BBN))*sin(2*pi*fif*time)}

.save v(rfc) v(rfs) v(src_c) v(src_s) v(bbc) v(bbs) i(vsup) i(vccl) v(supply) v(board) v(lop) v(lon)

* 20 ps steps hold 31 points an RF period; gear at reltol 1e-4 took 3.5 times as long
* as the default tolerance on a 100 ns copy of this deck
* pivrel 1e-5, since at the default 1e-3 sparse chose a pivot order at fast_hot with 5 times
* the fill-in of tt and 3 times the factor time; the order follows the matrix values (1e-6
* was as bad as 1e-3), so a slow fast_hot run calls for rusage's fill-in count first
.options method=trap reltol=1e-3 pivrel=1e-5

.control
.include production_trim.inc
let code = $trim_code
let code_out_of_range = $trim_range
print code code_out_of_range
tran 20p 1.3u 0 20p

* the transient's own operating point must be the continuation's
let tran_op_ma = -1e3*i(vccl)[0]
let trim_path_ma = $trim_path_ma
if abs(tran_op_ma/trim_path_ma - 1) > 1e-3
  echo "Error: the transient starts with $&tran_op_ma mA in VCCLNA, the continuation ended at $&trim_path_ma mA"
end

* the window holds one IF period and 1576 RF periods after 0.3 us, about 9 low-pass
* time constants
meas tran rf_cos integ v(rfc) from=0.3u to=1.3u
meas tran rf_sin integ v(rfs) from=0.3u to=1.3u
meas tran src_cos integ v(src_c) from=0.3u to=1.3u
meas tran src_sin integ v(src_s) from=0.3u to=1.3u
meas tran bb_cos integ v(bbc) from=0.3u to=1.3u
meas tran bb_sin integ v(bbs) from=0.3u to=1.3u
meas tran isup avg i(vsup) from=0.3u to=1.3u
meas tran ilna avg i(vccl) from=0.3u to=1.3u
let lo_pins = v(lop) - v(lon)
meas tran lo_pins_vpp pp lo_pins from=0.3u to=1.3u
let rf_mv = 1e3*sqrt(rf_cos^2 + rf_sin^2)/0.5e-6
let bb_mv = 1e3*sqrt(bb_cos^2 + bb_sin^2)/0.5e-6
let gain_db = 20*log10(bb_mv/rf_mv)
let rf_ratio_db = 20*log10(sqrt(rf_cos^2 + rf_sin^2)/sqrt(src_cos^2 + src_sin^2))
let supply_ma = -1e3*isup
let vccl_ma = -1e3*ilna
let lo_pins_mvpp = 1e3*lo_pins_vpp
print gain_db rf_ratio_db supply_ma vccl_ma lo_pins_mvpp rf_mv bb_mv
.endc
.end
