magic
tech sky130A
magscale 1 2
timestamp 1
<< metal5 >>
rect 0 300 1000 560
<< labels >>
rlabel metal5 0 300 60 560 0 TOP
port 1 nsew
<< end >>
