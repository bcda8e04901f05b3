# Wake-up at tt: supply current and the bias nets after en rises at full supply,
# from the mode bench's first run (en through 1 kohm, 1 ns edge, at 10 us)
# usage: gnuplot -e "data='build/sim/mode/spec/mode/tt/mode_1.txt'" doc/plots/wakeup.gp
set terminal pngcairo size 640,400 font ",10" noenhanced
set output "doc/plots/wakeup_tt.png"
set title "Wake-up after en rises at 1.8 V (tt, extracted lna_top)"
set xlabel "time after en rises (us)"
set ylabel "I(vdd) (mA)"
set y2label "node voltage (V)"
set ytics nomirror
set y2tics
set xrange [-0.5:3]
set yrange [0:3]
set y2range [0:2]
set grid
set key center right
set arrow from 0, graph 0 to 0, graph 1 nohead dashtype 2
plot data using (($1 - 10e-6)*1e6):($2*1e3) with lines linewidth 2 title "idd", \
     data using (($1 - 10e-6)*1e6):3 axes x1y2 with lines title "g", \
     data using (($1 - 10e-6)*1e6):4 axes x1y2 with lines title "vcas", \
     data using (($1 - 10e-6)*1e6):(1.8 - $6) axes x1y2 with lines title "bias_p"
