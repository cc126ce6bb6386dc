[[spec]]
name = "lna_noise_figure"
figure = "lna_noise.nf_db"
max = 3.0
unit = "dB"

[[spec]]
name = "conversion_gain"
figure = "conversion.gain_db"
min = 22
unit = "dB"

[[spec]]
name = "iip3_stretch"
figure = "model.iip3_dbm"
min = -14
stretch = true
