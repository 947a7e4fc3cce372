# datasheet case: three corners, one prefix of another, and four rows of known values
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 3.0
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 105

[[spec]]
name = "dc_gain"
about = "Open-loop DC gain at 0.3 and 1.6 V output"
figure = "gain.dc_gain_db"
min = 75.0
unit = "dB"
at = { vout = [0.3, 1.6] }

[[spec]]
name = "settling"
about = "Step settled within 1 mV"
figure = "settle.settle_us"
max = 1.5
unit = "us"

[[spec]]
name = "offset_3sigma"
about = "Input offset, 3-sigma of fixed-seed mismatch"
figure = "offset.vos_mv"
min = -6.0
max = 6.0
unit = "mV"
samples = 30
statistic = "3sigma"

[[spec]]
name = "noise_10k"
about = "Input noise at 10 kHz"
figure = "noise.en_10k_nv"
max = 30.0
unit = "nV/rtHz"
stretch = true
