# First wake of the channel

load 'scripts/plots/style.gp'

# read each corner's edges
file(i) = sprintf('%s/wake_%s.dat', data, word(corners, i))
events(i) = sprintf('%s/wake_events_%s.dat', data, word(corners, i))
count = words(corners)
array release[count]
array ready[count]
do for [i = 1:count] {
    stats events(i) using 1 nooutput
    release[i] = STATS_min
    stats events(i) using 2 nooutput
    ready[i] = STATS_min
}

set multiplot title 'First wake after power-up'
set lmargin at screen 0.14
set rmargin at screen 0.97
set xrange [-5:25]
do for [i = 1:count] {
    set arrow from first release[i], graph 0 to first release[i], graph 1 nohead lt i lw 1 dt 3
    set arrow from first ready[i], graph 0 to first ready[i], graph 1 nohead lt i lw 1 dt 3
}

# OUT above
set tmargin at screen 0.90
set bmargin at screen 0.41
set format x ''
set ylabel 'OUT (V)'
set yrange [-0.12:0.38]
set key bottom right
plot for [i = 1:count] file(i) using 1:2 with lines lt i \
    title sprintf('%s: release %.2f µs, ready %.2f µs', word(corners, i), release[i], ready[i])

# controls below, one lane each
set tmargin at screen 0.38
set bmargin at screen 0.11
set format x '%g'
set xlabel 'Time from the enable edge (µs)'
set ylabel ''
set yrange [-0.3:5.5]
set ytics ('ready' 0.5, 'amp_reset' 2.5, 'enable' 4.5)
set grid noytics
unset key
plot for [i = 1:count] file(i) using 1:($3 + 4) with lines lt i, \
     for [i = 1:count] file(i) using 1:($4 + 2) with lines lt i, \
     for [i = 1:count] file(i) using 1:5 with lines lt i

unset multiplot
