# SFDR over supply, pilot-track against the transmission-gate sampler
set terminal pngcairo size 640,400 font ",10"
set output "doc/datasheet_supply.png"
set xlabel "Supply (V)"
set ylabel "SFDR (dB)"
set xrange [1.6:2.0]
set yrange [50:120]
set key at graph 0.02, graph 0.64 top left Left reverse
set grid
set datafile missing "nan"
plot "doc/data/supply.dat" using 1:2 with linespoints title "pilot-track, tt", \
     "doc/data/supply.dat" using 1:3 with linespoints title "pilot-track, ss 27 C", \
     "doc/data/supply.dat" using 1:4 with linespoints title "transmission gate, tt", \
     "doc/data/supply.dat" using 1:5 with linespoints title "transmission gate, ss 27 C", \
     68 with lines dashtype 2 linecolor "black" title "SFDR limit"
