# Look of the datasheet curves

set terminal pngcairo size 640,420 noenhanced font 'DejaVu Sans,10'
set encoding utf8
set output output
set grid lc rgb '#d8d8d8' lw 1
set border lw 1
set key box opaque samplen 2.5

# one colour for each corner, in the order of corners
set linetype 1 lc rgb '#1f4e9c' lw 1.6
set linetype 2 lc rgb '#2a8c3a' lw 1.6 dt (8,4)
set linetype 3 lc rgb '#c0392b' lw 1.6 dt (2,3)
