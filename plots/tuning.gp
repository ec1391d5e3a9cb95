load "plots/style.gp"
set title "Tuning curves, extracted core"
set xlabel "vtune (V)"
set ylabel "f (GHz)"
set xrange [0.1:1.7]
set object 1 rectangle from graph 0, first 76 to graph 1, first 77 fillcolor rgb "#e8e8e8" fillstyle solid noborder behind
set label 1 "76 to 77 GHz" at graph 0.02, first 76.5 left
set key bottom left
plot for [block = 0:4] data index block using 1:2 every ::1 with linespoints pt 7 ps 0.6 lw 1.5 lc rgb colour[block + 1] title corner[block + 1]
