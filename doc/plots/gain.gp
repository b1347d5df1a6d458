load data.'/rows.gp'

set terminal pngcairo size 800,700 font "Sans,10"
set output out.'/gain.png'

# One range for every panel, the limits included
low = gain_min
high = gain_stretch
do for [corner in gain_corners] {
    stats data.'/gain_'.corner.'.dat' using 2 nooutput
    low = STATS_min < low ? STATS_min : low
    high = STATS_max > high ? STATS_max : high
}
width = 0.25
bin(x) = width*floor(x/width) + width/2

set xrange [floor(low) - 1:ceil(high) + 1]
# A short run's strips share the sample count as their height; a long run's
# scale to their tallest bin
if (gain_samples > 100) {
    set yrange [0:*]
    set ytics autofreq font ",8"
} else {
    set yrange [0:gain_samples]
    set ytics gain_samples/2, gain_samples font ",8"
}
set xtics 1 format ""
set grid xtics lc rgb "#d8d8d8"
set tics nomirror
set style fill solid 0.6 border lc rgb "#1f4e79"
set boxwidth width
set arrow 1 from gain_min, graph 0 to gain_min, graph 1 front nohead linewidth 2 linecolor rgb "#c00000"
set arrow 2 from gain_stretch, graph 0 to gain_stretch, graph 1 front nohead dashtype 2 linewidth 2 linecolor rgb "#e07000"

# One strip for each corner, on the same gain axis, labelled at the bottom
count = words(gain_corners)
set multiplot layout count, 1 margins 0.2, 0.96, 0.09, 0.9 spacing 0, 0.012 \
    title sprintf("Open-loop gain at %g V, %d mismatch samples at each corner,\nsample counts in bins of %g dB; %g dB binding (solid), %g dB stretch (dashed)", gain_vdd, gain_samples, width, gain_min, gain_stretch)
do for [i = 1:count] {
    set ylabel word(gain_corners, i) rotate by 0 right noenhanced
    if (i == count) {
        set xtics format "%g"
        set xlabel "gain (dB)"
    }
    plot data.'/gain_'.word(gain_corners, i).'.dat' using (bin($2)):(1) smooth frequency with boxes linecolor rgb "#4f81bd" notitle
}
unset multiplot
