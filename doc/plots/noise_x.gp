# Noise and hold time constant over x = 2 Ron gm1, measured against the lecture's solution
set terminal pngcairo size 640,560 font ",10"
set output "doc/datasheet_noise_x.png"
chosen = 0.13

set logscale x
set xrange [0.04:3]
set grid
set xtics (0.05, 0.1, 0.2, 0.5, 1, 2)
set key at screen 0.66, graph 1 top left Left reverse samplen 3
set lmargin at screen 0.1
set rmargin at screen 0.64

# CHOSEN X
set arrow 1 from chosen, graph 0 to chosen, graph 1 nohead dashtype 3 linecolor "gray30" linewidth 1.5

set multiplot

# NOISE
set origin 0, 0.45
set size 1, 0.55
set bmargin 1
set tmargin 1
set format x ""
set ylabel "Input-referred noise at 85 C (uV)"
set yrange [60:135]
set label 1 "chosen x = 0.13" at chosen, 64 offset 0.5, 0 left textcolor "gray30"
plot "doc/data/x.dat" using 3:4 with linespoints pointtype 7 linecolor 1 title "measured, total", \
     "doc/data/x.dat" using 3:5 with linespoints pointtype 6 linecolor 1 title "measured, hold part", \
     "doc/data/x_lecture.dat" using 1:4 with lines dashtype 2 linewidth 2 linecolor 2 title "lecture, total", \
     "doc/data/x_lecture.dat" using 1:5 with lines dashtype 4 linewidth 2 linecolor 2 title "lecture, hold part", \
     130 with lines dashtype 2 linecolor "black" title "noise limit", \
     110 with lines dashtype 3 linecolor "black" title "noise stretch"

# TIME CONSTANT
unset label 1
set origin 0, 0
set size 1, 0.45
set tmargin 0
set bmargin 3.5
set format x "%g"
set xlabel "x = 2 Ron gm1 (Ron of S3 at mid-scale, 85 C)"
set ylabel "Hold time constant (ns)"
set yrange [0:20]
plot "doc/data/x.dat" using 3:9 with linespoints pointtype 7 linecolor 1 title "measured, 27 C", \
     "doc/data/x_lecture.dat" using 1:7 with lines dashtype 2 linewidth 2 linecolor 2 title "lecture, 85 C"

unset multiplot
