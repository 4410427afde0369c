#!/usr/bin/env bash
# osc_pn_plot.sh OUTDIR PNG [TITLE]: the free-running oscillator's phase noise by source,
# an ESTIMATE, from benches/osc_noise.sh's OUTDIR (vco.psd and vco_<source>.psd, S_phi in
# rad^2/Hz), plotted as L = S_phi / 2 in dBc/Hz against the offset (gnuplot).
set -euo pipefail
[ $# -ge 2 ] || { echo "usage: osc_pn_plot.sh OUTDIR PNG [TITLE]" >&2; exit 2; }
dir=$1 png=$2 title=${3:-"Oscillator phase noise by source (ESTIMATE: schematic + model)"}
command -v gnuplot >/dev/null || { echo "osc_pn_plot: gnuplot is needed" >&2; exit 1; }
[ -s "$dir/vco.psd" ] || { echo "osc_pn_plot: no $dir/vco.psd" >&2; exit 1; }
plots="'$dir/vco.psd' using 1:(10*log10(\$2/2)) every ::1 with lines lw 3 lc rgb 'black' title 'total'"
for sc in tail:#d62728 bias:#ff7f0e pair:#1f77b4 coil:#2ca02c varactor:#9467bd bridge:#8c564b bank:#7f7f7f \
          flicker:#e377c2; do
  s=${sc%%:*} c=${sc#*:}
  [ -s "$dir/vco_$s.psd" ] || continue
  dt=1; [ "$s" = flicker ] && dt=2
  plots="$plots, '$dir/vco_$s.psd' using 1:(10*log10(\$2/2)) every ::1 with lines lw 2 dt $dt lc rgb '$c' title '$s'"
done
gnuplot <<GP
set terminal pngcairo size 800,560 font ",11"
set output "$png"
set title "$title"
set logscale x
set format x "10^{%L}"
set xlabel "offset (Hz)"
set ylabel "L (dBc/Hz), estimate"
set xrange [1e3:1e9]
set yrange [-180:-20]
set grid
set key top right
set arrow from 1e6, graph 0 to 1e6, graph 1 nohead dt 2
set label "budget -105 dBc/Hz at 1 MHz" at 1.3e6, -97
set object circle at 1e6, -105 size 0.08 fc rgb "red"
plot $plots
GP
