load data.'/rows.gp'

set terminal pngcairo size 800,500 font "Sans,10"
set output out.'/offset.png'

stats data.'/offset.dat' using 2 nooutput
width = 0.5
reach = ceil((abs(STATS_min) > abs(STATS_max) ? abs(STATS_min) : abs(STATS_max)) + width)
reach = reach > sigma_max + 1 ? reach : sigma_max + 1
bin(x) = width*floor(x/width) + width/2

# STATS_ssd divides by n - 1, as signoff's sigma does
set title sprintf("Input offset, %d mismatch samples at %s, sigma %.2f mV, mean %.2f mV", offset_samples, offset_corner, STATS_ssd, STATS_mean) noenhanced
set xlabel "input offset (mV)"
set ylabel "samples"
set xrange [-reach:reach]
set yrange [0:*]
# Room over the tallest bin for the label
headroom = offset_samples > 100 ? 12 : 1.5
set offsets 0, 0, headroom, 0
# A tic for each sample of a short run, every tenth of a long one
count_step = offset_samples > 100 ? 10 : 1
set ytics count_step
set grid ytics lc rgb "#d8d8d8"
set tics nomirror
set style fill solid 0.6 border lc rgb "#1f4e79"
set boxwidth width

# The row judges sigma, so the marks stand one sigma of the limit either side of zero
set arrow 1 from -sigma_max, graph 0 to -sigma_max, graph 1 front nohead dashtype 2 linewidth 2 linecolor rgb "#c00000"
set arrow 2 from sigma_max, graph 0 to sigma_max, graph 1 front nohead dashtype 2 linewidth 2 linecolor rgb "#c00000"
set label 1 sprintf("±%g mV, one sigma at the limit", sigma_max) at sigma_max, graph 0.96 offset -0.5,0 right textcolor rgb "#c00000"

plot data.'/offset.dat' using (bin($2)):(1) smooth frequency with boxes linecolor rgb "#4f81bd" notitle
