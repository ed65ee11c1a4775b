set terminal pngcairo size 640,400 font "DejaVu Sans,10"
set output 'doc/plots/thd_level.png'
set title "THD against output level, 1 MHz, code 3\nextracted core (signoff sim pinion_gain thd_sweep, tt)\nand model (Verilator, parameters from the model bench at tt)" noenhanced
set xrange [0:2]
set yrange [-120:-20]
set xlabel "Output (Vpp)"
set ylabel "THD (dBc)"
set grid
set key top left Left reverse
plot 'build/datasheet/data/thd_level.dat' using 2:3 with linespoints linewidth 2 pointtype 7 title "extracted core", \
     'build/datasheet/data/model_thd_level.dat' using 2:3 with lines linewidth 2 dashtype 2 \
     title "model (linear, under -120 dBc, until it clips)"
