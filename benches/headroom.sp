headroom: collector-emitter voltage of every HBT at the operating point
.include ../spice/tokl1fe.spice
.include ../spice/board.spice

.param flo=1.575e9 frf={flo+1e6} alo=125m

* One board supply for VDD and VCCLNA; VCCL measures the VCCLNA current as the tester
* does. BRAMP is 0 V for every code from 0 up. The trim table sweeps VCODE from -250,
* where BRAMP takes the whole of VSUP, to 0 in 10 mV steps of the supply, and then
* through the codes, so that each DC point starts from the one before (doc/failures.rst,
* operating point of the whole chain).
VSUP supply_set board {vdd}
BRAMP supply supply_set v=-v(supply_set,board)*min(1, max(0, -v(code))/250)
VCCL supply_lna supply 0
XPVDD supply VDD GND pin
XPVCC supply_lna VCCLNA GND pin
XPGND board ground_pin

* trim pins, 1.2 V CMOS from 1 kohm, set by the code on VCODE (0 below code 0)
VCODE code GND 8
BT3 drive3 GND v={vlogic}*floor(max(v(code),0)/8+0.01)
BT2 drive2 GND v={vlogic}*(floor(max(v(code),0)/4+0.01)-2*floor(max(v(code),0)/8+0.01))
BT1 drive1 GND v={vlogic}*(floor(max(v(code),0)/2+0.01)-2*floor(max(v(code),0)/4+0.01))
BT0 drive0 GND v={vlogic}*(floor(max(v(code),0)+0.01)-2*floor(max(v(code),0)/2+0.01))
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

* lo generator at 2 x LO, 50 ohm a side, 500 mVpp differential sine, returned to the board ground
VLOP lop_emf board dc 0 sin(0 {alo} {2*flo})
VLON lon_emf board dc 0 sin(0 {-alo} {2*flo})
RLOP lop_emf LOP 50
RLON lon_emf LON 50

* front end on its board parts
XIN SP SN RFP RFN GND rf_input
XL LEP LEN LOUTP LOUTN LOADTAP GND lna_inductors
XFE RFP RFN LEP LEN LOUTP LOUTN LOADTAP VCCLNA LOP LON BBIP BBIN BBQP BBQN TRIM3 TRIM2 TRIM1 TRIM0 VDD GND tokl1fe

* sense copy of one XMCR finger on the bias cell's own node voltages, because the
* extracted cell keeps no instance of that name; the copies load nothing
ESENSEG sense_g GND xfe.xbias.pc GND 1
ESENSES sense_s GND xfe.xbias.sr GND 1
ESENSED sense_d GND xfe.xbias.x GND 1
ESENSEB sense_b GND VDD GND 1
XMSENSE sense_d sense_g sense_s sense_b sg13_hv_pmos w=10u l=1u ng=1 as=1.9p ad=1.9p ps=10.38u pd=10.38u

* baseband loads
CBBIP BBIP GND 2p
CBBIN BBIN GND 2p
RBBI BBIP BBIN 20k
CBBQP BBQP GND 2p
CBBQN BBQN GND 2p
RBBQ BBQP BBQN 20k

.options method=trap reltol=1e-3

.control
* production trim at 2.5 V and the deck's temperature, as benches/production_trim.inc
* does for the other RF decks, with the table read on a path from 0 V: VCODE from -250
* to 0 raises the supply from 0 V to 2.5 V, and 0 to 15 steps the codes, so points 250
* to 265 are the table. A fresh operating point at 2.5 V and code 0 failed at tt and
* 85 C, the corner and temperature that the other RF decks never run at.
let trim_value = @vsup[dc]
set trim_vdd = "$&trim_value"
alter vsup dc = 2.5
shell rm -f trim_table.txt trim_code.raw
dc vcode -250 15 1
let trim_sweep_current = -i(vccl)[250,265]
let trim_sweep_code = v(code)[250,265]
let trim_value = v(trim_temperature)[0]
set trim_temperature = "$&trim_value"
set trim_plot = $curplot
setplot new
let trim_current = {$trim_plot}.trim_sweep_current
let trim_code = {$trim_plot}.trim_sweep_code
setscale trim_code
wrdata trim_table.txt trim_current
destroy
destroy $trim_plot
shell PYTHONPATH=$ROOT python3 -m tokl1fe.corner_code --temperature $trim_temperature trim_table.txt trim_code.raw
load trim_code.raw
let trim_value = trimcode
set trim_code = "$&trim_value"
let trim_value = trimrange
set trim_range = "$&trim_value"
destroy
let code = $trim_code
print code

* A DC analysis that follows another can land on an unstable branch with the cell part
* started (seen at tt, -20 C, 2.25 V: 0.25 mA), so the circuit is parsed afresh and the
* ramp below starts from a new solution at 0.6 V.
reset
alter vcode dc = $trim_code

* The supply is raised from 0.6 V in 10 mV steps, each DC point starting from the one
* before, as in a slow power-up. A fresh operating point at the corner's supply fails
* gmin and source stepping at some corners, and the transient operating point that
* ngspice then falls back to can leave the PTAT loop in any state. At 0.6 V the cell
* is off, and only its off state is a solution; ramps from 0 V stopped at 0.41 and
* 0.43 V at -20 C, where every HBT carries almost no current.
save all @n.xmsense.nsg13_hv_pmos[vds] @n.xmsense.nsg13_hv_pmos[vdss]
dc vsup 0.6 $trim_vdd 0.01
let points = length(i(vccl))
let lna_op_ma = -1e3*i(vccl)[points-1]
let supply_v = v(supply,board)[points-1]
print supply_v lna_op_ma

* saturation margin of the PMOS cascode that feeds the replica collector
let pmos_cascode_margin_v = abs(@n.xmsense.nsg13_hv_pmos[vds][points-1]) - @n.xmsense.nsg13_hv_pmos[vdss][points-1]
print pmos_cascode_margin_v

* replica and level shift against the 0.5 to 1.45 V window of the headroom plan
let replica_vce_v = v(xfe.xbias.x)[points-1] - v(xfe.xbias.cr)[points-1]
let follower_vce_v = v(xfe.xbias.fc)[points-1] - v(xfe.shift)[points-1]
let tracking_vce_v = v(vdd)[points-1] - v(xfe.xbias.et)[points-1]
let sink_vce_v = v(xfe.vb)[points-1]
let replica_margin_v = min(replica_vce_v - 0.5, 1.45 - replica_vce_v)
let follower_margin_v = min(follower_vce_v - 0.5, 1.45 - follower_vce_v)
let tracking_margin_v = min(tracking_vce_v - 0.5, 1.45 - tracking_vce_v)
let sink_margin_v = min(sink_vce_v - 0.5, 1.45 - sink_vce_v)
print replica_vce_v replica_margin_v follower_vce_v follower_margin_v
print tracking_vce_v tracking_margin_v sink_vce_v sink_margin_v

* A bias cell left without current fails the run: with no raw file the Vce script
* gives no figure. The floor is half of 2 x 1.1 mA x T/300 K.
let lna_floor_ma = 1.1*(v(trim_temperature)[0] + 273.15)/300
if lna_op_ma > lna_floor_ma
  set filetype=ascii
  write op.raw all
else
  echo headroom: the LNA draws $&lna_op_ma mA, below the floor of $&lna_floor_ma mA
end
listing e > listing.txt
.endc
.end
