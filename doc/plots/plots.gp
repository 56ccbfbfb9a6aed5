#------------------------------------------------------------------------------
# plots.gp  tuning law and output lines of the modulator
#------------------------------------------------------------------------------

here = system("dirname " . ARG0)

set terminal pngcairo size 640,400 font ",10"
set grid

# tuning law
set output here . "/tuning.png"
set title "Carrier against VSUB, extracted ring, tripler and driver, calibrated code and trim (plots.tcl)"
set xlabel "VSUB (V)"
set ylabel "carrier (MHz)"
set key top left
plot here . "/tuning.dat" using 1:2 with linespoints title "tt", \
     ""                   using 1:3 with linespoints title "ss\\_cold", \
     ""                   using 1:4 with linespoints title "ff\\_hot"

# output lines
set output here . "/lines.png"
set title "Output lines into 50 ohm, tt, VSUB = VREF (plots.tcl)"
set xlabel "frequency (GHz)"
set ylabel "power (dBm)"
set yrange [-90:0]
unset key
plot here . "/lines.dat" using 2:(-90):(0):($3 + 90) with vectors nohead linewidth 3

# model spectrum
set output here . "/spectrum.png"
set title "Model spectrum, 1 MHz full-scale triangle, 10 MHz smoothing (plots.tcl)"
set xlabel "offset from 4.0 GHz (MHz)"
set ylabel "level (dB)"
set yrange [-30:3]
set key bottom center
set arrow from graph 0, first -10 to graph 1, first -10 nohead dashtype 2
plot here . "/spectrum.dat" using 1:2 with lines title "tt", \
     ""                     using 1:3 with lines title "ss\\_cold", \
     ""                     using 1:4 with lines title "ff\\_hot"
