magic
tech sky130A
magscale 1 2
timestamp 1797876881
<< metal3 >>
rect 0 0 2400 2400
<< mimcap >>
rect 97 1300 2303 2303
rect 97 1100 1100 1300
rect 1300 1100 2303 1300
rect 97 97 2303 1100
<< mimcapcontact >>
rect 1100 1100 1300 1300
<< metal4 >>
rect 1070 1300 1600 1330
rect 1070 1100 1100 1300
rect 1300 1100 1600 1300
rect 1070 1070 1600 1100
<< labels >>
rlabel metal4 1160 1160 1240 1240 0 TOP
port 1 nsew
rlabel metal3 0 0 100 100 0 BOT
port 2 nsew
<< properties >>
string FIXED_BBOX 0 0 2400 2400
<< end >>
