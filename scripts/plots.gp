# plots.gp: the datasheet's curves from build/plots
set terminal pngcairo size 640,420 font "sans,10"
set grid
set key left top

set output out."/dc_family.png"
set title "DC transfer at tt (extracted core), Vy = -0.5 ... 0.5 V"
set xlabel "Vx (V, differential)"
set ylabel "Vout (V, differential)"
set key outside right top title "Vy"
plot for [i=0:4] data."/dc_family.dat" index i using 1:2 with lines lw 2 \
     title sprintf("%+.2f V", 0.25*(i-2))

set output out."/frequency_response.png"
set title "Frequency response at tt (extracted core), other input at +0.4 V"
set logscale x
set format x "10^{%L}"
set xlabel "Frequency (Hz)"
set ylabel "|Vout/Vin| (dB)"
set yrange [-30:0]
set key inside left bottom title ""
plot data."/x_bw.dat" using 1:(20*log10($2)) with lines lw 2 title "X to output", \
     data."/y_bw.dat" using 1:(20*log10($2)) with lines lw 2 title "Y to output", \
     20*log10(0.4/sqrt(2)) with lines dt 2 lc "gray" title "-3 dB"
unset logscale x
set format x "%g"
set yrange [*:*]

set output out."/thd_level.png"
set title "THD against input level at tt (extracted core), other input at +0.4 V"
set xlabel "Input level (% of the 0.5 V full scale)"
set ylabel "THD (dBc)"
set key inside right bottom title ""
plot data."/thd.dat" using 1:2 with linespoints lw 2 title "X, predistorted", \
     data."/thd.dat" using 1:3 with linespoints lw 2 title "X, plain quad", \
     data."/thd_y.dat" using 1:2 with linespoints lw 2 title "Y", \
     -45 with lines dt 2 lc "red" title "limit at 80 %"
