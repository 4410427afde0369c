# Crossings of the specification's ranges (design review D7)

The rows are judged in CI at tt, ss_hot (slow devices, worst-case passives, 125 C, 1.14 V)
and ff_cold (fast devices, best-case passives, -40 C, 1.26 V). The crossings of the
ranges that those three leave out are run once, outside CI, by `make crossings`
(`benches/crossings.sh`): each block's shortest bench, the oscillator and divider part of
the blocks bench, and the blocks bench's loop-model steps, at

| crossing | devices | passives | temperature | supply |
|---|---|---|---|---|
| ss_cold | slow | worst case | -40 C | 1.14 V |
| ff_hot | fast | best case | 125 C | 1.14 V |
| ss_bcs | slow | best case | 125 C | 1.14 V |
| ff_wcs | fast | worst case | -40 C | 1.26 V |

The benches: bias (`pump_bias.sp`), refbuf and div2_ref (`div_refbuf.sp`), the
oscillator's start-up margin (`osc_gm.sp`), obuf (`div_obuf.sp`), the chain at 7.5 GHz
(`div_chain.sp`), tuning (`tuning.sh` in blocks mode, then `div_margin.sh` at the table's
least swing), the pump bench (`pump.sh`: static phase error and up/down mismatch at
vd = -0.7 V, the lock vd and +0.7 V) and model: `tuning.sh` in blocks mode (every band's
ends, the lock band's nine rows and its neighbours' vd = 0), `pump_params.sh` at the
table's lock band and vd (Icp, the filter's half circuit with the bank and wires on the
lines, overlap, mismatch), `model_params.sh`, then `pllmodel response` (bandwidth and
peaking at the lock point and both ends of the half-band window, the worst of the three)
and `pllmodel lock` (lock time from reset through the band search). These are the steps
by which the blocks bench makes the bandwidth, peaking and lock-time rows at the CI
corners. The loop bench's own inputs (`lock_vd.sh` and `tuning.sh` in lock mode) were
tried first: the lock-mode table holds the lock band alone, and `pllmodel response` stops
on it ("the tuning table needs a band beside the lock band 2 for the band step", ss_cold).

## Run

`JOBS=3 make crossings` (`benches/crossings.sh build/crossings`) on commit 18a3d86 with
the crossings bench's model step; schematic, nominal devices (no mismatch samples),
run_deck's own header (the corners as signoff writes them). 32 bench runs (eight benches
at four crossings), three side by side, one ngspice thread each, on 8 cores shared with
other runs (load average 4.1-8.0, 3-9 ngspice processes in all): 18 min 8 s wall. Wall
time a run, s (ss_cold / ff_hot / ss_bcs / ff_wcs): tuning 435 / 77 (failed) / 472 / 290,
model 279 / 72 (failed) / 322 / 237, pump 115 / 135 / 132 / 116, chain 26 / 28 / 25 / 30,
the bias, refbuf, osc_gm and obuf benches 0-4 each.

30 runs completed. Two did not: tuning and model at ff_hot, both in the same run of
`tuning.sh`'s first step (every band's ends, `osc_tune.sp` counted over 2-3.5 ns). The
transient of band 4 at vd = -0.7 V stopped on its last step: "Timestep too small;
time = 3.5e-09, timestep = 3e-24: trouble with node vdd#branch", at the run's tstop
(3.5 ns). ngspice printed "tran simulation(s) aborted", so run_deck failed the run and
`tuning.sh` stopped, as it must. `osc_tune.sp` now runs 24 ps past the counting window's
end and counts to tend (the ends at tt read the same to six figures, by hand), and the two
ff_hot runs were made again with it: `CORNERS=ff_hot BENCHES="tuning model" JOBS=2 bash
benches/crossings.sh` (the ff_hot figures below; they equal those of a scratch copy of
`tuning.sh` whose ends counted over 2-3.6 ns, which had stood in for them).

## Figures against the rows (worst in bold where a row applies)

| figure | row | ss_cold | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| lowest frequency reached, GHz | osc_low <= 7.35 | 6.607 | 6.974 | **7.035** | 6.533 |
| highest frequency reached, GHz | osc_high >= 7.65 | 8.119 | 8.403 | 8.441 | **8.063** |
| least adjacent-band overlap, % | band_overlap >= 20 | **28.8** | 47.9 | 39.6 | 38.7 |
| supply pushing at the lock point, % of Kv | pushing -20..20 | +9.62 | +2.66 | **-11.15** | +6.75 |
| feedback chain: highest input that divides by 30, GHz | - | 9.250 | 10.781 | 9.031 | >= 11.0 |
| feedback chain's margin over f_high, % | div_margin >= 5 | 13.93 | 28.30 | **6.99** | >= 36.43 |
| static phase error, worst of vd -0.7 V / lock / +0.7 V, ps | static_phase_error_corners -30..30 | -2.49 | -4.58 | **-6.28** | +1.55 |
| bandwidth, worst of the three points, MHz (*model*) | bandwidth 2.1..3.9 | 1.970 (high end) | 4.068 (low end) | 1.945 (lock point) | **4.097** (low end) |
| peaking, largest of the three points, dB (*model*) | peaking 0..1.5 | 1.02 | 1.10 | **1.29** | 0.77 |
| lock time from reset, us (*model*) | lock_time <= 40 | 18.59 | 18.59 | 18.59 | 18.59 |

