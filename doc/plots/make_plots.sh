#!/usr/bin/env bash
# make_plots.sh: the datasheet's PNG plots (gnuplot), generated from the benches' outputs.
#   doc/plots/osc_tuning.png, osc_bridge_cv.png  the oscillator at tt (benches/tuning.sh and
#       benches/bridge_cv.sp are run here if build/plots has no table yet)
#   doc/plots/lock_transient.png  phase error per reference edge and vd = vtp - vtn of the
#       transistor loop at tt, from the loop bench's folder (make loop, or bash benches/loop.sh)
# Generated files; this script is their generator.
set -euo pipefail
cd "$(dirname "$0")/../.."
command -v gnuplot >/dev/null || { echo "make_plots: gnuplot is needed (apt-get install gnuplot-nox)" >&2; exit 1; }
dst=doc/plots
tun=build/plots/tuning
bcv=build/plots/bridge_cv
[ -s "$tun/tuning.tsv" ] || bash benches/tuning.sh "$tun" tt
[ -s "$bcv/bridge_cv_vd.tsv" ] || benches/run_deck benches/bridge_cv.sp -c tt -o "$bcv"
bash benches/osc_plot.sh "$tun" "$bcv" "$dst"

loop=${1:-}
if [ -z "$loop" ]; then
  for d in build/signoff/pll.sim.loop/spec/loop/tt build/loop/tt; do
    [ -s "$d/phase_error.txt" ] && { loop=$d; break; }
  done
fi
[ -n "$loop" ] && [ -s "$loop/phase_error.txt" ] && [ -s "$loop/settle/loop.txt" ] ||
  { echo "make_plots: no loop run at tt (make loop first)" >&2; exit 1; }
gnuplot <<GP
set terminal pngcairo size 800,620 font ",11"
set output "$dst/lock_transient.png"
set multiplot layout 2,1 title "Transistor loop at tt: settling after a phase step (schematic, loop bench)"
set grid
set xrange [0:*]
set ylabel "fb - ref (ps)"
set arrow from graph 0, first 30 to graph 1, first 30 nohead dt 2 lc rgb "gray40"
set arrow from graph 0, first -30 to graph 1, first -30 nohead dt 2 lc rgb "gray40"
plot "$loop/phase_error.txt" every ::1 using (\$1*1e6):2 with linespoints pt 7 ps 0.4 notitle
unset arrow
set xlabel "t (us)"; set ylabel "vd = vtp - vtn (V)"
plot "$loop/settle/loop.txt" every 40::1 using (\$1*1e6):(\$4-\$5) with lines notitle
unset multiplot
GP
echo "make_plots: wrote $dst/osc_tuning.png $dst/osc_bridge_cv.png $dst/lock_transient.png"
