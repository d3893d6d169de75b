# ----------------------------------------------------------------------------
# dead_time.gp    dead time at the corners and over mismatch
# ----------------------------------------------------------------------------

set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced
set output output

set title "Dead time after the trim"
set label 1 label at screen 0.01, 0.025 font ",7" textcolor "gray30"
set bmargin 4.5

set ylabel "dead time (ns)"
set yrange [7.5:12.5]
set ytics 7.5, 0.5
set xrange [-0.6:5.6]
set grid ytics lc "gray85"
set key top left horizontal samplen 1 font ",8"

# corners at 0 to 3, the mismatch draws as a strip at 5
set xtics (mc_corner . ", mismatch" 5) nomirror scale 0

# limits of the corner rows and of the mismatch rows
set style arrow 1 nohead dt 2 lc "black"
set arrow 1 from -0.5, real(corner_min) to 3.5, real(corner_min) arrowstyle 1
set arrow 2 from -0.5, real(corner_max) to 3.5, real(corner_max) arrowstyle 1
set arrow 3 from 4.4, real(mc_min) to 5.6, real(mc_min) arrowstyle 1
set arrow 4 from 4.4, real(mc_max) to 5.6, real(mc_max) arrowstyle 1
set label 3 sprintf("limits %s to %s ns", corner_min, corner_max) at 3.5, real(corner_max) + 0.18 right font ",8"
set label 4 sprintf("limits %s to %s ns", mc_min, mc_max) at 5.6, real(mc_max) + 0.18 right font ",8"

# draws spread across the strip by sample number
spread(sample) = 0.012 * (sample - 15.5)

plot corners  using 0:(NaN):xtic(1) notitle, \
     ''       using ($0 - 0.12):2 with points pt 7 ps 1.1 lc rgb "#c0392b" title "PWM rise", \
     ''       using ($0 + 0.12):3 with points pt 5 ps 1.0 lc rgb "#2471a3" title "PWM fall", \
     mismatch using (4.8 + spread($1)):2 with points pt 6 ps 0.7 lc rgb "#c0392b" notitle, \
     ''       using (5.2 + spread($1)):3 with points pt 4 ps 0.7 lc rgb "#2471a3" notitle
