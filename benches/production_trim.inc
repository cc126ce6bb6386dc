* production trim, included in the .control block of every RF deck
* needs VSUP and VCCL (board supplies), VCODE (the code on VT3..VT0) and TRIM_TEMPERATURE
* The tester trims at 27 C and 2.5 V. A fresh operating point inside a temperature sweep
* fails to converge at fast_hot, so the deck sweeps the code at 2.5 V and its own
* temperature, and the trim procedure aims at 2.2 mA scaled by T/300.15 K. The cell
* tracks an ideal PTAT to within a step, so the code is the tester's or its neighbour.
let trim_value = @vsup[dc]
set trim_vdd = "$&trim_value"
alter vsup dc = 2.5
alter vccl dc = 2.5
shell rm -f trim_table.txt trim_code.raw
dc vcode 0 15 1
let trim_current = -i(vccl)
wrdata trim_table.txt trim_current
let trim_value = v(trim_temperature)[0]
set trim_temperature = "$&trim_value"
destroy
shell PYTHONPATH=$ROOT python3 -m tokl1fe.corner_code --temperature $trim_temperature trim_table.txt trim_code.raw
load trim_code.raw
let trim_value = trimcode
set trim_code = "$&trim_value"
let trim_value = trimrange
set trim_range = "$&trim_value"
destroy

alter vsup dc = $trim_vdd
alter vccl dc = $trim_vdd
alter vcode dc = $trim_code
