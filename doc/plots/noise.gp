set terminal pngcairo size 640,400 font "DejaVu Sans,10"
set output 'doc/plots/noise.png'
set title "Input-referred noise, code 3, source resistance noiseless (.noise estimate)\nextracted core, signoff sim pinion_gain noise_curve, tt process and supply" noenhanced
set logscale xy
set format x "%.0s%c"
set xrange [1e3:1e8]
set xlabel "Frequency (Hz)"
set ylabel "Noise density (nV/rtHz)"
set grid xtics ytics mytics
set key top right
plot 'build/datasheet/data/noise_27c.dat' using 1:2 with lines linewidth 2 title "27 C", \
     'build/datasheet/data/noise_85c.dat' using 1:2 with lines linewidth 2 title "85 C"
