load "plots/style.gp"
set title "Differential output power into 100 ohm, extracted core"
set xlabel "vtune (V)"
set ylabel "pout (dBm)"
set xrange [0.1:1.7]
set yrange [-7:6]
set arrow 1 from graph 0, first -6 to graph 1, first -6 nohead dashtype 2 lc rgb "#808080"
set label 1 "-6 dBm" at graph 0.02, first -5.6 left
set key bottom right
plot for [block = 0:4] data index block using 1:3 every ::1 with linespoints pt 7 ps 0.6 lw 1.5 lc rgb colour[block + 1] title corner[block + 1]
