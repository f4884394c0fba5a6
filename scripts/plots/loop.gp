# Loop gain of the reset loop

load 'scripts/plots/style.gp'

# read each corner's crossover and margin
file(i) = sprintf('%s/loop_%s.dat', data, word(corners, i))
marks(i) = sprintf('%s/loop_margin_%s.dat', data, word(corners, i))
count = words(corners)
array crossover[count]
array margin[count]
do for [i = 1:count] {
    stats marks(i) using 1 nooutput
    crossover[i] = STATS_min
    stats marks(i) using 2 nooutput
    margin[i] = STATS_min
}

set multiplot title 'Reset loop gain, Tian probe at the amplifier output'
set lmargin at screen 0.12
set rmargin at screen 0.97
set logscale x
set xrange [100:1e8]
do for [i = 1:count] {
    set arrow from first crossover[i], graph 0 to first crossover[i], graph 1 nohead lt i lw 1 dt 3
}

# magnitude above
set tmargin at screen 0.90
set bmargin at screen 0.53
set format x ''
set ylabel 'Magnitude (dB)'
set yrange [-60:90]
set ytics 30
set key top right
plot for [i = 1:count] file(i) using 1:2 with lines lt i \
    title sprintf('%s, margin %.1f° at %.0f kHz', word(corners, i), margin[i], crossover[i] / 1e3)

# phase below, the margin drawn up from -180°
set tmargin at screen 0.49
set bmargin at screen 0.11
set format x '%.0s%c'
set xlabel 'Frequency (Hz)'
set ylabel 'Phase (°)'
set yrange [-200:0]
set ytics 45
unset key
plot for [i = 1:count] file(i) using 1:3 with lines lt i, \
     -180 with lines lc rgb '#808080' lw 1 dt 2, \
     for [i = 1:count] marks(i) using 1:(-180):(0):2 with vectors filled head size screen 0.012,20 lt i dt 1, \
     for [i = 1:count] marks(i) using 1:($2 - 180) with points lt i pt 7 ps 0.8

unset multiplot
