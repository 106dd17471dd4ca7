magic
tech sky130A
timestamp 1797982216
use lone  lone_0
timestamp 1797982216
transform 1 0 0 0 1 0
box 0 0 10 10
<< metal1 >>
rect 0 0 10 10
rect 20 0 30 10
<< labels >>
rlabel metal1 s 0 0 10 10 0 A
port 1 nsew signal input
flabel metal1 20 0 30 10 0 FreeSans 80 0 0 0 B C
port 2 nsew
rlabel metal1 0 0 10 10 0 INNER
<< end >>
