#!/usr/bin/env bash
# Writes logic_spread.tsv beside this script: the logic bench's own spread of oscillator,
# pump and filter parameters around the sample loop (model_tt.params, model_tt_tuning.tsv),
# generated, not measured. Every corner of five factors (32 sets, each named by its
# factors) and the sample itself:
#   icp_r  0.92 / 1.08  Icp R, the budget of a ratio of rppd (Icp = (VDD/2)/R_ref) with the
#                       supply's +/-5 % (the loop budget: Icp R within +/-8 %)
#   r      0.89 / 1.12  R alone: rppd's sheet at best / worst case and its 170 ppm/K over
#                       -40 to 125 C (the loop budget: R C1 +23 % / -20 % with c)
#   c      0.90 / 1.10  C1 and C2h: cap_cmim at best / worst case (+/-10 %)
#   kv     0.85 / 1.15  the tuning slope (the loop budget: Kv at lock within +/-15 %)
#   f      0.98 / 1.02  the whole table: the oscillator's frequency over the corners (the
#                       datasheet's ranges at ss_hot and ff_cold lie within 2.1 % of tt's)
# The bench reads it as spread.hpp says: R' = r R, Icp' = Icp icp_r / r, C' = c C,
# f'(vd) = f (f(0) + kv (f(vd) - f(0))).
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
awk 'BEGIN {
  print "# logic_spread.tsv: written by tests/cases/logic_spread.sh (generated; see there)"
  print "name\ticp_r\tr\tc\tkv\tf"
  print "sample\t1\t1\t1\t1\t1"
  split("0.92 1.08", icp, " "); split("0.89 1.12", r, " "); split("0.90 1.10", c, " ")
  split("0.85 1.15", kv, " "); split("0.98 1.02", f, " ")
  for (a = 1; a <= 2; a++) for (b = 1; b <= 2; b++) for (d = 1; d <= 2; d++)
    for (e = 1; e <= 2; e++) for (g = 1; g <= 2; g++)
      printf "icpr%s_r%s_c%s_kv%s_f%s\t%s\t%s\t%s\t%s\t%s\n", icp[a], r[b], c[d], kv[e], f[g],
             icp[a], r[b], c[d], kv[e], f[g]
}' > "$here/logic_spread.tsv"
