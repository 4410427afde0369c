#!/usr/bin/env bash
# osc_plot.sh TUNING_DIR BRIDGE_DIR PLOTDIR: the oscillator's plots (gnuplot).
#   PLOTDIR/osc_tuning.png     f against vd for the eight bands (tuning.sh's table)
#   PLOTDIR/osc_bridge_cv.png  the bridge's C-V per half against vd and against vcm
#                              (bridge_cv.sp's tables)
set -euo pipefail
tun=${1:?usage: osc_plot.sh TUNING_DIR BRIDGE_DIR PLOTDIR}
bcv=${2:?usage}; dst=${3:?usage}
mkdir -p "$dst"
vcm0=$(awk 'NR==2 {print $3}' "$tun/tuning.tsv")
gnuplot <<GP
set terminal pngcairo size 800,560 font ",11"
set output "$dst/osc_tuning.png"
set title "Oscillator tuning: eight bands, vd = vtp - vtn, vcm = $vcm0 V"
set xlabel "vd (V)"; set ylabel "f (GHz)"; set grid
set key outside right
set arrow from -0.7,7.5 to 0.7,7.5 nohead dt 2 lc rgb "gray40"
plot for [b=0:7] "$tun/tuning.tsv" using (\$1==b && abs(\$3-$vcm0)<1e-6 ? \$2 : 1/0):(\$4/1e9) \
     every ::1 with linespoints pt 7 ps 0.6 title sprintf("band %d", b)
set output "$dst/osc_bridge_cv.png"
set multiplot layout 1,2 title "Varactor bridge, small-signal C at 7.5 GHz seen by the tank (differential)"
unset arrow
set key top right inside
set xtics 0.4
set title "against vd at vcm = vdd/2"; set xlabel "vd (V)"; set ylabel "C (fF)"
plot "$bcv/bridge_cv_vd.tsv" every ::1 using 1:(\$2*1e15) w l lw 2 t "vtp half", \
     "" every ::1 using 1:(\$3*1e15) w l lw 2 t "vtn half", \
     "" every ::1 using 1:(\$4*1e15) w l lw 2 t "total"
set title "against vcm at vd = 0"; set xlabel "vcm (V)"; set xtics 0.1
plot "$bcv/bridge_cv_vcm.tsv" every ::1 using 1:(\$2*1e15) w l lw 2 t "vtp half", \
     "" every ::1 using 1:(\$3*1e15) w l lw 2 t "vtn half", \
     "" every ::1 using 1:(\$4*1e15) w l lw 2 t "total"
unset multiplot
GP
