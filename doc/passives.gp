set terminal pngcairo size 900,1000 font "sans,10"
set logscale x
set format x "10^{%L}"
set xlabel "frequency (Hz)"
set grid
set key top right

set output "doc/passives_mim.png"
set multiplot layout 3,1 title "mim\\_array, driven at TOP with VSS grounded, tt 27 C (make passives-report)"
set ylabel "C (pF)"
plot "build/bench/mim_reduced.dat" using 1:($2*1e12) with lines lw 2 title "extracted (signoff extract, rc)", \
     "" using 1:($5*1e12) with lines dt 2 lw 2 title "40 kit cap\\_mim\\_m3\\_1 units"
set ylabel "series R (Ohm)"
set logscale y
plot "" using 1:3 with lines lw 2 title "extracted; the kit unit has none"
set ylabel "Q"
plot "" using 1:4 with lines lw 2 title "extracted"
unset logscale y
unset multiplot

set output "doc/passives_res.png"
set multiplot layout 3,1 title "res\\_ratio Rb arm, driven at REF with EXC and VSS grounded, tt 27 C (make passives-report)"
set ylabel "C (fF)"
plot "build/bench/res_reduced.dat" using 1:($2*1e15) with lines lw 2 title "extracted Rb arm", \
     "" using 1:($5*1e15) with lines lw 2 title "extracted nr*Rb arm", \
     "" using 1:($8*1e15) with lines dt 2 lw 2 title "20 kit res\\_high\\_po\\_1p41 segments"
set ylabel "series R (kOhm)"
plot "" using 1:($3/1e3) with lines lw 2 title "extracted Rb arm", \
     "" using 1:($6/1e3) with lines lw 2 title "extracted nr*Rb arm", \
     "" using 1:($9/1e3) with lines dt 2 lw 2 title "kit segments"
set ylabel "Q"
set logscale y
plot "" using 1:4 with lines lw 2 title "extracted Rb arm", \
     "" using 1:10 with lines dt 2 lw 2 title "kit segments"
unset multiplot
