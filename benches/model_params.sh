#!/usr/bin/env bash
# model_params.sh FIGURES OUT: the loop model's parameter file (model/loop/params.hpp) from
# the figures that benches/pump_params.sh printed at the corner ("name = number": icp_ua,
# overlap_ps, updn_mismatch_pct, r_kohm, c1_pf, c2h_pf), in SI units. fref and N are the
# specification's; vdmax is the control range the pump holds (vd = +/-0.7 V, the range rows').
# Fails when a figure is missing or not a number: the model then has no parameters.
set -euo pipefail
in=${1:?usage: model_params.sh FIGURES OUT}
out=${2:?usage: model_params.sh FIGURES OUT}
awk '
  $2 == "=" && $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { v[$1] = $3 }
  END {
    n = split("icp_ua overlap_ps updn_mismatch_pct r_kohm c1_pf c2h_pf", need, " ")
    for (i = 1; i <= n; i++)
      if (!(need[i] in v)) { printf "model_params.sh: no %s in the figures\n", need[i] > "/dev/stderr"; exit 1 }
    print "# the loop model'\''s parameters at this corner, from benches/pump_params.sh (model_params.sh)"
    print "fref_hz = 250e6"
    print "n = 30"
    printf "icp_a = %.6e\n", v["icp_ua"] * 1e-6
    printf "updn_mismatch = %.6e\n", v["updn_mismatch_pct"] / 100
    printf "overlap_s = %.6e\n", v["overlap_ps"] * 1e-12
    printf "r_ohm = %.6e\n", v["r_kohm"] * 1e3
    printf "c1_f = %.6e\n", v["c1_pf"] * 1e-12
    printf "c2h_f = %.6e\n", v["c2h_pf"] * 1e-12
    print "vdmax_v = 0.7"
  }' "$in" > "$out"
