set terminal pngcairo size 640,400 font "DejaVu Sans,10"
set output output
set grid lc rgb "#dddddd"
set key top right box opaque samplen 2

# one colour per corner, in the order of the blocks: tt slow_cold slow_hot fast_cold fast_hot
array colour[5] = ["#000000", "#1f77b4", "#d62728", "#17becf", "#ff7f0e"]
array corner[5] = ["tt", "slow cold", "slow hot", "fast cold", "fast hot"]
