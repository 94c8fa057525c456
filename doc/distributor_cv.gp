# Composite C-V of the extracted varactor_bias against the bench's bank at tt, 3.3 V and 27 C
# Usage: gnuplot -e "data='TABLE'; out='PNG'" doc/distributor_cv.gp, with TABLE from doc/cv_data.tcl
set terminal pngcairo size 640,400 font ",10"
set output out
set xlabel "rf (V)"
set ylabel "C (fF)"
set key left top
set grid
set xrange [-0.3:3.3]
plot data using 1:2 with lines lw 2 title "block as laid out, extracted", \
     data using 1:3 with lines lw 2 title "bank, wells at the mean tap", \
     data using 1:4 with lines dt 2 lw 2 title "distributor size's prediction"
