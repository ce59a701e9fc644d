# ==============================================================================
# cm_hold.gp -- output common mode through both holds
# ==============================================================================
# gnuplot -e "data='DIR'; output='PNG'; run='RUN'" doc/plots/cm_hold.gp

set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output output

set title "Output CM less vcm through the full-scale holds at tt, extracted core"
set label 1 "doc/plots/cm_hold.gp, ".run at screen 0.01, screen 0.025 font "sans,7"
set bmargin 5
set xlabel "time from valid rising (us)"
set ylabel "CM less vcm (mV)"
set grid
set key top right

plot data."/cm_g1.dat" using 1:2 with lines lw 1.5 title "gain 1", \
     data."/cm_g4.dat" using 1:2 with lines lw 1.5 title "gain 4"
