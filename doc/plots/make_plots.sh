#!/usr/bin/env bash
# make_plots.sh: the datasheet's PNG plots (gnuplot), generated from the benches' outputs.
#   doc/plots/osc_tuning.png, osc_bridge_cv.png  the oscillator at tt (benches/tuning.sh on the
#       extracted bank and benches/bridge_cv.sp on the bank's schematic are run here if
#       build/plots has no table yet)
#   doc/plots/lock_transient.png  phase error per reference edge and vd = vtp - vtn of the
#       transistor loop at tt, from the loop bench's folder (make loop, or bash benches/loop.sh)
#   doc/plots/phase_noise_by_source.png  the loop's phase noise by source, an ESTIMATE, from
#       benches/jitter.sh's dump: PN_DUMP (make plots PN_DUMP=FILE), else
#       build/jitter/tt/pn_by_source.tsv; drawn only when the dump's oscillator density
#       (vco_source.txt beside it) is not a stand-in of tests/cases
# Generated files; this script is their generator.
set -euo pipefail
cd "$(dirname "$0")/../.."
command -v gnuplot >/dev/null || { echo "make_plots: gnuplot is needed (apt-get install gnuplot-nox)" >&2; exit 1; }
dst=doc/plots
tun=build/plots/tuning
bcv=build/plots/bridge_cv
[ -s "$tun/tuning.tsv" ] || bash benches/tuning.sh "$tun" tt
# the bridge's C-V on the bank's schematic: the deck probes its coupling caps by instance
[ -s "$bcv/bridge_cv_vd.tsv" ] || BANK_NETLIST=cells/bank.spice benches/run_deck benches/bridge_cv.sp -c tt -o "$bcv"
bash benches/osc_plot.sh "$tun" "$bcv" "$dst"

pn=${PN_DUMP:-build/jitter/tt/pn_by_source.tsv}
if [ -s "$pn" ] && [ -s "$(dirname "$pn")/vco_source.txt" ]; then
  if grep -q '/tests/cases/' "$(dirname "$pn")/vco_source.txt"; then
    echo "make_plots: $pn was made with a stand-in oscillator density; phase_noise_by_source.png not drawn" >&2
  else
    bash benches/pn_plot.sh "$pn" "$dst/phase_noise_by_source.png" "$(cat "$(dirname "$pn")/corner.txt" 2>/dev/null || echo tt), extracted bank"
    echo "make_plots: wrote $dst/phase_noise_by_source.png from $pn"
  fi
else
  echo "make_plots: no phase-noise dump at $pn (bash benches/jitter.sh build/jitter/tt ...); phase_noise_by_source.png not drawn" >&2
fi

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
set multiplot layout 2,1 title "Transistor loop at tt: settling after a phase step (extracted bank, loop bench)"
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
