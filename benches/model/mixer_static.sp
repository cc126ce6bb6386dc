mixer block: DC transfer of the rf pair and of the switching quad, each driven directly
.include mixer_common.inc

.param code=8 flo=1.575e9 arf=0 phase=0 base_p=1 base_n=1 quad_cm=2

* quiet LO pins
RLOP lop 0 50
RLON lon 0 50

* quad and rf pair bases pulled to their operating point plus the swept difference by
* current sources of conductance 10^v(lg) S. Each sweep starts at 10 uS, where the free
* block sets its own operating point, and raises the pull to 10 S over its first 12
* points, where the bases sit within 10 uV and the quad within 0.1 mV of their targets;
* the drive then steps from there. A fresh operating point with the bases or the quad
* held by voltage sources was lost where the RF pair runs with little degeneration.
* VPATH counts the points, VRFS and VLOS set each sweep's step of the rf and lo drive.
VPATH path 0 0
VRFS rfs 0 0
VLOS los 0 0
BLG lg 0 v=min(v(path), 12)*0.5-5
BRFD rfd 0 v=max(v(path)-12, 0)*v(rfs)
BLOD lod 0 v=0.4+max(v(path)-12, 0)*v(los)
VQCM qcm 0 {quad_cm}
BLP 0 loqp i=pow(10, v(lg))*(v(qcm)+0.5*v(lod)-v(loqp))
BLN 0 loqn i=pow(10, v(lg))*(v(qcm)-0.5*v(lod)-v(loqn))
* the bases sit 20 mV apart at the start of every sweep; VRFD adds to that
BFP 0 xmix.bp i=pow(10, v(lg))*({base_p}+0.01+v(rfd)/2-v(xmix.bp))
BFN 0 xmix.bn i=pow(10, v(lg))*({base_n}-0.01-v(rfd)/2-v(xmix.bn))

* KLU with a 1 Tohm shunt on every node (2.75 pA at VDD), against singular pivots on the
* quad devices that are held off and carry almost no current
.options klu rshunt=1e12

.control
* rf pair through the quad held fully one way, from 20 mV outwards
alter vrfs dc=0.01
dc vpath 0 25 1
let drive = v(rfd)[12,25]
let out = v(bbp)[12,25]-v(bbn)[12,25]
setscale drive
wrdata rf_rising.txt out
destroy all
alter vrfs dc=-0.01
dc vpath 0 29 1
let drive = v(rfd)[12,29]
let out = v(bbp)[12,29]-v(bbn)[12,29]
setscale drive
wrdata rf_falling.txt out
destroy all

* quad with the rf pair 20 mV apart, from fully one way to fully the other
alter vrfs dc=0
alter vlos dc=-0.01
dc vpath 0 92 1
let drive = v(lod)[12,92]
let out = v(bbp)[12,92]-v(bbn)[12,92]
setscale drive
wrdata lo_transfer.txt out
.endc
.end
