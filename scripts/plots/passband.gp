# Passband of the channel

load 'scripts/plots/style.gp'

set title 'Passband, 1 V differential at the electrodes'
set xlabel 'Frequency (Hz)'
set ylabel 'Gain (dB)'
set logscale x
set format x '%.0s%c'
set xrange [1e-4:1e5]
set yrange [0:45]
set key bottom center

plot for [i = 1:words(corners)] sprintf('%s/passband_%s.dat', data, word(corners, i)) \
    using 1:2 with lines lt i title word(corners, i)
