# ==========================================================================
# enable.gp         Legs and ready on both enable edges
# ==========================================================================

# table: wrdata of the enable bench, "t drive t ready t leg0 ..." per line
set terminal pngcairo size 800,380 font "Sans,10"
set output output
set multiplot layout 1,2
set grid
set ytics nomirror
set y2tics
set yrange [0:22]
set y2range [0:5.5]
set xlabel "Time (us)"

set title "Enable edge at 1 us"
set ylabel "Leg current (uA)"
unset y2label
set key bottom right
set xrange [0.9:2.0]
plot table using ($1*1e6):2  axes x1y2 with lines title "enable source", \
     table using ($3*1e6):4  axes x1y2 with lines title "ready", \
     table using ($5*1e6):($6*1e6)   with lines title "leg 0", \
     table using ($11*1e6):($12*1e6) with lines title "leg 3"

set title "Disable edge at 6 us"
unset ylabel
set y2label "Enable and ready (V)"
unset key
set xrange [5.98:6.14]
plot table using ($1*1e6):2  axes x1y2 with lines, \
     table using ($3*1e6):4  axes x1y2 with lines, \
     table using ($5*1e6):($6*1e6)   with lines, \
     table using ($11*1e6):($12*1e6) with lines
unset multiplot
