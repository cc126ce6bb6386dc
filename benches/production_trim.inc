* production trim, included in the .control block of every RF deck
* The tester trims at 27 C and 2.5 V against 2.2 mA. A fresh operating point at the
* corner can fail or leave the PTAT cell at zero, so the part is trimmed at 27 C and then
* carried to the corner by a DC sweep in which each point starts from the one before.
* BPATH in the deck holds the supply at 2.5 V while v(hold) is 1 and the circuit is at
* 27 C, and moves it to {vdd} as the temperature leaves 27 C by v(span) kelvin or as
* v(hold) falls.

* code table at the tester's condition
let trim_value = @vsup[dc]
set trim_vdd = "$&trim_value"
set trim_temperature = "$temp"
alter vhold dc = 1
shell rm -f trim_table.txt trim_code.raw
dc vcode 0 15 1 temp 27 27 1
let trim_current = -i(vccl)
let trim_supply_error = vecmax(abs(v(supply,board) - 2.5))
if trim_supply_error > 1e-3
  echo "Error: the code table was read $&trim_supply_error V away from 2.5 V"
end
wrdata trim_table.txt trim_current
destroy
shell PYTHONPATH=$ROOT python3 -m tokl1fe.corner_code trim_table.txt trim_code.raw
load trim_code.raw
let trim_value = trimcode
set trim_code = "$&trim_value"
let trim_value = trimrange
set trim_range = "$&trim_value"
destroy
alter vcode dc = $trim_code

* continuation to the corner's temperature and supply
let trim_span = abs($trim_temperature - 27)
if trim_span > 0.5
  alter vspan dc = $&trim_span
  let trim_step = ($trim_temperature - 27)/ceil(trim_span)
  dc temp 27 $trim_temperature $&trim_step
else
  dc vhold 1 0 -0.04
end
let trim_points = length(i(vccl))
let trim_value = -1e3*i(vccl)[trim_points-1]
set trim_path_ma = "$&trim_value"
let trim_value = v(supply,board)[trim_points-1]
set trim_path_vdd = "$&trim_value"
alter vhold dc = 0

* The deck's own analyses start afresh at the corner, so the operating point is taken
* here and must land on the continuation's solution. The decks compare one cascode
* unit's current after each analysis with the value kept here. Both currents are
* judged against the ideal PTAT current of the two LNA devices, 2.2 mA x T/300 K.
* With the default gmin factor of 10 the fresh operating point failed at fast_hot in
* input_match and lna_noise; a factor of 2 steps more gently and lands on the same point.
* A deck that reads its figures at the operating point sets trim_keep_path: the
* continuation's plot stays the current one and its last point is the operating point,
* since a fresh operating point at the corner can fail where the continuation does not.
option gminfactor=2
if $?trim_keep_path
  let trim_op_ma = $trim_path_ma
else
  destroy
  op
  let trim_op_ma = -1e3*i(vccl)
end
let trim_ideal_ma = 2.2*($trim_temperature + 273.15)/300
let trim_path_ma = $trim_path_ma
let trim_path_vdd = $trim_path_vdd
let trim_path_pct = 100*(trim_path_ma/trim_ideal_ma - 1)
print trim_path_vdd trim_path_ma trim_op_ma trim_path_pct
if abs(trim_path_vdd - $trim_vdd) > 1e-3
  echo "Error: the continuation ended at $&trim_path_vdd V, not $trim_vdd V"
end
if trim_path_ma < 0.5*trim_ideal_ma
  echo "Error: the LNA draws $&trim_path_ma mA at the end of the continuation, below half of $&trim_ideal_ma mA"
end
if abs(trim_op_ma/trim_path_ma - 1) > 1e-3
  echo "Error: the operating point draws $&trim_op_ma mA in VCCLNA, the continuation $&trim_path_ma mA"
end
let trim_value = @q.xfe.xlna.xq2a1.qnpn13g2[ic]
set trim_unit_ic = "$&trim_value"
