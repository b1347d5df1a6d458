load data.'/rows.gp'

set terminal pngcairo size 900,500 font "Sans,10"
set output out.'/step.png'

# One colour for each corner, in the order of the limits file
array colours[10] = ["#1f77b4", "#ff7f0e", "#2ca02c", "#d62728", "#9467bd", "#8c564b", "#e377c2", "#7f7f7f", "#bcbd22", "#17becf"]
do for [i = 1:10] {
    set linetype i linecolor rgb colours[i] linewidth 1.5
}
set linetype cycle 10

set grid lc rgb "#d8d8d8"
set tics nomirror
set xrange [-0.1:2]
set xlabel "time from the edge (us)"

set multiplot layout 1,2 title "Follower into 10 pF, 0.2 V step up and down, every corner"

# RISING
set title "rising"
set ylabel "output less its level before the edge (mV)"
set key inside right bottom font ",9"
plot for [i = 1:words(corners)] data.'/step_'.word(corners, i).'.dat' index 0 using 1:2 with lines linetype i title word(corners, i) noenhanced

# FALLING
set title "falling"
unset ylabel
plot for [i = 1:words(corners)] data.'/step_'.word(corners, i).'.dat' index 1 using 1:2 with lines linetype i notitle

unset multiplot
