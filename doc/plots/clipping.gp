set terminal pngcairo size 640,400 font "DejaVu Sans,10"
set output 'doc/plots/clipping.png'
set title "Output clipping, DC transfer at code 3\nextracted core (signoff run pinion_gain, model bench, tt) and model (Verilator)" noenhanced
set xlabel "Input from vcm (mV)"
set ylabel "Output (V)"
set grid
set key top right
plot 'build/datasheet/data/clip_transistor.dat' using 1:2 with points pointtype 7 pointsize 0.6 title "extracted core", \
     'build/datasheet/data/clip_model.dat' using 1:2 with lines linewidth 2 title "model"
