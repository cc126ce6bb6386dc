include = "datasheet_config.toml"

[[corner]]
name = "slow_hot_low"
process = "ss"
vdd = 2.25
temp = 85
