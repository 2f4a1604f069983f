# noise figure of the extracted core over the band
set terminal pngcairo noenhanced size 480,360 font ",10"
set output "doc/plot_noise.png"
set grid
set xlabel "frequency (GHz)"
set ylabel "noise figure (dB)"
set yrange [0:4.5]
set key bottom right font ",8"
set arrow 1 from graph 0, first 4 to graph 1, first 4 nohead dashtype 2
plot for [corner in corners] data."/".corner."/noise.txt" using 1:2 with linespoints title corner
