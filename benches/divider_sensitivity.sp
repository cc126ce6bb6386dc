divider_sensitivity: least 2 x LO amplitude at LOP/LON that still divides into quadrature
.include ../spice/board.spice

.param flo=1.575e9 fclock={2*flo} tclock={1/fclock}
.param tedge=60p
.param tsettle=5n periods=8 tstop={tsettle+periods/flo}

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

* 2 x lo generator, 50 ohm a side, VAMPLITUDE the peak EMF of each side
* The trapezoid starts at its mid level, so the coupling capacitors hold no offset.
VSHAPE shape 0 pwl(0 0 {tedge/2} 1 {tclock/2-tedge/2} 1 {tclock/2+tedge/2} -1 {tclock-tedge/2} -1 {tclock} 0) r=0
VAMPLITUDE amplitude 0 250m
BLOP lop_src board v=v(shape)*v(amplitude)
BLON lon_src board v=-v(shape)*v(amplitude)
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

.csparam flo={flo}
.csparam tsettle={tsettle}
.csparam tstop={tstop}
* KLU with a 1 Tohm shunt on every node (2.75 pA at VDD): on Sparse each step with the
* extracted bias cell took minutes at slow_cold, and KLU without the shunt had lost an
* operating point.
.options klu rshunt=1e12
.save v(ic) v(is) v(qc) v(qs) v(lop) v(lon) v(loip) v(loin)

* Each step is a fresh transient at 3 dB less amplitude than the one before, from
* 500 mVpp of differential EMF down to none, and the search stops at the first step that fails. A step passes
* when six periods at the I quad span six LO periods within 0.2 %, both quads carry at
* least 400 mVpp of LO fundamental and Q lags I by 90 deg within 2 deg. The period test
* is there because the latch pair is a quadrature oscillator of its own, which must not
* pass for division when it runs free near the LO.
.control
set settle = "$&tsettle"
set stop = "$&tstop"
set lo = "$&flo"
let window_length = tstop - tsettle
set window = "$&window_length"
set least = 0
foreach emf 125m 88.4m 62.5m 44.2m 31.25m 22.1m 15.6m 11m 7.8m 5.5m 0
  alter vamplitude dc = $emf
  tran 3p $stop 0 3p
  meas tran i_cos integ v(ic) from=$settle to=$stop
  meas tran i_sin integ v(is) from=$settle to=$stop
  meas tran q_cos integ v(qc) from=$settle to=$stop
  meas tran q_sin integ v(qs) from=$settle to=$stop
  let pins = v(lop)-v(lon)
  let quad_i = v(loip)-v(loin)
  let span = 0
  meas tran span trig quad_i val=0 rise=1 td=$settle targ quad_i val=0 rise=7 td=$settle
  meas tran pins_vpp pp pins from=$settle to=$stop
  let fundamental_i = 4e3/$window*sqrt(i_cos^2+i_sin^2)
  let fundamental_q = 4e3/$window*sqrt(q_cos^2+q_sin^2)
  let lag_cos = q_sin*i_cos-q_cos*i_sin
  let lag_sin = q_cos*i_cos+q_sin*i_sin
  let pins_mvpp = 1e3*pins_vpp
  echo at $&pins_mvpp mVpp: fundamental $&fundamental_i and $&fundamental_q mVpp
  let period_error = abs(span*$lo/6-1)
  echo period error $&period_error
  if period_error > 2e-3
    break
  end
  if fundamental_i < 400
    break
  end
  if fundamental_q < 400
    break
  end
  if lag_cos <= 0
    break
  end
  let error = abs(atan(lag_sin/lag_cos))*180/pi
  echo error $&error deg
  if error > 2
    break
  end
  set least = "$&pins_mvpp"
end
let min_amplitude_mvpp = $least
if min_amplitude_mvpp > 0
  print min_amplitude_mvpp
else
  echo no amplitude divides
end
.endc

.end
