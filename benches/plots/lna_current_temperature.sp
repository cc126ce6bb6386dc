lna_current_temperature: trimmed LNA current from -20 to 85 C at 2.25, 2.5 and 2.75 V
.include ../../spice/tokl1fe.spice
.include ../../spice/board.spice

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
.include ../production_trim.inc
let code = $trim_code
print code

* trimmed part from 27 C to each end at each supply
* Each sweep starts from a fresh operating point at 27 C, where the code table was read,
* and steps 1 K at a time, because a fresh point at either end can leave the PTAT cell off.
foreach supply 2.25 2.50 2.75
  alter vsup dc = $supply
  dc temp 27 85 1
  let current = -1e3*i(vccl)
  if current[0] < 1.1
    echo "Error: the LNA draws $&current[0] mA at 27 C and $supply V, below half of 2.2 mA"
  end
  wrdata current_{$supply}v_hot.txt current
  destroy

  dc temp 27 -20 -1
  let current = -1e3*i(vccl)
  if current[0] < 1.1
    echo "Error: the LNA draws $&current[0] mA at 27 C and $supply V, below half of 2.2 mA"
  end
  wrdata current_{$supply}v_cold.txt current
  destroy
end
.endc
.end
