magic
tech sky130A
timestamp 1797982216
<< checkpaint >>
rect 0 0 100 100
use mid  mid_0 sub
timestamp 1797982216
transform 1 0 0 0 1 0
box 0 0 100 100
use mid *mid_1
array 0 1 100 0 0 100
timestamp 1797982216
transform 1 0 0 0 1 200
box 0 0 100 100
use lone  lone_0
timestamp 1797982216
transform 1 0 0 0 1 400
box 0 0 10 10
<< metal1 >>
rect 0 0 10 10
<< labels >>
rlabel metal1 0 0 10 10 0 T
port 1 nsew
<< end >>
