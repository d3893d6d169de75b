# ----------------------------------------------------------------------------
# drift.gp    dead time against supply and temperature after the trim
# ----------------------------------------------------------------------------

set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced
set output output

set multiplot title "Dead time when supply and temperature move after the trim"

# blocks tt, ss, ff; a check point is drawn where the other quantity is
# held at 27 C or 1.2 V
process(block) = word("tt ss ff", block + 1)
colour(block) = word("#222222 #2471a3 #c0392b", block + 1)

# The shared key is drawn by an empty plot across the full width, because a
# horizontal key wraps at the width of its own panel.
set lmargin at screen 0.02
set rmargin at screen 0.98
set tmargin at screen 0.90
set bmargin at screen 0.86
unset border
unset tics
set xrange [0:1]
set yrange [0:1]
set key center center horizontal reverse Left samplen 1.5 width -3 font ",8"
plot for [block = 0:2] NaN with lines lw 1.5 lc rgb colour(block) title process(block), \
     NaN with lines lw 1.5 lc "gray50" title "rise", \
     NaN with lines lw 1.5 dt 2 lc "gray50" title "fall", \
     for [kind = 1:words(checks)] NaN with points pt (2 * kind + 5) ps 1.2 lc "black" title word(checks, kind)

set border
set tics
set key off
set autoscale
set autoscale xfix
set offsets graph 0.04, graph 0.04, graph 0.05, graph 0.05
set grid xtics ytics lc "gray85"
set tmargin at screen 0.78
set bmargin at screen 0.16
set label 1 label at screen 0.01, 0.025 font ",7" textcolor "gray30"

set lmargin at screen 0.12
set rmargin at screen 0.48
set title "against core supply"
set xlabel "core supply (V)"
set ylabel "dead time (ns)" offset 1, 0
set xtics 1.08, 0.06
plot for [block = 0:2] vdd_data index block using 1:2 with lines lw 1.5 lc rgb colour(block), \
     for [block = 0:2] vdd_data index block using 1:3 with lines lw 1.5 dt 2 lc rgb colour(block), \
     for [kind = 1:words(checks)] check_data index (kind - 1) using 1:($2 == 27 ? $3 : NaN) with points pt (2 * kind + 5) ps 1.2 lc "black", \
     for [kind = 1:words(checks)] check_data index (kind - 1) using 1:($2 == 27 ? $4 : NaN) with points pt (2 * kind + 5) ps 1.2 lc "black"

unset label 1
set lmargin at screen 0.59
set rmargin at screen 0.95
set title "against temperature"
set xlabel "temperature (C)"
unset ylabel
set xtics -40, 40
plot for [block = 0:2] temp_data index block using 1:2 with lines lw 1.5 lc rgb colour(block), \
     for [block = 0:2] temp_data index block using 1:3 with lines lw 1.5 dt 2 lc rgb colour(block), \
     for [kind = 1:words(checks)] check_data index (kind - 1) using 2:($1 == 1.2 ? $3 : NaN) with points pt (2 * kind + 5) ps 1.2 lc "black", \
     for [kind = 1:words(checks)] check_data index (kind - 1) using 2:($1 == 1.2 ? $4 : NaN) with points pt (2 * kind + 5) ps 1.2 lc "black"

unset multiplot
