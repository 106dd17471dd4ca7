magic
tech sky130A
magscale 1 2
timestamp 1
<< metal2 >>
rect 0 300 1000 560
<< labels >>
rlabel metal2 0 300 60 560 0 OUT
<< end >>
