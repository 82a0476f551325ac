set terminal pngcairo size 640,420 font "sans,9" noenhanced
set output "doc/plots/width.png"
set datafile separator ","
set datafile columnheaders
record = "doc/records/width.csv"

stats record using ((strstrt(strcol(4), "drawn") > 0) ? $1 : NaN) nooutput
drawn = STATS_max

set logscale x
set xrange [90:520]
set yrange [0.9:1.1]
set grid
set xtics (100, 150, 200, 250, 300, 400, 500)
set xlabel "series width (um)"
set ylabel "insertion loss, worst channel (dB)"
set key top center
set arrow 1 from drawn, graph 0 to drawn, graph 1 nohead dashtype 2 linecolor rgb "#555555"

plot record using 1:3 with lines linewidth 1.5 linecolor rgb "#1f77b4" title "equivalent circuit", \
    record using 1:2 with linespoints pointtype 7 pointsize 0.6 linewidth 1.5 linecolor rgb "#d62728" title "swept switch (extracted)", \
    record using 1:(strstrt(strcol(4), "swept least") > 0 ? $2 : NaN) with points pointtype 6 pointsize 1.8 linecolor rgb "#d62728" title "least swept loss", \
    record using 1:(strstrt(strcol(4), "model least") > 0 ? $3 : NaN) with points pointtype 4 pointsize 1.8 linecolor rgb "#1f77b4" title "least equivalent-circuit loss", \
    NaN with lines dashtype 2 linecolor rgb "#555555" title sprintf("drawn width, %.0f um", drawn)
