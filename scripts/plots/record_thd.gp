# THD of the model against amplitude

load 'scripts/plots/style.gp'

set title 'Channel model, THD of a 10 Hz sine on a ±1 mV offset'
set xlabel 'Amplitude at the input (mV)'
set ylabel 'THD (%)'
set logscale xy
set format y '%g'
set yrange [1e-5:10]
set key top left

plot for [i = 1:words(corners)] sprintf('%s/thd_%s_up.dat', data, word(corners, i)) \
        using 1:2 with linespoints lt i pt 7 ps 0.6 title word(corners, i).', +1 mV', \
    for [i = 1:words(corners)] sprintf('%s/thd_%s_down.dat', data, word(corners, i)) \
        using 1:2 with linespoints lt i pt 6 ps 0.6 title word(corners, i).', -1 mV'
