# Design failures

Each entry: what failed, why, what changed. Figures name the run that showed them.

## Loop gain twice the plan's with a differential pump at 52 uA a line
- **What failed:** the plan's half circuit (Icp 52 uA, R 38 kohm, C1 18 pF, C2 0.6 pF,
  Kv 200 MHz/V per volt of vtp - vtn, N 30) gives 2.9 MHz and 0.8 dB from the
  third-order response; built as a differential pump putting 52 uA into each line, the
  same values give 5.9 MHz and 0.6 dB, over the 3.9 MHz limit (hand calculation of
  G(s) = 2 Icp Z_half(s) Kv / s, H = G/(1 + G/N)).
- **Why:** the pump drives both lines, so vd = vtp - vtn = 2 Icp Z_half; the plan counted
  Kv per volt of vd but the half circuit's voltage is vd/2.
- **Change:** Icp is 26 uA a line (the bias makes it as (VDD/2)/R_ref), which restores the
  plan's loop gain with R, C1, C2 and Kv unchanged.
