# gain compression: the model's curve and the transistor drive levels
set terminal pngcairo noenhanced size 560,380 font ",10"
set output "doc/plot_p1db.png"
set grid
set xlabel "available input power (dBm)"
set ylabel "gain (dB)"
set xrange [-32:-10]
set yrange [6:17]
set key top right font ",8"
set arrow 1 from -25, graph 0 to -25, graph 1 nohead dashtype 2
plot for [i=1:words(corners)] data."/".word(corners, i)."/sweep.txt" \
         using 1:($5 == 0 ? $3 : 1/0) with lines linecolor i title "model ".word(corners, i), \
     for [i=1:words(corners)] data."/".word(corners, i)."/levels.txt" \
         using 1:2 with points linecolor i pointtype 7 pointsize 0.6 title "transistors ".word(corners, i)
