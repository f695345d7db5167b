# Noise and hold time constant over x = 2 Ron gm1
set terminal pngcairo size 640,400 font ",10"
set output "doc/datasheet_noise_x.png"
set xlabel "x = 2 Ron gm1"
set ylabel "Input-referred noise at 85 C (uV)"
set y2label "Hold time constant (ns)"
set logscale x
set yrange [90:120]
set y2range [10:20]
set ytics nomirror
set y2tics
set key top left
set grid
plot "doc/data/x.dat" using 3:4 with linespoints title "noise", \
     "doc/data/x.dat" using 3:9 axes x1y2 with linespoints title "hold time constant", \
     130 with lines dashtype 2 linecolor "black" title "noise limit"
