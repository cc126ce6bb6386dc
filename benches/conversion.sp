conversion: whole front end, both channels, RF at LO + 1 MHz, gain referred to RFP/RFN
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

* enable, 1.2 V CMOS from 1 kohm
VEN enable GND {vlogic}
REN enable EN 1k

* rf source, -50 dBm available from 100 ohm differential
VRFP srcp_emf board dc 0 sin(0 1.4142m {frf})
VRFN srcn_emf board dc 0 sin(0 -1.4142m {frf})
RSP srcp_emf SP 50
RSN srcn_emf SN 50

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

* quadrature products
BRFC rfc GND v={(v(RFP)-v(RFN))*cos(2*pi*frf*time)}
BRFS rfs GND v={(v(RFP)-v(RFN))*sin(2*pi*frf*time)}
BSRC src_c GND v={(v(SP)-v(SN))*cos(2*pi*frf*time)}
BSRS src_s GND v={(v(SP)-v(SN))*sin(2*pi*frf*time)}
BBIC bbic GND v={(v(BBIP)-v(BBIN))*cos(2*pi*fif*time)}
BBIS bbis GND v={(v(BBIP)-v(BBIN))*sin(2*pi*fif*time)}
BBQC bbqc GND v={(v(BBQP)-v(BBQN))*cos(2*pi*fif*time)}
BBQS bbqs GND v={(v(BBQP)-v(BBQN))*sin(2*pi*fif*time)}

.save v(rfc) v(rfs) v(src_c) v(src_s) v(bbic) v(bbis) v(bbqc) v(bbqs) i(vsup) i(vccl) v(supply) v(board)
.save v(lop) v(lon) v(xfe.loip) v(xfe.loin) v(xfe.loqp) v(xfe.loqn)
.save v(bbip) v(bbin) v(bbqp) v(bbqn)

* 12.5 ps steps hold 25 points of the 2 x LO clock. At 20 ps the time step collapsed at
* fast_hot within the first 2 ns, wherever the divider's edges fell between steps. Against
* 10 ps, 12.5 ps moved every figure by less than 0.03 dB at the three corners, while 15 ps
* moved the LO swing at the quads by 0.1 dB at fast_hot. Gear at reltol 1e-4 took 3.5
* times as long as the default tolerance on a 100 ns copy of the I-channel deck.
* KLU factors the chain 1.36 times faster than Sparse, whose pivot order at fast_hot
* also needed pivrel 1e-5; the deck has no .noise, which KLU breaks
.options method=trap reltol=1e-3 klu

.control
.include production_trim.inc
let code = $trim_code
let code_out_of_range = $trim_range
print code code_out_of_range

* two IF periods after the settling
set tsettle = 0.3e-6
set tstop = 2.3e-6
tran 12.5p $tstop 0 12.5p
let tsettle = $tsettle
let tstop = $tstop

* the transient's own operating point must be the continuation's
let tran_op_ma = -1e3*i(vccl)[0]
let trim_path_ma = $trim_path_ma
if abs(tran_op_ma/trim_path_ma - 1) > 1e-3
  echo "Error: the transient starts with $&tran_op_ma mA in VCCLNA, the continuation ended at $&trim_path_ma mA"
end

* The window holds two IF periods and 3152 RF periods after 0.3 us. The low-pass (34 ns)
* has settled by then to 1e-4, the bias starts at the continuation's operating point, and
* the divider divides within its first few clock periods.
let window_start_us = 1e6*tsettle
let window_stop_us = 1e6*tstop
meas tran rf_cos integ v(rfc) from=$tsettle to=$tstop
meas tran rf_sin integ v(rfs) from=$tsettle to=$tstop
meas tran src_cos integ v(src_c) from=$tsettle to=$tstop
meas tran src_sin integ v(src_s) from=$tsettle to=$tstop
meas tran bbi_cos integ v(bbic) from=$tsettle to=$tstop
meas tran bbi_sin integ v(bbis) from=$tsettle to=$tstop
meas tran bbq_cos integ v(bbqc) from=$tsettle to=$tstop
meas tran bbq_sin integ v(bbqs) from=$tsettle to=$tstop
meas tran isup avg i(vsup) from=$tsettle to=$tstop
meas tran ilna avg i(vccl) from=$tsettle to=$tstop
let lo_pins = v(lop) - v(lon)
let lo_quad_i = v(xfe.loip) - v(xfe.loin)
let lo_quad_q = v(xfe.loqp) - v(xfe.loqn)
meas tran lo_pins_vpp pp lo_pins from=$tsettle to=$tstop
meas tran lo_quad_i_vpp pp lo_quad_i from=$tsettle to=$tstop
meas tran lo_quad_q_vpp pp lo_quad_q from=$tsettle to=$tstop

* baseband offsets, the mean over whole IF periods
let bb_i = v(bbip) - v(bbin)
let bb_q = v(bbqp) - v(bbqn)
meas tran bb_i_mean avg bb_i from=$tsettle to=$tstop
meas tran bb_q_mean avg bb_q from=$tsettle to=$tstop

* settling check, the I channel over each IF period alone
let tmiddle = (tsettle + tstop)/2
meas tran first_cos integ v(bbic) from=$&tsettle to=$&tmiddle
meas tran first_sin integ v(bbis) from=$&tsettle to=$&tmiddle
meas tran second_cos integ v(bbic) from=$&tmiddle to=$&tstop
meas tran second_sin integ v(bbis) from=$&tmiddle to=$&tstop
let settling_db = 20*log10(sqrt(second_cos^2 + second_sin^2)/sqrt(first_cos^2 + first_sin^2))

* amplitudes, and the baseband phasors as cos and -sin products
let window = tstop - tsettle
let rf_mv = 2e3*sqrt(rf_cos^2 + rf_sin^2)/window
let bb_mv = 2e3*sqrt(bbi_cos^2 + bbi_sin^2)/window
let bb_q_mv = 2e3*sqrt(bbq_cos^2 + bbq_sin^2)/window
let gain_db = 20*log10(bb_mv/rf_mv)
let gain_q_db = 20*log10(bb_q_mv/rf_mv)
let iq_gain_error_db = abs(gain_q_db - gain_db)
let phasor_i = bbi_cos - j(bbi_sin)
let phasor_q = bbq_cos - j(bbq_sin)
let iq_phase_error_signed_deg = 180/pi*ph(phasor_q/phasor_i) - 90
let iq_phase_error_deg = abs(iq_phase_error_signed_deg)
let rf_ratio_db = 20*log10(sqrt(rf_cos^2 + rf_sin^2)/sqrt(src_cos^2 + src_sin^2))
let supply_ma = -1e3*isup
let vccl_ma = -1e3*ilna
let lo_pins_mvpp = 1e3*lo_pins_vpp
let lo_quad_i_mvpp = 1e3*lo_quad_i_vpp
let lo_quad_q_mvpp = 1e3*lo_quad_q_vpp
let offset_i_mv = 1e3*bb_i_mean
let offset_q_mv = 1e3*bb_q_mean
print window_start_us window_stop_us
print gain_db gain_q_db iq_gain_error_db iq_phase_error_deg iq_phase_error_signed_deg
print offset_i_mv offset_q_mv
print rf_ratio_db supply_ma vccl_ma lo_pins_mvpp lo_quad_i_mvpp lo_quad_q_mvpp rf_mv bb_mv bb_q_mv settling_db
.endc
.end
