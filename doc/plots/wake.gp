# ==============================================================================
# wake.gp -- wake and repeated reads, with and without the CMFB precharge
# ==============================================================================
# gnuplot -e "data='DIR'; output='PNG'; run='RUN'" doc/plots/wake.gp

set terminal pngcairo size 640,440 font "sans,9" noenhanced
set output output

set multiplot layout 2,1 title "Wake and repeated gain-4 reads at tt from PD release, extracted core"
set label 1 "doc/plots/wake.gp, ".run at screen 0.01, screen 0.02 font "sans,7"
set grid
set xrange [0:*]
set key top right horizontal
set ylabel "outp - outn (V)"
set yrange [-0.1:0.65]
set format x ""
set bmargin 1
plot data."/wake_precharged.dat" using ($1/1000):2 with lines lw 1.5 title "precharged", \
     data."/wake_conventional.dat" using ($1/1000):2 with lines lw 1.5 dt 2 title "conventional"

# The CM axis is cut to show the reads converging; the conventional circuit
# leaves it by hundreds of millivolts during the first read.
unset label 1
set ylabel "CM less vcm (mV)"
set xlabel "time from PD release (us)"
set yrange [-40:120]
set format x "%g"
set bmargin 4
set tmargin 1
set key top right
plot data."/wake_precharged.dat" using ($1/1000):3 with lines lw 1.5 title "precharged", \
     data."/wake_conventional.dat" using ($1/1000):3 with lines lw 1.5 dt 2 title "conventional"
unset multiplot
