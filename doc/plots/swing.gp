# ============================================================================
# swing.gp  datasheet plot of ring swing against control
# ============================================================================
# Called by make plots with data (curves.dat of the curves deck) and output.
# A point whose ring did not run (0 MHz) is left out.

set terminal pngcairo size 640,420 font "DejaVu Sans,10"
set output output
set title "Postar ring swing, extracted core, typical (tt, 1.20 V, 27 C)"
set xlabel "vctrl (V)"
set ylabel "smallest peak-to-peak swing of the eight outputs (mV)"
set xrange [0.28:0.82]
set yrange [0:*]
set grid
set key bottom right
set arrow 1 from graph 0, first 300 to graph 1, first 300 nohead dt 2 lc rgb "#a04040"
set label 1 "specification, 300 mV" at 0.30, 310 textcolor rgb "#a04040"
plot for [band=0:3] data index band using 2:($3 > 0 ? $4 : 1/0) with linespoints lw 2 pt 7 title sprintf("band %d", band)
