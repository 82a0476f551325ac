set terminal pngcairo size 640,420 font "sans,9" noenhanced
set output "doc/plots/trim_curve.png"
set datafile separator ","
set datafile columnheaders
corners = "tt ss_hot ss_cold ff_cold ff_hot"
colours = "#000000 #d62728 #1f77b4 #2ca02c #9467bd"

# every third row from the second is 2.441 GHz; points are the extracted core, lines the model
set xrange [-1:32]
set xtics 0,4,31
set grid
set xlabel "trim code"
set ylabel "gain at 2.441 GHz (dB)"
set key left top reverse Left samplen 2
plot for [i = 1:words(corners)] "doc/records/model.csv" \
    every 3::1 using 2:(strcol(1) eq word(corners, i) && abs($3 - 2.441) < 1e-6 ? $4 : NaN) \
    with points pointtype 7 pointsize 0.5 linecolor rgb word(colours, i) title word(corners, i), \
    for [i = 1:words(corners)] "doc/records/model.csv" \
    every 3::1 using 2:(strcol(1) eq word(corners, i) && abs($3 - 2.441) < 1e-6 ? $5 : NaN) \
    with lines linewidth 1 linecolor rgb word(colours, i) notitle, \
    NaN with points pointtype 7 pointsize 0.5 linecolor rgb "#808080" title "transistors", \
    NaN with lines linewidth 1 linecolor rgb "#808080" title "model"
