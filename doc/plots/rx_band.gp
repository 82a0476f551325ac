set terminal pngcairo size 640,420 font "sans,9" noenhanced
set output "doc/plots/rx_band.png"
set datafile separator ","
set datafile columnheaders
corners = "tt ss_hot ss_cold ff_cold ff_hot"
colours = "#000000 #d62728 #1f77b4 #2ca02c #9467bd"

# bluetooth band, 2.402 to 2.480 GHz
set object 1 rectangle from 2.402, graph 0 to 2.480, graph 1 fillcolor rgb "#e0e0e0" fillstyle solid noborder behind
set xrange [2.0:2.9]
set grid
set lmargin at screen 0.11
set rmargin at screen 0.8
set multiplot layout 2,1

set tmargin at screen 0.96
set bmargin at screen 0.55
set format x ""
set ylabel "gain (dB)"
set key at screen 0.82, screen 0.96 left top reverse Left samplen 2
plot for [i = 1:words(corners)] "doc/records/band.csv" \
    using 3:(strcol(1) eq word(corners, i) ? $4 : NaN) with lines linewidth 1.5 linecolor rgb word(colours, i) \
    title word(corners, i), \
    NaN with boxes fillcolor rgb "#e0e0e0" fillstyle solid noborder title "band"

set tmargin at screen 0.53
set bmargin at screen 0.11
set format x "%.1f"
set xlabel "frequency (GHz)"
set ylabel "noise figure (dB)"
plot for [i = 1:words(corners)] "doc/records/band.csv" \
    using 3:(strcol(1) eq word(corners, i) ? $5 : NaN) with lines linewidth 1.5 linecolor rgb word(colours, i) notitle

unset multiplot
