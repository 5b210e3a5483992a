# gnuplot -e "data='DATA'; output='FILE.svg'; run='RUN'" readout/temp_error.gp
set terminal svg size 640,400 font "sans,11"
set output output
set title sprintf("tsfe calibrated temperature error, %s", run)
set xlabel "temperature (C)"
set ylabel "error after one-point calibration at -40 C (C)"
set xrange [-45:95]
set yrange [-2.5:2.5]
set grid
set key bottom left
set arrow from -45,2 to 95,2 nohead dashtype 2
set arrow from -45,-2 to 95,-2 nohead dashtype 2
plot data using 1:2 with linespoints title "tt", \
     data using 1:3 with linespoints title "slow", \
     data using 1:4 with linespoints title "fast"
