# Oscillator: vco_core, bank, coil, vco

A differentially tuned LC oscillator at 7.5 GHz: NMOS cross-coupled pair on a
centre-tapped 1 nH coil, a 3-bit switched cmim bank for the eight bands, and a
four-point MOS varactor bridge driven by both control lines, vtp and vtn.

## Schematic in words

- **coil** (`cells/coil.spice`): two 0.3125 nH halves coupled with k = 0.6, written
  along the differential current so that Ldiff = 2·Lh·(1 + k) = 1.00 nH; 2.142 Ω a half,
  so Q = ω·Ldiff/Rs = 47.1/4.28 = 11.0 at 7.5 GHz; each end 15 fF to a 150 Ω
  substrate resistor (parallel loss 27 kΩ across, 2 % of the coil's 518 Ω). Centre
  tap to vdd in `vco.spice`. Plain R, L, K, C: the kit has no inductor model.
- **vco_core** (`cells/vco_core.spice`): pair XM1/XM2 96 µm / 0.13 µm (48 fingers);
  tail XMT 360 µm / 1 µm mirrored 18:1 from the 20 µm / 1 µm diode XMR that takes
  ibn_vco (200 µA); tail gate through 20 kΩ rppd with 5 pF cmim (1.6 MHz); 2 pF cmim on
  the tail node (5 Ω at 15 GHz). `en` drives source switches under the tail (72 µm)
  and the diode (4 µm, the same 1:18): en low, no current.
- **bank** (`cells/bank.spice`):
  - switched units cmim – NMOS switch – cmim across the tank, 1:2:4 (Cu 58/116/232 fF
    a side, switches 48/96/192 µm); switch nodes biased by 20 kΩ rppd to the bit's
    complement (a minimum inverter per bit): on, 0 V (Vgs = VDD); off, VDD (junctions
    reversed, Vgs ≤ −0.8 V over the swing). Each switch gate is fed from its band pin
    through 20 kΩ rppd, so that the gate floats at RF and the tank does not depend on
    what drives the pin (straight on the pin, 1 kΩ of driver moved the tank by +3.4 MHz).
  - 95 fF fixed cmim across the tank (centres the range).
  - bridge: four 248 fF coupling cmims (one per tank side per half); the vtp half's
    varactors have gates on their bridge nodes (ap, an, 5 kΩ rppd to vbp) and
    sources/drains on vtp; the vtn half's have sources/drains on their bridge nodes
    (bp, bn_, 5 kΩ rppd to vbn) and gates on vtn. Each varactor: sg13_lv_nmos rfmode=1,
    20 single fingers of 1 µm × 0.25 µm (m = 20), bulk at vss.
- **bridge taps** (in `cells/bias.spice`): vbp, vbn = vcmc ± Iv·Rt. Two transimpedance
  stages: an OTA holds each input node (np, nn) at vcmc, Iv is sunk from np (sourced into
  nn) through Rt (rppd, w = 2 µm, 23.0 kΩ), and the OTA's output device (PMOS for vbp, NMOS
  for vbn) supplies it, so the tap sits Iv·Rt from vcmc and follows VDD/2. Iv = x/Rv from a
  threshold-referenced source: the Vgs of an NMOS of the varactors' length (5 µm /
  0.25 µm) across Rv (rppd like Rt, 20.5 kΩ), copied by 64 µm / 8 µm PMOS; a 1.1 MΩ rhigh
  from the switched supply into x trims its supply slope (see pushing below). Each tap
  through 10 kΩ rppd onto 3 pF cmim. Before: the taps were 0.85 and 0.15 of VDD from the
  bias's rppd string, so a supply step moved both halves' Vgs by 0.35 of it.
- **vco** (`cells/vco.spice`): core, bank and coil, centre tap on vdd, 10 fF a side of
  estimated wire (Cw_outp, Cw_outn). `.include`d through levels.spice, never a cell.

