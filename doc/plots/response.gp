set terminal pngcairo size 640,400 font "DejaVu Sans,10"
set output 'doc/plots/response.png'
set title "Closed-loop gain from the in pin, every code\nextracted core, signoff sim pinion_gain response, tt" noenhanced
set logscale x
set format x "%.0s%c"
set xrange [1e4:2e8]
set yrange [-30:25]
set xlabel "Frequency (Hz)"
set ylabel "Gain (dB)"
set grid
set key bottom left
plot for [code=0:3] sprintf('build/datasheet/data/response_code%d.dat', code) using 1:2 \
    with lines linewidth 2 title sprintf('code %d (%d dB)', code, 6*code)
