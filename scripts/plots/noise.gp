# Input-referred noise density of the channel

load 'scripts/plots/style.gp'

set title 'Input-referred noise density'
set xlabel 'Frequency (Hz)'
set ylabel 'Noise density (nV/√Hz)'
set logscale xy
set format x '%.0s%c'
set xrange [0.5:1000]
set key top right

plot for [i = 1:words(corners)] sprintf('%s/noise_%s.dat', data, word(corners, i)) \
    using 1:2 with lines lt i title word(corners, i)