The bank is the project's drawn block: `layout/bank.py` draws it on the kit's PCells
(`make layout`, `doc/plots/bank_layout.png`), and `signoff/bank.toml` judges it alone
(DRC, LVS, extraction, the row bank_overlap on its extracted capacitance; datasheet,
"Drawn bank"). Since commit ead6ea8 the oscillator's benches simulate the drawn bank's
merged "c" extraction in place of `cells/bank.spice` (the rest of the oscillator is
schematic, with its estimated wire loads); figures on this page from runs before it are the
schematic's and say so by their run (below, "The fixed cap set on the extraction").

## Sizes and the equations that set them

| Quantity | Equation | Value |
|---|---|---|
| Tank C at 7.5 GHz | C = 1/(ω²·Ldiff) | 450 fF across |
| Range at tt | f_low ≤ 6.84 GHz, f_high ≥ 8.25 GHz: Cmax/Cmin ≥ (8.25/6.84)² = 1.455 | 541 / 372 fF |
| Band step | ΔCu across = Cu²/(2(Cu + Cp)), Cp = 0.5 fF/µm·W + cmim edge | 20 fF, 135–206 MHz |
| Switch | Q_on = 2/(ω·Cu·Ron), Ron ≈ 700 Ω·µm / W | 48 µm for Q 50 (bit 0) |
| Bridge reach | Δf/f = ΔC/(2C); span ≥ 1.6 steps | 250 MHz at band 7 to 385 MHz at band 0 |
| Coupling | tank sees (Cc/(Cc + Cv))² of the varactor's ΔC | Cc = 248 fF, 0.5–0.8 |
| Taps | Vgs = vbp − VDD/2 = VDD/2 − vbn on the C–V turn (≈ 0.4 V) | Iv·Rt = x·Rt/Rv = 0.389 V × 1.08 = 0.421 / 0.418 V at tt |
| Start-up | gm/2 > 1/Rp; gm·Rp/2 ≥ 3 at ss_hot | gm 18.4 mS (tt), Rp = 400 Ω |
| Tail | I = 18 × ibn_vco; Vdsat < tail node | 3.63 mA; 0.23 V under 0.52 V (tt) |
| Swing | Vdiff ≈ (2/π)·I·Rp (current limited) | 0.94 V; measured 0.98–1.14 V peak diff |

The measured tank C is what matters: a first tank with 150 fF coupling caps, 50 fF
units, a 24 µm pair and 10-finger varactors of L = 0.5 µm summed to 210 fF and ran at
11 GHz (see failures). Large-signal averaging makes the transient tuning much more
linear than the small-signal C–V (plot below): Kv at vd = 0 is 1.2 × the band's mean
instead of 2.5 ×.

Varactor Q: the kit's rf model puts gate resistance (rgo 40 Ω) and bulk resistance per
device, so single 1 µm fingers (m = 20) give Q 10 at the turn and 28–40 away from it at
7.5 GHz, where one 10-finger device gives 7–10; L = 0.5 µm gives Q 3–4 (non-quasi-static
channel). Hence L = 0.25 µm, one finger a device.

