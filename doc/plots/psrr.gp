set terminal pngcairo size 640,400 font "DejaVu Sans,10"
set output 'doc/plots/psrr.png'
set title "Supply rejection from vdd, referred to the in pin, code 3\nextracted core, signoff sim pinion_gain psrr, five corners" noenhanced
set logscale x
set format x "%.0s%c"
set xrange [1e3:1e8]
set xlabel "Frequency (Hz)"
set ylabel "PSRR (dB)"
set grid
set key bottom left noenhanced
corners = "tt ss_cold ff_hot ss_hot ff_cold"
colors = "black #1f77b4 #d62728 #ff7f0e #2ca02c"
plot for [i=1:words(corners)] sprintf('build/datasheet/data/psrr_%s.dat', word(corners, i)) using 1:2 \
    with lines linewidth (i == 1 ? 3 : 1.5) linecolor rgb word(colors, i) title word(corners, i)
