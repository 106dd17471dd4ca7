magic
tech sky130A
magscale 1 2
timestamp 1797873840
use nfet5_finger  nfet5_finger_0
timestamp 1797873840
transform 1 0 0 0 1 0
box 0 0 700 1300
use no_such_leaf  no_such_leaf_0
timestamp 1797873840
transform 1 0 700 0 1 0
box 0 0 700 1300
<< end >>
