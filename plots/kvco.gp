load "plots/style.gp"
set title "Kvco of each tuning interval, extracted core"
set xlabel "f, mean of the interval (GHz)"
set ylabel "Kvco (GHz/V)"
set object 1 rectangle from first 76, graph 0 to first 77, graph 1 fillcolor rgb "#e8e8e8" fillstyle solid noborder behind
set label 1 "76 to 77 GHz" at first 76.5, graph 0.95 center
set key top left
plot for [block = 0:4] data index block using 1:2 every ::1 with linespoints pt 7 ps 0.6 lw 1.5 lc rgb colour[block + 1] title corner[block + 1]