Met at every crossing where they ran: osc_low, osc_high, band_overlap, pushing,
div_margin, static_phase_error_corners, peaking and lock_time. ss_bcs holds the least
margin on most of them: f_low 0.315 GHz under 7.35, the divider margin 2.0 points over
5 %, the pushing 8.9 points inside 20 %, peaking 0.21 dB under 1.5 dB.

The bandwidth row is missed at all four crossings:

- ss_cold: 1.970 MHz at the window's high end, 0.130 MHz under 2.1 MHz (the lock point
  and the low end read 3.08-3.09 MHz);
- ff_hot: 4.068 MHz at the window's low end, 0.168 MHz over 3.9 MHz, and the lock
  point at 3.974 MHz, 0.074 MHz over;
- ss_bcs: 1.945 MHz at the lock point and at the high end (both on the table's +0.28 to
  +0.49 V segment), 0.155 MHz under 2.1 MHz;
- ff_wcs: 4.097 MHz at the window's low end, 0.197 MHz over 3.9 MHz (the lock point
  3.81 MHz, inside).

The hand estimate that the record carried before (about 2.0 MHz at ss_bcs, 4.0 MHz at
ff_hot) is borne out at those two; ss_cold and ff_wcs, which it did not name, miss too.

## The loop model at the crossings (*model*)

| | ss_cold | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|
| Icp a line (pump_cp.sp), uA | 20.65 | 25.28 | 23.86 | 24.31 |
| R, kohm; C1, pF; C2h, pF | 41.21; 19.83; 0.936 | 34.76; 16.24; 0.799 | 34.79; 16.23; 0.731 | 41.21; 19.83; 0.852 |
| fit error at 1 kHz, % | -0.11 | -0.09 | -0.10 | -0.10 |
| overlap, ps; up/down mismatch at the lock vd, % | 211.3; -0.44 | 127.4; -1.09 | 208.3; -0.11 | 111.9; +0.96 |
| zero / third pole, MHz | 0.195 / 4.32 | 0.282 / 6.01 | 0.282 / 6.54 | 0.195 / 4.73 |
| lock band; lock point vd, V | 2; -0.207 | 4; -0.115 | 5; +0.320 | 2; +0.087 |
| band step down / up, MHz | 183.8 / 206.9 | 142.7 / 165.6 | 141.7 / 144.3 | 180.5 / 202.5 |
| window's low end: vd, V; Kv, MHz/V | -0.388; 241.7 | -0.235; 307.8 | -0.320; 223.1 | -0.318; 279.0 |
| lock point: Kv, MHz/V | 242.4 | 300.4 | 158.4 | 256.6 |
| window's high end: vd, V; Kv, MHz/V | +0.549; 154.1 | +0.332; 195.1 | +0.400; 158.4 | +0.437; 206.5 |
| bandwidth low end / lock point / high end, MHz | 3.08 / 3.09 / **1.97** | **4.07** / 3.97 / 2.57 | 2.77 / **1.94** / 1.94 | **4.10** / 3.81 / 3.11 |
| peaking low end / lock point / high end, dB | 0.79 / 0.79 / **1.02** | 0.84 / 0.85 / **1.10** | 1.02 / **1.29** / 1.29 | **0.77** / 0.72 / 0.75 |
| phase margin of G/N at the lock point, deg | 60.2 | 61.1 | 66.5 | 58.8 |
| lock time from reset, us | 18.59 | 18.59 | 18.59 | 18.59 |

Kv is the tuning table's slope, linear between its rows. The spread of Kv over the window
sets the spread of the bandwidth: at ss_cold the high end (+0.549 V) lies on the
+0.49 to +0.7 V segment (154 MHz/V against 242 at the lock point), at ss_bcs the whole
window runs at 158-223 MHz/V, at ff_hot and ff_wcs the low ends run at 308 and 279 MHz/V
with the pump at 24-25 uA.

### Pump current that would bring each crossing inside (analysis)

`pllmodel response` on copies of each crossing's parameter file with icp_a scaled, the
rest as the run gave them (the design is not changed):

