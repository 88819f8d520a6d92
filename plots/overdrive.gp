load "plots/style.gp"

set title sprintf("Delay against overdrive, worse edge and common-mode end, %s\n%s", netlist_of(data), run)
set xlabel "overdrive (mV)"
set ylabel "delay (ns)"
set logscale xy
set xrange [1.6:62]
set xtics (2, 5, 10, 20, 50)
set key title "code"
plot for [column = 2:*] data using 1:column with linespoints lw 1.5 pt 7 ps 0.6
