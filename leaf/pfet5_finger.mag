magic
tech sky130A
magscale 1 2
timestamp 1797873839
<< checkpaint >>
rect -1260 -1260 1760 3560
<< nwell >>
rect 0 0 500 2300
<< mvpmos >>
rect 150 150 350 2150
<< mvpdiff >>
rect 92 2138 150 2150
rect 92 162 104 2138
rect 138 162 150 2138
rect 92 150 150 162
rect 350 2138 408 2150
rect 350 162 362 2138
rect 396 162 408 2138
rect 350 150 408 162
<< mvpdiffc >>
rect 104 162 138 2138
rect 362 162 396 2138
<< poly >>
rect 150 2236 350 2252
rect 150 2202 166 2236
rect 334 2202 350 2236
rect 150 2150 350 2202
rect 150 98 350 150
rect 150 64 166 98
rect 334 64 350 98
rect 150 48 350 64
<< polycont >>
rect 166 2202 334 2236
rect 166 64 334 98
<< locali >>
rect 150 2202 166 2236
rect 334 2202 350 2236
rect 104 2138 138 2154
rect 104 146 138 162
rect 362 2138 396 2154
rect 362 146 396 162
rect 150 64 166 98
rect 334 64 350 98
<< viali >>
rect 166 2202 334 2236
rect 104 162 138 2138
rect 362 162 396 2138
rect 166 64 334 98
<< metal1 >>
rect 150 2236 350 2245
rect 150 2202 166 2236
rect 334 2202 350 2236
rect 150 2193 350 2202
rect 91 2138 151 2150
rect 91 162 104 2138
rect 138 162 151 2138
rect 91 150 151 162
rect 349 2138 409 2150
rect 349 162 362 2138
rect 396 162 409 2138
rect 349 150 409 162
rect 150 98 350 107
rect 150 64 166 98
rect 334 64 350 98
rect 150 55 350 64
<< properties >>
string FIXED_BBOX 0 0 500 2300
<< end >>
