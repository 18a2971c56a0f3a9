# Draws doc/sweep_amplitude.png and doc/sweep_frequency.png, run by benches/sweep.tcl (make sweep)
# with amplitude_csv, frequency_csv, amplitude_png and frequency_png set on the command line.

set terminal pngcairo enhanced size 900,900 font ',11'
set datafile separator ','
set grid
set key top left
set style line 1 lw 2 pt 7 ps 1.2 lc rgb '#1f77b4'
set style line 2 lw 2 pt 5 ps 1.2 lc rgb '#d62728'
set style line 3 lw 2 pt 9 ps 1.2 lc rgb '#2ca02c'
set style line 4 lw 1.5 dt 2 lc rgb '#555555'

# against amplitude, with our goals drawn over the amplitudes they cover
set output amplitude_png
set multiplot layout 2,1 title 'lin\_ota beside ref\_ota at tt, two tones at 10 and 11 MHz'
set xrange [0:0.85]
set xlabel 'input (Vpp differential)'
set ylabel 'IM3 (dBc)'
set samples 1000
plot amplitude_csv using 1:2 with linespoints ls 1 title 'lin\_ota', \
     '' using 1:3 with linespoints ls 2 title 'ref\_ota', \
     (x <= 0.3 ? -58 : 1/0) with lines ls 4 title 'goal, up to 0.3 Vpp'
set key top right
set ylabel 'improvement over ref\_ota (dB)'
plot amplitude_csv using 1:4 with linespoints ls 3 title 'ref\_ota minus lin\_ota', \
     (x <= 0.4 ? 10 : 1/0) with lines ls 4 title 'goal, up to 0.4 Vpp'
unset multiplot

# against the lower tone's frequency
set output frequency_png
set multiplot layout 2,1 title 'lin\_ota beside ref\_ota at tt, 0.2 Vpp, tones 1 MHz apart'
set xrange [0:32]
set xlabel 'lower tone (MHz)'
set ylabel 'IM3 (dBc)'
set key bottom right
plot frequency_csv using 1:3 with linespoints ls 1 title 'lin\_ota', \
     '' using 1:4 with linespoints ls 2 title 'ref\_ota'
set key top right
set ylabel 'improvement over ref\_ota (dB)'
plot frequency_csv using 1:5 with linespoints ls 3 title 'ref\_ota minus lin\_ota'
unset multiplot
