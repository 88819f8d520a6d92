load "plots/style.gp"

set title sprintf("Power-down current against temperature, worse of CLK low and running, %s\n%s", netlist_of(data), run)
set xlabel "temperature (C)"
set ylabel "supply current in power-down (nA)"
set logscale y
set xrange [-50:135]
set xtics (-40, 27, 85, 125)
set key inside top left
plot data using 1:2 with linespoints lw 1.5 pt 7 ps 0.7 lc rgb "#1f5fa8" title "tt (1.2 V)", \
     data using 1:3 with linespoints lw 1.5 pt 5 ps 0.7 lc rgb "#b03020" title "ff_hot process and supply (1.32 V)"
