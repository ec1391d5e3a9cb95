load "plots/style.gp"
set multiplot layout 2, 1
set xrange [0:1.5]
set yrange [-1.6:1.6]
set ytics 1
set ylabel "vbase diff (V)"
set key off
set format x ""
set lmargin 10

# the supply's 50% point and t90, from which the start-up time is counted
set title sprintf("Supply step at tt, extracted core: vtune %g V, start-up %.2f ns", nominal_v, nominal_ns)
set arrow 1 from first nominal_edge_ns, graph 0 to first nominal_edge_ns, graph 1 nohead dashtype 2 lc rgb "#808080"
set arrow 2 from first nominal_edge_ns + nominal_ns, graph 0 to first nominal_edge_ns + nominal_ns, graph 1 nohead lw 1.5 lc rgb "#d62728"
plot data skip 1 using ($1 * 1e9):2 with lines lw 0.5 lc rgb colour[1]

set format x "%g"
set xlabel "time (ns)"
set title sprintf("vtune %g V (least gain margin), start-up %.2f ns", weakest_v, weakest_ns)
set arrow 1 from first weakest_edge_ns, graph 0 to first weakest_edge_ns, graph 1 nohead dashtype 2 lc rgb "#808080"
set arrow 2 from first weakest_edge_ns + weakest_ns, graph 0 to first weakest_edge_ns + weakest_ns, graph 1 nohead lw 1.5 lc rgb "#d62728"
plot data skip 1 using ($1 * 1e9):3 with lines lw 0.5 lc rgb colour[1]
unset multiplot
