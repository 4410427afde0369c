#!/usr/bin/env bash
# Writes model_tt_tuning.tsv beside this script: a sample tuning table for the loop model's
# tests and its page, generated, not a bench output.
# Band 3's nine rows are a tt run of the oscillator bench (benches/tuning.sh in its lock
# mode), whose lock point and Kv are the datasheet's CI figures at tt (band 3, vd -0.156 V,
# 266 MHz/V). The other bands are band 3 scaled so that band 0 reaches 8.310 GHz at
# vd = +0.7 V and band 7 6.794 GHz at -0.7 V (the datasheet's f_high and f_low at tt), by
# equal ratios a band above and below band 3.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
awk 'BEGIN {
  n = split("-0.7 -0.49 -0.28 -0.14 0 0.14 0.28 0.49 0.7", vd, " ")
  split("7.37873e9 7.41651e9 7.46691e9 7.50415e9 7.54152e9 7.57766e9 7.61159e9 7.65707e9 7.69337e9", f3, " ")
  up = (8.310e9 / f3[n]) ^ (1 / 3)      # ratio a band above band 3
  dn = (6.794e9 / f3[1]) ^ (1 / 4)      # ratio a band below band 3
  print "band\tvd\tvcm\tf_hz"
  for (b = 0; b <= 7; b++) {
    g = (b < 3) ? up ^ (3 - b) : dn ^ (b - 3)
    for (i = 1; i <= n; i++) printf "%d\t%s\t0.6\t%.6e\n", b, vd[i], f3[i] * g
  }
}' > "$here/model_tt_tuning.tsv"
