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
# Then each node class's share of the wiring in the tank's C (tank nodes, each bit's switch
# nodes, bridge nodes, taps; layout/bank_caps.py's classes): NETLIST less the capacitors
# of that class, run the same way; wiring_CLASS prints the whole less that run at codes 0
# and 7 (C at vd = 0, fF) and in dC/dvd at code 0 (fF/V).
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

# the schematic: run_deck takes the bank from cells/bank.spice (its default is the extraction)
BANK_NETLIST=cells/bank.spice benches/run_deck benches/bank_cm.sp -c "$corner" -o "$out/schematic" > /dev/null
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
for k in tank switch0 switch1 switch2 bridge taps; do
  python3 layout/bank_caps.py "$net" --drop "$k" "$out/less_$k.net" > /dev/null
  { cat "$out/less_$k.net"; echo; cat cells/bias.spice; } > "$out/less_$k.spice"
  SIGNOFF_HEADER=$out/schematic/header.spice SIGNOFF_NETLIST=$out/less_$k.spice \
    benches/run_deck benches/bank_cm.sp -o "$out/less_$k" > /dev/null
  awk -v k="$k" -v x0="$(fig cm_c0_ff_0 "$out/extracted/bank_cm.log")" \
      -v x7="$(fig cm_c0_ff_7 "$out/extracted/bank_cm.log")" \
      -v xs="$(fig cm_dcdvd_ff_per_v_0 "$out/extracted/bank_cm.log")" \
      -v l0="$(fig cm_c0_ff_0 "$out/less_$k/bank_cm.log")" \
      -v l7="$(fig cm_c0_ff_7 "$out/less_$k/bank_cm.log")" \
      -v ls="$(fig cm_dcdvd_ff_per_v_0 "$out/less_$k/bank_cm.log")" \
      'BEGIN { printf "wiring_%s = %.2f fF at code 0, %.2f fF at code 7, %+.2f fF/V of dC/dvd\n", k, x0 - l0, x7 - l7, xs - ls }'
done
a0=$(fig cm_c0_ff_0 "$out/devices/bank_cm.log"); b0=$(fig cm_c0_ff_0 "$out/extracted/bank_cm.log")
a7=$(fig cm_c0_ff_7 "$out/devices/bank_cm.log"); b7=$(fig cm_c0_ff_7 "$out/extracted/bank_cm.log")
echo "wiring_all = $(awk -v a="$a0" -v b="$b0" -v c="$a7" -v d="$b7" 'BEGIN { printf "%.2f fF at code 0, %.2f fF at code 7", b - a, d - c }')"
