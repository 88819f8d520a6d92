load "plots/style.gp"

# PD, READY and OUT stacked with 1.5 V between them
set title sprintf("PD release to READY and OUT at code 7, %s\n%s", netlist_of(data), run)
set xlabel "time (ns)"
set ylabel "voltage, offset per signal (V)"
set ytics ("0" 0, "OUT" 0.6, "0" 1.5, "READY" 2.1, "0" 3, "PD" 3.6)
set yrange [-0.2:4.7]
set key off
set autoscale xfix
plot data using 1:($2 + 3) with lines lw 1.5 lc rgb "#1f5fa8", \
     data using 1:($3 + 1.5) with lines lw 1.5 lc rgb "#b03020", \
     data using 1:4 with lines lw 1.5 lc rgb "#208040"
