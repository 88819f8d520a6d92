load "plots/style.gp"

set title sprintf("Hysteresis width against temperature, tt, vcm 0.1 V, %s\n%s", netlist_of(data), run)
set xlabel "temperature (C)"
set ylabel "rising less falling trip (mV)"
set xrange [-50:135]
set yrange [0:60]
set xtics (-40, 0, 27, 85, 125)
set key inside top left
plot data using 1:2 with linespoints lw 1.5 pt 7 ps 0.7 lc rgb "#1f5fa8" title "HYST 1, code 0", \
     data using 1:3 with linespoints lw 1.5 pt 7 ps 0.7 lc rgb "#b03020" title "HYST 2, code 0", \
     data using 1:4 with linespoints lw 1.5 pt 7 ps 0.7 lc rgb "#2f8f3a" title "HYST 3, code 0", \
     data using 1:5 with linespoints lw 1.5 pt 5 ps 0.7 dt 2 lc rgb "#1f5fa8" title "HYST 1, code 7", \
     data using 1:6 with linespoints lw 1.5 pt 5 ps 0.7 dt 2 lc rgb "#b03020" title "HYST 2, code 7", \
     data using 1:7 with linespoints lw 1.5 pt 5 ps 0.7 dt 2 lc rgb "#2f8f3a" title "HYST 3, code 7"
