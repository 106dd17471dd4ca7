magic
tech sky130A
timestamp 1797982216
use no_such_cell  no_such_cell_0
timestamp 1797982216
transform 1 0 0 0 1 0
box 0 0 10 10
<< end >>
