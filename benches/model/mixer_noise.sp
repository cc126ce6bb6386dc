mixer block: rf gain and noise with the quad held one way, and the output network
.include mixer_common.inc

.param code=8 flo=1.575e9 arf=0 phase=0 quad_cm=2

* quiet LO pins
RLOP lop 0 50
RLON lon 0 50

* quad held fully one way
BQP loqp 0 v={quad_cm}+0.2
BQN loqn 0 v={quad_cm}-0.2

* differential test current into the baseband pins
IINJ bbn bbp dc 0 ac 0

.control
* the operating point with the quad held failed with the default gmin factor of 10,
* and a factor of 2 steps more gently
option gminfactor=2
* rf pins to the IF nodes at the rf, and the noise there
alter vrfp ac = 1
alter vrfn ac = -1
ac lin 1 1.575e9 1.575e9
let static_gain = abs((v(ifp)-v(ifn))/(v(rfp)-v(rfn)))
echo "static_gain = $&static_gain"
destroy all
noise v(ifp,ifn) vrfp lin 1 1.575e9 1.575e9
let static_noise = onoise_spectrum^2
echo "static_noise = $&static_noise"
destroy all
alter vrfp ac = 0
alter vrfn ac = 0

* output network from the baseband pins, with the baseband load in place
alter iinj ac = 1
foreach frequency 1e3 1e6
  ac lin 1 $frequency $frequency
  let bb = v(bbp)-v(bbn)
  let if = v(ifp)-v(ifn)
  let bb_re = real(bb)
  let bb_im = imag(bb)
  let if_re = real(if)
  let if_im = imag(if)
  echo "inject_$frequency = $&bb_re $&bb_im $&if_re $&if_im"
  destroy all
end
.endc
.end
