stability: Rollett K and mu of the LNA in both modes, from the source side to the mixer inputs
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

* port 1, 100 ohm differential and 25 ohm common mode, through a balun of controlled
* sources: VRF drives the differential mode and VCM the common mode
VCM cm board dc 0 ac 0
VRF srcp cm dc 0 ac 0.5
ERF srcn cm srcp cm -1
RSP srcp SP 50
RSN srcn SN 50

* port 2, 50 ohm from each mixer input to chip ground behind a DC block, so 100 ohm
* differential and 25 ohm common mode, with Norton sources for each mode
* The mixer is on the chip, so its common mode is referred to chip ground. A port 2
* returned to the board would drive its test current through the ground bond wire.
CPORTP LOUTP portp 1
CPORTN LOUTN portn 1
RPORTP portp GND 50
RPORTN portn GND 50
IPORT LOUTN LOUTP dc 0 ac 0
ICMP GND portp dc 0 ac 0
ICMN GND portn dc 0 ac 0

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

* differential mode, one ac run for each driven port, each source's emf 1 V
* Only source levels change between the four runs. Each run takes its own operating
* point, which must be the one read above: at fast_hot a run after a change of the
* balun gain lost its operating point.
ac dec 40 1e8 1e10
let unit_ic = @q.xfe.xlna.xq2a1.qnpn13g2[ic]
if abs(unit_ic/$trim_unit_ic - 1) > 1e-3
  echo "Error: the ac run ran at another operating point than the trimmed part's"
end
set port1_plot = $curplot
let port1 = v(sp)-v(sn)
let port2 = v(loutp)-v(loutn)
alter @vrf[acmag]=0
alter @iport[acmag]=0.01
ac dec 40 1e8 1e10
let unit_ic = @q.xfe.xlna.xq2a1.qnpn13g2[ic]
if abs(unit_ic/$trim_unit_ic - 1) > 1e-3
  echo "Error: the ac run ran at another operating point than the trimmed part's"
end
let s11 = 2*{$port1_plot}.port1 - 1
let s21 = 2*{$port1_plot}.port2
let s12 = 2*(v(sp)-v(sn))
let s22 = 2*(v(loutp)-v(loutn)) - 1
let delta = s11*s22 - s12*s21
let rollett = (1 - mag(s11)^2 - mag(s22)^2 + mag(delta)^2)/(2*mag(s12*s21))
let mu = (1 - mag(s11)^2)/(mag(s22 - delta*conj(s11)) + mag(s12*s21))
meas ac rollett_k_min min rollett
meas ac mu_min min mu

* common mode, port 1 against the board ground and port 2 against the chip ground, so
* that the VCCLNA and ground bond wires are inside the two-port
alter @iport[acmag]=0
alter @vcm[acmag]=1
ac dec 40 1e8 1e10
let unit_ic = @q.xfe.xlna.xq2a1.qnpn13g2[ic]
if abs(unit_ic/$trim_unit_ic - 1) > 1e-3
  echo "Error: the ac run ran at another operating point than the trimmed part's"
end
set port1_cm_plot = $curplot
let port1 = (v(sp)+v(sn))/2 - v(board)
let port2 = (v(loutp)+v(loutn))/2
alter @vcm[acmag]=0
alter @icmp[acmag]=0.02
alter @icmn[acmag]=0.02
ac dec 40 1e8 1e10
let unit_ic = @q.xfe.xlna.xq2a1.qnpn13g2[ic]
if abs(unit_ic/$trim_unit_ic - 1) > 1e-3
  echo "Error: the ac run ran at another operating point than the trimmed part's"
end
let s11 = 2*{$port1_cm_plot}.port1 - 1
let s21 = 2*{$port1_cm_plot}.port2
let s12 = v(sp) + v(sn) - 2*v(board)
let s22 = v(loutp) + v(loutn) - 1
let delta = s11*s22 - s12*s21
let rollett = (1 - mag(s11)^2 - mag(s22)^2 + mag(delta)^2)/(2*mag(s12*s21))
let mu = (1 - mag(s11)^2)/(mag(s22 - delta*conj(s11)) + mag(s12*s21))
meas ac rollett_k_min_cm min rollett
meas ac mu_min_cm min mu
.endc
.end
