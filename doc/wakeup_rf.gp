# ------------------------------------------------------------------------------
# wakeup_rf.gp -- wake-up with RF, extracted core against the model
# ------------------------------------------------------------------------------
# usage: gnuplot -e "wake='build/records/wakeup_rf'" doc/wakeup_rf.gp  (make wakeup-check)
# The PNG it writes in doc/ is generated; do not edit it.

set terminal pngcairo size 900,520 font ",10" noenhanced
set output "doc/wakeup_rf.png"
set grid
set multiplot layout 2,1 title "Wake-up at typ, 0 dBm from t = 0, EN at 150 ns"
set xrange [0:3]
set ylabel "load power (dBm)"
set yrange [-60:12]
set key bottom right
set y2label "EN, READY (V)"
set y2range [0:1.5]
set y2tics
plot sprintf("%s/transistor.env", wake) using ($1*1e6):2 with lines lw 2 title "load, extracted core", \
     sprintf("%s/model.env", wake) using ($1*1e6):2 with lines lw 1 dt 2 title "load, model", \
     sprintf("%s/transistor.env", wake) using ($1*1e6):4 axes x1y2 with lines lw 1 title "EN", \
     sprintf("%s/transistor.env", wake) using ($1*1e6):5 axes x1y2 with lines lw 1 title "READY"
unset y2label
unset y2tics
set xlabel "time (us)"
set ylabel "VBF (V)"
set yrange [0:0.6]
plot sprintf("%s/transistor.env", wake) using ($1*1e6):3 with lines lw 2 title "extracted core", \
     sprintf("%s/model.env", wake) using ($1*1e6):3 with lines lw 1 dt 2 title "model"
unset multiplot