| crossing | Icp now, uA | all three points within 2.1-3.9 MHz, uA | equal margin to both limits | there: bandwidth, MHz; margin; peaking |
|---|---|---|---|---|
| ss_cold | 20.65 | 21.97-26.84 (x 1.064-1.300) | 24.7 uA (x 1.196) | 2.37-3.63; 0.27 MHz; 0.91 dB |
| ff_hot | 25.28 | 20.78-24.17 (x 0.822-0.956) | 22.8 uA (x 0.902) | 2.32-3.68; 0.22 MHz; 1.18 dB |
| ss_bcs | 23.86 | 25.77-33.31 (x 1.080-1.396) | 30.2 uA (x 1.264) | 2.47-3.53; 0.37 MHz; 1.10 dB |
| ff_wcs | 24.31 | 16.53-22.95 (x 0.680-0.944) | 20.0 uA (x 0.822) | 2.56-3.44; 0.46 MHz; 0.84 dB |

The peaking stays within 0.77-1.26 dB over those ranges. No single scale of the pump
current as built serves all four: the slow crossings need at least x 1.080 (ss_bcs), the
fast ones at most x 0.944 (ff_wcs). A pump current that follows the corner (a trim, for
instance from the band search's count), or a tank whose Kv spreads less over the window,
is what the model asks for; neither is in this design.

## Blocks

| figure | ss_cold | ff_hot | ss_bcs | ff_wcs | bench |
|---|---|---|---|---|---|
| bias start-up from en, ns | 44.5 | 70.9 | 85.1 | 27.9 | pump_bias.sp |
| bias settled after en (taps within 1 %, currents within 5 %), ns | 381 | 319 | 290 | 325 | pump_bias.sp |
| pump reference (ibn_cp / ibp_cp), uA | 21.17 / 21.43 | 25.37 / 26.73 | 25.13 / 25.39 | 23.57 / 25.82 | pump_bias.sp |
| vcmc / VDD | 0.4998 | 0.5014 | 0.5002 | 0.5005 | pump_bias.sp |
| oscillator tail reference (ibn_vco), uA | 244.4 | 157.5 | 233.3 | 188.9 | pump_bias.sp |
| oscillator start-up: gm margin | 4.53 | **2.84** | 3.59 | 3.86 | osc_gm.sp |
| oscillator tail: current, mA; Vds / Vdsat, V | 4.25; 0.372 / 0.203 | 2.95; 0.579 / 0.274 | 4.12; 0.429 / 0.318 | 3.56; 0.604 / 0.182 | osc_gm.sp |
| the tank's least swing over the table, V diff | 1.125 | **0.784** | 1.068 | 0.936 | tuning.sh |
| obuf swing into 40 fF a side, V pk-pk diff | 0.946 | 0.810 | **0.765** | 1.025 | div_obuf.sp |
| chain at 7.5 GHz: ratio; fb / fb_mon | 30.000; 4.000 | 30.000; 4.000 | 29.999; 3.999 | 30.000; 4.000 | div_chain.sp |
| ck3g75 duty (cml2cmos), % | 49.1 | 51.8 | 50.1 | 49.8 | div_chain.sp |
| tank to fb delay, ps; fb rise / fall (10-90 %), ps | 694; 42.7 / 41.2 | 486; 32.6 / 33.4 | 693; 48.0 / 46.5 | 413; 24.7 / 24.1 | div_chain.sp |
| refbuf rise / fall delay, ps; div2_ref: clk_logic period, ns | 96 / 110; 8.000 | 69 / 74; 8.000 | 99 / 110; 8.000 | 58 / 63; 8.000 | div_refbuf.sp |
| pump bench: static phase error at -0.7 V / lock / +0.7 V, ps | -0.27 / -2.49 / -0.99 | +4.09 / -1.19 / -4.58 | +4.68 / +0.73 / -6.28 | -0.08 / +1.55 / -0.54 | pump.sh |
| pump bench: up/down mismatch at -0.7 V / lock / +0.7 V, % | +1.88 / -0.15 / -1.36 | -3.18 / -0.82 / -1.30 | +0.30 / -0.00 / -2.32 | -3.87 / +1.08 / -0.59 | pump.sh |

The chain's ratio is its count of tank cycles per fb cycle over the run (30 exactly at
the deck's resolution). The pump bench's lock point is `lock_vd.sh`'s (single points);
the model's pump and filter figures are `pump_params.sh`'s at the table's lock vd, 3 mV
away, and their up/down mismatch differs by up to 0.3 points. Summary of every figure:
`build/crossings/summary.txt` after `make crossings` (one line a figure, "corner bench
name = value"; wall_s is each run's wall time).
