set terminal pngcairo noenhanced size 640,400 font "sans,9"
set output output
set multiplot layout 2,1
set grid
set xrange [0:1023]
set xtics 128
set lmargin 10

set ylabel "DNL (LSB)"
set yrange [-1:1]
set format x ""
plot data using 1:2 with impulses linecolor rgb "#1f5fa0" notitle, \
     0.6 with lines dashtype 2 linecolor rgb "#b02020" title "limit", \
     -0.6 with lines dashtype 2 linecolor rgb "#b02020" notitle

set ylabel "INL (LSB)"
set xlabel "code"
set format x "%g"
plot data using 1:3 with lines linecolor rgb "#1f5fa0" notitle, \
     1.0 with lines dashtype 2 linecolor rgb "#b02020" title "limit", \
     -1.0 with lines dashtype 2 linecolor rgb "#b02020" notitle
unset multiplot
