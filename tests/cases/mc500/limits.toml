kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.3
temp = 125

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.3
temp = -40

[[bench]]
name = "ac"
deck = "ac.sp"

[[bench]]
name = "noise"
deck = "noise.sp"

[[bench]]
name = "offset"
deck = "offset.sp"

[[bench]]
name = "psrr"
deck = "psrr.sp"

[[bench]]
name = "imbalance"
deck = "imbalance.sp"

[[spec]]
name = "gain"
figure = "ac.gain"
min = 9
max = 11
unit = "V/V"

[[spec]]
name = "noise"
figure = "noise.vn"
max = 30
unit = "nV/rtHz"

[[spec]]
name = "bandwidth"
figure = "ac.f3db"
min = 1
unit = "MHz"

[[spec]]
name = "offset"
figure = "offset.vos"
min = -5
max = 5
unit = "mV"
samples = 40
statistic = "3sigma"

[[spec]]
name = "psrr"
figure = "psrr.psrr_100k"
min = 50
unit = "dB"
samples = 40
stretch = true

[[spec]]
name = "imbalance_mismatch"
figure = "imbalance.error"
max = 20
unit = "%"
samples = 40
stretch = true

[[spec]]
name = "imbalance"
figure = "imbalance.error"
max = 20
unit = "%"

[[spec]]
name = "area"
figure = "top.area_um2"
max = 100
unit = "um2"
stretch = true
