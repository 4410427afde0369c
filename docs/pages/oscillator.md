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
    reversed, Vgs ≤ −0.8 V over the swing).
  - 95 fF fixed cmim across the tank (centres the range).
  - bridge: four 248 fF coupling cmims (one per tank side per half); the vtp half's
    varactors have gates on their bridge nodes (ap, an, 5 kΩ rppd to vbp) and
    sources/drains on vtp; the vtn half's have sources/drains on their bridge nodes
    (bp, bn_, 5 kΩ rppd to vbn) and gates on vtn. Each varactor: sg13_lv_nmos rfmode=1,
    20 single fingers of 1 µm × 0.25 µm (m = 20), bulk at vss.
- **vco** (`cells/vco.spice`): core, bank and coil, centre tap on vdd, 10 fF a side of
  estimated wire (Cw_outp, Cw_outn). `.include`d through levels.spice, never a cell.

## Sizes and the equations that set them

| Quantity | Equation | Value |
|---|---|---|
| Tank C at 7.5 GHz | C = 1/(ω²·Ldiff) | 450 fF across |
| Range at tt | f_low ≤ 6.84 GHz, f_high ≥ 8.25 GHz: Cmax/Cmin ≥ (8.25/6.84)² = 1.455 | 541 / 372 fF |
| Band step | ΔCu across = Cu²/(2(Cu + Cp)), Cp = 0.5 fF/µm·W + cmim edge | 20 fF, 135–206 MHz |
| Switch | Q_on = 2/(ω·Cu·Ron), Ron ≈ 700 Ω·µm / W | 48 µm for Q 50 (bit 0) |
| Bridge reach | Δf/f = ΔC/(2C); span ≥ 1.6 steps | 250 MHz at band 7 to 385 MHz at band 0 |
| Coupling | tank sees (Cc/(Cc + Cv))² of the varactor's ΔC | Cc = 248 fF, 0.5–0.8 |
| Taps | Vgs = vbp − VDD/2 = VDD/2 − vbn on the C–V turn (≈ 0.4 V) | vbp = 0.85·VDD, vbn = 0.15·VDD |
| Start-up | gm/2 > 1/Rp; gm·Rp/2 ≥ 3 at ss_hot | gm 18.4 mS (tt), Rp = 400 Ω |
| Tail | I = 18 × ibn_vco; Vdsat < tail node | 3.67 mA; 0.23 V under 0.52 V (tt) |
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
(0.32 of it, tt); in the oscillating tank the halves balance to Kcm/Kv = −1.3 % at tt,
+1.4 % at ss_hot and −8.4 % at ff_cold (the frequency figures below are what the spur
uses). The taps were not trimmed per corner: they are a fixed ratio of the bias
block's rppd string (0.851/0.150 measured in bridge_cv.sp).

## Benches

