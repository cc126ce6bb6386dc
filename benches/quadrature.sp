quadrature: LO phase at the I and Q quad bases from the divider and both LO buffers
.include ../spice/board.spice

.param flo=1.575e9 fclock={2*flo} tclock={1/fclock}
.param aclock=125m tedge=60p
.param tsettle=10n periods=15 tstop={tsettle+periods/flo}
.param degree=0.0174532925

* supply through its pins, sources returned to the board ground
VSUP supply board {vdd}
XPVDD supply vdd 0 pin
XPGND board ground_pin
VDIV vdd vdd_divider 0
VBUFI vdd vdd_buffer_i 0
VBUFQ vdd vdd_buffer_q 0

* bias cell at the middle code
XBIAS vb casc imixi imixq iloi iloq idiv trim3 trim2 trim1 trim0 en core core shift shift vdd 0 ptat_bias
VTRIMHIGH logic1 0 {vlogic}
RTRIM3 logic1 trim3 1k
RTRIM2 0 trim2 1k
RTRIM1 0 trim1 1k
RTRIM0 0 trim0 1k
REN logic1 en 1k

* lna base current through the two 20 k isolation resistors
RVB vb 0 200k

* lna cascode base, its divider and diodes as in the lna
RCASCT vdd casc 4.63k
RCASCB casc dtop 3.5k
XQCASC1 dtop dtop dmid 0 npn13G2 Nx=1
XQCASC2 dmid dmid 0 0 npn13G2 Nx=1
CCASC casc 0 5p

* lna output, its tank resistance and capacitance, no rf
RTANKP vdd rfp 530
RTANKN vdd rfn 530
CTANK rfp rfn 1.19p

* 2 x lo generator, 50 ohm a side, 500 mVpp differential
* Each trapezoid starts at its mid level, so the coupling capacitors hold no offset from
* the operating point. One that starts at its low level leaves a duty-cycle error that
* decays with 5 kohm and 1 pF and read as 2.3 deg at 10 ns.
VLOP lop_src board pwl(0 0 {tedge/2} {aclock} {tclock/2-tedge/2} {aclock} {tclock/2+tedge/2} {-aclock} {tclock-tedge/2} {-aclock} {tclock} 0) r=0
VLON lon_src board pwl(0 0 {tedge/2} {-aclock} {tclock/2-tedge/2} {-aclock} {tclock/2+tedge/2} {aclock} {tclock-tedge/2} {aclock} {tclock} 0) r=0
RLOP lop_src lop 50
RLON lon_src lon 50

* blocks
XDIV lop lon lip lin lqp lqn idiv vdd_divider 0 divider
XLOI lip lin loip loin iloi vdd_buffer_i 0 lo_buffer
XLOQ lqp lqn loqp loqn iloq vdd_buffer_q 0 lo_buffer
XMIXI rfp rfn loip loin ifip ifin imixi vdd 0 mixer
XMIXQ rfp rfn loqp loqn ifqp ifqn imixq vdd 0 mixer
XLPI ifip ifin bbip bbin 0 lowpass
XLPQ ifqp ifqn bbqp bbqn 0 lowpass

* est. wire, as in the top level
XWRFP rfp 0 cparasitic c=30f
XWRFN rfn 0 cparasitic c=30f
XWLOIP loip 0 cparasitic c=20f
XWLOIN loin 0 cparasitic c=20f
XWLOQP loqp 0 cparasitic c=20f
XWLOQN loqn 0 cparasitic c=20f
XWMIXI imixi 0 cparasitic c=40f
XWMIXQ imixq 0 cparasitic c=40f
XWLOI iloi 0 cparasitic c=40f
XWLOQ iloq 0 cparasitic c=40f
XWDIV idiv 0 cparasitic c=40f

* baseband pins
CBBIP bbip 0 2p
CBBIN bbin 0 2p
RBBI bbip bbin 20k
CBBQP bbqp 0 2p
CBBQN bbqn 0 2p
RBBQ bbqp bbqn 20k

* lo fundamental at each quad
BIC ic 0 v={(v(loip)-v(loin))*cos(2*pi*flo*time)}
BIS is 0 v={(v(loip)-v(loin))*sin(2*pi*flo*time)}
BQC qc 0 v={(v(loqp)-v(loqn))*cos(2*pi*flo*time)}
BQS qs 0 v={(v(loqp)-v(loqn))*sin(2*pi*flo*time)}

* Sparse, because KLU lost the operating point of tt sample 3. 5 ps steps read 0.1 deg
* below 2 ps at tt sample 1 in 30 s rather than 55 s.
.save v(ic) v(is) v(qc) v(qs) v(loip) v(loin) v(loqp) v(loqn) v(lop) v(lon) i(vdiv) i(vbufi) i(vbufq)
.tran 5p {tstop} 0 5p

.meas tran i_cos integ v(ic) from={tsettle} to={tstop}
.meas tran i_sin integ v(is) from={tsettle} to={tstop}
.meas tran q_cos integ v(qc) from={tsettle} to={tstop}
.meas tran q_sin integ v(qs) from={tsettle} to={tstop}

* Q lagging I by exactly 90 deg gives lag_cos > 0 and lag_sin = 0
.meas tran lag_cos param='q_sin*i_cos-q_cos*i_sin'
.meas tran lag_sin param='q_cos*i_cos+q_sin*i_sin'
.meas tran fundamental_i_mvpp param='4e3/(tstop-tsettle)*sqrt(i_cos^2+i_sin^2)'
.meas tran fundamental_q_mvpp param='4e3/(tstop-tsettle)*sqrt(q_cos^2+q_sin^2)'

* A divider that does not divide leaves no LO fundamental, and its phase is then reported
* as 180 deg rather than read from noise.
.meas tran divides param='ternary_fcn(min(fundamental_i_mvpp, fundamental_q_mvpp) > 100, 1, 0)'
.meas tran error_raw param='ternary_fcn(lag_cos > 0, 0, ternary_fcn(lag_sin >= 0, -180, 180)) - atan(lag_sin/lag_cos)/degree'
.meas tran phase_error_signed_deg param='ternary_fcn(divides > 0.5, error_raw, 180)'
.meas tran phase_error_deg param='abs(phase_error_signed_deg)'

* lo at the quads and at the pins
.meas tran quad_i_vpp pp par('v(loip)-v(loin)') from={tsettle} to={tstop}
.meas tran quad_q_vpp pp par('v(loqp)-v(loqn)') from={tsettle} to={tstop}
.meas tran clock_pins_vpp pp par('v(lop)-v(lon)') from={tsettle} to={tstop}
.meas tran quad_i_mvpp param='1e3*quad_i_vpp'
.meas tran quad_q_mvpp param='1e3*quad_q_vpp'
.meas tran clock_pins_mvpp param='1e3*clock_pins_vpp'

* supply currents
.meas tran divider_avg avg i(vdiv) from={tsettle} to={tstop}
.meas tran buffer_i_avg avg i(vbufi) from={tsettle} to={tstop}
.meas tran buffer_q_avg avg i(vbufq) from={tsettle} to={tstop}
.meas tran divider_ma param='1e3*divider_avg'
.meas tran buffer_i_ma param='1e3*buffer_i_avg'
.meas tran buffer_q_ma param='1e3*buffer_q_avg'

.end
