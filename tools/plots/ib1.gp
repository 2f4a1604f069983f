# Noise figure, S21, input P1dB and power against IB1, with IB2 at nominal
# Columns of the tables: 2 IB1, 4 S21 at 24.125 GHz, 5 lowest in-band S21,
# 8 NF, 9 model input P1dB, 10 its bound flag, 13 power.
set terminal pngcairo noenhanced size 720,540 font ",8"
set output "doc/plot_ib1.png"
set multiplot layout 2,2
set grid
set xlabel sprintf("IB1 (uA), IB2 at %g uA", ib2)
set xrange [225:625]

# nominal mode, and each limit as a dashed line
set arrow 1 from nominal, graph 0 to nominal, graph 1 nohead dashtype 3 linecolor "gray40"
set label 1 "nominal" at nominal, graph 0.94 offset 0.4, 0

table(i) = data."/ib1_".word(corners, i).".txt"
limit(y) = sprintf("set arrow 2 from graph 0, first %g to graph 1, first %g nohead dashtype 2", y, y)

set title "noise figure at 24.125 GHz"
set ylabel "dB"
set yrange [0:5]
set key top right font ",7"
eval limit(4)
plot for [i=1:words(corners)] table(i) using 2:8 with linespoints linecolor i pointtype 7 pointsize 0.4 title word(corners, i)

set title "S21 (solid at 24.125 GHz, dotted lowest in band)"
set yrange [8:20]
set key bottom right
eval limit(10)
plot for [i=1:words(corners)] table(i) using 2:4 with linespoints linecolor i pointtype 7 pointsize 0.4 title word(corners, i), \
     for [i=1:words(corners)] table(i) using 2:5 with lines linecolor i dashtype 3 notitle

set title "input P1dB (model)"
set ylabel "dBm"
set yrange [-27:-15]
set key top right opaque
eval limit(-25)
plot for [i=1:words(corners)] table(i) using 2:9 with linespoints linecolor i pointtype 7 pointsize 0.4 title word(corners, i), \
     for [i=1:words(corners)] table(i) using 2:($10 != 0 ? $9 : 1/0) with points linecolor i pointtype 10 pointsize 1.4 notitle, \
     keyentry with points linecolor "black" pointtype 10 pointsize 1.4 title "bound only"

set title "supply power, no signal (limit at tt)"
set ylabel "mW"
set yrange [0:20]
set key bottom right noopaque
eval limit(18)
plot for [i=1:words(corners)] table(i) using 2:13 with linespoints linecolor i pointtype 7 pointsize 0.4 title word(corners, i)
unset multiplot
