mixer block: DC transfer of the rf pair and of the switching quad, each driven directly
.include mixer_common.inc

.param code=8 flo=1.575e9 arf=0 phase=0 base_p=1 base_n=1 quad_cm=2

* quiet LO pins
RLOP lop 0 50
RLON lon 0 50

* quad and rf pair bases held at their operating point plus the swept difference
* a B source on the quad that followed a swept source lost the operating point
VQCM qcm 0 {quad_cm}
VLOD lod 0 0.4
ELOP loqp qcm lod 0 0.5
ELON loqn qcm lod 0 -0.5
* the bases sit 20 mV apart at the start of every sweep, so that every sweep starts
* from one state near the nodesets; VRFD adds to that
VRFD rfd 0 0
BFP xmix.bp 0 v={base_p}+0.01+v(rfd)/2
BFN xmix.bn 0 v={base_n}-0.01-v(rfd)/2

.control
* the operating point with the quad held failed with the default gmin factor of 10,
* and a factor of 2 steps more gently
option gminfactor=2

* rf pair through the quad held fully one way, from 20 mV outwards
dc vrfd 0 0.13 0.01
let out = v(bbp)-v(bbn)
wrdata rf_rising.txt out
destroy all
dc vrfd 0 -0.17 -0.01
let out = v(bbp)-v(bbn)
wrdata rf_falling.txt out
destroy all

* quad with the rf pair 20 mV apart, from fully one way to fully the other
dc vlod 0.4 -0.4 -0.01
let out = v(bbp)-v(bbn)
wrdata lo_transfer.txt out
.endc
.end
