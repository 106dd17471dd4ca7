magic
tech sky130A
magscale 1 2
timestamp 1
<< mvnmos >>
rect 150 150 550 1150
<< end >>
