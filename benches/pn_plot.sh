#!/usr/bin/env bash
# pn_plot.sh DUMP PNG [LABEL]: the loop's phase noise by source (gnuplot), an ESTIMATE.
#   DUMP  pllmodel jitter's --dump file: a header `f_hz total KIND ...`, then S_phi at the
#         output by source, rad^2/Hz one-sided (benches/jitter.sh writes pn_by_source.tsv)
#   PNG   the plot: L(f) = 10 log10(S_phi / 2) in dBc/Hz of each source's share at the output
#         and of their total, against the offset, log axes
#   LABEL the run it is from, for the title (e.g. "tt, extracted bank")
set -euo pipefail
dump=${1:?usage: pn_plot.sh DUMP PNG [LABEL]}
png=${2:?usage: pn_plot.sh DUMP PNG [LABEL]}
label=${3:-}
[ -s "$dump" ] || { echo "pn_plot: no dump $dump" >&2; exit 1; }
head -n 1 "$dump" | grep -q '^f_hz total' || { echo "pn_plot: $dump has no header 'f_hz total KIND ...'" >&2; exit 1; }
ncol=$(head -n 1 "$dump" | awk '{ print NF }')
names=$(head -n 1 "$dump" | cut -d' ' -f2-)
mkdir -p "$(dirname "$png")"
gnuplot <<GP
set terminal pngcairo size 800,560 font ",11"
set output "$png"
set title "Phase noise at the 7.5 GHz output by source, ESTIMATE${label:+ ($label)}" noenhanced
set logscale x
set format x "10^{%L}"
set xlabel "offset (Hz)"; set ylabel "L(f) (dBc/Hz), estimate"
set grid
set key outside right
names = "$names"
L(s) = s > 0 ? 10*log10(s/2) : 1/0
plot "$dump" every ::1 using 1:(L(\$2)) with lines lw 3 lc rgb "black" title "total", \
     for [c=3:$ncol] "$dump" every ::1 using 1:(L(column(c))) with lines lw 2 title word(names, c - 1)
GP
