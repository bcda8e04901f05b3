# Input reflection against frequency at the five corners, from make curves
# (signoff sim signoff/curves/cuyvel.toml curves, extracted lna_top)
set terminal pngcairo size 640,440 font ",10" noenhanced
set output "doc/plots/s11_frequency.png"
set title "S11 at the 50 ohm port, pad and ESD in place (extracted lna_top, curves bench)"
set xlabel "frequency (GHz)"
set ylabel "S11 (dB)"
set grid
set key below horizontal spacing 1.5
set bmargin 6
set xrange [2.0:2.9]
set yrange [-40:0]
set object 1 rectangle from 2.40, graph 0 to 2.48, graph 1 fillcolor rgb "#e8e8e8" fillstyle solid noborder behind
set arrow from graph 0, first -8 to graph 1, first -8 nohead dashtype 2 linecolor rgb "black"
set label "specification -8 dB" at 2.55, first -6.8
plot for [corner in "tt ss_cold ss_hot ff_cold ff_hot"] \
    "build/datasheet/curves.".corner.".txt" using ($1/1e9):3 with lines linewidth 2 title corner
