# Crossings of the specification's ranges (design review D7)

The rows are judged in CI at tt, ss_hot (slow devices, worst-case passives, 125 C, 1.14 V)
and ff_cold (fast devices, best-case passives, -40 C, 1.26 V). The crossings of the
ranges that those three leave out are run once, outside CI, by `make crossings`
(`benches/crossings.sh`): each block's shortest bench, and the oscillator and divider part
of the blocks bench, at

| crossing | devices | passives | temperature | supply |
|---|---|---|---|---|
| ss_cold | slow | worst case | -40 C | 1.14 V |
| ff_hot | fast | best case | 125 C | 1.14 V |
| ss_bcs | slow | best case | 125 C | 1.14 V |
| ff_wcs | fast | worst case | -40 C | 1.26 V |

**Run:** `JOBS=2 bash benches/crossings.sh` at commit 9718125 (the design of 58e7b1d but
for the pump deck's rshunt), schematic, nominal devices, run_deck's own header (the
corners as signoff writes them); 28 bench runs. 27 completed; the pump bench at ss_cold
did not: its operating point failed at the lock vd and at -0.7 V (gmin and source
stepping, then 'timestep too small' at vcmc). With 10 Gohm from every node to ground
(rshunt, as the loop and chain decks carry) the same deck ran (static phase error
-2.6 ps at the lock vd, a scratch copy of the failed run), and the pump deck now carries
it (commit 58e7b1d); the ss_cold pump bench was then run again with the committed deck:
`CORNERS=ss_cold BENCHES=pump JOBS=1 bash benches/crossings.sh` (figures below).

## Figures against the rows (worst first where a row applies)

| figure | row | ss_cold | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| lowest frequency reached, GHz | <= 7.35 | 6.606 | 6.974 | **7.035** | 6.533 |
| highest frequency reached, GHz | >= 7.65 | 8.118 | 8.403 | 8.440 | **8.062** |
| least adjacent-band overlap, % | >= 20 | **29.0** | 47.9 | 39.6 | 38.9 |
| lock band; lock vd, V | - | 2; -0.204 | 4; -0.113 | 5; +0.320 | 2; +0.088 |
| Kv at the lock point, MHz/V | - | 241.7 | 301.4 | **159.3** | 256.6 |
| Kcm, MHz/V | - | 6.4 | 3.8 | 3.7 | 3.4 |
| supply pushing at the lock point, % of Kv | -20..20 | +9.65 | +2.65 | **-11.09** | +6.82 |
| feedback chain: highest input that divides by 30, GHz | - | 9.250 | 10.891 | 9.195 | 11.0 |
| feedback chain's margin over f_high, % | >= 5 | 13.94 | 29.61 | **8.95** | 36.44 |
| the tank's least swing over the bands, V diff | - | 1.125 | **0.784** | 1.068 | 0.936 |
| static phase error, worst of vd -0.7 V / lock / +0.7 V, ps | -30..30 | -2.56 | -4.38 | **-5.99** | +1.48 |
| up/down mismatch at the lock vd, % | - | +0.80 | +1.00 | +0.41 | -0.30 |

Every row that applies is met at every crossing. Kv at ss_bcs, 159 MHz/V (slow devices
with best-case, that is low, rppd and cmim at 125 C), is the lowest seen at any corner or
crossing (ss_hot's is 173 MHz/V); the pump's reference there is 25.1 uA (bias bench)
against 21.2 uA at ss_cold. The loop model was not run at the crossings: the bandwidth and
peaking rows are judged at the three CI corners only. Scaled by Icp R Kv from the model's
figures at ss_hot and ff_cold (a hand estimate, not a run), the lock point's bandwidth
comes to about 2.0 MHz at ss_bcs and 4.0 MHz at ff_hot, just outside 2.1-3.9 MHz: open
until the model runs there (the pump-current trim from the band search's count, which the
model at the three corners did not need, is the lever).

## Blocks

| figure | ss_cold | ff_hot | ss_bcs | ff_wcs | bench |
|---|---|---|---|---|---|
| bias start-up from en, ns | 44.5 | 70.9 | 85.1 | 27.9 | pump_bias.sp |
| pump reference (VDD/2)/R_ref, uA | 21.17 | 25.37 | 25.13 | 23.57 | pump_bias.sp |
| vcmc / VDD | 0.4998 | 0.5014 | 0.5002 | 0.5005 | pump_bias.sp |
| oscillator tail current, uA | 244.4 | 157.5 | 233.3 | 188.9 | pump_bias.sp |
| oscillator start-up: gm margin | 4.53 | **2.84** | 3.59 | 3.86 | osc_gm.sp |
| oscillator tail: Vds / Vdsat, V | 0.372 / 0.203 | 0.579 / 0.274 | 0.429 / 0.318 | 0.604 / 0.182 | osc_gm.sp |
| obuf swing into 40 fF a side, V pk-pk diff | 0.946 | 0.810 | **0.765** | 1.025 | div_obuf.sp |
| chain at 7.5 GHz: ratio; fb / fb_mon | 30.000; 4.000 | 30.000; 4.000 | 29.999; 3.999 | 30.000; 4.000 | div_chain.sp |
| ck3g75 duty (cml2cmos), % | 49.1 | 51.8 | 50.1 | 49.8 | div_chain.sp |
| fb edge, rise / fall (10-90 %), ps | 42.7 / 41.2 | 32.6 / 33.4 | 48.0 / 46.5 | 24.7 / 24.1 | div_chain.sp |
| div2_ref: clk_logic period, ns | 8.000 | 8.000 | 8.000 | 8.000 | div_refbuf.sp |

The chain's ratio is its count of tank cycles per fb cycle over the run (30 exactly at
the deck's resolution). Summary of every figure: `build/crossings/summary.txt` after
`make crossings` (one line a figure, "corner bench name = value").
