# Draws doc/model_sensitivity.png, run by benches/model_sensitivity.tcl with folder and output set
# on the command line.

set terminal pngcairo enhanced size 900,800 font ',11'
set datafile separator ','
set grid
set key bottom right
set style line 1 lw 2 pt 7 ps 1.3 lc rgb '#1f77b4'
set style line 2 lw 2 pt 5 ps 1.1 lc rgb '#d62728'
set output output
set multiplot layout 2,1 title 'lin\_ota at tt at its recorded codes, two tones at 10 and 11 MHz, 0.2 Vpp'
set xlabel 'aux pair gm over main pair gm'
set ylabel 'IM3 (dBc)'
plot folder.'/gm.csv' using 2:3 every ::1 with linespoints ls 1 title 'ngspice', \
     folder.'/gm.csv' using 2:4 every ::1 with linespoints ls 2 title 'model (steady state, polynomials to the seventh order)'
set key top left
set xlabel 'Rc segment length over its own'
plot folder.'/rc.csv' using 1:3 every ::1 with linespoints ls 1 title 'ngspice', \
     folder.'/rc.csv' using 1:4 every ::1 with linespoints ls 2 title 'model (steady state, polynomials to the seventh order)'
unset multiplot
