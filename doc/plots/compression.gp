if (!exists("record")) record = "../records/p1db_full.csv"

set terminal pngcairo size 640,420 font "sans,10"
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

plot record using "input_dbm":(strcol("corner") eq "tt" ? column("gain_db") : NaN) \
         with linespoints lw 2 pt 7 ps 0.6 lc rgb "#1f77b4" title "tt", \
     record using "input_dbm":(strcol("corner") eq "ff_cold" ? column("gain_db") : NaN) \
         with linespoints lw 2 pt 5 ps 0.6 lc rgb "#d62728" title "ff\\_cold", \
     marks("tt") using 1:2 with points pt 6 ps 2 lw 2 lc rgb "#1f77b4" title "1 dB point, tt", \
     marks("ff_cold") using 1:2 with points pt 4 ps 2 lw 2 lc rgb "#d62728" title "1 dB point, ff\\_cold"
