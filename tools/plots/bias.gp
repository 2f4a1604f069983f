# S21, noise figure, input P1dB and power against the scale of both references
# Columns of the tables: 1 scale, 4 S21 at 24.125 GHz, 5 lowest in-band S21,
# 8 NF, 9 model input P1dB, 10 its bound flag, 13 power.
set terminal pngcairo noenhanced size 720,540 font ",8"
set output "doc/plot_bias.png"
set multiplot layout 2,2
set grid
set xlabel "scale of IB1 and IB2 (1 = 250 and 150 uA)"
set xrange [0.45:1.55]

# nominal mode, and each limit as a dashed line
set arrow 1 from 1, graph 0 to 1, graph 1 nohead dashtype 3 linecolor "gray40"
set label 1 "nominal" at 1, graph 0.94 offset 0.4, 0

table(i) = data."/".word(corners, i).".txt"
lowgain_table(i) = data."/".word(corners, i)."_lowgain.txt"
limit(y) = sprintf("set arrow 2 from graph 0, first %g to graph 1, first %g nohead dashtype 2", y, y)

set title "S21 (solid at 24.125 GHz, dotted lowest in band)"
set ylabel "dB"
set yrange [5:19]
set key bottom right font ",7"
eval limit(10)
plot for [i=1:words(corners)] table(i) using 1:4 with linespoints linecolor i pointtype 7 pointsize 0.4 title word(corners, i), \
     for [i=1:words(corners)] table(i) using 1:5 with lines linecolor i dashtype 3 notitle, \
     for [i=1:words(corners)] lowgain_table(i) using 1:4 with points linecolor i pointtype 5 pointsize 1 notitle, \
     keyentry with points linecolor "black" pointtype 4 pointsize 1 title "low gain (".lowgain.")"

set title "noise figure at 24.125 GHz"
set yrange [0:6]
set key top right
eval limit(4)
plot for [i=1:words(corners)] table(i) using 1:8 with linespoints linecolor i pointtype 7 pointsize 0.4 title word(corners, i), \
     for [i=1:words(corners)] lowgain_table(i) using 1:8 with points linecolor i pointtype 5 pointsize 1 notitle, \
     keyentry with points linecolor "black" pointtype 4 pointsize 1 title "low gain"

set title "input P1dB (model)"
set ylabel "dBm"
set yrange [-27:-12]
set key bottom right opaque
eval limit(-25)
plot for [i=1:words(corners)] table(i) using 1:9 with linespoints linecolor i pointtype 7 pointsize 0.4 title word(corners, i), \
     for [i=1:words(corners)] table(i) using 1:($10 != 0 ? $9 : 1/0) with points linecolor i pointtype 10 pointsize 1.4 notitle, \
     for [i=1:words(corners)] lowgain_table(i) using 1:9 with points linecolor i pointtype 5 pointsize 1 notitle, \
     keyentry with points linecolor "black" pointtype 10 pointsize 1.4 title "bound only", \
     keyentry with points linecolor "black" pointtype 4 pointsize 1 title "low gain"

set title "supply power, no signal (limit at tt)"
set ylabel "mW"
set yrange [0:20]
set key bottom right noopaque
eval limit(18)
plot for [i=1:words(corners)] table(i) using 1:13 with linespoints linecolor i pointtype 7 pointsize 0.4 title word(corners, i), \
     for [i=1:words(corners)] lowgain_table(i) using 1:13 with points linecolor i pointtype 5 pointsize 1 notitle, \
     keyentry with points linecolor "black" pointtype 4 pointsize 1 title "low gain"
unset multiplot
