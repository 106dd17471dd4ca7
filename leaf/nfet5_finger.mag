magic
tech sky130A
magscale 1 2
timestamp 1797873840
<< checkpaint >>
rect -3932 -3932 4632 5232
<< pwell >>
rect 0 0 700 1300
<< mvnmos >>
rect 150 150 550 1150
<< mvndiff >>
rect 92 1138 150 1150
rect 92 162 104 1138
rect 138 162 150 1138
rect 92 150 150 162
rect 550 1138 608 1150
rect 550 162 562 1138
rect 596 162 608 1138
rect 550 150 608 162
<< mvndiffc >>
rect 104 162 138 1138
rect 562 162 596 1138
<< poly >>
rect 150 1236 550 1252
rect 150 1202 166 1236
rect 534 1202 550 1236
rect 150 1150 550 1202
rect 150 98 550 150
rect 150 64 166 98
rect 534 64 550 98
rect 150 48 550 64
<< polycont >>
rect 166 1202 534 1236
rect 166 64 534 98
<< locali >>
rect 150 1202 166 1236
rect 534 1202 550 1236
rect 104 1138 138 1154
rect 104 146 138 162
rect 562 1138 596 1154
rect 562 146 596 162
rect 150 64 166 98
rect 534 64 550 98
<< viali >>
rect 166 1202 534 1236
rect 104 162 138 1138
rect 562 162 596 1138
rect 166 64 534 98
<< metal1 >>
rect 150 1236 550 1245
rect 150 1202 166 1236
rect 534 1202 550 1236
rect 150 1193 550 1202
rect 91 1138 151 1150
rect 91 162 104 1138
rect 138 162 151 1138
rect 91 150 151 162
rect 549 1138 609 1150
rect 549 162 562 1138
rect 596 162 609 1138
rect 549 150 609 162
rect 150 98 550 107
rect 150 64 166 98
rect 534 64 550 98
rect 150 55 550 64
<< properties >>
string FIXED_BBOX 0 0 700 1300
<< end >>
