# ----------------------------------------------------------------------------
# ramp_delay.gp    ramp delay against DAC code at four corners
# ----------------------------------------------------------------------------

set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced
set output output

set title "Ramp delay against DAC code"
set label 1 label at screen 0.01, 0.025 font ",7" textcolor "gray30"
set bmargin 4.5

set xlabel "DAC code"
set ylabel "ramp delay (ns)"
set xrange [-0.5:31.5]
set xtics 0, 4, 31
set mxtics 4
set yrange [6:18.5]
set grid xtics ytics lc "gray85"
set key top right box opaque samplen 2

# tt ss_hot ss_cold ff_cold, names from the header line. The corners lie
# close together, so they are drawn in reverse for tt to stay on top.
set key autotitle columnheader invert
plot for [column = 5:2:-1] data using 1:column with linespoints lw 1.5 pt (column + 2) ps 0.8, \
     10 with lines dt 2 lc "black" title "10 ns target"
