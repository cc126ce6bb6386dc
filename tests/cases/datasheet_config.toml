include = "datasheet_limits.toml"

[[bench]]
name = "conversion"
deck = "benches/conversion.sp"

[[bench]]
name = "headroom"
deck = "benches/headroom.sp"

[[bench]]
name = "trim"
command = "python3 -m tokl1fe.trim_bench"

[[spec]]
name = "gain_hot"
figure = "conversion.gain_db"
min = 20
unit = "dB"
at = {temp = [85]}
about = "conversion gain at 85 C"
