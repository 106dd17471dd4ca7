# a library table and cells between the benches
[library]
cells = ["amp", "top"]
layout = ""

[[cell]]
name = "amp"
layout = "build/mag/amp.mag"

[[bench]]
name = "ac"
deck = "build/bench/ac.sp"

[[bench]]
deck = "build/bench/noise.sp"
name = "noise

[[spec]]
name = "swing"
figure = "tran.swing"
min = 1
unit = "V"

[[bench]]
name = "tran"
deck = "build/bench/tran.sp"
post = "tclsh bench/tran_post.tcl"
