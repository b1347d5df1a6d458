load data.'/rows.gp'

set terminal pngcairo size 900,700 font "Sans,10"
set output out.'/bode.png'

# One colour for each corner, in the order of the limits file
array colours[10] = ["#1f77b4", "#ff7f0e", "#2ca02c", "#d62728", "#9467bd", "#8c564b", "#e377c2", "#7f7f7f", "#bcbd22", "#17becf"]
do for [i = 1:10] {
    set linetype i linecolor rgb colours[i] linewidth 1.5
}
set linetype cycle 10

set logscale x
set format x "10^{%L}"
set xrange [0.1:1e8]
set grid xtics ytics mxtics lc rgb "#d8d8d8"
set tics nomirror
set lmargin 10
set rmargin 21

set multiplot layout 2,1 title "Loop gain of the OTA as a follower into 10 pF, every corner"

# MAGNITUDE
set ylabel "loop gain (dB)"
set format x ""
set key outside right top title "corner" font ",9"
plot for [i = 1:words(corners)] data.'/bode_'.word(corners, i).'.dat' using 1:2 with lines linetype i title word(corners, i) noenhanced, \
    0 with lines dashtype 2 linecolor rgb "black" notitle

# PHASE
unset key
set ylabel "phase (degrees)"
set xlabel "frequency (Hz)"
set format x "10^{%L}"
set ytics 45
plot for [i = 1:words(corners)] data.'/bode_'.word(corners, i).'.dat' using 1:3 with lines linetype i notitle, \
    -180 with lines dashtype 2 linecolor rgb "black" notitle

unset multiplot
