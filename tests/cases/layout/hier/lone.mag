magic
tech sky130A
timestamp 1797982216
<< metal1 >>
rect 0 0 10 10
<< labels >>
rlabel metal1 0 0 10 10 0 Q
port 1 nsew
<< end >>
