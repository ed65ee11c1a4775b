set terminal pngcairo size 640,400 font "DejaVu Sans,10"
set output 'doc/plots/step.png'
set title "1 V output step at code 0, model against transistors\nextracted core and model (Icarus), signoff run pinion_gain, model bench, tt" noenhanced
set xlabel "Time (ns)"
set ylabel "Output (V)"
set grid
set key top right
plot 'build/datasheet/data/step_transistor.dat' using 1:3 with lines linewidth 2 title "extracted core", \
     'build/datasheet/data/step_model.dat' using 1:3 with lines linewidth 2 dashtype 2 title "model"
