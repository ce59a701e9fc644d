# ==============================================================================
# linearity.gp -- channel transfer and its deviation from a line
# ==============================================================================
# gnuplot -e "data='DIR'; output='PNG'; run='RUN'" doc/plots/linearity.gp

set terminal pngcairo size 640,520 font "sans,9" noenhanced
set output output

set multiplot layout 2,1 title "Channel transfer against photocharge, model and transistors, tt"
set label 1 "doc/plots/linearity.gp, ".run at screen 0.01, screen 0.02 font "sans,7"
set grid
set lmargin 10
set key bottom right
set format x ""
set ylabel "outp - outn (V)"
set bmargin 1
plot data."/model_g4.dat" using 1:2 with lines lw 1.5 title "model, gain 4", \
     data."/model_g1.dat" using 1:2 with lines lw 1.5 title "model, gain 1", \
     data."/transistors_g4.dat" using 1:2 with points pt 6 ps 1.2 title "transistors, gain 4", \
     data."/transistors_g1.dat" using 1:2 with points pt 4 ps 1.2 title "transistors, gain 1"

unset label 1
set ylabel "deviation from the line (mV)"
set xlabel "photocharge (fC)"
set format x "%g"
set bmargin 4
set tmargin 1
set key bottom right
plot data."/model_g4.dat" using 1:3 with linespoints lw 1.5 pt 7 ps 0.4 title "model, gain 4", \
     data."/model_g1.dat" using 1:3 with linespoints lw 1.5 pt 7 ps 0.4 title "model, gain 1"
unset multiplot
