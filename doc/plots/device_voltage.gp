if (!exists("record")) record = "../records/p1db_full.csv"

set terminal pngcairo size 640,420 font "sans,10" noenhanced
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

corners = "tt ss_hot ss_cold ff_cold ff_hot"
colors = "#1f77b4 #ff7f0e #2ca02c #d62728 #9467bd"
rated = real(system(sprintf("awk -F, '$1 == \"# rated\" {print $2}' %s", record)))
set arrow from rated, graph 0 to rated, graph 1 nohead lw 1.5 dt 3 lc rgb "#555555"
set label sprintf("rated %g dBm", rated) at first rated, graph 0.05 offset 0.5, 0 left
set xrange [-10:12]
set yrange [0.8:2.2]
plot for [i=1:words(corners)] record using "input_dbm":(strcol("corner") eq word(corners, i) ? column("largest_v") : NaN) \
         with linespoints lw 1.5 pt 7 ps 0.5 lc rgb word(colors, i) title word(corners, i), \
     for [i=1:words(corners)] marks(word(corners, i)) using 1:2 with points pt 6 ps 1.8 lw 1.5 lc rgb word(colors, i) notitle
