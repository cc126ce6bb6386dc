input_match: differential S11 of the LNA at the RF pins
.include ../spice/tokl1fe.spice
.include ../spice/board.spice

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

* 100 ohm differential port through a balun of controlled sources
VRF srcp board dc 0 ac 0.5
ERF srcn board srcp board -1
RSP srcp SP 50
RSN srcn SN 50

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

.control
.include production_trim.inc
let code = $trim_code
print code

let ica = (@q.xfe.xlna.xq2a1.qnpn13g2[ic] + @q.xfe.xlna.xq2a2.qnpn13g2[ic] + @q.xfe.xlna.xq2a3.qnpn13g2[ic] + @q.xfe.xlna.xq2a4.qnpn13g2[ic])*1e3
let icb = (@q.xfe.xlna.xq2b1.qnpn13g2[ic] + @q.xfe.xlna.xq2b2.qnpn13g2[ic] + @q.xfe.xlna.xq2b3.qnpn13g2[ic] + @q.xfe.xlna.xq2b4.qnpn13g2[ic])*1e3
echo "lna_ic_a_ma = $&ica"
echo "lna_ic_b_ma = $&icb"

ac lin 81 1.555e9 1.595e9
let unit_ic = @q.xfe.xlna.xq2a1.qnpn13g2[ic]
if abs(unit_ic/$trim_unit_ic - 1) > 1e-3
  echo "Error: the ac run ran at another operating point than the trimmed part's"
end
let s11db = db(2*(v(sp)-v(sn)) - 1)
let ratio = db((v(rfp)-v(rfn))/(v(sp)-v(sn)))
meas ac s11_max_db max s11db from=1.565e9 to=1.585e9
meas ac rfp_over_source_db find ratio at=1.575e9
.endc
.end
