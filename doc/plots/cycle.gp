set terminal pngcairo size 1000,940 font "sans,10"
set output output
set multiplot layout 4,2 rowsfirst title heading noenhanced
set grid
set key top left
set xrange [0:1000]
set lmargin 9

# phase edges: CDSG falls, charge, decisions close, SH opens, SEL
do for [edge in "100 390 410 500 800 870 950"] {
    set arrow from real(edge), graph 0 to real(edge), graph 1 nohead dt 3 lc rgb "grey50"
}

set title "frame 2, 0.5 fC, high gain"
set ylabel "OUT (V)"
plot high using 1:2 with lines lw 1.5 lc rgb "#1f5fa8" notitle
set title "frame 4, 10 fC, switched to low gain"
unset ylabel
plot low using 1:2 with lines lw 1.5 lc rgb "#1f5fa8" notitle

unset title
set ylabel "A, B (V)"
plot high using 1:3 with lines lw 1.5 lc rgb "#2e8b57" title "A", \
     high using 1:4 with lines lw 1.5 lc rgb "#c0392b" title "B"
unset ylabel
plot low using 1:3 with lines lw 1.5 lc rgb "#2e8b57" title "A", \
     low using 1:4 with lines lw 1.5 lc rgb "#c0392b" title "B"

set ylabel "COL (V)"
plot high using 1:5 with lines lw 1.5 lc rgb "#1f5fa8" notitle
unset ylabel
plot low using 1:5 with lines lw 1.5 lc rgb "#1f5fa8" notitle

set xlabel "time in frame (ns)"
set ylabel "LG, GH (V)"
set yrange [-0.3:3.9]
plot high using 1:6 with lines lw 1.5 lc rgb "#8e44ad" title "LG", \
     high using 1:7 with lines lw 1.5 dt 2 lc rgb "#d35400" title "GH"
unset ylabel
plot low using 1:6 with lines lw 1.5 lc rgb "#8e44ad" title "LG", \
     low using 1:7 with lines lw 1.5 dt 2 lc rgb "#d35400" title "GH"

unset multiplot
