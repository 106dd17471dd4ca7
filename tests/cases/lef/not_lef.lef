magic
tech sky130A
<< metal4 >>
rect 0 0 10 10
<< end >>
