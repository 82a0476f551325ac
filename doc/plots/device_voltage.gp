if (!exists("record")) record = "../records/p1db_full.csv"

set terminal pngcairo size 640,420 font "sans,10"
set output "device_voltage.png"
set datafile separator ","
set datafile columnheaders

set xlabel "Available power at tx (dBm)"
set ylabel "Largest switch device voltage (V)"
set xrange [-10:25]
set grid lc rgb "#dddddd"
set key left top reverse Left box opaque
set format y "%.1f"

limit = 1.6
set arrow from graph 0, first limit to graph 1, first limit nohead lw 1.5 dt 2 lc rgb "black"
set label "kit limit 1.6 V" at graph 0.98, first limit offset 0, 0.7 right

# first power past the limit from the summary lines
marks(corner) = sprintf("< awk -F, 'BEGIN {print \"power,volts\"} $1 == \"# summary\" && $2 == \"%s\" && $5 ~ /^-?[0-9.]+$/ {print $5 \",\" %g}' %s", corner, limit, record)

plot record using "input_dbm":(strcol("corner") eq "tt" ? column("largest_v") : NaN) \
         with linespoints lw 2 pt 7 ps 0.6 lc rgb "#1f77b4" title "tt", \
     record using "input_dbm":(strcol("corner") eq "ff_cold" ? column("largest_v") : NaN) \
         with linespoints lw 2 pt 5 ps 0.6 lc rgb "#d62728" title "ff\\_cold", \
     marks("tt") using 1:2 with points pt 6 ps 2 lw 2 lc rgb "#1f77b4" title "past 1.6 V, tt", \
     marks("ff_cold") using 1:2 with points pt 4 ps 2 lw 2 lc rgb "#d62728" title "past 1.6 V, ff\\_cold"
