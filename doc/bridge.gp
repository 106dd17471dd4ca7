set terminal pngcairo size 900,800 font "sans,10"
set grid
set key top center
set style line 1 lc rgb "#1f77b4" lw 2
set style line 2 lc rgb "#d62728" lw 2
set style line 3 lc rgb "#2ca02c" lw 2
set style line 4 lc rgb "#1f77b4" lw 2 dt 2
set style line 5 lc rgb "#d62728" lw 2 dt 2
set style line 6 lc rgb "#2ca02c" lw 2 dt 2
set style line 7 lc rgb "#9467bd" lw 2
set style line 8 lc rgb "#ff7f0e" lw 2
set style line 9 lc rgb "#9467bd" lw 2 dt 2
set style line 10 lc rgb "#ff7f0e" lw 2 dt 2

set output "doc/bridge_d.png"
set multiplot layout 2,1 title "Bridge response against d at nr = 1, design file's Cin (tclsh design/bridge\\_report.tcl)"
set xlabel "d (%)"
set ylabel "|G| (1e-3)"
plot "build/hand/bridge_d.dat" using 1:($2*1e3) with lines ls 1 title "tt", \
     "" using 1:($4*1e3) with lines ls 2 title "ss\\_hot", \
     "" using 1:($6*1e3) with lines ls 3 title "ff\\_cold", \
     "" using 1:($8*1e3) with lines ls 7 title "ff\\_hot", \
     "" using 1:($10*1e3) with lines ls 8 title "ss\\_cold"
set ylabel "phase of G (deg)"
set ytics 45
set key center right
plot "" using 1:3 with lines ls 1 title "tt", \
     "" using 1:5 with lines ls 2 title "ss\\_hot", \
     "" using 1:7 with lines ls 3 title "ff\\_cold", \
     "" using 1:9 with lines ls 7 title "ff\\_hot", \
     "" using 1:11 with lines ls 8 title "ss\\_cold"
unset multiplot

set output "doc/bridge_nr.png"
set multiplot layout 2,1 title "Bridge response against nr, sensor at Cref(1 + d)/nr (tclsh design/bridge\\_report.tcl)"
set xlabel "nr"
set ylabel "|G|"
set logscale y
set format y "10^{%L}"
set ytics auto
set key bottom right
plot "build/hand/bridge_nr.dat" using 1:2 with lines ls 4 title "tt, d = 0", \
     "" using 1:6 with lines ls 5 title "ss\\_hot, d = 0", \
     "" using 1:10 with lines ls 6 title "ff\\_cold, d = 0", \
     "" using 1:14 with lines ls 9 title "ff\\_hot, d = 0", \
     "" using 1:18 with lines ls 10 title "ss\\_cold, d = 0", \
     "" using 1:4 with lines ls 1 title "tt, d = 1 %", \
     "" using 1:8 with lines ls 2 title "ss\\_hot, d = 1 %", \
     "" using 1:12 with lines ls 3 title "ff\\_cold, d = 1 %", \
     "" using 1:16 with lines ls 7 title "ff\\_hot, d = 1 %", \
     "" using 1:20 with lines ls 8 title "ss\\_cold, d = 1 %"
unset logscale y
set format y "%g"
set ylabel "phase of G (deg)"
set ytics 45
set key center right
plot "" using 1:3 with lines ls 4 title "tt, d = 0", \
     "" using 1:7 with lines ls 5 title "ss\\_hot, d = 0", \
     "" using 1:11 with lines ls 6 title "ff\\_cold, d = 0", \
     "" using 1:15 with lines ls 9 title "ff\\_hot, d = 0", \
     "" using 1:19 with lines ls 10 title "ss\\_cold, d = 0", \
     "" using 1:5 with lines ls 1 title "tt, d = 1 %", \
     "" using 1:9 with lines ls 2 title "ss\\_hot, d = 1 %", \
     "" using 1:13 with lines ls 3 title "ff\\_cold, d = 1 %", \
     "" using 1:17 with lines ls 7 title "ff\\_hot, d = 1 %", \
     "" using 1:21 with lines ls 8 title "ss\\_cold, d = 1 %"
unset multiplot
