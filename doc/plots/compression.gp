if (!exists("record")) record = "../records/p1db_full.csv"

set terminal pngcairo size 640,420 font "sans,10" noenhanced
set output "compression.png"
set datafile separator ","
set datafile columnheaders

set xlabel "Available power at tx (dBm)"
set ylabel "Insertion gain, tx to ant (dB)"
set xrange [-10:25]
set grid lc rgb "#dddddd"
set key left bottom reverse Left box opaque
set format y "%.1f"

# 1 dB points from the summary lines, where the corner compresses
marks(corner) = sprintf("< awk -F, 'BEGIN {print \"power,gain\"} $1 == \"# summary\" && $2 == \"%s\" && $4 ~ /^-?[0-9.]+$/ {print $4 \",\" $3 - 1}' %s", corner, record)

corners = "tt ss_hot ss_cold ff_cold ff_hot"
colors = "#1f77b4 #ff7f0e #2ca02c #d62728 #9467bd"
plot for [i=1:words(corners)] record using "input_dbm":(strcol("corner") eq word(corners, i) ? column("gain_db") : NaN) \
         with linespoints lw 1.5 pt 7 ps 0.5 lc rgb word(colors, i) title word(corners, i), \
     for [i=1:words(corners)] marks(word(corners, i)) using 1:2 with points pt 6 ps 1.8 lw 1.5 lc rgb word(colors, i) notitle
