# ==============================================================================
# loop_gain.gp -- differential and common-mode loop gains
# ==============================================================================
# gnuplot -e "data='DIR'; output='PNG'; run='RUN'" doc/plots/loop_gain.gp

set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output output

set multiplot layout 2,1 title "Loop gains in amplify at gain 1, tt, schematic"
set label 1 "doc/plots/loop_gain.gp, ".run at screen 0.01, screen 0.02 font "sans,7"
set grid
set logscale x
set format x ""
set key top right
set ylabel "magnitude (dB)"
set bmargin 1
plot data."/loop_dm.dat" using 1:2 with lines lw 1.5 title "differential", \
     data."/loop_cm.dat" using 1:2 with lines lw 1.5 title "common mode", \
     0 with lines lc "gray" notitle

unset label 1
set ylabel "phase (deg)"
set xlabel "frequency (Hz)"
set format x "%.0e"
set bmargin 4
set tmargin 1
set key bottom left
plot data."/loop_dm.dat" using 1:3 with lines lw 1.5 title "differential", \
     data."/loop_cm.dat" using 1:3 with lines lw 1.5 title "common mode"
unset multiplot
