magic
tech sky130A
magscale 1 2
timestamp 1797873840
<< metal1 >>
rect 0 0 100 100
this line is not in the format
use nfet5_finger  nfet5_finger_0
timestamp 1797873840
transform 1 0 0 0 1 0
box 0 0 700 1300
<< end >>
