* production trim, included in the .control block of every RF deck
* needs VSUP and VCCL (board supplies) and VCODE (trim code driving VT3..VT0)
* The code is swept at 27 C and 2.5 V, the tester's condition, the trim procedure picks
* its code from the VCCLNA currents, and the corner's supply comes back with that code.
let trim_value = @vsup[dc]
set trim_vdd = "$&trim_value"
alter vsup dc = 2.5
alter vccl dc = 2.5
dc vcode 0 15 1 temp 27 27 1
let trim_current = -i(vccl)
wrdata trim_table.txt trim_current
destroy
shell PYTHONPATH=$ROOT python3 -m tokl1fe.corner_code trim_table.txt trim_code.raw
load trim_code.raw
let trim_value = trimcode
set trim_code = "$&trim_value"
let trim_value = trimrange
set trim_range = "$&trim_value"
destroy
alter vsup dc = $trim_vdd
alter vccl dc = $trim_vdd
alter vcode dc = $trim_code
