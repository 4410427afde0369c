#!/usr/bin/env bash
# bank_cm: the bridge's common-mode balance on the drawn bank, outside signoff.
#   benches/bank_cm.sh NETLIST [-c CORNER] [-o OUTDIR]
# NETLIST is Magic's netlist of the bank (signoff's pex, build/signoff/bank/netlists/
# bank.spice, "rc"; or make bank-netlist's build/layout/bank_merged.spice, "c"). Runs
# benches/bank_cm.sp (codes 0 and 7: dC/dvd, dC/dvcm and their ratio at vd = 0) three
# times, one ngspice run at a time: on the schematic (cells/bank.spice), on NETLIST with
# its wiring capacitors dropped (the extracted devices alone), and on NETLIST whole.
# The wiring's share of the common-mode ratio is the whole less the devices alone:
# drawn symmetric, it is near 0. Prints cm_ratio_0 of each and that share
# (cm_wiring_share_0); the runs stay in OUTDIR (default build/bank_cm/CORNER).
# Also layout/bank_caps.py NETLIST: each bridge node's wiring capacitance, net by net.
set -euo pipefail
net=""; corner=tt; out=""
while [ $# -gt 0 ]; do
  case "$1" in
    -c) corner=$2; shift 2;;
    -o) out=$2; shift 2;;
    -*) echo "bank_cm: unknown option $1" >&2; exit 2;;
    *) net=$1; shift;;
  esac
done
[ -n "$net" ] && [ -f "$net" ] || { echo "usage: benches/bank_cm.sh NETLIST [-c CORNER] [-o OUTDIR]" >&2; exit 2; }
out=${out:-build/bank_cm/$corner}
mkdir -p "$out"
fig() { awk -v k="$1" '$1 == k && $2 == "=" { v = $3 } END { if (v == "") exit 1; print v }' "$2"; }

benches/run_deck benches/bank_cm.sp -c "$corner" -o "$out/schematic" > /dev/null
{ grep -v '^[Cc]' "$net"; echo; cat cells/bias.spice; } > "$out/devices.spice"
{ cat "$net"; echo; cat cells/bias.spice; } > "$out/extracted.spice"
for v in devices extracted; do
  SIGNOFF_HEADER=$out/schematic/header.spice SIGNOFF_NETLIST=$out/$v.spice \
    benches/run_deck benches/bank_cm.sp -o "$out/$v" > /dev/null
done
for v in schematic devices extracted; do
  echo "$v: $(grep -E '^cm_' "$out/$v/bank_cm.log" | sort -u | tr '\n' ' ')"
done
a=$(fig cm_ratio_0 "$out/devices/bank_cm.log")
b=$(fig cm_ratio_0 "$out/extracted/bank_cm.log")
echo "cm_wiring_share_0 = $(awk -v a="$a" -v b="$b" 'BEGIN { printf "%.4f", b - a }')"
