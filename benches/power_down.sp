power_down: whole front end with EN falling after start-up, supply current and every HBT with EN low
.include ../spice/tokl1fe.spice
.include ../spice/board.spice

* one board supply, ramped from zero, with VDD and VCCLNA read apart
VSUP supply board pwl(0 0 10u {vdd})
VVDD supply supply_vdd 0
VCCL supply supply_lna 0
XPVDD supply_vdd VDD GND pin
XPVCC supply_lna VCCLNA GND pin
XPGND board ground_pin

* trim code 8, the middle of the range, held through power-down
VT3 logic GND pwl(0 0 10u {vlogic})
RT3 logic TRIM3 1k
RT2 TRIM2 GND 1k
RT1 TRIM1 GND 1k
RT0 TRIM0 GND 1k

* enable, 1.2 V CMOS from 1 kohm, up with the supply and down at 20 us in 10 ns
VEN enable GND pwl(0 0 10u {vlogic} 20u {vlogic} 20.01u 0)
REN enable EN 1k

* quiet rf and lo sources, 50 ohm a side
RSP SP board 50
RSN SN board 50
RLOP LOP board 50
RLON LON board 50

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

* sense copy of the EN pull-up XMPU on the bias cell's own node voltages, because the
* extracted cell keeps no instance of that name; the copy loads nothing
ESENSED sense_d GND xfe.xbias.pd GND 1
ESENSES sense_s GND VDD GND 1
XMSENSE sense_d GND sense_s sense_s sg13_hv_pmos w=0.5u l=20u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u

* running supply current, its mean over the microsecond before EN falls, in mA on v(running)
* Only the last microsecond is kept from the transient, so the running state is
* integrated here while it lasts.
VWINDOW window GND pwl(0 0 18.999u 0 19u 1 19.999u 1 20u 0)
BRUN GND running i=(i(vvdd)+i(vccl))*v(window)
CRUN running GND 1n
RRUN running GND 1e12

.options klu interp

.control
* only the last microsecond is written, at 50 ns steps
save allv i(vvdd) i(vccl)
save @q.xfe.xlna.xqd2.qnpn13g2[ie] @n.xmsense.nsg13_hv_pmos[ids]
save @n.xfe.xdiv.xrbias.nr1[ibody] @n.xfe.xdiv.xrcc.nr1[ibody]
save @n.xfe.xdiv.xrmp.nr1[ibody] @n.xfe.xdiv.xrmn.nr1[ibody] @n.xfe.xdiv.xrsp.nr1[ibody] @n.xfe.xdiv.xrsn.nr1[ibody]
save @n.xfe.xloi.xrbias.nr1[ibody] @n.xfe.xloi.xrc.nr1[ibody]
save @n.xfe.xloq.xrbias.nr1[ibody] @n.xfe.xloq.xrc.nr1[ibody]
save @n.xfe.xmixi.xrlp.nr1[ibody] @n.xfe.xmixi.xrln.nr1[ibody]
save @n.xfe.xmixq.xrlp.nr1[ibody] @n.xfe.xmixq.xrln.nr1[ibody]
tran 50n 40u 39u
set filetype=ascii
write enable_low.raw
listing e > listing.txt

* the part must have run before EN fell
let running_ma = v(running)[0]
echo "running_ma = $&running_ma"

* branches with EN low, over the last microsecond
meas tran vdd_a avg i(vvdd) from=39u to=40u
meas tran vccl_a avg i(vccl) from=39u to=40u
let divider_branch = -(@n.xfe.xdiv.xrbias.nr1[ibody] + @n.xfe.xdiv.xrcc.nr1[ibody] + @n.xfe.xdiv.xrmp.nr1[ibody] + @n.xfe.xdiv.xrmn.nr1[ibody] + @n.xfe.xdiv.xrsp.nr1[ibody] + @n.xfe.xdiv.xrsn.nr1[ibody])
let lo_buffer_i_branch = -(@n.xfe.xloi.xrbias.nr1[ibody] + @n.xfe.xloi.xrc.nr1[ibody])
let lo_buffer_q_branch = -(@n.xfe.xloq.xrbias.nr1[ibody] + @n.xfe.xloq.xrc.nr1[ibody])
let mixer_i_branch = -(@n.xfe.xmixi.xrlp.nr1[ibody] + @n.xfe.xmixi.xrln.nr1[ibody])
let mixer_q_branch = -(@n.xfe.xmixq.xrlp.nr1[ibody] + @n.xfe.xmixq.xrln.nr1[ibody])
let lna_divider_branch = -@q.xfe.xlna.xqd2.qnpn13g2[ie]
let pullup_branch = abs(@n.xmsense.nsg13_hv_pmos[ids])
meas tran lna_divider_a avg lna_divider_branch from=39u to=40u
meas tran pullup_a avg pullup_branch from=39u to=40u
meas tran divider_a avg divider_branch from=39u to=40u
meas tran lo_buffer_i_a avg lo_buffer_i_branch from=39u to=40u
meas tran lo_buffer_q_a avg lo_buffer_q_branch from=39u to=40u
meas tran mixer_i_a avg mixer_i_branch from=39u to=40u
meas tran mixer_q_a avg mixer_q_branch from=39u to=40u

let supply_ua = 1e6 * (vdd_a + vccl_a)
let vccl_ua = 1e6 * vccl_a
let vdd_ua = 1e6 * vdd_a
let lna_divider_ua = 1e6 * lna_divider_a
let pullup_ua = 1e6 * pullup_a
let divider_ua = 1e6 * divider_a
let lo_buffer_i_ua = 1e6 * lo_buffer_i_a
let lo_buffer_q_ua = 1e6 * lo_buffer_q_a
let mixer_i_ua = 1e6 * mixer_i_a
let mixer_q_ua = 1e6 * mixer_q_a
let bias_ua = vdd_ua - lna_divider_ua - divider_ua - lo_buffer_i_ua - lo_buffer_q_ua - mixer_i_ua - mixer_q_ua
echo "branch_lna_vccl_ua = $&vccl_ua"
echo "branch_lna_divider_ua = $&lna_divider_ua"
echo "branch_bias_ua = $&bias_ua"
echo "branch_bias_pullup_ua = $&pullup_ua"
echo "branch_divider_ua = $&divider_ua"
echo "branch_lo_buffer_i_ua = $&lo_buffer_i_ua"
echo "branch_lo_buffer_q_ua = $&lo_buffer_q_ua"
echo "branch_mixer_i_ua = $&mixer_i_ua"
echo "branch_mixer_q_ua = $&mixer_q_ua"
echo "branch_vdd_ua = $&vdd_ua"

* a part that never ran shows no power-down, so it fails here
if running_ma < 5
  echo "power_down: the part was not running before EN fell"
  let supply_ua = 1e6
end
echo "supply_ua = $&supply_ua"
.endc
.end
