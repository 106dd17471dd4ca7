magic
tech sky130A
magscale 1 2
timestamp 1
<< poly >>
rect 0 300 1000 560
<< labels >>
rlabel poly 0 300 60 560 0 GATE
port 1 nsew
<< end >>
