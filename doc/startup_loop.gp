# Drawn by make startup-report from the sweeps in build/loop.
set terminal pngcairo size 800,500 font "sans,9"
set output "doc/startup_loop.png"
set logscale xy
set format x "10^{%L}"
set xrange [1e-12:2e-6]
set yrange [0.3:500]
set xlabel "current drawn from PG in place of MN1 (A)"
set ylabel "loop gain T, returned over injected"
set grid
set key top right spacing 1.1 font ",8"
set title "fe\\_amp without its start-up (fault startup\\_removed), loop broken at MN1 (make startup-report)"

corners = "tt ss_hot ff_cold ff_hot ss_cold"
colours = "#1f77b4 #d62728 #17becf #ff7f0e #9467bd"
file(view, corner) = sprintf("build/loop/%s_%s.dat", view, corner)

plot 1 with lines lc "black" lw 1 notitle, \
     for [k=1:5] file("removed_schematic", word(corners, k)) using 1:($2/$1) \
         with lines lw 2 lc rgb word(colours, k) title word(corners, k) noenhanced, \
     for [k=1:5] file("removed_extracted", word(corners, k)) using 1:($2/$1) \
         with lines lw 2 dt 2 lc rgb word(colours, k) notitle, \
     for [k=1:5] file("gmin_extracted", word(corners, k)) using 1:($2/$1) \
         with lines lw 1.5 dt 3 lc rgb word(colours, k) notitle, \
     NaN with lines lw 2 lc "black" title "schematic", \
     NaN with lines lw 2 dt 2 lc "black" title "RC extraction", \
     NaN with lines lw 1.5 dt 3 lc "black" title "RC extraction, gmin 1e-15 S"
