# Supply current through the 100 us ramp at tt, from the startup bench's second run
# usage: gnuplot -e "data='build/sim/startup/spec/startup/tt/settle_2.txt'" doc/plots/startup.gp
set terminal pngcairo size 640,400 font ",10"
set output "doc/plots/startup_tt.png"
set title "Supply current, vdd ramped 0 to 1.8 V in 100 us (tt, extracted lna_top)"
set xlabel "time (us)"
set ylabel "I(vdd) (mA)"
set grid
set key top left
set arrow from 100, graph 0 to 100, graph 1 nohead dashtype 2
set label "ramp ends" at 101, graph 0.1
plot data using ($1*1e6):2 with lines linewidth 2 title "idd"
