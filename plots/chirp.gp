load "plots/style.gp"

# present names the corners that have a chirp run and missing the others, for the title
slot(name) = name eq "tt" ? 1 : name eq "slow_cold" ? 2 : name eq "slow_hot" ? 3 : name eq "fast_cold" ? 4 : 5

set title "Deviation from the ideal 76 to 77 GHz ramp, 1 us chirp, tank model" . \
    (missing eq "" ? "" : "\nno run at " . missing) noenhanced
set xlabel "time in the chirp (ns)"
set ylabel "f - ideal (MHz)"
set xrange [0:1000]
set xtics 100
set offsets 0, 0, graph 0.15, graph 0.12
set arrow 1 from first 500, graph 0 to first 500, graph 1 nohead dashtype 2 lc rgb "#808080"
set label 1 "76 to 77 GHz" at first 250, graph 0.05 center
set label 2 "77 to 76 GHz" at first 750, graph 0.05 center
set key top center horizontal
plot for [name in present] sprintf("%s/%s/windows.txt", folder, name) skip 1 using 1:4 \
    with lines lw 1.2 lc rgb colour[slot(name)] title corner[slot(name)]
