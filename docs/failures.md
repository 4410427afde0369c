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

## Bandwidth over 3.9 MHz with the oscillator's measured Kv
- **What failed:** the oscillator's Kv at the lock point is 264 MHz/V at tt and 273 at
  ff_cold (186 at ss_hot, whose lock point sits at vd = +0.38 V), not the plan's 200; the
  third-order hand calculation with Icp 26 uA gives 3.93 / 2.71 / 4.11 MHz at tt / ss_hot /
  ff_cold, over the 3.9 MHz limit at two corners.
- **Why:** large-signal averaging makes the transient tuning steeper at vd = 0 than its mean
  (Kv at vd = 0 is 1.2 x the band's mean over +/-0.7 V).
- **Change:** Icp 22.4 uA a line (R_ref 26.9 kohm): 3.34 / 2.30 / 3.48 MHz, 0.73 / 0.81 /
  0.82 dB by hand calculation (`build/bin/loopcalc`, corner R and C from the kit's rppd and
  cmim corners, Kv from `benches/tuning.sh`). The model's rows will judge it.

## Oscillator
- **Coil coupling sign:** the two halves were written in opposite directions, so k
  subtracted (0.25 nH differential) and the tank ran at 11 to 23 GHz. Both halves are now
  written along the differential current (1.00 nH).
- **Tank capacitance half of need:** the first sizes (150 fF coupling, 50 fF units, 24 um
  pair) measured 210 fF and ran at 11 GHz against the 450 fF the coil needs. The bank and
  bridge were scaled about 2.3x, the pair widened, and 95 fF fixed added.
- **Varactor Q 2-10:** the kit's rf model puts gate and bulk resistance per device, and
  L = 0.5 um adds channel loss; the bank's Q was 6 at vd = 0. Single 1 um x 0.25 um
  fingers (m = 20) give Q 10 at the C-V turn and 28-40 away from it.
- **gm short:** a 24 um pair gave 10 mS (strong inversion), a start-up margin of about 2;
  96 um gives 18.4 mS (gm Rp/2 = 3.7 at tt, 3.5 at ss_hot).
- **A failed measure failed the run:** a dead tuning point printed "Error:" from its
  .meas; `osc_tune.sp` now counts crossings with vector operations and prints f = 0.

## Dividers and buffers
- **CML latches didn't hold:** a 6 um latch pair with 330 ohm loads (gm R near 1) and a
  2 um / 0.5 um mirror at 100 uA (tails in triode). Now 8 um latch pairs, 475 ohm loads,
  and a wider mirror at L = 0.3 um.
- **The divider sat balanced in simulation:** circuit and drive are exactly symmetric; the
  benches and the loop set the slave latch's state with .ic.
- **cml2cmos stopped at ss_hot:** at 1.14 V and 125 C an inverter at its switching point
  gains only 1-2 at 3.75 GHz, and the 0.34 V it received lost duty at each stage until
  ck3g75 stuck high. A differential version with cross-coupled inverters failed the same
  way, and a 16 um pair loaded the /2 through Cgd. Now a PMOS-mirror front end (0.6-0.8 V
  at its high-impedance output) coupled through 100 fF into a self-biased inverter: the
  chain divides by 30 at every corner at 7.5 GHz. Still open: at ss_hot with a 9.4 GHz
  tank (the +25 % margin) ck3g75 does not toggle.
- **div15 skipped a state at tt:** a 3 um inverter on the /3's a3 node held it below
  0.85 V within the clock's high phase. Now a small inverter with a separate clock buffer
  for the /5, a stronger stage 2 and a 2.4 um stage-3 PMOS.
- **obuf swing 0.73 V at ss_hot:** a compressed mirror; now a 1:24 mirror at L = 0.3 um,
  an 8 um pair and 215 ohm loads (0.88 V).

## Detector, pump and filter
- **Overlap 280 ps:** the first PFD's latch reset was slow (OAI, two delay inverters, a
  0.6 um reset device). Without the delay inverters and with larger reset, OAI and drive
  devices: 157 / 211 / 113 ps at tt / ss_hot / ff_cold.
