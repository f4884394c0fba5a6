# Test curve with an unknown command

load 'scripts/plots/style.gp'

set title 'Broken curve'
plot sprintf('%s/line.dat', data) using 1:2 with curves
