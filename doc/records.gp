# ------------------------------------------------------------------------------
# records.gp -- datasheet plots of the model's drive and band records
# ------------------------------------------------------------------------------
# usage: gnuplot -e "records='build/records'" doc/records.gp  (make records)
# The PNGs it writes in doc/ are generated; do not edit them.

set terminal pngcairo size 900,420 font ",10" noenhanced
set grid
corners = "typ slow_cold slow_hot fast_hot"

# ------------------------------------------------------------------------------
# Output power and PAE against drive
# ------------------------------------------------------------------------------
set output "doc/drive.png"
set multiplot layout 1,2 title "Fitted model (lines) and extracted core (points) against available drive"
set xlabel "drive (dBm)"
set ylabel "output power (dBm)"
set key bottom right
plot for [i=1:4] sprintf("%s/%s/drive.txt", records, word(corners, i)) using 1:2 with lines lw 2 lc i title word(corners, i), \
     for [i=1:4] sprintf("%s/%s/transistor.txt", records, word(corners, i)) using 1:2 with points pt 7 ps 0.7 lc i notitle
set ylabel "PAE (%)"
set key top left
plot for [i=1:4] sprintf("%s/%s/drive.txt", records, word(corners, i)) using 1:3 with lines lw 2 lc i title word(corners, i), \
     for [i=1:4] sprintf("%s/%s/transistor.txt", records, word(corners, i)) using 1:3 with points pt 7 ps 0.7 lc i notitle
unset multiplot

# ------------------------------------------------------------------------------
# Output power across the band
# ------------------------------------------------------------------------------
set output "doc/band.png"
set title "Fitted model at 0 dBm drive across the band"
set xlabel "frequency (GHz)"
set ylabel "output power (dBm)"
set key bottom right
plot for [c in corners] sprintf("%s/%s/band.txt", records, c) using 1:2 with linespoints lw 2 title c
