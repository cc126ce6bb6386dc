include = "crossings_limits.toml"

[[spec]]
name = "hbt_vce"
figure = "headroom.vce_max_v"
max = 1.5
unit = "V"
