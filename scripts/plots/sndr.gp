set terminal pngcairo noenhanced size 640,400 font "sans,9"
set output output
set grid
set xrange [0:260]
set yrange [48:64]
set xlabel "input frequency (kHz)"
set ylabel "SNDR (dB)"
set key bottom right box opaque
plot data using 1:2 with linespoints pointtype 7 linecolor rgb "#1f5fa0" title first.", calibrated", \
     data using 1:4 with linespoints pointtype 5 linecolor rgb "#20a040" title second.", calibrated", \
     data using 1:5 with linespoints pointtype 4 linecolor rgb "#d08020" title second.", drawn radix", \
     56 with lines dashtype 2 linecolor rgb "#b02020" title "limit"
