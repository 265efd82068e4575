# ==========================================================================
# leg_temperature.gp  Leg current against temperature at three corners
# ==========================================================================

# tables: "temperature current" lines of the drift bench, one per corner
set terminal pngcairo size 640,400 font "Sans,10"
set output output
set xlabel "Temperature (C)"
set ylabel "Leg current, mean of four legs (uA)"
set xrange [-40:125]
set yrange [6:14]
set grid
set key bottom right
plot fast_hot  using 1:($2*1e6) smooth unique with linespoints title "ff, bcs, 3.6 V", \
     tt        using 1:($2*1e6) smooth unique with linespoints title "tt, 3.3 V", \
     slow_cold using 1:($2*1e6) smooth unique with linespoints title "ss, wcs, 3.0 V"