- **CMFB out of range:** 16u/1u PMOS sources gave about 20 fC of turn-off charge a pulse
  against 5 fC of signal; the CMFB pushed Ip towards zero. Shorter, smaller sources.
- **Common-mode spikes on the lines:** the floating C2 holds no common-mode charge, so each
  kick landed on ~50 fF of wire (~100 mV). Now 0.2 pF to vss a line with C2 = 0.2 pF
  floating, keeping 0.6 pF in the half circuit.
- **Pump current 8 % high:** the sink diode sat at Vds = Vgs while the sinks sat at vcmc;
  the diode is now 8 % wider (In within 0.1 % of its reference at tt).
- **Line common mode +24 mV:** unequal turn-off charges of sinks and sources, not a CMFB
  offset; sinks at L = 1 um match the sources' charge (+4 mV).
- **Static phase error moved by 12 ps with the real reference buffer:** it was measured at
  the sources; the ref and fb paths differ by 12 ps. It is now taken at the detector's
  inputs.
- **Still open: compliance +/-0.26 V a line against +/-0.35 V, and up/down mismatch 17 %
  at vd = +/-0.7 V.** Both come from the single current devices' output resistance (an
  8u/1u sink loses 20 % of its current between Vds 0.6 and 0.2 V); longer devices switched
  at their sources dump tens of fC into the line a pulse. The fix planned is the steered
  pump with a replica amplifier a line (long devices always on, drains steered between the
  line and a dump node held at the line's voltage). Until then the lock points (vd -0.15,
  +0.38 and +0.13 V at tt, ss_hot and ff_cold) lie inside the reach, but the mismatch at
  ss_hot's lock point is larger than at vd = 0, where the pump bench measures.

## Measurement code
- **Spur read 0.4 % low on sharp pulses:** 1024 samples a period rounded a 200 ps pulse
  to whole samples; the resampling now takes at least 8 x the data's own density.
- **Phase pairing failed at the end of a run:** a reference edge just before the file's
  end was paired with the previous feedback edge, 4 ns away; such edges are left out only
  when their half period runs past the file's ends.

## Transistor loop
- **The first settling run ended 131 ps off:** the preset vd came from a tuning bench
  whose tank loads were estimates (20 fF a load) while the loop had the real /2, obuf and
  wire; the loop settled at vd = -0.31 V against the preset -0.155 V, a 0.5 % frequency
  error, and the overdamped loop's slow pole (near the zero, about 0.7 us) carried it
  past 0.85 us (largest error over the last 50 cycles 172 ps, `benches/loop.sh` at tt).
  The tuning bench now loads the tank as pll_top does (the real /2 and obuf, the
  multiplexer's 40 fF, the same wire).
- **The whole loop runs 8-10 MHz faster than the tuning bench at the same vd:** with
  equal tank loads the loop's own open-loop feedback period at the bench's lock vd read
  +8.5 MHz at tt and +10.1 MHz at ff_cold (0.12 %), enough to leave 40 ps of slow tail at
  0.85 us. The loop bench now trims the preset vd by one secant step from an 18 ns
  open-loop run of the whole loop (detector held reset), which leaves -0.09 / +0.35 MHz.
- **A lone feedback edge slipped the loop at ff_cold:** with the detector enabled from the
  start, the divider's first (partial-count) edge came 3 ns before the reference's first
  edge and latched DN; the reference's edge only cleared it, the next feedback edge came
  just after that reset and latched DN again, and the detector read the 350 ps step as
  fb leading by 3.65 ns: vd ran to -1 V and the run failed at 81 ns (CI run at ff_cold).
  At tt the same start pumped DN for 3 ns and left a frequency error that held the error
  at -38 ps at 0.85 us. The detector now has its own enable, pfd_en (the sequencer's
  release of the loop), and the loop bench releases it 1 ns before the first reference edge.
- **Timestep too small at ff_cold:** with the detector released cleanly, a dynamic node of
  the /15 (ck5) stopped the ff_cold run at 33 ns; 10 Gohm from every node to ground
  (.options rshunt) carries it through (0.1 nA at 1 V).
