# OUT of the channel bench

load 'scripts/plots/style.gp'

set title 'OUT during a wake and a 40 Hz, 1 mVpp differential test signal (tt)'
set xlabel 'Time (ms)'
set ylabel 'OUT (V)'
set autoscale xfix
set yrange [-0.02:0.34]
set key bottom right
plot sprintf('%s/channel_out.dat', data) using 1:2 with lines lt 1 title 'OUT, tt'
