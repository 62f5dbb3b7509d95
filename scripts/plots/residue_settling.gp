set terminal pngcairo noenhanced size 640,400 font "sans,9"
set output output
set multiplot layout 2,1
set grid
set xrange [-10:90]
set lmargin 10
set arrow 1 from 70, graph 0 to 70, graph 1 nohead dashtype 2 linecolor rgb "#808080"

set ylabel "residue (V)"
set format x ""
plot data using 1:2 with lines linecolor rgb "#1f5fa0" notitle

# the points show the simulator's own time steps
set ylabel "error (mV)"
set xlabel "time from the start of the amplify phase (ns)"
set format x "%g"
set yrange [-1:1]
set key top left box opaque
plot data using 1:3 with linespoints pointtype 7 pointsize 0.4 linecolor rgb "#1f5fa0" title "against the held final value", \
     0.5 with lines dashtype 2 linecolor rgb "#b02020" title "limit at 70 ns", \
     -0.5 with lines dashtype 2 linecolor rgb "#b02020" notitle
unset multiplot
