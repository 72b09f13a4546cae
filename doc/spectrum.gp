# Output spectrum of the modulator bench
# Run: gnuplot -e "table='spectrum.txt'; output='doc/spectrum_tt.png'" doc/spectrum.gp
set terminal pngcairo size 720,400 font "sans,10"
set output output
set xlabel "frequency (MHz)"
set ylabel "power (dBFS per bin, Hann)"
set xrange [0:6]
set yrange [-100:0]
set grid
set object 1 rect from 2.85,-100 to 3.15,0 fc rgb "#e8e8f8" behind
set label 1 "3.000 MHz +- 150 kHz" at 3.2,-8
plot table using 2:3 with lines lw 1 lc rgb "#203080" notitle
