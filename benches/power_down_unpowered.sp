power_down_unpowered: whole front end ramped up with EN and the trim pins at 0 V, supply current
.include ../spice/tokl1fe.spice
.include ../spice/board.spice

* one board supply, ramped from zero, with VDD and VCCLNA read apart
VSUP supply board pwl(0 0 10u {vdd})
VVDD supply supply_vdd 0
VCCL supply supply_lna 0
XPVDD supply_vdd VDD GND pin
XPVCC supply_lna VCCLNA GND pin
XPGND board ground_pin

* unpowered logic domain, so EN and every trim pin sit at 0 V through 1 kohm
RT3 TRIM3 GND 1k
RT2 TRIM2 GND 1k
RT1 TRIM1 GND 1k
RT0 TRIM0 GND 1k
REN EN GND 1k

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

.options klu interp

.control
* the last microsecond of 20 us after the end of the ramp, at 50 ns steps
save i(vvdd) i(vccl)
save @q.xfe.xlna.xqd2.qnpn13g2[ie] @n.xmsense.nsg13_hv_pmos[ids]
save @n.xfe.xdiv.xrbias.nr1[ibody] @n.xfe.xdiv.xrcc.nr1[ibody]
save @n.xfe.xdiv.xrmp.nr1[ibody] @n.xfe.xdiv.xrmn.nr1[ibody] @n.xfe.xdiv.xrsp.nr1[ibody] @n.xfe.xdiv.xrsn.nr1[ibody]
save @n.xfe.xloi.xrbias.nr1[ibody] @n.xfe.xloi.xrc.nr1[ibody]
save @n.xfe.xloq.xrbias.nr1[ibody] @n.xfe.xloq.xrc.nr1[ibody]
save @n.xfe.xmixi.xrlp.nr1[ibody] @n.xfe.xmixi.xrln.nr1[ibody]
save @n.xfe.xmixq.xrlp.nr1[ibody] @n.xfe.xmixq.xrln.nr1[ibody]
tran 50n 30u 29u

* branches, over the last microsecond
meas tran vdd_a avg i(vvdd) from=29u to=30u
meas tran vccl_a avg i(vccl) from=29u to=30u
let divider_branch = -(@n.xfe.xdiv.xrbias.nr1[ibody] + @n.xfe.xdiv.xrcc.nr1[ibody] + @n.xfe.xdiv.xrmp.nr1[ibody] + @n.xfe.xdiv.xrmn.nr1[ibody] + @n.xfe.xdiv.xrsp.nr1[ibody] + @n.xfe.xdiv.xrsn.nr1[ibody])
let lo_buffer_i_branch = -(@n.xfe.xloi.xrbias.nr1[ibody] + @n.xfe.xloi.xrc.nr1[ibody])
let lo_buffer_q_branch = -(@n.xfe.xloq.xrbias.nr1[ibody] + @n.xfe.xloq.xrc.nr1[ibody])
let mixer_i_branch = -(@n.xfe.xmixi.xrlp.nr1[ibody] + @n.xfe.xmixi.xrln.nr1[ibody])
let mixer_q_branch = -(@n.xfe.xmixq.xrlp.nr1[ibody] + @n.xfe.xmixq.xrln.nr1[ibody])
let lna_divider_branch = -@q.xfe.xlna.xqd2.qnpn13g2[ie]
let pullup_branch = abs(@n.xmsense.nsg13_hv_pmos[ids])
meas tran lna_divider_a avg lna_divider_branch from=29u to=30u
meas tran pullup_a avg pullup_branch from=29u to=30u
meas tran divider_a avg divider_branch from=29u to=30u
meas tran lo_buffer_i_a avg lo_buffer_i_branch from=29u to=30u
meas tran lo_buffer_q_a avg lo_buffer_q_branch from=29u to=30u
meas tran mixer_i_a avg mixer_i_branch from=29u to=30u
meas tran mixer_q_a avg mixer_q_branch from=29u to=30u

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

echo "supply_ua = $&supply_ua"
.endc
.end
