set terminal pngcairo noenhanced size 640,400 font "sans,9"
set output output
set grid
set xrange [0:260]
set yrange [-130:0]
set xlabel "frequency (kHz)"
set ylabel "power (dBFS)"
set label 1 "signal" at 246, -8 right
plot data using 1:(-130):(0):($2 + 130) with vectors nohead linecolor rgb "#1f5fa0" notitle
