set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced
set output output
set grid lc rgb "#d0d0d0"
set key outside right top
set border lc rgb "#404040"

# Netlist of the runs, from the first line of a data file written by the project's scripts
netlist_of(file) = system(sprintf("sed -n '1s/^# //p' '%s'", file))
set key autotitle columnheader
