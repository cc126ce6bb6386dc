headroom: collector-emitter voltage of every HBT at the operating point
.include ../spice/tokl1fe.spice
.include ../spice/board.spice

.param flo=1.575e9 frf={flo+1e6} alo=125m

* supplies and board ground
VSUP supply board {vdd}
VCCL supply_lna board {vdd}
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
BTEMP trim_temperature GND v=temper

* rf source, -50 dBm available from 100 ohm differential
VRFP srcp_emf board dc 0 sin(0 1.4142m {frf})
VRFN srcn_emf board dc 0 sin(0 -1.4142m {frf})
RSP srcp_emf SP 50
RSN srcn_emf SN 50

* lo generator, 50 ohm a side, 500 mVpp differential sine
VLOP lop_emf GND dc 0 sin(0 {alo} {flo})
VLON lon_emf GND dc 0 sin(0 {-alo} {flo})
RLOP lop_emf LOP 50
RLON lon_emf LON 50

* front end on its board parts
XIN SP SN RFP RFN GND rf_input
XL LEP LEN LOUTP LOUTN VCCLNA GND lna_inductors
XFE RFP RFN LEP LEN LOUTP LOUTN VCCLNA LOP LON BBP BBN TRIM3 TRIM2 TRIM1 TRIM0 VDD GND tokl1fe

* baseband load
CBBP BBP GND 2p
CBBN BBN GND 2p
RBB BBP BBN 20k

.options method=trap reltol=1e-3

.control
.include production_trim.inc
let code = $trim_code
print code

op
let lna_op_ma = -1e3*i(vccl)
print lna_op_ma
set filetype=ascii
write op.raw all
listing e > listing.txt

* the short transient shows that the operating point is the state the part runs in
tran 20p 100n
meas tran lna_tran_a avg i(vccl) from=50n to=100n
let lna_tran_ma = -1e3*lna_tran_a
print lna_tran_ma
.endc
.end
