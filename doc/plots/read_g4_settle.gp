# ==============================================================================
# read_g4_settle.gp -- gain-4 settling read at three corners
# ==============================================================================
# gnuplot -e "data='DIR'; output='PNG'; run='RUN'" doc/plots/read_g4_settle.gp

set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output output

set title "Gain-4 settling read: outp - outn in amplify, extracted core"
set label 1 "doc/plots/read_g4_settle.gp, ".run at screen 0.01, screen 0.025 font "sans,7"
set bmargin 5
set xrange [-10:*]
set xlabel "time from amplify start (ns)"
set ylabel "outp - outn (V)"
set grid
set key bottom right

plot data."/read_g4_tt.dat" using 1:2 with lines lw 1.5 title "tt", \
     data."/read_g4_ss.dat" using 1:2 with lines lw 1.5 title "ss", \
     data."/read_g4_ff.dat" using 1:2 with lines lw 1.5 title "ff"
