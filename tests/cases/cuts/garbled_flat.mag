magic
tech sky130A
magscale 1 2
timestamp 0
<< via1 >>
rect 0 0 120 100
rect 200 0 320 one
<< end >>
