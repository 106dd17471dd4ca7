magic
tech sky130A
magscale 1 2
timestamp 1797874783
<< checkpaint >>
rect -3932 -3932 4432 11632
<< pwell >>
rect 0 0 500 7700
<< xpolycontact >>
rect 109 7164 391 7596
rect 109 104 391 536
<< ppolyres >>
rect 109 536 391 7164
<< viali >>
rect 125 7181 375 7579
rect 125 121 375 519
<< metal1 >>
rect 113 7579 387 7585
rect 113 7181 125 7579
rect 375 7181 387 7579
rect 113 7175 387 7181
rect 113 519 387 525
rect 113 121 125 519
rect 375 121 387 519
rect 113 115 387 121
<< labels >>
rlabel metal1 160 7200 340 7300 0 A
port 1 nsew
rlabel metal1 160 400 340 500 0 B
port 2 nsew
<< properties >>
string FIXED_BBOX 0 0 500 7700
<< end >>
