mixer alone conversion gain, RF at LO + 1 MHz

.param flo=1.575e9 fif=1e6 frf={flo+fif}
.param tlo={1/flo} tedge=80p alo=125m
.param arf=130m
.param tsettle=0.5u tstop=2.5u

* supply and bias
VDD vdd 0 {vdd}
XBIAS vb casc imix imixq ilo iloq idiv trim3 trim2 trim1 trim0 en core core shift shift vdd 0 ptat_bias
* Q-channel and divider references as unit diodes
XQMIXQ imixq imixq 0 0 npn13G2 Nx=1
XQLOQ iloq iloq 0 0 npn13G2 Nx=1
XQDIV idiv idiv 0 0 npn13G2 Nx=1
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

* lna output, its tank resistance and capacitance with the collectors at vdd
VRFP srcp 0 dc {vdd} sin({vdd} {arf/2} {frf} 0 0 0)
VRFN srcn 0 dc {vdd} sin({vdd} {-arf/2} {frf} 0 0 0)
RSRCP srcp rfp 590
RSRCN srcn rfn 590
CTANK rfp rfn 1.17p

* lo generator, 50 ohm a side, 500 mVpp differential
VLOP lop_src 0 pulse({-alo} {alo} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
VLON lon_src 0 pulse({alo} {-alo} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
RLOP lop_src lop 50
RLON lon_src lon 50

* blocks
XMIX rfp rfn loqp loqn ifp ifn imix vdd 0 mixer
XLO lop lon loqp loqn ilo vdd 0 lo_buffer
XLP ifp ifn bbp bbn 0 lowpass

* est. wire, as in the top level
XWRFP rfp 0 cparasitic c=30f
XWRFN rfn 0 cparasitic c=30f
XWLOP loqp 0 cparasitic c=20f
XWLON loqn 0 cparasitic c=20f
XWMIX imix 0 cparasitic c=40f
XWLO ilo 0 cparasitic c=40f

* baseband pins
CBBP bbp 0 2p
CBBN bbn 0 2p
RBB bbp bbn 20k

* quadrature products
BRFC rfc 0 v={(v(rfp)-v(rfn))*cos(2*pi*frf*time)}
BRFS rfs 0 v={(v(rfp)-v(rfn))*sin(2*pi*frf*time)}
BBBC bbc 0 v={(v(bbp)-v(bbn))*cos(2*pi*fif*time)}
BBBS bbs 0 v={(v(bbp)-v(bbn))*sin(2*pi*fif*time)}

.save v(rfc) v(rfs) v(bbc) v(bbs) v(loqp) v(loqn) i(vdd)
.options klu
.tran 15p {tstop} 0 15p

* the window holds 2 IF periods and 3152 RF periods
.meas tran rf_cos integ v(rfc) from={tsettle} to={tstop}
.meas tran rf_sin integ v(rfs) from={tsettle} to={tstop}
.meas tran bb_cos integ v(bbc) from={tsettle} to={tstop}
.meas tran bb_sin integ v(bbs) from={tsettle} to={tstop}
.meas tran rf_mv param='2e3/(tstop-tsettle)*sqrt(rf_cos^2+rf_sin^2)'
.meas tran gain_db param='20*log10(sqrt(bb_cos^2+bb_sin^2)/sqrt(rf_cos^2+rf_sin^2))'
.meas tran lo_vpp pp par('v(loqp)-v(loqn)') from={tsettle} to={tsettle+20n}
.meas tran idd avg i(vdd) from={tsettle} to={tstop}
.meas tran supply_ma param='-1e3*idd'

.end
