# Held spectrum at tt, 64 samples, transistors and model
set terminal pngcairo size 640,400 font ",10"
set output "doc/datasheet_spectrum.png"
set xlabel "Frequency (kHz)"
set ylabel "dBc"
set xrange [0:510]
set yrange [-160:10]
set key bottom left
set grid
set style fill solid 0.6
plot "doc/data/spectrum_tt.dat" using ($2-2):3 with impulses linewidth 3 title "transistors, extracted core", \
     "doc/data/spectrum_tt.dat" using ($2+2):4 with impulses linewidth 3 title "model, noise off"
