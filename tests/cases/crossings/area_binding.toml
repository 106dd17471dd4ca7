kind = "analog"

[[bench]]
name = "ac"
deck = "build/bench/ac.sp"

[[spec]]
name = "gain"
figure = "ac.gain"
min = 9
max = 11
unit = "V/V"

[[spec]]
name = "area"
figure = "top.area_um2"
max = 100
unit = "um2"
