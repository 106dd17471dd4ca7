magic
tech sky130A
magscale 1 2
timestamp 1797874783
<< checkpaint >>
rect -3932 -3932 6332 6332
<< metal3 >>
rect 0 0 2400 2400
<< mimcap >>
rect 97 2263 2303 2303
rect 97 137 137 2263
rect 2263 137 2303 2263
rect 97 97 2303 137
<< mimcapcontact >>
rect 137 137 2263 2263
<< metal4 >>
rect 136 2263 2264 2264
rect 136 137 137 2263
rect 2263 137 2264 2263
rect 136 136 2264 137
<< labels >>
rlabel metal4 1100 1100 1300 1300 0 TOP
port 1 nsew
rlabel metal3 0 0 100 100 0 BOT
port 2 nsew
<< properties >>
string FIXED_BBOX 0 0 2400 2400
<< end >>
