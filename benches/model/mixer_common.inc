* supply, bias cell at the code of the LNA's trim, and the LNA's loads on the bias lines
VDD vdd 0 {vdd}
XBIAS vb casc imix imixq ilo iloq idiv trim3 trim2 trim1 trim0 en core core shift shift vdd 0 ptat_bias
* Q-channel and divider references as unit diodes
XQMIXQ imixq imixq 0 0 npn13G2 Nx=1
XQLOQ iloq iloq 0 0 npn13G2 Nx=1
XQDIV idiv idiv 0 0 npn13G2 Nx=1
BT3 drive3 0 v={vlogic}*floor(code/8+0.01)
BT2 drive2 0 v={vlogic}*(floor(code/4+0.01)-2*floor(code/8+0.01))
BT1 drive1 0 v={vlogic}*(floor(code/2+0.01)-2*floor(code/4+0.01))
BT0 drive0 0 v={vlogic}*(floor(code+0.01)-2*floor(code/2+0.01))
RT3 drive3 trim3 1k
RT2 drive2 trim2 1k
RT1 drive1 trim1 1k
RT0 drive0 trim0 1k

* enable, 1.2 V CMOS from 1 kohm
VEN enable 0 {vlogic}
REN enable en 1k

* lna base current through the two 20 k isolation resistors
RVB vb 0 200k

* lna cascode base, its divider and diodes as in the lna
RCASCT vdd casc 4.63k
RCASCB casc dtop 3.5k
XQCASC1 dtop dtop dmid 0 npn13G2 Nx=1
XQCASC2 dmid dmid 0 0 npn13G2 Nx=1
CCASC casc 0 5p

* lna output as the mixer's source: its tank resistance and capacitance, noiseless
* because the lna block counts its own noise
VRFCM rfcm 0 {vdd}
VRFP srcp rfcm dc 0 ac 0 sin(0 {arf/2} {flo} 0 0 {phase})
VRFN srcn rfcm dc 0 ac 0 sin(0 {-arf/2} {flo} 0 0 {phase})
RSRCP srcp rfp 590 noisy=0
RSRCN srcn rfn 590 noisy=0
CTANK rfp rfn 1.17p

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
XWVB vb 0 cparasitic c=15f
XWCASC casc 0 cparasitic c=30f

* baseband load
CBBP bbp 0 2p
CBBN bbn 0 2p
RBB bbp bbn 20k
