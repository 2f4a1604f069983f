# gain compression: the model's curve and the transistor drive levels
set terminal pngcairo size 480,360 font ",10"
set output "doc/plot_p1db.png"
set grid
set xlabel "available input power (dBm)"
set ylabel "gain (dB)"
set xrange [-32:-10]
set key bottom left
set arrow 1 from -25, graph 0 to -25, graph 1 nohead dashtype 2
plot for [corner in corners] data."/".corner."/sweep.txt" using 1:3 with lines title "model ".corner, \
     for [corner in corners] data."/".corner."/levels.txt" using 1:2 with points pointtype 7 pointsize 0.6 title "transistors ".corner