Body bias: the varactor bulk is the substrate. The vtp half sees Vsb = vtp ≈ 0.6 V, the
vtn half Vsb = vbn ≈ 0.18 V, so their turns differ by about 0.04 V of Vgs. In the
small-signal C–V this shows as dC/dvcm = −31 fF/V against dC/dvd = −99 fF/V at vd = 0
(0.32 of it, tt, string taps); in the oscillating tank the halves balance to Kcm/Kv =
+1.7 % at tt, +2.1 % at ss_hot and +0.7 % at ff_cold at vd = 0 (blocks, below; −8.4 % at
ff_cold with the string's taps); away from vd = 0 the halves no longer balance, and Kcm is
larger at the lock points.

Taps over the corners: the bridge's small-signal C–V turn (bridge_cv.sp, string taps)
sits within 20 mV of one Vgs, about 0.38-0.39 V, at tt, ss_hot and ff_cold: slow devices
at 125 °C and fast devices at −40 °C move the threshold little. The taps' reference x
(a 0.25 µm NMOS's Vgs) is 0.389 / 0.373 / 0.381 V, so the taps sit 0.420 / 0.397 /
0.408 V from vcmc (pump_bias.sp); the string put them 0.420 / 0.399 / 0.441 V away.

## Benches

- `benches/osc_tune.sp` (params band, dvcm, vdmax, vdpt, pts, push): the vco with the
  real bias; the tank loaded as pll_top loads it (div2_cml with the real cml2cmos and /15
  on I and 12 fF on Q, obuf into 40 fF a side, pll_top's wires); the control lines on the
  real loop filter (lf.spice) and pll_top's 40 fF of line wire, preset to vcm ± vd/2
  through 1 MΩ rhigh (18 µs with C1: they float during the run, as the loop's preset
  lines do); tank kicked by .ic, the /2's slave set; trap, 2.4 ps steps (the loop
  bench's); frequency from interpolated rising zero crossings of v(outp,outn) over
  the counting window (tset, tend; default 8–11.6 ns), with the means of vd, of the
  lines' common mode and of the bridge taps vbp, vbn over the same window, and alike over
  a second window (tset2, tend2) when tend2 > 0, printed as `tune2`, `osc2` (`push2`). When the tank
  starts, the varactors' mean charge lands on the lines (vd some 25–30 mV above the
  preset) and on the taps (vbp − vbn about 6 mV down), and both drain over some 100 ns
  (tt, band 3, preset −66.8 mV, one 150 ns run of the deck on the schematic: vd −41.0 mV
  and 7.50026 GHz over 8–11.6 ns, −65.0 mV and 7.49338 GHz over 140–150 ns). A point
  therefore stands at the vd its lines hold over its count (the measured mean), never at
  its preset; on that vd an early count still reads the settled oscillator high (8–11.6
  ns: +1.0 / +0.1 / +0.2 MHz at tt / ss_hot / ff_cold's lock points; 52–60 ns: +0.1 /
  −0.2 / −0.3 MHz; the deck's header). `push=1`: two points at vd = vdpt with the supply
  30 mV below and above the corner's, the lines' common mode at half of it. Prints `tune
  band vd_set vcm f_hz vd vcm_meas vbp vbn` (or `push band vd_set vdd f_hz vd vcm_meas vbp
  vbn`) and `osc band vd vcm amp ivdd`; no oscillation prints f 0.
- `benches/osc_tune.sp` with `kicks=N` (and a second window): N charge kicks of `qkick`
  (10 fC) into the tank between the windows, stepped across the cycle, for the impulse
  sensitivity function, and the frozen points of one cycle (osc_points.raw) for
  `benches/osc_noise.sp`; neither count moves (the deck's header). tuning.sh's lock-point
  row and blocks.sh's settled point take 32. `benches/osc_noise.sh RUNDIR OUTDIR`: the
  free-running oscillator's phase noise by source from them, an ESTIMATE (page "Jitter
  estimate", "The oscillator").
- `benches/tuning.sh OUTDIR [CORNER [all|kv]]` (one ngspice run after another on one
  core): all eight bands' ends (vd = +/-0.7 V presets) in one run (`bands=K`), counted at
  2-3.5 ns; vd = 0 of the bands nearest 7.5 GHz, then the lock band's nine rows and its
  neighbours' vd = 0, counted at 6-8 ns; then the lock band's two rows either side of its
  lock point counted again at 52-60 ns in place of their early counts, and one more row
  at the lock point (the straight line between rows 0.21 V apart missed the bent curve by
  0.9 MHz at ss_hot), so that the table's lock point reads the settled oscillator
  (settled error -0.09 / +0.23 / +0.36 MHz at tt / ss_hot / ff_cold, `signoff sim` blocks;
  `blocks.settled_error_mhz`: the lock-point row's run carried on to 150 ns, or where the
  table has no such row a 150 ns run of its own preset at the lock vd, counted over its
  last 10 ns against the table at the vd its lines hold there); the common-mode and pushing points keep 8-11.6 ns (shorter windows moved
  them by 9 and 18 %), and Kcm takes each common-mode row against the curve at its own
  measured vd; `kv` (the spur's mismatch samples): the band walk on vd = 0 points from
  band 3, the two rows either side of the lock point and the common-mode points, none
  late. Every row's vd is the lines' measured mean (tuning.tsv:
  band vd vcm f_hz vd_set vcm_meas vbp vbn, read by column name; vcm is the nominal
  common mode that groups the rows). The lock band is `build/bin/pllmeasure lock`'s.
  Writes tuning.tsv, osc.tsv, push.tsv, figures.txt (swing, supply current,
  pushing_mhz_per_v and pushing_over_kv_pct = pushing / Kv at the lock point × 100).
- `benches/osc/CORNER.tsv` (the pump and loop benches): the all-mode table at each of CI's
  corners, generated by `benches/osc_tables.sh` (`make osc-tables`: the blocks bench by
  `signoff sim`, its tuning.tsv copied under a header naming the generator and commit).
  The pump bench takes its lock point and trim code from it, the loop bench its lock
  point, Kv there and the lock band's Kcm at vd = 0, its behavioural oscillator's fit and
  its model's table. Up to CI at 99bc501 each made its own from single points (benches/lock_vd.sh, since removed) and a
  table of the lock band, the same oscillator runs as the blocks bench's: about 72 of
  that CI run's 267 CPU minutes. The blocks bench writes its table as build/osc/CORNER.tsv in every run and
  compares the committed copy with it (`pllmeasure same-table`, rows matched by band,
  nominal common mode and preset vd): its rows osc_table_rows (no row without a partner)
  and osc_table_df (at most 0.05 MHz apart) fail when the oscillator, its bias, its
  loads, the filter or a shared deck has changed and the tables were not written again.
  signoff's own `[[rebuilt]]` check compares views built before its checks run, and found
  no table there (CI at 474b0d3), so it cannot judge a table that a bench makes.
- `benches/bridge_cv.sp`: C of each half and total vs vd and vs vcm at 7.5 GHz
  (currents read across the cmim's internal 55 mΩ), taps from the real bias.
- `benches/osc_gm.sp` (param band): gm, tail, power; Rp = 1/Re(Y) with the core's en low
  (bias and loads on), margins gm·Rp/2 and −G_pair/G_rest.
- `benches/osc_plot.sh TUNING_DIR BRIDGE_DIR PLOTDIR`: the two plots (gnuplot, which
  `make plots` needs and CI does not). The plots below were not regenerated: they show the
  earlier table (ideal sources on the lines, string taps).
- `benches/pump_bias.sp`: the bias's currents, the taps' distance from vcmc and its
  slope against the supply (vdd ± 30 mV), start-up and tap settling.

## Figures

Schematic view. **blocks**: `signoff sim signoff/pll.toml blocks --corner
tt,ss_hot,ff_cold --samples 0` (`benches/blocks.sh` under signoff's headers), the present
circuit (the bias and /2 after the crossings' repair, Icp 24.2 uA, div15's three fb
inverters on the tank's divider load). **pump_bias**: `benches/run_deck
benches/pump_bias.sp -c CORNER`. **osc_gm**: `benches/run_deck benches/osc_gm.sp -c CORNER
-p band=3`. The pump_bias and osc_gm rows are from the bias before the crossings' repair
and were not re-run here; the present bias's pump_bias figures are on the page "Bias,
detector, pump and filter", section bias.

| Figure | tt | ss_hot | ff_cold | Limit / target | Run |
|---|---|---|---|---|---|
| f_low (band 7, vd = −0.7 V), GHz | 6.773 | 6.645 | 6.901 | ≤ 7.35 (tt ≤ 6.84) | blocks |
| f_high (band 0, vd = +0.7 V), GHz | 8.246 | 8.200 | 8.291 | ≥ 7.65 (tt ≥ 8.25) | blocks |
| least band overlap, % of larger span | 38.5 | 32.2 | 45.5 | ≥ 20 (tt ≥ 37) | blocks |
| band step (mean), MHz | 168 | 181 | 155 | ≈ 167 | blocks |
| least bridge span, MHz | 241 | 232 | 254 | ≥ 270 | blocks |
| lock band, vd at 7.5 GHz | 3, −0.067 V | 3, +0.328 V | 4, +0.265 V | within ±0.35 V | blocks |
| Kv at the lock point, MHz/V | 245.9 | 173.2 | 206.6 | — | blocks |
| Kv at vd = 0 (mean over bands), MHz/V | 232.1 | 234.3 | 242.5 | — | blocks |
| Kcm (lock band, vd = 0), MHz/V; Kcm/Kv | +4.1; +1.7 % | +5.1; +2.1 % | +1.6; +0.7 % | — | blocks |
| supply pushing at the lock point, MHz/V | +17.7 | +15.8 | −22.5 | — | blocks |
| pushing / Kv at the lock point, % | +7.2 | +9.1 | −10.9 | −20..20 (row `pushing`) | blocks |
| the same with the string's taps (0.85/0.15 VDD), % | −64 | −102 | −73 | | osc_tune push runs |
| swing, V peak diff (min–max over table) | 1.03–1.18 | 0.86–1.08 | 1.11–1.22 | ≥ 0.8 | blocks (osc.tsv) |
| taps' distance from vcmc, mV (vbp, vbn) | 420.9, 418.2 | 397.6, 395.7 | 411.3, 405.6 | 420 at tt | pump_bias |
| its slope against the supply, mV/V (vbp, vbn) | +13.6, −7.8 | +27.4, +1.4 | +9.5, −12.7 | 0 follows VDD/2 (string: +350) | pump_bias |
| taps within 1 % after en rises, µs | 0.46 | 0.54 | 0.36 | — | pump_bias |
| ibn_vco from the bias, µA | 199.4 | 247.8 | 182.0 | 200 | osc_gm |
| tail current, mA | 3.63 | 4.36 | 3.44 | — | osc_gm |
| tail Vds / Vdsat, V | 0.52 / 0.23 | 0.42 / 0.33 | 0.61 / 0.18 | — | osc_gm |
| gm of a pair device, mS; Rp with loads, Ω | 18.3; 402 | 18.4; 394 | 18.8; 403 | — | osc_gm |
| gm·Rp/2 | 3.67 | 3.62 | 3.78 | ≥ 3 at ss_hot | osc_gm |
| power (tail + reference), mW | 4.60 | 5.25 | 4.56 | 4–5 at tt | osc_gm |

The whole loop's open-loop frequency at the tuning table's lock vd (`benches/loop.sh`'s
steps 1 and 2 run by hand with run_deck's headers: tuning.sh in its lock mode, then the
whole loop held open for 18 ns, detector reset, its feedback counted from the second to
the last edge; `preset_error_bench_mhz`, row `open_loop_error`, ±2 MHz):

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| lock band, vd (lock mode) | 3, −0.2017 V | 3, +0.3821 V | 4, −0.0194 V |
| open-loop error at that vd, MHz | −0.92 | +0.45 | −0.62 |
| the same with ideal sources on the lines (earlier table and bank) | +8.50 | +4.27 | +10.14 |

The last row is the loop bench in CI at commit d78d89a (its `preset_error_bench_mhz`).

### Supply pushing, taken apart

With the taps at vcmc ± Iv·Rt the taps' own share is small; what remains is the tank's
(push runs at the lock points with the new taps, holding one thing at a time: ideal taps,
then ibn_vco from an ideal source, then the bank's off-state switch nodes on a fixed
level), in % of Kv at tt / ss_hot / ff_cold, at the first attempt (multiplier at L = 1 µm, no
supply trim):

| contribution | tt | ss_hot | ff_cold |
|---|---|---|---|
| the taps' residual | −1.2 | −4.8 | −1.2 |
| tail current's supply slope (ibn_vco +47 / +57 / +43 %/V) via AM-to-FM | −16.7 | −48.3 | −20.6 |
| the bank's off-state switch nodes at vdd (junction C) | +13.0 | +20.8 | +9.5 |
| the rest of the tank (junctions at vdd, pair, loads) | +12.5 | +4.7 | +3.9 |

ss_hot locks at vd = +0.38 V, where the varactors' AM-to-FM is largest against Kv. The
multiplier at L = 2 µm (its supply slope 37 / 48 / 35 %/V) and the taps' supply trim
(+4.4 % of Kv at every corner, 1.1 MΩ rhigh into the threshold reference) bring the
pushing to +16.6 / −14.7 / +2.9 % (the bias before the crossings' repair; blocks now
reads +7.2 / +9.1 / −10.9 %, Figures above). The spread between tt and ss_hot is the tail's
AM-to-FM; a supply-stiff tail reference together with supply-independent off-state switch
nodes would leave about +11 / 0 / +3 % (from the table above), not built.

Commands: `benches/tuning.sh build/osc/tune_CORNER CORNER`;
`benches/run_deck benches/osc_gm.sp -c CORNER -o build/osc/gm_CORNER -p band=3`;
`BANK_NETLIST=cells/bank.spice benches/run_deck benches/bridge_cv.sp -c CORNER -o build/osc/bcv_CORNER` (the deck probes the schematic's coupling caps by instance);
`benches/osc_plot.sh build/osc/tune_tt build/osc/bcv_tt doc/plots`.

![tuning](../plots/osc_tuning.png)
![bridge C-V](../plots/osc_bridge_cv.png)

(The tuning plot is CI's table at tt at c24bcf3, on the extracted bank; the bridge's C-V is
the bank's schematic at tt, `make plots`.)

## The tank's budget on the drawn bank (as extracted)

What the drawn bank's wiring adds to the tank, node class by node class: Magic's "c"
extraction of `layout/bank.py`'s GDS (`make bank-netlist`, each device's fingers merged),
read net to net by `layout/bank_caps.py` (each capacitor counted once, in the first class
of switch, bridge, taps, tank that one of its nets belongs to) and in the tank's C by
`benches/bank_cm.sh` (`make bank-cm`: the bank alone at 7.5 GHz, vd = 0, the netlist less
one class's capacitors against the whole). Before: the drawing of commit 8973918; after:
commit d4d8a24 (run **bank-wiring**, datasheet "Runs"). Extracted view, tt; the capacitances
net to net come from the extraction alone and are the same at every corner.

| node class | wiring, fF (to vss / across its pair / to the tank / other), before | after | in the tank's C at code 0 (code 7), fF, before | after |
|---|---|---|---|---|
| tank nodes outp, outn | 47.1 (43.3 / 2.4 / - / 1.4) | 44.8 (41.1 / 2.4 / - / 1.3) | 13.56 (13.56) | 12.98 (12.98) |
| bit 2's switch nodes x2p, x2n | 65.0 (16.8 / 27.1 / 5.4 / 15.7) | 63.5 (18.2 / 24.4 / 5.3 / 15.6) | 13.27 (1.35) | 12.47 (1.31) |
| bit 1's x1p, x1n | 36.5 (9.0 / 13.5 / 3.9 / 10.1) | 36.5 (9.4 / 12.2 / 3.9 / 11.1) | 6.69 (0.96) | 6.39 (0.96) |
| bit 0's x0p, x0n | 21.5 (6.7 / 6.8 / 2.8 / 5.2) | 21.4 (6.6 / 6.1 / 2.8 / 5.9) | 3.62 (0.71) | 3.46 (0.70) |
| bridge nodes ap, an, bp, bn_ | 144.9 (49.1 / 0.8 / 6.6 / 88.5, of it 19.6 ap-bp) | 109.1 (46.9 / 0.7 / 5.7 / 55.8, of it 18.9 ap-bp) | 19.65 (19.65) | 14.39 (14.39) |
| taps vbp, vbn | 1.8 (1.4 to vss, 0.2 vbp-vbn, 0.1 other) | 1.8 (the same) | 0.01 | 0.01 |
| all wiring | 476.7 | 432.5 ("rc", 2489 resistors) | 56.81 (36.23) | 49.72 (30.34) |

The classes' shares add up to the whole within 0.1 fF. A bridge node, before / after (fF):
ap 39.3 / 30.1 (vss 12.9 / 12.0, vtn 10.5 / 4.7, bp 9.8 / 9.4, vtp 3.9 / 2.0, tank 1.5 /
1.2, an 0.7 / 0.6); bp 43.4 / 34.2 (vtp 16.1 / 9.6, vss 11.6 / 11.4, ap 9.8 / 9.4, vtn
3.9 / 2.1, tank 1.8 / 1.6). Where each fF weighs: a switch node's capacitance across its
pair stands in series with the unit's caps and weighs 0.37 of a fF across the tank at
code 0 (bit 2) and nothing at code 7, one to vss 0.08; a tank node's to vss 0.25; the
bridge nodes' capacitance to AC ground (vss, vtp, vtn) dilutes the varactors' change of C,
so it also costs span: the bridge's wiring cuts dC/dvd at code 0 by 12.89 fF/V after, 17.40
before (-86.07 against -98.96 fF/V for the extracted devices alone, -81.62 before; 13 %
and 18 %). At ss_hot and ff_cold (after only) the shares are 51.52 and 47.29 fF at code 0
in all (switch nodes 23.52 and 20.96, bridge 14.99 and 13.32, tank 12.98), the bridge's
cut of dC/dvd 9.67 and 17.00 fF/V (-69.57 against -79.24; -106.25 against -123.24).

What was cut, and where the floor is:
- **Bridge nodes:** 0.6 um buses 1.2 um apart (1.2 um buses 0.6 apart before), their
  inner edge on the activ: the far net's stubs cross the near bus on half the width and
  the buses face at twice the space (bp-vtp 16.1 -> 9.6 fF, ap-vtn 10.5 -> 4.7 with the
  next); the gate's Metal1 a pad over its contact, not a bar across the finger (1.2 fF off
  ap and off vtn). The halves still weigh alike: the wiring's share of the common-mode
  ratio dC/dvcm over dC/dvd is +0.001 at tt, +0.002 at ss_hot, +0.001 at ff_cold (-0.003 at
  tt before; `make bank-cm`). What is left on a node is mostly its stubs' and buses'
  fringe to the substrate (Metal1 and Metal2 edges) and its buses beside the lines'.
- **Switch nodes:** most of x_kp-x_kn is the switch PCell's own Metal1 over its
  source/drain strips, 0.35 um apart over the switch's whole width (about 19 fF of bit 2's
  24.4 by the kit's Magic coefficients, an estimate); the strips' Metal2 now covers only the outer 1.3 um of
  each, the Via2-Via4 stack stands on a bar past the strips' ends and the Metal5 sheet no
  longer lies over the switch (27.1 -> 24.4 fF on bit 2). Less needs fewer or wider fingers
  (a device change) or a switch drawn without the PCell's strip metal.
- **Tank nodes:** the buses 2.1 um nearer the axis (straps 2.1 um shorter); TopMetal1's
  fringe (37 aF/um an edge) and the MIMs' perimeter, not their area, carry most of the
  tank's 41 fF to vss, so narrower buses and straps cut little (0.3 fF more at code 0, 1.0 at code 7) and were not
  kept for the Q they cost (design failures, Drawn bank).

The bank's Q across the tank at 7.5 GHz, vd = 0 ("rc", the bank bench) fell with the
narrower bridge buses: 36.1 / 32.4 at codes 0 / 7 at tt, against 38.8 / 33.4 (datasheet,
"Drawn bank"). On the bank bench (extracted, "rc") the wiring adds 50.8 / 53.0 / 48.4 fF
across the tank to code 0 at vd = +0.7 V at tt / ss_hot / ff_cold (58.6 / 61.0 / 55.8
before), the mean step is 16.8 / 19.0 / 14.6 fF against the schematic's 20.6 / 23.1 / 18.1
(18-20 % less, 19-20 % before: the switch nodes' share is nearly where it was) and the bridge's span 35.9 /
35.0 / 36.1 fF against 42.1 / 41.0 / 42.3 (15 % less, 19 % before). On the extraction the blocks bench
(run **blocks-extracted-wiring**, e7e37b1, fixed cap 95 fF) reaches 6.658-7.738 / 6.535-7.684
/ 6.785-7.796 GHz with Kv 204 / 226 / 222 MHz/V at the lock point and meets its design rows at
every corner (datasheet, "Drawn bank").

### The fixed cap set on the extraction, and the bank back in the loop

Since commit ead6ea8 every bench of `signoff/pll.toml` simulates the drawn bank's merged
"c" extraction in place of its schematic (the bank's `[[cell]]` with its GDS and
`extracted`, written by `make bank-netlist` before signoff runs; `benches/run_deck` takes
the same netlist outside signoff). On the extraction the fixed cap of 95 fF left the top
of the range short at two crossings. Run **tank-budget** (`benches/osc_tune.sp` through
`run_deck`, every band at vd = -0.7, 0 and +0.7 V counted at 2-3.5 ns, the ends run of
`tuning.sh` with vd = 0 added; on the extraction of the drawing at d4d8a24 with the fixed
cap's instance set to each size in the netlist; extracted bank, the rest schematic):

| corner | f_low, GHz, 95 / 78 fF | f_high, GHz, 95 / 78 fF | least overlap, %, 78 fF | mean step at vd = 0, MHz, 78 fF | least span, MHz, 78 fF |
|---|---|---|---|---|---|
| tt | 6.658 / 6.760 | 7.739 / 7.900 | 43.2 | 129 | 206 |
| ss_hot | 6.535 / 6.641 | 7.684 / 7.857 | 36.3 | 140 | 198 |
| ff_cold | 6.785 / 6.881 | 7.797 / 7.947 | 50.5 | 116 | 218 |
| ss_cold | 6.496 / 6.600 | **7.616** / 7.785 | 33.8 | 138 | 188 |
| ff_hot | 6.853 / 6.953 | 7.893 / 8.046 | 52.2 | 118 | 228 |
| ss_bcs | 6.906 / 7.008 | 7.923 / 8.079 | 44.8 | 120 | 201 |
| ff_wcs | 6.432 / 6.533 | **7.569** / 7.733 | 43.0 | 135 | 214 |

At 95 fF ss_cold and ff_wcs miss osc_high (at least 7.65 GHz) by 34 and 81 MHz, while
f_low has 0.44-0.92 GHz to spare under 7.35 at every corner and crossing: the range sat
low. 78 fF (7.15 um square, in `cells/bank.spice` and `layout/bank.py`) raises both ends by
0.10-0.17 GHz and puts the lowest f_high, ff_wcs's, 83 MHz over 7.65 GHz and the highest
f_low, ss_bcs's, 342 MHz under 7.35; the highest f_high, 8.079 GHz at ss_bcs, is where the
divider's margin is read at that crossing (datasheet, "Crossings"). The step and span move
with the tank's C (+3 to +5 %), and so does Kv at a given vd; which band locks moves with
the range (ss_hot's lock band 3 at +0.33 V on the schematic, band 1 at -0.31 V here, where
the C-V is steeper: Kv 227 MHz/V against 188).

## Short of target

- The bridge spans 241 MHz at tt at its worst band (1.43 steps) and 232 MHz at ss_hot, under
  the 270 MHz named; the overlap rows hold (38.5 %, 32.2 %), R12's 37 % holds at tt.
- f_high at tt is 8.246 GHz, 4 MHz under the tt target of 8.25 GHz; the row `osc_high`
  (at least 7.65 GHz) holds at every corner (blocks).
- Kv at the lock point runs 173 (ss_hot) to 246 MHz/V (tt), 207 at ff_cold: within the
  plan's ±15 % about 200 MHz/V except tt (+23 %). The loop model takes the measured Kv of
  the corner.
- ss_hot reaches 7.5 GHz in band 3 at vd = +0.33 V, inside ±0.35 V; the pushing is +7.2 /
  +9.1 / −10.9 % of Kv at tt / ss_hot / ff_cold, 9.1 % inside its row at ff_cold.
- The bias now takes 0.36-0.54 µs after en to settle its taps (0.14 µs before): the
  sequencer's bias-settle time must cover it.