- `benches/osc_tune.sp` (params band, dvcm, vdmax): the vco with the real bias,
  div2_cml (its outputs 12 fF each: cml2cmos's input and wire) and obuf (40 fF a side),
  8 fF a side of pll_top's tank wire; control lines from sources; tank kicked by .ic;
  trap, 2.4 ps steps (50 a cycle to 8.3 GHz); frequency from interpolated rising zero
  crossings of v(outp,outn) over 2–3.6 ns (6–8 ns for the single vd = 0 point);
  counting over 2–3.6 ns or 6–8 ns differed by ≤ 2 MHz (band 3, tt). Prints
  `tune band vd vcm f_hz` and `osc band vd vcm amp ivdd`; no oscillation prints f 0.
- `benches/tuning.sh OUTDIR [CORNER [lock]]`: all bands (9 points over ±0.7 V) and the
  band nearest 7.5 GHz at vcm ± 50 mV; `lock`: the lock band over ±0.7 V and its
  common-mode points (the `loop` bench and the spur's mismatch samples use it). Writes
  tuning.tsv, osc.tsv, figures.txt (swing and supply current; the tuning figures are
  `build/bin/pllmeasure tuning`'s). 3 min 53 s at tt.
- `benches/bridge_cv.sp`: C of each half and total vs vd and vs vcm at 7.5 GHz
  (currents read across the cmim's internal 55 mΩ), taps from the real bias.
- `benches/osc_gm.sp` (param band): gm, tail, power; Rp = 1/Re(Y) with the core's en low
  (bias and loads on), margins gm·Rp/2 and −G_pair/G_rest.
- `benches/osc_plot.sh TUNING_DIR BRIDGE_DIR PLOTDIR`: the two plots (gnuplot).

## Figures

| Figure | tt | ss_hot | ff_cold | Limit / target | Run |
|---|---|---|---|---|---|
| f_low (band 7, vd = −0.7 V), GHz | 6.794 | 6.648 | 6.935 | ≤ 7.35 (tt ≤ 6.84) | tuning.sh |
| f_high (band 0, vd = +0.7 V), GHz | 8.310 | 8.212 | 8.365 | ≥ 7.65 (tt ≥ 8.25) | tuning.sh |
| least band overlap, % of larger span | 40.0 | 28.9 | 47.2 | ≥ 20 (tt ≥ 37) | tuning.sh |
| band step, MHz (min–max) | 135–206 | 142–224 | 126–186 | ≈ 167 | tuning.sh |
| least bridge span, MHz / in steps | 251 / 1.65 | 222 / 1.38 | 266 / 1.89 | ≥ 270 / ≥ 1.6 | tuning.sh |
| Kv mean over ±0.7 V, MHz/V | 222 | 198 | 233 | ≈ 200 | tuning.sh |
| lock band, vd at 7.5 GHz | 3, −0.155 V | 3, +0.379 V | 4, +0.127 V | within ±0.35 V | tuning.sh |
| Kv at the lock point, MHz/V | 264 | 186 | 273 | — | tuning.sh |
| Kv at vd = 0 (lock band), MHz/V | 263 | 227 | 273 | — | tuning.sh |
| Kcm (lock band, vd = 0), MHz/V | −3.5 | +3.2 | −22.8 | — | tuning.sh |
| Kcm/Kv | −0.013 | +0.014 | −0.084 | — | tuning.sh |
| swing, V peak diff (min–max over table) | 0.98–1.14 | 1.02–1.22 | 0.99–1.12 | ≥ 0.8 | tuning.sh (osc.tsv) |
| tail current, mA | 3.67 | 4.21 | 3.64 | — | osc_gm.sp |
| ibn_vco from bias, µA | 202 | 239 | 194 | 200 | osc_gm.sp |
| power (tail + reference), mW | 4.65 | 5.08 | 4.83 | 4–5 at tt | osc_gm.sp |
| gm of a pair device, mS | 18.4 | 18.0 | 19.5 | — | osc_gm.sp |
| Rp with loads, Ω | 402 | 393 | 407 | ≈ 420 | osc_gm.sp |
| gm·Rp/2 | 3.70 | 3.54 | 3.97 | ≥ 3 at ss_hot | osc_gm.sp |
| −G_pair/G_rest | 3.46 | 3.28 | 3.75 | — | osc_gm.sp |
| bridge taps vbp/VDD, vbn/VDD | 0.851 / 0.150 | 0.850 / 0.151 | 0.851 / 0.150 | 0.85 / 0.15 | bridge_cv.sp |
| small-signal dC/dvd, dC/dvcm at vd = 0, fF/V | −99 / −31 | −85 / −12 | −76 / −48 | — | bridge_cv.sp |

Commands: `benches/tuning.sh build/osc/tune_CORNER CORNER`;
`benches/run_deck benches/osc_gm.sp -c CORNER -o build/osc/gm_CORNER -p band=3`;
`benches/run_deck benches/bridge_cv.sp -c CORNER -o build/osc/bcv_CORNER`;
`benches/osc_plot.sh build/osc/tune_tt build/osc/bcv_tt docs/plots`.
pllmeasure tuning reads the same tables and gives the same f_low, f_high, overlap,
lock band, Kv and Kcm.

![tuning](../plots/osc_tuning.png)
![bridge C-V](../plots/osc_bridge_cv.png)

## Short of target

- The bridge spans 1.65 steps at tt at its worst (band 7: 251 MHz against the
  270 MHz named), 1.38 at ss_hot; the overlap rows hold (40 %, 28.9 %), R12's 37 %
  holds at tt.
- Kv at the lock point runs 186 (ss_hot) to 273 MHz/V (ff_cold), 264 at tt: over the
  plan's ±15 % about 200 MHz/V. The C–V turn sits where the lock lands, so Kv there is
  about 1.2 × the band's mean. The loop model takes the measured Kv of the corner.
- ss_hot reaches 7.5 GHz in band 3 at vd = +0.38 V: its vd = 0 point is 78 MHz low,
  within half of the 190 MHz step, but the lower Kv there puts the lock past ±0.35 V.
