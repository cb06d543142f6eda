set terminal pngcairo size 900,560 font "sans,10"
set output output
set logscale xy
set format x "10^{%L}"
set format y "10^{%L}"
set grid
set key top right
set title heading noenhanced
set xlabel "frequency (Hz)"
set ylabel "density at B (V/sqrt(Hz))"
set xrange [100:1e10]
set yrange [1e-11:*]
plot data using 1:2 with lines lw 1.5 lc rgb "#1f5fa8" title "output density", \
     data using 1:3 with lines lw 1.5 lc rgb "#c0392b" title "weighted by 4 sin^2({/Symbol p} f T_{CDS}), T_{CDS} = 410 ns"
