# Test curve

load 'scripts/plots/style.gp'

set title 'Test curve'
set xlabel 'x'
set ylabel 'y'
plot sprintf('%s/line.dat', data) using 1:2 with lines lt 1 title 'line'
