set terminal pngcairo size 640,480 font "DejaVu Sans,10"
set output 'doc/plots/loop.png'
set multiplot layout 2,1 title "Loop gain of every code, Middlebrook injection\nextracted core, signoff run pinion_gain, loop bench, tt" noenhanced
set logscale x
set format x "%.0s%c"
set xrange [1e3:1e9]
set grid
set key top right
set lmargin 10

set ylabel "|T| (dB)"
set yrange [-40:100]
unset xlabel
plot for [code=0:3] sprintf('build/datasheet/data/loop_code%d.dat', code) using 1:2 \
    with lines linewidth 2 title sprintf('code %d', code)

set ylabel "Phase of T (deg)"
set xlabel "Frequency (Hz)"
set yrange [-270:0]
set ytics 45
plot for [code=0:3] sprintf('build/datasheet/data/loop_code%d.dat', code) using 1:3 \
    with lines linewidth 2 notitle, -180 with lines dashtype 2 linecolor "gray40" notitle
unset multiplot
