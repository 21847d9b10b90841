# ulu-fold datasheet plots: gnuplot -e "data='build/plots'; out='doc/plots'" doc/plots/plots.gp
set terminal pngcairo size 640,420 font "DejaVu Sans,10" noenhanced
set grid
set key bottom right
corners = "tt ss_hot ss_cold ff_cold"

# Gain against trim code
set output out."/gain_vs_code.png"
set title "Gain against trim code, -30 dBm (lines: model; points: extracted leaves)"
set xlabel "trim code"
set ylabel "gain (dB)"
set xrange [-0.5:15.5]
set xtics ("0000" 0, "0010" 2, "0100" 4, "0110" 6, "1000" 8, "1010" 10, "1100" 12, "1110" 14)
plot for [i=1:4] data."/code.dat" using 1:(column(i+1)) with lines lw 2 lc i title word(corners, i), \
     for [i=1:4] data."/transistors_".word(corners, i).".dat" using 1:2 with points pt 7 lc i notitle
unset xtics
set xtics

# Compression
set output out."/compression.png"
set title "Gain against RF level, trimmed code (model)"
set xlabel "RF level (dBm)"
set ylabel "gain (dB)"
set xrange [-40:-5]
set key bottom left
plot for [i=1:4] data."/compression.dat" using 1:(column(i+1)) with lines lw 2 lc i title word(corners, i)

# Gain after trim against supply and temperature, from the hold runs
set output out."/gain_after_trim.png"
set title "Gain after trim against supply (extracted leaves)"
set xlabel "supply (V)"
set ylabel "gain (dB)"
set xrange [1.06:1.34]
set yrange [7.5:12.5]
set key outside right
set arrow from 1.06,8 to 1.34,8 nohead dt 2 lc rgb "gray40"
set arrow from 1.06,12 to 1.34,12 nohead dt 2 lc rgb "gray40"
processes = "tt ss ff"
labels = "tt ss,seed7 ff"
temps = "-40 27 85"
plot for [p=1:3] for [t=1:3] data."/hold_".word(processes, p).".dat" using 1:(column(t+1)) \
     with linespoints lw 2 pt 7 lc p dt t title word(labels, p)." ".word(temps, t)." C"
