stability: Rollett K of the LNA from the source side to the mixer input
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

* port 1, 100 ohm differential through a balun of controlled sources
VRF srcp board dc 0 ac 0.5
ERF srcn board srcp board -1
RSP srcp SP 50
RSN srcn SN 50

* port 2, 100 ohm differential across the mixer input, Norton source
RPORT LOUTP LOUTN 100
IPORT LOUTN LOUTP dc 0 ac 0

* front end on its board parts
XIN SP SN RFP RFN GND rf_input
XL LEP LEN LOUTP LOUTN VCCLNA GND lna_inductors
XFE RFP RFN LEP LEN LOUTP LOUTN VCCLNA LOP LON BBP BBN TRIM3 TRIM2 TRIM1 TRIM0 VDD GND tokl1fe

* quiet LO from 50 ohm
RLOP LOP GND 50
RLON LON GND 50

* baseband load
CBBP BBP GND 2p
CBBN BBN GND 2p
RBB BBP BBN 20k

.control
.include production_trim.inc
let code = $trim_code
print code

let ica = (@q.xfe.xlna.xq2a1.qnpn13g2[ic] + @q.xfe.xlna.xq2a2.qnpn13g2[ic] + @q.xfe.xlna.xq2a3.qnpn13g2[ic] + @q.xfe.xlna.xq2a4.qnpn13g2[ic])*1e3
let icb = (@q.xfe.xlna.xq2b1.qnpn13g2[ic] + @q.xfe.xlna.xq2b2.qnpn13g2[ic] + @q.xfe.xlna.xq2b3.qnpn13g2[ic] + @q.xfe.xlna.xq2b4.qnpn13g2[ic])*1e3
echo "lna_ic_a_ma = $&ica"
echo "lna_ic_b_ma = $&icb"

* one ac run for each driven port
ac dec 40 1e8 1e10
set port1_plot = $curplot
let port1 = v(sp)-v(sn)
let port2 = v(loutp)-v(loutn)
alter @vrf[acmag]=0
alter @iport[acmag]=0.01
ac dec 40 1e8 1e10
let s11 = 2*{$port1_plot}.port1 - 1
let s21 = 2*{$port1_plot}.port2
let s12 = 2*(v(sp)-v(sn))
let s22 = 2*(v(loutp)-v(loutn)) - 1
let delta = s11*s22 - s12*s21
let rollett = (1 - mag(s11)^2 - mag(s22)^2 + mag(delta)^2)/(2*mag(s12*s21))
meas ac rollett_k_min min rollett
.endc
.end
