set terminal pngcairo size 900,560 font "sans,10"
set output output
set grid
set key top left
set title heading noenhanced
set xlabel "detector capacitance (fF)"
set ylabel "ENC (electrons)"
set xrange [20:160]
set yrange [0:*]

# the hg_enc row: 40 electrons with 70 fF
set arrow from 70, graph 0 to 70, graph 1 nohead dt 3 lc rgb "grey50"
plot data using 1:2 with linespoints lw 1.5 pt 7 lc rgb "#1f5fa8" title "static, typ", \
     data using 1:3 with linespoints lw 1.5 pt 5 dt 2 lc rgb "#1f5fa8" title "two-phase, typ", \
     data using 1:4 with linespoints lw 1.5 pt 7 lc rgb "#c0392b" title "static, slow", \
     data using 1:5 with linespoints lw 1.5 pt 5 dt 2 lc rgb "#c0392b" title "two-phase, slow", \
     40 with lines dt 3 lc rgb "black" title "hg_enc limit at 70 fF" noenhanced
