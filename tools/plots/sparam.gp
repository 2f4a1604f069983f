# S21, S11 and S22 of the extracted core against frequency
set terminal pngcairo noenhanced size 720,480 font ",10"
set output "doc/plot_sparam.png"
set multiplot layout 1,2
set grid
set xlabel "frequency (GHz)"
set ylabel "dB"
set key top right font ",8"

set title "S21"
set xrange [15:35]
set yrange [0:22]
set arrow 1 from 23.5, graph 0 to 23.5, graph 1 nohead dashtype 2
set arrow 2 from 24.75, graph 0 to 24.75, graph 1 nohead dashtype 2
plot for [i=1:words(corners)] data."/".word(corners, i)."/sparam.txt" \
         using 1:2 with lines linecolor i title word(corners, i)

set title "S11 and S22"
set yrange [-30:0]
set key bottom right font ",8"
plot for [i=1:words(corners)] data."/".word(corners, i)."/sparam.txt" \
         using 1:3 with lines linecolor i title "S11 ".word(corners, i), \
     for [i=1:words(corners)] data."/".word(corners, i)."/sparam.txt" \
         using 1:4 with lines linecolor i dashtype 3 title "S22 ".word(corners, i)
unset multiplot
