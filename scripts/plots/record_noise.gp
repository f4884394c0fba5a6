# Spectrum of the model's noise record

load 'scripts/plots/style.gp'

set title 'Channel model, input-referred spectrum of a 100 s noise record'
set xlabel 'Frequency (Hz)'
set ylabel 'Noise density (nV/√Hz)'
set logscale xy
set format x '%.0s%c'
set xrange [0.2:2000]
set key top right

plot for [i = 1:words(corners)] sprintf('%s/noise_%s.dat', data, word(corners, i)) \
        using 1:2 with lines lt i title word(corners, i).', record', \
    for [i = 1:words(corners)] sprintf('%s/noise_%s.dat', data, word(corners, i)) \
        using 1:3 with lines lt i lw 0.8 lc rgb 'black' title word(corners, i).', fitted density'
