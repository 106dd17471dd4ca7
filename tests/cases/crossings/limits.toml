kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "gain"
figure = "ac.gain"
min = 9
max = 11
unit = "V/V"

[[spec]]
name = "noise"
figure = "noise.vn"
max = 30   # at the input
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
name = "area"
figure = "top.area_um2"
max = 100
unit = "um2"
stretch = true
