# lowest in-band S21 over the five corners against each coil property
set terminal pngcairo noenhanced size 640,480 font ",8"
set output "doc/plot_coils.png"
set multiplot layout 2,2 title "lowest S21 from 23.5 to 24.75 GHz, the worst of five corners"
set grid
set ylabel "dB"
set yrange [4:14]
set arrow 1 from graph 0, first 10 to graph 1, first 10 nohead dashtype 2
set linetype 1 linecolor rgb "#1f77b4"
set linetype 2 linecolor rgb "#ff7f0e"
set linetype 3 linecolor rgb "#2ca02c"
set linetype 4 linecolor rgb "#d62728"
set linetype 5 linecolor rgb "#9467bd"

panel(p) = sprintf("plot for [i=1:words(coils)] data index %d using 1:i+1 with linespoints linetype i pointtype 7 pointsize 0.5 title word(coils, i)", p)

set title "inductance"
set xlabel "inductance over nominal"
set xrange [0.88:1.12]
set key bottom right font ",7"
eval panel(0)
unset key

set title "Q"
set xlabel "Q at 24.125 GHz"
set xrange [8:32]
eval panel(1)

set title "own capacitance"
set xlabel "capacitance at each terminal (fF)"
set xrange [-2:32]
eval panel(2)

set title "DC resistance"
set xlabel "share of the loss at Q = 15"
set xrange [-0.1:1.1]
eval panel(3)
unset multiplot
