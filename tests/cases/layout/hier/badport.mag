magic
tech sky130A
timestamp 1797982216
use mid  mid_0 sub
timestamp 1797982216
transform 1 0 0 0 1 0
box 0 0 100 100
<< metal1 >>
rect 0 0 10 10
port 1 nsew
<< end >>
