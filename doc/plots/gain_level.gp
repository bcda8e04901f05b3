# Gain against input level at the five corners, from make curves
# (signoff sim signoff/curves/cuyvel.toml p1db, extracted lna_top, mixer switching)
set terminal pngcairo size 640,440 font ",10" noenhanced
set output "doc/plots/gain_level.png"
set title "Gain at 2.4 GHz against available input power (extracted lna_top, p1db bench)"
set xlabel "input power (dBm)"
set ylabel "gain (dB)"
set grid
set key below horizontal spacing 1.5
set bmargin 6
set xrange [-42:-12]
set arrow from -24, graph 0 to -24, graph 1 nohead dashtype 2 linecolor rgb "black"
set label "specification: -24 dBm or above" at -23.5, graph 0.45
plot for [corner in "tt ss_cold ss_hot ff_cold ff_hot"] \
    "build/datasheet/p1db.".corner.".txt" using 1:2 with linespoints linewidth 2 pointtype 7 title corner
