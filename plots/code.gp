load "plots/style.gp"

# Delay from the sweep data, current from the current bench at each code
set title sprintf("Delay at 10 mV overdrive and supply current against code, %s\n%s", netlist_of(sweep), run)
set xlabel "code"
set ylabel "delay (ns)"
set y2label "supply current (uA)"
set logscale y
set xrange [-0.3:7.3]
set xtics 1
set y2tics
set ytics nomirror
set key inside top center
plot sweep using "code":"10mV" axes x1y1 with linespoints lw 1.5 pt 7 ps 0.7 lc rgb "#1f5fa8" title "delay (sweep)", \
     current using "code":"idd_ua" axes x1y2 with linespoints lw 1.5 pt 5 ps 0.7 lc rgb "#b03020" title "supply current (current bench)"
