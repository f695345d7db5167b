# SFDR and SNDR over input frequency at tt: model lines, transistor points
set terminal pngcairo size 640,400 font ",10"
set output "doc/datasheet_frequency.png"
set xlabel "Input frequency (kHz)"
set ylabel "dB"
set xrange [0:510]
set yrange [60:115]
set key center center Left reverse
set grid
plot "doc/data/frequency_model.dat" using 2:5 with linespoints title "SFDR, model without noise", \
     "doc/data/frequency_model.dat" using 2:4 with linespoints title "SNDR, model with 85 C noise", \
     "doc/data/frequency_transistors.dat" using 2:3 with points pointtype 7 pointsize 1.2 title "SFDR, transistors", \
     68 with lines dashtype 2 linecolor "black" title "SFDR limit"
