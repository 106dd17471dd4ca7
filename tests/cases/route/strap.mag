magic
tech sky130A
magscale 1 2
timestamp 1
<< metal1 >>
rect 0 0 100 100
<< metal2 >>
rect 0 300 1000 360
rect 0 360 400 500
rect 440 360 1000 500
rect 0 500 1000 560
rect 2000 300 2120 500
<< via1 >>
rect 400 360 440 500
<< labels >>
rlabel metal2 0 300 60 560 0 OUT
port 1 nsew
rlabel metal2 2000 300 2120 500 0 PIECE
port 2 nsew
rlabel metal1 0 0 100 100 0 VSS
port 3 nsew
rlabel metal2 600 300 660 360 0 NOTAPORT
<< end >>
