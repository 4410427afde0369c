#!/usr/bin/env bash
# model_figures.sh OUTDIR PARAMS TABLE: the loop model's rows at one corner, for the blocks
# bench (step 4, on its fresh tuning table) and the model bench (on the kept one), so that
# both run the same commands: pllmodel response, trim and lock on the model's parameter
# file PARAMS (benches/model_params.sh) and the tuning table TABLE, into
# OUTDIR/response.txt, trim.txt and lock_time.txt. Prints the response and lock time as
# model_*, the trim's figures as model_trim_*, then the rows' figures: bw_mhz (pllmodel
# trim's bw_worst_mhz: the lock point and both window ends, each at every trim code its
# count can read, the least or most bandwidth nearer its limit), bw_window_mhz
# (scan_bw_worst_mhz: 41 dies over the window), peaking_db, lock_time_us (from reset through
# the band search and its trim to the lock flag). Exit status non-zero when a command fails
# or a figure is missing.
set -euo pipefail
out=${1:?usage: model_figures.sh OUTDIR PARAMS TABLE}
params=${2:?usage: model_figures.sh OUTDIR PARAMS TABLE}
table=${3:?usage: model_figures.sh OUTDIR PARAMS TABLE}
model=build/bin/pllmodel
[ -x "$model" ] || { echo "model_figures.sh: $model is not built (make)" >&2; exit 1; }
bench_name=model_figures.sh
source "$(dirname "${BASH_SOURCE[0]}")/figs.sh"   # fig, show
mkdir -p "$out"
"$model" response "$params" "$table" > "$out/response.txt" || { echo "model_figures.sh: pllmodel response failed" >&2; exit 1; }
"$model" trim "$params" "$table" > "$out/trim.txt" || { echo "model_figures.sh: pllmodel trim failed" >&2; exit 1; }
"$model" lock "$params" "$table" > "$out/lock_time.txt" || { echo "model_figures.sh: pllmodel lock failed" >&2; exit 1; }
sed 's/^/model_/' "$out/response.txt" "$out/lock_time.txt"
sed 's/^/model_trim_/' "$out/trim.txt"
show bw_mhz bw_worst_mhz "$out/trim.txt"
show bw_window_mhz scan_bw_worst_mhz "$out/trim.txt"
show peaking_db peaking_db "$out/trim.txt"
show lock_time_us lock_time_us "$out/lock_time.txt"
