# Held spectrum at tt, 64 samples, transistors and model
set terminal pngcairo size 640,400 font ",10"
set output "doc/datasheet_spectrum.png"
floor = -160
set xlabel "Frequency (kHz)"
set ylabel "dBc"
set xrange [0:510]
set yrange [floor:10]
set key top left Left reverse opaque box
set grid
set style fill solid 0.8 noborder

# Bars rise from the floor, and a bin below it is not drawn.
bar(level) = level > floor ? level : NaN
set label 1 "bins below -160 dBc not drawn" at graph 0.02, graph 0.72 left
plot "doc/data/spectrum_tt.dat" using ($2-2.5):((bar($3)+floor)/2):(2):((bar($3)-floor)/2) \
       with boxxyerror linecolor 1 title "transistors, extracted core", \
     "doc/data/spectrum_tt.dat" using ($2+2.5):((bar($4)+floor)/2):(2):((bar($4)-floor)/2) \
       with boxxyerror linecolor 2 title "model, noise off", \
     -68 with lines dashtype 2 linecolor "black" title "SFDR limit"
