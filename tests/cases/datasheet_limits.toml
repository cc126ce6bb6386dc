kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 2.25
temp = -20

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 2.75
temp = 85

[[spec]]
name = "gain"
figure = "conversion.gain_db"
min = 20
unit = "dB"
about = "conversion gain, RF at LO + 1 MHz"

[[spec]]
name = "vce"
figure = "headroom.vce_max_v"
max = 1.5
unit = "V"
at = {temp = [-20, 40], vdd = [2.25, 2.5]}
about = "largest collector-emitter voltage"

[[spec]]
name = "trimmed"
figure = "trim.current_error_pct"
max = 5
unit = "%"
samples = 3
corners = ["tt", "slow_cold", "fast_hot"]
about = "current error after trim"

[[spec]]
name = "pretrim"
figure = "trim.pretrim_error_pct"
stretch = true
samples = 3
statistic = "3sigma"
corners = ["tt", "slow_cold", "fast_hot"]
unit = "%"
about = "current error before trim"

[[spec]]
name = "iip3"
figure = "model.iip3_dbm"
min = -18
unit = "dBm"
about = "in-band IIP3, from the model"

[[spec]]
name = "iip3_stretch"
figure = "model.iip3_dbm"
min = -14
unit = "dBm"
stretch = true
