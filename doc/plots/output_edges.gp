# ----------------------------------------------------------------------------
# output_edges.gp    pwm, hs and ls at both PWM edges after the trim
# ----------------------------------------------------------------------------

set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced
set output output

set multiplot layout 1, 2 title "Outputs at the PWM edges after the trim, tt"
set label 1 label at screen 0.01, 0.025 font ",7" textcolor "gray30"
set bmargin 4.5

set xlabel "time (ns)"
set yrange [-0.2:3.9]
set ytics 0, 0.5
set grid xtics ytics lc "gray85"
set key top left horizontal samplen 2 font ",8"

# dead time between the 50 % crossings of the outputs
middle = real(middle)
set style arrow 1 heads size screen 0.008, 90 lc "black"

set title "PWM rising"
set ylabel "voltage (V)"
set xrange [real(rise_from):real(rise_from) + 30]
set arrow 1 from real(ls_off), middle to real(hs_on), middle arrowstyle 1
set label 2 sprintf("dead time %s ns", dead_rise) at (real(ls_off) + real(hs_on)) / 2, middle + 0.25 center font ",8"
plot data index 0 using 1:2 with lines lw 1.5 lc "gray40" title "pwm", \
     ''   index 0 using 1:3 with lines lw 1.5 lc rgb "#c0392b" title "hs", \
     ''   index 0 using 1:4 with lines lw 1.5 lc rgb "#2471a3" title "ls"

unset label 1
set title "PWM falling"
unset ylabel
set xrange [real(fall_from):real(fall_from) + 30]
set arrow 1 from real(hs_off), middle to real(ls_on), middle arrowstyle 1
set label 2 sprintf("dead time %s ns", dead_fall) at (real(hs_off) + real(ls_on)) / 2, middle + 0.25 center font ",8"
plot data index 1 using 1:2 with lines lw 1.5 lc "gray40" title "pwm", \
     ''   index 1 using 1:3 with lines lw 1.5 lc rgb "#c0392b" title "hs", \
     ''   index 1 using 1:4 with lines lw 1.5 lc rgb "#2471a3" title "ls"

unset multiplot
