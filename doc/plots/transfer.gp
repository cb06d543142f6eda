set terminal pngcairo size 900,720 font "sans,10"
set output output
set multiplot layout 2,1
set grid
set key top left
set xrange [0:*]

set title "Transfer curve across the gain switch" noenhanced
set ylabel "COL (V)"
plot core using 1:2 with points pt 7 ps 0.5 lc rgb "#1f5fa8" title core_title noenhanced, \
     model using 1:2 with lines lw 1.5 lc rgb "#c0392b" title model_title noenhanced

# the band of the range row: 2% of 21.9 fC
set title "Decoded error, each frame with its own gain bit" noenhanced
set xlabel "charge (fC)"
set ylabel "error (fC)"
set yrange [-1.2:1.2]
plot core using 1:5 with points pt 7 ps 0.5 lc rgb "#1f5fa8" title core_title noenhanced, \
     model using 1:5 with lines lw 1.5 lc rgb "#c0392b" title model_title noenhanced, \
     0.438 with lines dt 2 lc rgb "black" title "2% of 21.9 fC", \
     -0.438 with lines dt 2 lc rgb "black" notitle

unset multiplot
