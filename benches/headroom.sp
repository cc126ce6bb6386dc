headroom: collector-emitter voltage of every HBT at the operating point
.include ../spice/tokl1fe.spice
.include ../spice/board.spice

.param flo=1.575e9 frf={flo+1e6} alo=125m
.param dividing=0

* set to 1 where a row asks for the LO running
.csparam dividing={dividing}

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

* A 1 Tohm shunt on every node (2.75 pA at VDD) gives KLU a pivot on nodes that carry
* almost no current, where a circuit with its cascode divider tied to ground found no
* operating point at tt, -20 C and 2.75 V.
.options method=trap reltol=1e-3 klu rshunt=1e12

.control
* the sense copy's drain voltage and saturation voltage are kept from every analysis
save all @n.xmsense.nsg13_hv_pmos[vds] @n.xmsense.nsg13_hv_pmos[vdss]

* trim at 27 C and 2.5 V as the tester does, then continue to this point; the operating
* point is the continuation's last point, which the headroom script reads
set trim_keep_path
.include production_trim.inc
let code = $trim_code
print code
let last = length(v(vdd)) - 1

* saturation margin of the PMOS cascode that feeds the replica collector
let sense_vds = @n.xmsense.nsg13_hv_pmos[vds]
let sense_vdss = @n.xmsense.nsg13_hv_pmos[vdss]
let pmos_cascode_margin_v = abs(sense_vds[last]) - sense_vdss[last]
print pmos_cascode_margin_v

* replica and level shift against the 0.5 to 1.45 V window of the headroom plan
let replica_vce_v = v(xfe.xbias.x)[last] - v(xfe.xbias.cr)[last]
let follower_vce_v = v(xfe.xbias.fc)[last] - v(xfe.shift)[last]
let tracking_vce_v = v(vdd)[last] - v(xfe.xbias.et)[last]
let sink_vce_v = v(xfe.vb)[last]
let replica_margin_v = min(replica_vce_v - 0.5, 1.45 - replica_vce_v)
let follower_margin_v = min(follower_vce_v - 0.5, 1.45 - follower_vce_v)
let tracking_margin_v = min(tracking_vce_v - 0.5, 1.45 - tracking_vce_v)
let sink_margin_v = min(sink_vce_v - 0.5, 1.45 - sink_vce_v)
print replica_vce_v replica_margin_v follower_vce_v follower_margin_v
print tracking_vce_v tracking_margin_v sink_vce_v sink_margin_v

* the operating point is the continuation's last point
set filetype=ascii
write op.raw all
listing e > listing.txt
let operating_value = -1e3*i(vccl)[last]
set operating_ma = "$&operating_value"

* The divider's tail nodes ride up on each 2 x LO peak while it divides, so the largest
* Vce is read from the waveforms as well. The headroom script judges the last 10 ns,
* 16 clock periods once the divider divides.
if dividing > 0.5
  tran 5p 20n 0 5p
  let tran_op_ma = -1e3*i(vccl)[0]
  let operating_ma = $operating_ma
  if abs(tran_op_ma/operating_ma - 1) > 1e-3
    echo "Error: the transient starts with $&tran_op_ma mA in VCCLNA, the operating point has $&operating_ma mA"
  end
  let lo_pins = v(lop) - v(lon)
  meas tran dividing_lo_vpp pp lo_pins
  set filetype=binary
  write dividing.raw all
end
.endc
.end
