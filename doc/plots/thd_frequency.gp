set terminal pngcairo size 640,400 font "DejaVu Sans,10"
set output 'doc/plots/thd_frequency.png'
set title "Distortion against frequency, 0.8 Vpp out, code 3\nextracted core, signoff sim pinion_gain thd_sweep, tt" noenhanced
set logscale x
set xtics ("100k" 1e5, "200k" 2e5, "500k" 5e5, "1M" 1e6, "2M" 2e6, "3M" 3e6)
set xrange [8e4:4e6]
set xlabel "Frequency (Hz)"
set ylabel "Level (dBc)"
set grid
set key top left
file = 'build/datasheet/data/thd_frequency.dat'
plot file using 1:3 with linespoints linewidth 2 pointtype 7 title "THD", \
     file using 1:4 with linespoints pointtype 5 title "HD2", \
     file using 1:5 with linespoints pointtype 9 title "HD3"
