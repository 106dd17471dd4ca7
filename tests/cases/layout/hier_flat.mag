magic
tech sky130A
magscale 1 2
timestamp 1
<< metal1 >>
rect 0 0 100 100
use nfet5_finger nfet5_finger_0
<< end >>
