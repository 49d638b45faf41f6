# ============================================================================
# tuning.gp  datasheet plot of frequency against control
# ============================================================================
# Called by make plots with data (curves.dat of the curves deck) and output.
# A point whose ring did not run (0 MHz) is left out.

set terminal pngcairo size 640,420 font "DejaVu Sans,10"
set output output
set title "Postar tuning curves, extracted core, typical (tt, 1.20 V, 27 C)"
set xlabel "vctrl (V)"
set ylabel "frequency (MHz)"
set xrange [0.28:0.82]
set grid
set key top left
set style rect fc rgb "#e8f0e8" fs solid 1.0 noborder
set object 1 rect from graph 0, first 700 to graph 1, first 900 behind
set label 1 "700 to 900 MHz" at 0.61, 800 textcolor rgb "#406040"
plot for [band=0:3] data index band using 2:($3 > 0 ? $3 : 1/0) with linespoints lw 2 pt 7 title sprintf("band %d", band)
