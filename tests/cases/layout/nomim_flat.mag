magic
tech sky130A
magscale 1 2
timestamp 1
<< metal3 >>
rect 0 0 2400 2400
<< mimcap >>
rect 97 97 2303 2303
<< end >>
