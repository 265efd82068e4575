# ==========================================================================
# distribution.gp   Histogram of the leg current, process and mismatch
# ==========================================================================

# table: "bin_centre_uA count" lines of make distribution
set terminal pngcairo size 640,400 font "Sans,10"
set output output
set xlabel "Leg current, mean of four legs (uA)"
set ylabel "Samples"
set style fill solid 0.6 border -1
set boxwidth width absolute
set grid ytics
unset key
plot table using 1:2 with boxes
