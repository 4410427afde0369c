# Yamber-Tx datasheet

Yamber-Tx is a 7.5 GHz integer-N charge-pump PLL on IHP SG13G2, 1.2 V +/- 5 %, -40 to
125 C: 250 MHz in, N = 30, a 7.5 GHz CML clock (ck7g5_p/n) to the transmitter's 2:1
multiplexer and a 3.75 GHz CMOS clock (ck3g75) to its serialiser. Every analog block is a
hand-written transistor-level subcircuit on the kit's sg13_lv devices, rppd and cap_cmim
(`cells/`, one block a file; `vco.spice` and `pll_top.spice` are the levels above); the
oscillator is tuned differentially through a four-point MOS varactor bridge whose common
mode follows VDD/2. The logic is synthesisable SystemVerilog (`rtl/`), co-simulated in the
transistor loop; the loop model (`pllmodel`) and the measurement code (`pllmeasure`,
`loopcalc`) are C++ (`model/`).

**View of every figure: the schematic** (transistors on the kit's models, kit resistors
and capacitors, junction areas and estimated wire loads) with the drawn bank as extracted:
since commit ead6ea8 every bench of `signoff/pll.toml` simulates Magic's "c" extraction of
`layout/bank.py`'s GDS (each device's fingers merged, `make bank-netlist`) in place of the
bank's schematic, so the oscillator, the spur, the pump, the model's rows and the loop
stand on the drawn bank; the section "Drawn bank" has the bank alone (extracted, "rc").
Figures from runs before that commit are the bank's schematic, and their runs say so
(**CI at 5b071e2** and earlier; the attempts on the extraction outside CI,
**blocks-extracted-57**, **blocks-extracted-sym** and **blocks-extracted-wiring**, ran the
blocks bench alone on it). Figures marked *model* come
from the C++ loop model, fitted at the corner to the schematic block benches of the same
run. The logic's flow figures come from the routed logic (OpenROAD, the kit's Liberty, its
extracted wiring). **Jitter and phase noise are estimates** (ngspice has no periodic noise
analysis): the model's shaping and integral (`pllmodel jitter`), the pump's and filter's
.noise (`benches/pump_noise.sp`), the free-running oscillator's phase noise from its impulse
sensitivity and .noise (`benches/osc_noise.sh`; the differential path only), the reference
buffer's and dividers' (`benches/ref_noise.sp`, `benches/div_noise.sp`), the bridge taps'
differential noise (`benches/taps_noise.sp`, taken as −vd) and their assembly
(`benches/jitter.sh`, which the blocks bench runs at every corner) are built; page "Jitter
estimate" gives the method and the shares. Every jitter and phase-noise figure here is an
ESTIMATE.

Design review findings are cited by their labels, as the review table
(`design_review.rst`) lists them: R1-R13 and L1-L5 from the "Yamber-Tx design review of
the plan", S1-S3 from its second review, D1-D7 from its section "Review of the first
loop". "Design failures" is `failures.md`, cited by its entries' titles.

## Runs

Corners (`signoff/pll.limits.toml`): **tt** (typical devices and passives, 1.2 V, 25 C),
**ss_hot** (slow devices, worst-case passives, 1.14 V, 125 C), **ff_cold** (fast devices,
best-case passives, 1.26 V, -40 C). The crossings (below) add ss_cold, ff_hot, ss_bcs and
ff_wcs. Every figure below names one of these runs.

| Name | What was run | Commit | View |
|---|---|---|---|
| **CI** | `.ci/run` (`make test`) on a clean clone with an empty HOME, 8 cores: the C++ tests, the logic's lint and synthesis, the bank's GDS and its merged C-only extraction (`make bank-netlist`), then `signoff run signoff/bank.toml` (**CI bank**: DRC, LVS, extraction, the bank bench at tt, ss_hot and ff_cold, the fault bank_via) and `signoff run signoff/pll.toml` (loop, blocks, pump and model at tt, ss_hot and ff_cold, the spur's ten mismatch samples at tt, the pump's ten at every corner, the flow, the logic bench and reset test, the five planted faults; the blocks bench with its jitter estimate of six sources), every bench on the drawn bank's extraction | c24bcf3: 34.2 minutes, 191 CPU minutes, exit 0; every row's figure equal to tables-54fffca's (blocks) and to `signoff sim` of loop, pump and model at ed04447 at the digits signoff prints (**CI at 5b071e2**, **CI at d21d5aa** and **CI at 5ead340**: the same benches on the bank's schematic, before the fixed cap's and the taps' changes, the taps' source and the redraw, and the jitter estimate) | the drawn bank extracted ("c", fingers merged), the rest schematic; *model* rows fitted to it; the loop's settling run on the behavioural oscillator and /30 |
| **CI at 5b071e2** | the same on the bank's schematic with the fixed cap at 95 fF and no cap across the taps | 5b071e2: 31.5 minutes, 179 CPU minutes, exit 0 | schematic; *model* rows fitted to it |
| **tank-budget** | `benches/run_deck benches/osc_tune.sp` at tt, ss_hot, ff_cold and the four crossings, every band at vd = -0.7, 0 and +0.7 V counted at 2-3.5 ns (tuning.sh's ends run with vd = 0 added), on the merged "c" extraction of d4d8a24's drawing with the fixed cap's instance at 7.9 um (95 fF) and at 7.15 um (78 fF) | ead6ea8's benches | extracted bank; the rest schematic |
| **tables-54fffca** | `make osc-tables` (`signoff sim signoff/pll.toml blocks --samples 0 -j 1` at tt, ss_hot and ff_cold side by side, then the kept tables copied): the blocks bench on the extracted bank with the fixed cap at 78 fF and the taps' 6 pF (the run at ead6ea8 before it, without the 6 pF, read jitter_budget 0.813 ps at ss_hot) | 54fffca | extracted bank; the rest schematic; *model* |
| **crossings-ead6ea8** | `JOBS=4 bash benches/crossings.sh build/crossings` on the extracted bank with the fixed cap at 78 fF, before the taps' 6 pF (which moves no DC point and the kept tables by at most 0.7 MHz) | ead6ea8 | extracted bank; the rest schematic; *model* |
| **blocks-taps** | `signoff sim signoff/pll.toml blocks --corner tt,ss_hot,ff_cold --samples 0 -j 3 --out build/sim_taps_3fa0d94`: the blocks bench with the bridge taps' noise as the jitter estimate's sixth source (`benches/taps_noise.sp`); every other figure equal to CI's at d21d5aa | 3fa0d94 | schematic; *model* for the jitter estimate's shaping and integral |
| **loop-transistor** | `make loop-transistor` (`LOOP_SETTLE=transistor`, the loop bench with its 850 ns settling run on the whole transistor loop, from the fast-mode start, the trim code held) at tt, ss_hot and ff_cold, three side by side at nice 10 | 26b2fb5 (99bc501's circuits, model and loop bench but the two oscillator-run cuts) | schematic, the logic co-simulated |
| **loop-transistor-c1ff5bd**, **CI-c1ff5bd** | the same two at commit c1ff5bd, before the pump-current trim and the smooth Kv | c1ff5bd | as above |
| **e2-sim**, **e2-crossings** | `signoff sim` of blocks, pump and loop at tt, ss_hot and ff_cold, and the model step of `benches/crossings.sh` at the four crossings, with the trim (page "Pump-current trim") | 232d445-26b2fb5 | schematic; *model* rows fitted to it |
| **blocks-sim**, **loop-sim** | `signoff sim signoff/pll.toml blocks` and `... loop` (`--samples 0 -j 1`) at tt, ss_hot and ff_cold, three at once beside four other runs on 8 cores: the blocks bench with its settled check on the lock-point row's own run, the loop bench with its table's lock-point row taken from lock_vd.sh's late point | 25d0fb5 (blocks), fda5062 (loop) | schematic, as CI |
| **CI-c184d0f**, **loop-transistor-c184d0f** | the same two at commit c184d0f (loop-transistor at tt only), before the tuning table and the open-loop count were read on settled lines | c184d0f | as above |
| **flow** | `signoff sim signoff/pll.toml flow` (`flow/run.sh`): the kit's stock OpenROAD flow on `rtl/`, two threads, then the slack at slow and at fast and the power at typical from the routed design | 3eff716 with this version's flow/ | routed logic, its extracted parasitics (OpenROAD's RCX); power an estimate at a mean activity |
| **bank-q** | `signoff run signoff/bank.toml` (extracted, "rc") and `signoff sim signoff/bank.toml bank --schematic` at tt, ss_hot and ff_cold: the bank bench with its Q figures | 3eff716 with this version's bank bench | extracted bank alone; schematic bank alone |
| **bank-sym** | `signoff run signoff/bank.toml -j 1` (DRC, LVS, extraction "rc", the bank bench at tt, ss_hot and ff_cold, the fault bank_via) with the bridge redrawn symmetric (design review B1), and `benches/bank_cm.sh` on its netlist and on `make bank-netlist`'s (tt) | 065cc3d | extracted bank alone; schematic bank alone (bank_cm.sh) |
| **blocks-extracted-57** | `signoff sim signoff/pll.toml blocks -D bank_layout=build/layout/bank.gds` (`make blocks-extracted`) at tt, ss_hot and ff_cold, with the fixed cap at 57 fF (not this version's 95 fF) in the schematic and the drawn bank | 3eff716 with that cap | the oscillator, spur and model on the drawn bank's "c" extraction (fingers merged), the rest schematic |
| **bank-wiring** | `signoff run signoff/bank.toml -j 3` (DRC, LVS, extraction "rc", the bank bench at tt, ss_hot and ff_cold side by side, the fault bank_via) with the bank redrawn for less wiring on the tank's path, and `make bank-netlist`, then `benches/bank_cm.sh` on its merged "c" netlist at tt, ss_hot and ff_cold (`make bank-cm`: the common-mode ratio and each node class's share of the wiring in the tank's C) and `layout/bank_caps.py` (each node class's wiring net to net) | d4d8a24 | extracted bank alone; schematic bank alone (bank_cm.sh) |
| **blocks-extracted-wiring** | `make blocks-extracted`'s command (`signoff sim build/pll_extracted.toml blocks --samples 0 -j 1 -D bank_extracted=build/layout/bank_merged.spice`) at tt, ss_hot and ff_cold side by side after one `make bank-netlist`: the blocks bench on Magic's merged "c" extraction of the bank redrawn for less wiring, fixed cap 95 fF | e7e37b1 (d4d8a24's drawing; the merge writes Magic's bn as bn_ again) | the oscillator, spur and model on the extracted bank; the rest schematic |
| **blocks-extracted-sym** | `make blocks-extracted` at tt only: the blocks bench on Magic's "c" extraction of the redrawn bank (fingers merged by area), fixed cap 95 fF | 5bb39a7 | the oscillator, spur and model on the extracted bank; the rest schematic |
| **crossings** | `JOBS=3 make crossings` (`benches/crossings.sh`): each block's shortest bench, the blocks bench's oscillator, divider and loop-model steps, at ss_cold, ff_hot, ss_bcs and ff_wcs | 18a3d86 with this version's crossings.sh (its model step) | schematic; *model* rows fitted to it |
| **blocks**, **loop**, **pump-mc**, **pump-tt**, **pump-tt-before**, **CI-earlier** | earlier runs of the same circuits (`cells/` as in 17ae2f6; **pump-tt-before** before div15's fb buffer) with the benches as they were before this version's changes to their point sets, the pump's search and the loop's settling run: `signoff sim` of blocks and loop at the three corners, the pump's ten mismatch samples at ss_hot, the pump bench by hand at tt, and `make test` on a clean clone (137 minutes) | commits before 500e0b5's history (not in this repository) | schematic; *model* rows fitted to it |

The sections below that give a table of their own (Loop, Blocks, Power, Faults and the
like) are, unless they name **CI** at c24bcf3 or a later run, from the bank's schematic:
**CI at 5b071e2** and the earlier runs they name; the bank's return moved the range by
-0.34 to -0.35 GHz at f_high, the lock bands and points (tt band 3 at -38.6 mV to band 2 at
+117.3 mV; ss_hot band 3 at +334.5 mV to band 1 at -310.7 mV; ff_cold band 4 at +286.3 mV
to band 2 at -200.3 mV), Kv there and everything the loop reads from it; the table of rows,
the section "Drawn bank" and the section "Crossings" give the extracted bank's figures.
The figures of the blocks sections below are from those earlier runs unless they name
**CI**; the bench changes since moved the tuning figures by under 1.5 MHz, the overlap by
0.2 points, Kv at the lock point by up to 1 %, the divider margin's resolution from 55 to
219 MHz (ss_hot 10.1 % against 11.5 %) and the pump's up/down mismatch by up to 3 %
(page `pages/pump.md`); the table of rows gives **CI**'s figures. The Loop section's table
is **CI** at c1ff5bd; figures elsewhere that name **CI** without a commit (Blocks, Power,
Faults, Drawn bank) are from **CI-c184d0f** where they differ: the tuning table's
correction moved the lock vd by 28 / 11 / 21 mV at tt / ss_hot / ff_cold, Kv at the lock
point to 248 / 197 / 195 MHz/V, the spur by up to 3.1 dB (to -100.5 / -93.7 / -96.3 dBc)
and the bandwidth to 3.44 / 2.24 / 3.50 MHz (row table).

## Figures against the specification

One line a row: every row of the specification's locked limits (`signoff/pll.limits.toml`)
and the project's own rows (`signoff/pll.toml`). Worst over tt, ss_hot and ff_cold unless
the row names a corner. Status: **met**; **missed**; or **pending**, with its reason from
`signoff/pending`. **CI**'s verdict: `SIGNOFF OPEN` (every failed item stands on
`signoff/pending`: the own rows osc_phase_noise and inband_phase_noise and the fault
cp_up_mirror; 46 of 48 spec items passed, goals 2 of 2, faults 4 of 5; the lock check
passed, with ../shared beside the clone); for the bank, `SIGNOFF PASS` (**CI bank**).
**CI** is `.ci/run` at commit c24bcf3 (34.2 minutes, 191 CPU minutes), every bench on the
drawn bank's extraction. Times are in the README's bench table.

| Row | Figure | Limit | Worst | Corner | Run | Status |
|---|---|---|---|---|---|---|
| osc_low | lowest frequency reached (band 7, vd = -0.7 V), GHz | <= 7.35 | 6.883 | ff_cold | CI | met (6.762 tt, 6.643 ss_hot) |
| osc_high | highest frequency reached (band 0, vd = +0.7 V), GHz | >= 7.65 | 7.860 | ss_hot | CI | met (7.902 tt, 7.949 ff_cold) |
| band_overlap | least overlap of adjacent bands, % of a band's span | >= 20 | 36.3 | ss_hot | CI | met (43.1 tt, 50.4 ff_cold) |
| ref_spur | reference spur, the pump at the corner's trim code, dBc | <= -45 | -89.0 | ss_hot | CI | met (-98.2 tt, -94.0 ff_cold) |
| ref_spur_stretch | reference spur (stretch), dBc | <= -50 | -89.0 | ss_hot | CI | met |
| ref_spur_mismatch | reference spur over 10 fixed-seed mismatch samples at tt, dBc | <= -45 | -94.1 | tt | CI | met (least -100.2) |
| static_phase_error | static phase error over 10 fixed-seed mismatch samples at every corner, worst of vd = -0.7 V / lock / +0.7 V, the pump at the corner's trim code, ps | -30..30 | +26.2 | ss_hot | CI | met (tt -7.6..+18.9, ss_hot -12.4..+26.2, ff_cold -6.5..+15.1) |
| static_phase_error_corners | the same, nominal devices, ps | -30..30 | -4.31 | ss_hot | CI | met (tt -1.95, ff_cold -2.65) |
| bandwidth | closed-loop bandwidth, least margin over the lock point and the half-band window's ends, each at every trim code its count can read, MHz (*model*, Kv the slope of the table's monotone cubic) | 2.1..3.9 | 2.27 (the least; the most 2.92, ff_cold) | ss_hot | CI | met (2.52 tt, 2.27 ss_hot, 2.92 ff_cold) |
| bandwidth_window (own) | the same over the half-band window, 41 dies each at its codes, MHz (*model*); one count beyond it, where the band search can still leave a die, the bandwidth falls under 2.1 MHz at ss_hot's slow end at code 2 (not in the row) | 2.1..3.9 | 2.27 (the least; the most 3.38, ff_cold) | ss_hot | CI | met (2.48-2.92 tt, 2.27-2.84 ss_hot, 2.80-3.38 ff_cold) |
| pump_compliance (own) | the pump's compliance at the trim code it runs at (0 / 2 / 2), V | >= 0.35 | 0.425 | ss_hot | CI | met (0.450 tt, 0.450 ff_cold; codes 1 / 0 / 0) |
| peaking | closed-loop peaking, largest over the three points and their codes, dB (*model*) | 0..1.5 | 1.06 | ff_cold | CI | met (0.97 tt, 0.93 ss_hot) |
| lock_time | lock time from reset through the band search to the lock flag, us (*model*) | 0..40 | 18.61 | tt | CI | met (18.59 ss_hot, ff_cold) |
| jitter | integrated jitter 10 kHz-100 MHz, rms, ps (estimate), all six sources | 0..1.5 | 0.593 | ss_hot | CI (blocks: benches/osc_noise.sh and benches/jitter.sh; *model*) | met, an ESTIMATE (0.476 tt, 0.436 ff_cold; the bridge taps' share 0.335 / 0.451 / 0.327) |
| jitter_stretch | the same (stretch) | 0..1.2 | 0.593 | ss_hot | CI | met (stretch) |
| lock_tt | settling run at tt: largest abs(fb - ref) over the last 50 reference cycles, ps | -30..30 | 2.65 | tt | CI (behavioural oscillator and /30); 2.97 in loop-transistor on the bank's schematic | met |
| lock | the same at every corner, ps | -30..30 | 4.48 | ss_hot | CI | met (2.65 tt, 3.07 ff_cold) |
| lock_step | phase step the settling run starts from, ps | >= 200 | 271.9 | tt | CI | met (272.3 ss_hot, 272.7 ff_cold) |
| model_agreement | largest gap between the model's and the settling run's step responses, % of the step | -20..20 | +15.5 | ss_hot | CI; +9.9 / +9.6 / +5.9 against the whole transistor loop (loop-transistor, the bank's schematic) | met (+10.7 tt, +9.0 ff_cold) |
| divider_count | co-simulated logic's SHORT count less 8 (of fb_mon from the transistor /4) | 0..0 | 0 (61 reads a corner) | every corner | CI | met |
| lock_tr10_count | ten cycles on transistors alone: oscillator cycles per feedback cycle less 30, worst of ten | 0..0 | 0 | every corner | CI | met |
| lock_tr10_sign | every one of the ten corrections the right way | >= 1 | 1 | every corner | CI | met |
| settle_on_transistors | settling run all transistors (stretch) | >= 1 | 0 | every corner | CI | missed (stretch, gates nothing): the settling run is on the behavioural oscillator and /30; 1 in loop-transistor |
| power_analog | supply power of the transistor loop in lock (the ten-cycle run's last 20 ns), tt, mW | 0..36 | 14.58 | tt | CI | met (12.15 ss_hot, 16.83 ff_cold) |
| logic_failures | logic bench around the model: failed checks | 0..0 | 0 | (no corner) | CI | met |
| logic_cases | logic bench: cases run | >= 4 | 80 | (no corner) | CI | met |
| monitor_accuracy | monitor's largest reading error while locked, % | -0.1..0.1 | 0.0000 | (no corner) | CI | met |
| monitor_false_flags | monitor flags on a locked loop | 0..0 | 0 | (no corner) | CI | met |
| reset_unknowns | outputs unknown after reset (Icarus) | 0..0 | 0 | (no corner) | CI | met |
| flow_drc, flow_antenna | the logic's OpenROAD flow: routing violations (the detailed router's last count) and antenna violations (its last antenna check) | 0..0 | 0, 0 | (no corner) | CI | met |
| setup_slack_slow, hold_slack_slow, setup_slack_fast, hold_slack_fast | worst slack at slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty on the routed design, 5 % derate, ns | >= 0 | +1.541, +0.339, +3.514, +0.109 | (no corner) | CI | met |
| flow_derate | derate applied, early and late, read from the flow's final SDC, % | >= 5 | 5 | (no corner) | flow | met |
| power_logic | logic power, typical Liberty, clk_logic 125 MHz, fb_mon 62.5 MHz, every other net at the logic's mean activity in lock (0.0298 transitions a bit a cycle, an Icarus run of the logic in lock), mW (an estimate) | 0..36 | 6.353 | (no corner) | CI | met |
| goal power_total_mw | power_analog + power_logic, mW | 0..36 | 20.93 | tt | CI (14.58 + 6.35) | met |
| pushing (own) | supply pushing at the lock point as a share of Kv, % | -20..20 | +10.9 | ss_hot | CI | met (-3.2 tt, -0.4 ff_cold) |
| div_margin (own) | highest frequency dividing by exactly 30 over the corner's f_high, less one, % (a lower bound within the search's last step) | >= 5 | 14.9 | ss_hot | CI | met (39.2 tt, 38.4 ff_cold) |
| settled_error (own) | the tuning table's lock-point row's run carried on to 150 ns (a 150 ns run at the lock vd where the table has none), counted over its last 10 ns, less the table's frequency at the vd its lines hold there, MHz (design review E1) | -1..1 | +0.32 | tt | CI | met (+0.20 ss_hot, +0.24 ff_cold) |
| open_loop_error (own) | the whole loop held open at the oscillator bench's lock vd, counted on settled lines (the kicked nodes preset), less 7.5 GHz, MHz | -2..2 | +0.291 | tt | CI | met (+0.197 ss_hot, +0.269 ff_cold; -1.117 / -0.446 / -0.571 at c184d0f on unsettled lines) |
| spe_agreement (own) | the settling run's mean fb - ref over its last 50 reference cycles less the pump bench's static phase error at the loop's lock vd, ps (design review D2) | -5..5 | +0.65 | tt | CI | met (-0.37 ss_hot, -0.08 ff_cold; -1.61 / -1.75 / -1.19 against the whole transistor loop, loop-transistor on the bank's schematic) |
| osc_table_rows, osc_table_df (own) | the committed tuning table that the pump and loop benches read (benches/osc/CORNER.tsv) against the blocks bench's fresh one: rows with no partner; largest frequency difference, MHz | 0; <= 0.05 | 0; 0 | every corner | CI | met |
| jitter_budget (own) | integrated jitter against the architecture's 0.8 ps, an estimate, all six sources | 0..0.8 | 0.593 | ss_hot | CI | met, 0.21 ps left (0.476 tt, 0.436 ff_cold; 0.813 at ss_hot before the taps' 6 pF, tables run at ead6ea8) |
| osc_phase_noise (own) | the free-running oscillator's phase noise at 1 MHz, dBc/Hz, an estimate (ISF from 32 charge kicks in the settled run, .noise at 32 frozen points; differential path) | <= -105 | -101.2 | tt | CI | pending: met at ss_hot (-105.5), missed at tt and ff_cold (-102.0) |
| inband_phase_noise (own) | the loop's output phase noise at 1 MHz, in band, all six sources, dBc/Hz, an estimate | <= -105 | -97.8 | ss_hot | CI | pending: missed at every corner (-99.6 tt, -100.2 ff_cold; the bridge taps 58 / 66 / 64 % of the density at 1 MHz) |

Parts of the specification not built (`signoff/pending`): the band and trim held against
a temperature drift after lock (design review F2); the pump-current trim's reach at the
ss_bcs crossing over its window (page "Pump-current trim"); the pump's common mode in lock
(E3); the settled check's length; the transistor run through an automatic release (E4);
the bandwidth one count beyond the half-band window, missed at ss_hot's slow end.

## Loop

The whole loop is `cells/pll_top.spice`, every analog block as transistors, with its logic
co-simulated: ngspice's d_cosim runs the RTL (`rtl/pll_logic.sv` and its modules, the
files `rtl/pll_logic.f` lists) in Icarus Verilog inside the transient. The logic takes
clk_logic, fb_mon and the chip reset from pll_top and the register port from the bench, and
drives pll_top's en, pfd_en, preset and band pins: in manual mode it puts out the lock
band and releases the detector itself.

**Co-simulation.** `benches/cosim/build.sh`, run by `make`, compiles the RTL with
`iverilog -g2012` into `build/cosim/pll_logic.vvp` (1 ns/1 ps for any module without a
timescale), which the loop bench copies into each run folder; a missing tool, a missing
part of ngspice's Icarus shim, a missing RTL file or a compile error fails the build, a
missing build fails the bench, and so does a line in the run's log saying that the logic
did not load or that its ports do not match. The bridges (`benches/loop_pins.inc`, shared
by the settling run and the transistor decks): clk_logic, fb_mon
and the reset reach the logic through adc_bridge at one threshold, VDD/2, 50 ps late; the
logic's outputs change 300 ps after their clock edge (the kit flip-flop's clock to output
and a buffer) and reach the pins through dac_bridge with 50 ps edges and 1 kohm into each
pin's own load. The whole transistor deck (`benches/loop.sp`) keeps ngspice's default
truncation tolerance (`set xtrtol=7`; XSPICE would lower it to 1 for a deck with code
models: design failures, "The co-simulated loop ran at 1.7 times the cost") and runs trap
with 2.4 ps steps; the settling run (`benches/loop_settle.sp`) has no 7.5 GHz node and runs
steps of at most 20 ps at trtol 1 (page `pages/behavioural.md`). Both carry 10 Gohm from
every node to ground (rshunt).

**Start** (`benches/loop.sp`; Cn is the n-th rising edge of clk_logic, tref0 the
reference's first rising edge at ref_in):

| time | what happens |
|---|---|
| 0 | operating point: bias and oscillator on (en held by the bench, below), lines and filter preset at vcmc +/- vd/2, tank kicked; rstb low (the dividers held in reset through the operating point); the logic's pins read band 4 (its reset value) from 0.35 ns |
| 20-50 ps | the logic's copy of the chip reset falls (a reset low from t = 0 is no event to the co-simulator) |
| 1.5 ns | rstb and the logic's reset rise: the dividers count |
| tref0 (2-6 ns) | the reference's first edge, placed by the bench; clk_logic falls at tref0 + 2 ns, C1 = tref0 + 6 ns, then every 8 ns |
| C2 | the logic's clk_logic domain leaves reset |
| C3 | IDLE -> BIAS_SETTLE: the logic raises en and takes the bench's CTRL write (run, manual, the lock band) |
| tref0 + 26 ns | the bench's hold of en ends; the logic holds it |
| C4 | the logic takes TIMING (bias settle 4 cycles, the lock time-out at its reset value) and, in manual mode, puts out the lock band: the tank leaves band 4 here and has 24 ns to settle in the lock band |
| C7 (tref0 + 54 ns) | BIAS_SETTLE -> LOCK_WAIT: pfd_en high one clock-to-output delay after this reference falling edge |
| tref0 + 56 ns | the first reference edge the detector sees; the feedback edge after it trails it by the phase step |

en: the bias needs some hundred ns from en to settle (290-381 ns at the crossings,
**crossings**), and a noiseless tank whose start kick has died out never starts, so the
bench holds the en pin high from the operating point until
tref0 + 26 ns through a digital OR before the logic's driver; the bench checks that the
pin never falls. This is the only pin the bench touches; the band, the release and the
preset are the logic's.

**The bench** (`benches/loop.sh`, the `loop` bench of `signoff/pll.toml`). The whole
transistor loop costs about 2700-3400 s of simulation per us of loop here (schematic,
2.4 ps steps, other runs sharing the 8 cores; 3474 s per us in **loop-transistor**), so a
settling run of 0.85-1 us on it alone takes 45-60 minutes a corner, over the 30 minutes
after which the specification ("Yamber-Tx specification", "The check") lets two runs serve
in its place. The loop bench in CI uses them (page `pages/behavioural.md`):

1. the lock values: the oscillator bench's tuning table at the corner (`osc_tune.sp`: the
   same tank, loads, bias and real filter as the loop), the blocks bench's own, kept in
   `benches/osc/` by `benches/osc_tables.sh` and held equal to the blocks bench's fresh
   one in every CI run by the blocks bench's rows osc_table_rows and osc_table_df:
   `pllmeasure lock` gives the lock band,
   the lock vd on settled lines, Kv there and the lock band's Kcm at vd = 0 (the model's
   table, and the behavioural oscillator's lock vd, Kv and Kcm). Up to CI at 99bc501 the
   loop bench made them itself (single points and a table of the lock band, 8.5-10.6 minutes of each run;
   lock vd within 0.1 mV of the blocks bench's table at every corner);
2. the open-loop run on settled lines (`benches/loop_open.sp`, the whole transistor loop
   at that band, detector held reset, reference low). As the tank starts, the varactors'
   charge lands on the lines (+33 mV of vd at tt) and on the bridge taps (3-4 mV), and the
   tail's swing lifts the tail source's gate (+1.6 mV); they drain over some 35, 50 and
   150 ns, so a count in the first 18 ns read the oscillator some 7 MHz fast at tt. A
   14 ns kick run from the lines and C1 at that vd gives each kick; the counted run (22
   ns) presets each of those nodes its kick short of its place (C1 at that vd), and is
   counted from its second feedback edge to its last, with the lines' mean vd and drift
   over that window printed (`open_loop_vd_mean_mv`, `open_loop_vd_drift_mv`). Its
   frequency brought to that vd by Kv, less 7.5 GHz, is `preset_error_bench_mhz` (row
   open_loop_error), and trims vd by one secant step (`lock_vd`);
3. `benches/pump_params.sh` at the lock band and that vd: Icp, the filter's half circuit,
   the overlap and mismatch (the model's parameters), and the pump bench's static phase
   error there (`pump_spe_at_lock_ps`);
4. the ten reference cycles on transistors alone (`benches/loop_tr10.sp`): the whole
   transistor loop in the lock band from t = 0 at the trimmed vd, the detector released
   1 ns before a reference edge that leads the kick run's second feedback edge by 350 ps
   (the kick run starts as it does): `tr10_count_error` (the tank's cycles in each feedback cycle less 30),
   `tr10_correction_ok` (in each cycle vd moves across the pump pulse the way that
   cancels its error, with the sign of Kv) and `power_mw`, the supply power over its last
   20 ns (row power_analog);
5. the settling run (`benches/loop_settle.sp`, 1 us): detector, pump, filter, bias, the
   bank's varactor bridge on the lines, div2_ref and div4_fb as transistors, the
   oscillator and its /30 behavioural (`benches/behav/osc_div30.spice`: 7.5 GHz at the
   table's lock vd, the table's Kv there and the lock band's Kcm at vd = 0), the logic
   co-simulated as below. It starts on the loop's fast modes: the lines and both C1 are preset together dv off the
   lock point, dv from the slow real pole's left eigenvector of the linearised loop
   (`pllmodel fast-start`: -6.8 / -8.0 / -10.6 mV a half circuit, -3.3 / -2.8 / -4.4 MHz,
   at tt / ss_hot / ff_cold for the 270 ps step; slow pole 0.61 / 0.73 / 0.46 us), so that
   the step leaves no slow tail at the run's end and the last 50 cycles read the static
   error. A placing run of the same deck to the first reference edge the detector sees
   sets the oscillator's start phase so that fb trails that edge by 270 ps (over the
   200 ps row by more than the placement's error, and no larger, since the overdamped
   loop's undershoot grows with the step);
6. the figures (`pllmeasure`, page `pages/measure.md`): `phase_step_ps`, the error at the
   first reference edge after the release; `lock_error_ps`, the largest |fb - ref| over
   the last 50 reference cycles, and `final_error_ps`, their mean; `divider_count_error`,
   the logic's SHORT register minus 8, worst of every valid read from 450 ns after the
   release (the logic counts fb_mon of the transistor /4, driven here by the behavioural
   /30; the transistor /30's count is tr10_count_error); `seconds_per_us`;
   `settle_on_transistors` = 0 (the stretch row, printed, gating nothing);
7. `spe_loop_minus_pump_ps`, the loop's settled mean less the pump bench at the lock vd
   (design review D2 asks within 5 ps), and the loop model from the settling run's own
   start (the corner's parameters, the lock band's table, the first measured error as its
   step): `model_error_pct`, the largest gap between the two phase-error sequences edge by
   edge as a share of the step (row model_agreement), and the model's own figures
   (`model_*`).

`LOOP_SETTLE=transistor` (`make loop-transistor`, outside CI) runs steps 5-6 on the whole
transistor loop instead (`benches/loop.sp` with its placing and check runs, which allow
for the logic's band switch moving with the reference), as the bench did before.

**Figures** (**CI** at c1ff5bd; schematic, the logic of `rtl/` co-simulated; the settling
run on the behavioural oscillator and /30; model rows *model*; **CI-c184d0f** beside them
where the table's correction moved a figure):

| | tt | ss_hot | ff_cold | CI-c184d0f, tt / ss_hot / ff_cold |
|---|---|---|---|---|
| lock band (oscillator bench's table) | 3 | 3 | 4 | 3 / 3 / 4 |
| vd at 7.5 GHz from the oscillator bench, on settled lines, V | -0.0385 | +0.3345 | +0.2863 | -0.0678 / +0.3236 / +0.2653 (counted before the lines settled) |
| open-loop run: the lines' start-up kick of vd, mV; their mean less that vd, and drift, over the count, mV | 32.7; 0.57, 0.54 | 12.8; 0.37, -0.03 | 25.1; 1.85, 0.12 | - |
| the whole loop held open at that vd, less 7.5 GHz, MHz (row open_loop_error, +/-2) | -0.047 | +0.626 | +0.572 | -1.117 / -0.446 / -0.571 |
| preset after the open-loop run's secant step (the ten-cycle run's vd), V | -0.0383 | +0.3313 | +0.2836 | -0.0633 / +0.3260 / +0.2682 |
| the behavioural oscillator: lock vd, V; Kv there, Kcm at vd = 0, MHz/V (the lock band's table) | -0.0386; 247.8, 9.4 | +0.3346; 197.2, 8.8 | +0.2865; 194.9, 6.9 | Kcm 4.1 / 5.1 / 1.6 (before each common-mode row was taken at its own vd) |
| ten cycles on transistors: tr10_count_error; tr10_correction_ok; least move of vd the right way, mV | 0; 1; 7.0 | 0; 1; 7.2 | 0; 1; 9.4 | least move 8.6 / 7.4 / 9.8 |
| supply power in lock, mW (row power_analog at tt, <= 36): the ten-cycle run's last 20 ns | 14.58 | 12.16 | 16.84 | the same |
| phase step at the first reference edge after the release, ps (row lock_step, >= 200) | 272.0 | 272.1 | 272.7 | 272.0 / 271.7 / 272.8 |
| largest abs(fb - ref) over the last 50 reference cycles, ps (rows lock_tt, lock: +/-30) | 1.29 | 2.52 | 4.01 | 1.73 / 2.67 / 3.22 |
| pump bench at the lock vd (pump_spe_at_lock_ps), ps | -0.93 | +1.88 | +2.29 | -1.25 / +1.87 / +2.28 |
| the settling run's mean less the pump bench (row spe_agreement, +/-5 ps; design review D2), ps | +0.17 | +0.60 | +0.78 | -0.01 / +0.72 / +0.53 |
| divider_count_error: SHORT - 8, worst of the valid reads from 450 ns after the release | 0 | 0 | 0 | 0 |
| model_error_pct (row model_agreement, +/-20 %) | +11.3 | +16.4 | +7.5 | +10.9 / +10.7 / +11.5 |
| settling run, s per us of loop (eight runs sharing the 8 cores) | 356 | 330 | 356 | 275 / 250 / 298 |

**The whole transistor loop** (**loop-transistor** at c1ff5bd: `make loop-transistor`,
850 ns, from the same fast-mode start on the settled open-loop run's trimmed vd; three runs
side by side, one core each, about 60 minutes each):

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| phase step, ps (>= 200) | 270.1 | 269.4 | 270.0 |
| largest abs(fb - ref) over the last 50 reference cycles, ps (+/-30) | 2.65 | 0.63 | 2.11 |
| mean less the pump bench at the lock vd, ps (+/-5) | -1.42 | -2.39 | -0.27 |
| largest gap to the model, % of the step (+/-20) | +10.0 | +12.0 | +8.0 |
| divider_count_error (co-simulated logic) | 0 | 0 | 0 |
| s per us of loop | 2753 | 2787 | 2882 |

Every figure is inside the limits the settling run is held to: with the table and the
open-loop preset on settled lines the whole transistor loop settles where the pump bench
says, at every corner (at c184d0f, tt, it stood +15.6 ps off and still falling).

Every loop row is met at the three corners (**CI** at c1ff5bd). From the fast-mode start
the settling run's error falls from 272 ps to within a few ps of its settled value by
about 0.3 us and stays there; the model from the same start follows it within 11.3 /
16.4 / 7.5 % of the step. The settled mean against the pump bench at the lock vd (D2, row
spe_agreement, +/-5 ps) is +0.17 / +0.60 / +0.78 ps. It held only once the behavioural /30
drove fb through div15's own output stages, as the pump bench does (design failures, "The
settled error against the pump bench"). The oscillator the behavioural stand-in is fitted
to is now the settled one: the table stands at the lines' measured vd with its rows about
the lock point counted over 52-60 ns, and the open-loop row counts the whole loop with its
kicked nodes (the lines, the bridge taps and the tail source's gate) preset so that they
sit settled over the count (design review E1; design failures, Oscillator and Transistor
loop). At **loop-transistor-c184d0f** (tt), before that, the whole transistor loop had not
settled at 850 ns (+15.6 ps against the pump bench): its lines sat 40 mV above a preset
that an 18 ns open-loop count on unsettled lines had set, and the slow pole carried the
difference.

The logic's SHORT register read 8 at every valid read from 450 ns after the release (61
reads a corner, no change), counting fb_mon of the transistor div4_fb driven by the
behavioural /30; the transistor /30's count is tr10_count_error (0 at every corner),
from the ten cycles on transistors alone.

**Cost** (CI at c1ff5bd, eight runs sharing the cores): the loop bench took 22.3 / 21.1 / 22.1
minutes at tt / ss_hot / ff_cold;
**loop-transistor**'s settling run 2753-2882 s per us (about 40 minutes for 850 ns;
about 60 minutes for the bench, three runs side by side, beside CI's last 26 minutes).

![lock transient](plots/lock_transient.png)

The lock transient plot is CI's loop bench at tt at c24bcf3 (the settling run on the
behavioural oscillator and /30 around the transistor detector, pump, filter, bias and
bridge, the extracted bank, the logic co-simulated; `make plots` from that run's folder).

## Loop filter and the model's response

Per line (`cells/lf.spice`): R = 38 kohm (rppd 1 um x 146.9 um) to C1 = 18 pF (cap_cmim
109.5 um square) to vss, 0.2 pF to vss, and C2 = 0.2 pF floating between the lines: as
drawn, the half circuit has C2h = 2 x 0.2 + 0.2 = 0.6 pF = C1/30. The pump puts Icp into
each line, Icp = (VDD/2)/R_ref, R_ref = 24.76 kohm of the same rppd as R (rppd 1 um x
95.6 um in `cells/bias.spice`), so Icp R is a ratio of like resistors times VDD/2: 24.2 uA
a line at tt by design. The differential pump drives both lines, so vd = vtp - vtn =
2 Icp Z_half:

    Z(s) = (1 + s R C1) / (s (C1 + C2h) (1 + s R C1 C2h / (C1 + C2h)))
    G(s) = 2 Icp Z(s) Kv / s,    H(s) = G(s) / (1 + G(s)/N),   N = 30

The model (`pllmodel response`, page `pages/model.md`) evaluates H(s) with the corner's
Icp, R, C1 and C2h from the pump and filter decks (`benches/pump_params.sh`: Icp from
`pump_cp.sp`, the half circuit fitted to the lines' impedance with the pump's output, the
bank at the lock band and the wires on them, `lf_params.sp`) and Kv from the corner's
tuning table, at three points of the lock band: the lock point, and both ends of the
half-band window the band search can leave (the vd nearest 0 at which the lock band runs
half a band step below and above its own vd = 0 frequency). The bandwidth row takes the
point with the least margin to 2.1-3.9 MHz, the peaking row the largest peaking (design
review D4).

Parameters at the lock point (**blocks**; CI-earlier printed the same but for the pump deck's
overlap and mismatch, given as **blocks** / **CI-earlier**; schematic):

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| Icp a line (pump_cp.sp), uA | 24.35 | 20.13 | 29.32 |
| R, kohm | 37.82 | 42.52 | 33.73 |
| C1, pF | 18.03 | 19.84 | 16.23 |
| C2h with the bank, pump and wires on the lines, pF (drawn 0.6) | 0.838 | 0.858 | 0.718 |
| fit error at 1 kHz, % | -0.09 | -0.20 | -0.07 |
| up/dn overlap at the balance, ps | 156.1 / 156.3 | 209.5 / 209.5 | 112.4 / 112.4 |
| up/down mismatch near the balance, % | +1.13 / +1.14 | +0.25 / +0.25 | -0.56 / -0.43 |
| zero / third pole, MHz (model) | 0.233 / 5.26 | 0.189 / 4.55 | 0.291 / 6.86 |

The model's response (**blocks** and **CI-earlier** alike, *model*):

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| lock band; lock point vd, V | 3; -0.067 | 3; +0.328 | 4; +0.265 |
| window's low end: vd, V; Kv, MHz/V | -0.350; 252.1 | -0.372; 254.0 | -0.280; 245.0 |
| lock point: Kv, MHz/V | 245.9 | 173.2 | 206.6 |
| window's high end: vd, V; Kv, MHz/V | +0.422; 183.3 | +0.469; 173.2 | +0.394; 184.0 |
| bandwidth low end / lock point / high end, MHz | 3.49 / 3.41 / 2.54 | 3.26 / 2.23 / 2.23 | 3.65 / 3.06 / 2.71 |
| peaking low end / lock point / high end, dB | 0.81 / 0.81 / 0.97 | 0.73 / 0.90 / 0.90 | 0.87 / 0.97 / 1.05 |
| phase margin of G/N at the lock point, deg | 61.6 | 64.9 | 65.4 |
| row bandwidth (least margin), MHz | **3.49** (low end) | **2.23** (lock point) | **3.65** (low end) |
| row peaking (largest), dB | **0.97** (high end) | **0.90** | **1.05** (high end) |

Over the three corners and three points the bandwidth runs 2.23-3.65 MHz inside
2.1-3.9 MHz and the peaking 0.73-1.05 dB. The pump current is 24.2 uA for this: with
22.4 uA the same model gave 2.06 MHz at ss_hot's lock point (the blocks bench before the
change, *model*; design failures, "Bandwidth at the slow end of the lock window"), and
x 1.087 puts the least and the most bandwidth
about equally far inside the limits. Kv is the slope of the tuning table, linear between
its rows: at ss_hot the lock point (+0.328 V) and the window's high end (+0.469 V) lie on
the same segment of the table (rows at +0.28 and +0.49 V), so both take its slope,
173.2 MHz/V; the next segment (+0.49 to +0.7 V) has 123.9 MHz/V, so the table does not
resolve how far Kv falls between +0.33 and +0.47 V, and the high end's bandwidth there may
lie below the printed 2.23 MHz.

C2h is 0.12-0.26 pF over the drawn 0.6 pF (the bridge's varactors, the pump's output and
the 40 fF line wire), which brings the third pole from 7.2 MHz as drawn to 4.6-6.9 MHz.

## Blocks

Each block's page gives its schematic in words, its sizes and the equations that set
them, and its benches; some of the pages' figures were taken on earlier circuits (the
pump and bias at 22.4 or 26 uA, the bias before the crossings' repairs), as each page
says. The figures in this section are the present circuit's, from the runs named.

- [Oscillator: vco_core, bank, coil, vco](pages/oscillator.md)
- [Bias, detector, pump and filter](pages/pump.md)
- [Reference buffer, output buffer, dividers, CML-to-CMOS](pages/dividers.md)
- [Logic](pages/logic.md), [loop model](pages/model.md), [measurement code](pages/measure.md),
  [behavioural oscillator and dividers](pages/behavioural.md)

### Oscillator

NMOS cross-coupled pair (96 um / 0.13 um) on a 1.00 nH centre-tapped coil (pi model,
Q = 11 at 7.5 GHz), a 3-bit switched cap_cmim bank (eight bands) and a four-point MOS
varactor bridge on both control lines; the tail current is a copy of the bias's
threshold-over-rppd current Iv, mirrored 18 x. The bridge taps are
vbp, vbn = vcmc +/- It Rt (below, bias), so both halves sit on their C-V turn at vd = 0
and the bridge's common mode follows VDD/2.

Tuning bench (`benches/tuning.sh`: `osc_tune.sp` with the real bias, the lines on the
real loop filter preset through 1 Mohm, the tank loaded as pll_top loads it; all eight
bands at vd = 0.7 V x (-1, -0.4, 0, 0.4, 1), the lock band at nine points, vcm +/- 50 mV,
and VDD -/+ 30 mV at the lock point); **blocks**, schematic (CI-earlier printed the same):

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| f_low (band 7, vd = -0.7 V), GHz | 6.773 | 6.645 | 6.901 |
| f_high (band 0, vd = +0.7 V), GHz | 8.246 | 8.200 | 8.291 |
| least overlap of adjacent bands, % of a band's span | 38.5 | 32.2 | 45.5 |
| mean band step, MHz; least bridge span, MHz | 168.2; 240.8 | 181.1; 232.0 | 154.6; 253.8 |
| lock band; vd at 7.5 GHz, V | 3; -0.067 | 3; +0.328 | 4; +0.265 |
| Kv at the lock point, MHz/V; mean Kv at vd = 0 over the bands | 245.9; 232.1 | 173.2; 234.3 | 206.6; 242.5 |
| Kcm (lock band, vd = 0), MHz/V; Kcm/Kv | +4.1; +1.7 % | +5.1; +2.1 % | +1.6; +0.7 % |
| supply pushing at the lock point, MHz/V; share of Kv (row pushing, +/-20 %) | +17.7; +7.2 % | +15.8; +9.1 % | -22.5; -10.9 % |
| tank swing over the table, V peak differential | 1.03-1.18 | 0.86-1.08 | 1.11-1.22 |

Kcm/Kv, the technique's figure (design review R1): the bridge's halves cancel the lines'
common mode to 0.7-2.1 % of the differential gain (nominal devices, large-signal, from
frequency), at vd = 0; away from vd = 0 the halves no longer balance, and Kcm is larger
at the lock points. The least bridge span is 1.43 mean steps at tt and 1.28 at ss_hot,
under the 1.6 steps the plan named (design review R12); the overlap row holds with 32.2 % at its
worst.

![tuning](plots/osc_tuning.png)

The tuning plot is CI's tuning table at tt at c24bcf3 (the blocks bench, the extracted
bank; `make plots`), with the lock band's nine rows and its late rows; the tables above
this plot are from the runs they name.

### Dividers

CML /2 (`div2_cml`), `cml2cmos`, TSPC /15 (`div15`), and the falling-edge TSPC toggles
`div2_ref` (clk_logic = ref/2 on ref's falling edge) and `div4_fb` (fb_mon = fb/4). div15
now drives fb through three inverters tapered by about 2.5 (1.6u/0.8u, 4u/2u, 8u/4u): fb
carries the detector's input buffer, div4_fb's clock inverter and pll_top's 150 um wire,
and a single 4u/2u inverter gave it a 90 ps edge against ref's 48 ps (pump bench, tt;
design failures, "Static phase error from the feedback edge").

The chain's margin (`benches/div_margin.sh`: the chain as pll_top builds it, the real bias,
a sine of the tank's least swing at the corner through 50 ohm; 7.5 GHz, 11 GHz, then six
bisection steps); **blocks**, schematic (CI-earlier printed the same):

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| highest input frequency dividing by exactly 30, GHz | >= 11.0 (bound) | 9.141 | >= 11.0 (bound) |
| over the corner's f_high (row div_margin, >= 5 %), % | >= 33.4 | 11.5 | >= 32.7 |
| ck3g75 duty at 7.5 GHz, % | 49.9 | 50.0 | 49.9 |
| /2 power, mW; cml2cmos power, mW (7.5 GHz) | 3.43; 1.74 | 2.54; 1.44 | 4.19; 2.05 |

### Detector, pump and filter

- **pfd**: two true-single-phase resettable latches with an OAI reset of two half-width
  PMOS stacks in opposite order, and two-inverter input buffers switching at VDD/2.
- **cp** (`cells/cp.spice`): the steered pump. A long PMOS source (80u/1u) and an NMOS
  sink (10u/0.5u) per line are always on; their drains are steered between the line and
  the line's dump node by switch pairs (PMOS 2u/0.13u, NMOS 1u/0.13u), each gate from an
  inverter skewed so that a pair's gates cross inside both switches' conduction. One
  amplifier a line holds its dump node at its line by setting that line's sink gate, so
  In = Ip at the line's voltage and the up and down currents match over the control range
  (design review D1). CMFB: degenerated pairs against vcmc, a push and a pull of 1.4 uA on
  both dumps. Preset switches short the lines to vcmc.
- **lf**: above (loop filter).

Pump statics at the lock vd (`benches/pump_cp.sp` in `pump_params.sh`); **blocks**,
schematic (CI-earlier printed the same):

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| Icp a line (mean of the two sources), uA | 24.35 | 20.13 | 29.32 |
| compliance a line (sources within 10 %, dumps within 5 mV), V | >= 0.45 | 0.40 | >= 0.45 |
| largest dump tracking error, mV | 2.45 | 3.84 | 1.63 |

The pump bench (`benches/pump.sh`: `pump.sp` with the real refbuf and div2_ref on ref, a
copy of div15's output stages with the three tapered inverters on fb, both with
pll_top's wires, the bank at the lock band on the lines; the lines and both C1 preset at
vd = -0.7 V, the corner's lock vd and +0.7 V; the static phase error is fb minus ref at
the detector's inputs at zero net charge, by search; static_phase_error_ps is the worst
of the three by magnitude). At tt, **pump-tt** and **pump-tt-before**, schematic:

| tt | vd = -0.7 V | lock vd (-0.068 V) | vd = +0.7 V |
|---|---|---|---|
| static phase error, fb buffer (**pump-tt**), ps | +1.10 | -1.42 | -2.34 |
| static phase error, before it (**pump-tt-before**), ps | -9.82 | -12.35 | -13.27 |
| up/down mismatch (**pump-tt**), % | -0.15 | +1.14 | +1.74 |
| overlap (**pump-tt**), ps | 156.0 | 156.1 | 156.1 |

The fb buffer moved the balance by +10.9 ps at each of the three points; the worst of the
three went from -13.3 ps to -2.3 ps. CI-earlier's pump bench with nominal devices at the three
points: tt +1.10 / -1.37 / -2.22 ps, ss_hot +3.59 / +1.51 / -5.06 ps, ff_cold +0.44 /
+2.29 / -1.04 ps; up/down mismatch within -1.06 and +1.80 % at every corner and point
(**CI-earlier**). Pump power 0.223 / 0.173 / 0.284 mW and detector power 0.062 / 0.055 /
0.071 mW at the lock vd (**CI-earlier**, `pump.sp` in `pump_params.sh`).

At ss_hot, **pump-mc** (schematic): nominal devices +3.62 / +1.49 / -5.09 ps at
vd = -0.7 V / the lock vd (+0.324 V) / +0.7 V, up/down mismatch -0.63 / +0.24 / +1.43 %,
overlap 209 ps; over ten fixed-seed mismatch samples (pump, detector, varactors and rppd
drawn anew; each sample finds its own lock vd, +0.298 to +0.348 V):

| ss_hot sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| at -0.7 V, ps | +13.7 | +20.9 | -17.6 | -13.1 | +14.5 | +8.5 | +8.5 | -5.1 | -8.4 | -1.4 |
| at the lock vd, ps | +11.0 | +20.5 | -7.8 | -12.4 | +8.0 | +4.2 | +11.3 | -13.8 | +1.5 | -3.9 |
| at +0.7 V, ps | +4.3 | +12.1 | -14.2 | -18.5 | +1.6 | +0.0 | +5.1 | -22.2 | -3.9 | -9.5 |
| worst of the three, ps | +13.7 | +20.9 | -17.6 | -18.5 | +14.5 | +8.5 | +11.3 | **-22.2** | -8.4 | -9.5 |

Worst -22.2 ps (sample 8 at +0.7 V) and +20.9 ps (sample 2 at -0.7 V), inside +/-30 ps;
up/down mismatch over the samples and points -2.7 to +2.6 %. Adding devices (the fb
buffer) changes the random draw, so these samples are not the same draws as the earlier
designs' samples of the same number (the earlier circuit's sample 8 at ss_hot, -34.1 ps
in the design failures, is another draw). CI-earlier's mismatch run over the same ten seeds at each
corner (worst of the three points a sample): tt -15.3 (sample 8) to +15.2 ps (sample 2),
ss_hot -22.2 (sample 8) to +20.9 ps (sample 2), ff_cold -11.6 (sample 8) to +12.8 ps
(sample 2) (**CI-earlier**); up/down mismatch over the samples and points -4.2 to +3.3 % at tt,
-2.7 to +2.6 % at ss_hot and -5.5 to +5.7 % at ff_cold.

Reference spur (`benches/spur.sp`: the pump bench's circuit at the lock point, its sources
at the balance that `pump.sp` finds there, 32 reference cycles after 10; `pllmeasure
spur` with the corner's Kv at the lock point and the lock band's Kcm at vd = 0);
**CI-earlier**, schematic (**blocks** within 0.07 dB):

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| reference spur (k = 1), dBc | -103.2 | -96.2 | -99.2 |
| vd ripple at 250 MHz, mV; common-mode ripple, mV | 0.008; 0.357 | 0.030; 0.513 | 0.024; 0.348 |

Over ten fixed-seed mismatch samples at tt (pump, varactors and rppd; each sample its own
lock point and Kv, and its lock band's Kcm at vd = 0): -95.7 (sample 6) to -117.3 dBc,
Kcm 0 to +7.6 MHz/V, Kcm/Kv 0 to +3.2 % (**CI-earlier**, row ref_spur_mismatch).

### Bias

`cells/bias.spice`: a beta multiplier (25 uA a branch, L = 2 um) with start-up; Iv, a
threshold-referenced current (the Vgs of an NMOS of the varactors' length across rppd),
held by a folded reference with one threshold in each branch and a cascode on its sensing
device, so that it holds with slow devices at -40 C and 1.14 V; the oscillator's tail
(ibn_vco) and the /2 (ibn_cml) take copies of Iv, which does not follow the supply. The
pump's current is vcmc/R_ref = (VDD/2)/R_ref: an OTA forces vcmc across R_ref =
24.76 kohm, 24.2 uA at tt by design. vcmc = VDD/2 comes from two equal rppd. The bridge
taps are vbp, vbn = vcmc +/- (Iv + vcmc/Rx) Rt, transimpedance stages held at vcmc, whose
distance from vcmc rises with the supply through vcmc Rt/Rx, the slope that cancels most
of the tank's own supply pushing (taps divided from the supply had pushed the oscillator
by -64 to -102 % of Kv: design failures, "Bridge taps divided from the supply (D3)").
The pump's Icp at the three corners is in the tables above (**blocks**); the bias bench
`pump_bias.sp` was not run at tt, ss_hot or ff_cold in these runs; its figures at the
crossings are under Crossings.

## Power at tt

| What | mW | Run |
|---|---|---|
| **whole transistor loop at lock** (supply current over the last 200 ns of the settling run at 1.2 V; the logic's own power is not in it, the logic being co-simulated) | **14.54** | CI-earlier (loop alike) |
| the oscillator bench's supply (bias, oscillator, /2 with cml2cmos and /15, obuf into 40 fF a side, filter), mean over its tuning table: 11.88 mA | 14.26 | blocks (tuning.sh) |
| /2; cml2cmos (at 7.5 GHz, in the margin bench) | 3.43; 1.74 | blocks (div_margin.sh) |
| pump; detector (at the lock vd) | 0.223; 0.062 | CI-earlier (pump.sp) |
| the logic (typical Liberty, routed, at its mean activity in lock; an estimate) | 6.275 | flow |

Limit 36 mW (row power_analog, tt): 14.54 mW. At ss_hot and ff_cold the loop draws 12.13
and 16.81 mW (**CI-earlier**).

## Logic

`rtl/`, one module a file (page `pages/logic.md`): the sequencer (IDLE, BIAS_SETTLE,
PRESET, SEARCH, LOCK_WAIT, LOCKED, FAILED) with a lock time-out and at most two re-runs
per enable; the binary band search with its neighbour check (the nearer of the two codes
around 7.5 GHz, on its own count of fb_mon over 512 clk_logic cycles); the lock detector
(four windows of 128 cycles within +/-1 count, with a running difference of fb_mon cycles
against half the clk_logic cycles and fb_mon's phase to 4 ns unmoved; loss of lock beyond
+/-4 counts or on two cycles of running difference); the reference and feedback
watchdogs; the register port; the frequency monitor (fb_mon's both edges over 2048
clk_logic cycles, 4096 reference cycles, flagged beyond 10 counts, 0.5 %); and the short
count (fb_mon's rising edges in 16 clk_logic cycles, 8 at lock) that the transistor loop
reads. Every count of fb_mon is made in the fb_mon domain and handed over by handshake or
Gray code. clk_logic is 125 MHz, fb_mon 62.5 MHz. In manual mode the band goes out during
the bias settle, and the first short-count window after reset is dropped.

**The logic bench** (`benches/logic.sh`, signoff's bench `logic`, no corners): the
logic's self-checking bench `build/bin/logic_bench` closes its loops around the loop model
(the Verilated logic in `pllmodel`) on the sample loop (`tests/cases/model_tt.params`:
Icp 22.4 uA, R 38 kohm, C1 18 pF, C2h 0.75 pF; an eight-band tt table) and on the bench's
own spread of it (every corner of Icp R x 0.92/1.08, R x 0.89/1.12, C x 0.9/1.1, Kv x
0.85/1.15 and the table x 0.98/1.02: 32 sets and the sample), then the Icarus reset test.
Its cases, each named for what it proves:

| Case | What it proves (design review finding) |
|---|---|
| lock_from_reset | lock from reset through the search: lock time, the nearest band, the monitor's first reading right and unflagged, SHORT = 8 |
| band_edge_B_C_nearB / _nearC (14), band_edge_0_outer, band_edge_7_outer | R2: with 7.5 GHz 0.25 % inside each side of every band edge, the nearer band is kept and the loop locks |
| fast_8pct, slow_8pct | R6: the table 8 % fast or slow: the right band, no aliasing of fb_mon; held 8 % off, the monitor reads the error and flags |
| cal_cannot_succeed, cal_cannot_succeed_near | R8: a dead pump: the search passes, lock never rises, cal_fail in the defined state (also with the kept band 0.2 % slow) |
| no_band_in_reach | S2, R8: every band 5 % slow: the search fails, the monitor reads about 7.125 GHz and flags |
| ref_stopped, fb_stopped | R7: lock cleared by the watchdogs; relock when the reference returns; cal_fail, fb_lost and a flagged zero reading when fb stops |
| loss_of_lock_recal | two re-runs per enable, then sticky cal_fail |
| slip_0p3pct | S3: a lasting 0.3 % error clears lock and lock does not rise again |
| registers, recalibration, manual_band | reset values and access; a recal while locked (R5: no false flag after it); manual mode |
| lock_spread_NAME (33) | lock_from_reset's checks on each set of the spread |

**Figures** (**CI-earlier**, *model* around the Verilated logic of the present `rtl/`): 62 cases,
misses none, failures = 0, monitor_error_pct = 0.0000 (while locked), false_flags = 0,
reset_unknown_outputs = 0 (the Icarus reset test).

| Case | Figures |
|---|---|
| lock_from_reset | lock 18.58 us after reset, band 3 (vd -0.156 V), MON 2048 (0.0000 %), SHORT 8 |
| band edges (16 cases) | the nearer band kept in every case; lock in 18.57-22.90 us (22.89-22.90 us where the binary steps end at code 0 and code 0 is counted), vd at lock -0.290 to +0.322 V, MON 2048 |
| fast_8pct, slow_8pct | band 7 at 18.58 us, band 0 at 22.89 us; held 8 % off: MON 2212 against 2211.84 (+0.0072 %) and 1884 against 1884.16 (-0.0085 %), both flagged |
| cal_cannot_succeed, _near | lock never rises; cal_fail at 27.52 and 27.53 us; MON 2060 (+0.0322 %) and 2044 (+0.0047 %) in the failed state |
| no_band_in_reach | MON 1945, 7.1228 GHz (-0.0308 % against the model), flagged |
| ref_stopped | lock cleared 181 ns after the stop; relock 16.81 us after the reference returns |
| fb_stopped | lock cleared 56 ns after the stop; cal_fail 33.9 us after it; MON 0, flagged |
| loss_of_lock_recal | three locks, then sticky cal_fail |
| slip_0p3pct | lock cleared 7.37 us into the slip; lock does not rise again |
| registers; recalibration | no wrong reset value, no read-only register moved; relock 17.81 us after a recal, MON 2048 |
| manual_band | lock 5.16 us after reset, MON 2048 |
| lock_spread (33 cases) | all lock in 18.58-18.61 us on bands 2, 3 or 4, MON 2048 (0.0000 %) |

The model's lock command on the corners' own fitted parameters and tables in the blocks
bench gives 18.578 / 18.594 / 18.578 us from reset at tt / ss_hot / ff_cold (**CI-earlier**,
*model*; row lock_time).

**In the transistor loop** the co-simulated logic holds the lock band, releases the
detector and counts the transistor feedback divider; its SHORT count is the row
divider_count (Loop, above).

**Lint and synthesis** (`make rtl-check` in `make test`): `verilator --lint-only -Wall`
clean; Yosys synthesis with no latch or multiple-driver warning and no latch cell, 547 flops
(40 of them on a falling edge) and 2325 generic cells (**CI-earlier**).

**Flow** (`flow/config.mk`, `flow/constraint.sdc`, `flow/run.sh`; the bench `flow`, run
**flow**): the kit's stock OpenROAD-flow-scripts on `rtl/` (yosys with read_slang, top
pll_logic), CORNERS = slow fast with the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty, hold and setup repaired to 0.1 ns, clock-tree clusters of 8 (the Liberty's fanout
limit), filler cells only, two threads; 3,174 cells after synthesis on a 419 um square
die, 62 hold endpoints repaired with 59 buffers before routing. clk_logic (8 ns) and fb_mon
are two asynchronous clock groups (design review R6: every count of fb_mon crosses by Gray
code or handshake); fb_mon is timed at 14.4 ns, the band search's highest fb_mon (8.29 GHz /
120 = 69.1 MHz) rather than lock's 62.5 MHz. 5 % derate on cells and nets, early and late;
the register port's inputs and outputs at 3.2 ns of clk_logic each way. Results: 0 routing
and 0 antenna violations, setup/hold slack +1.326/+0.189 ns at slow and +3.245/+0.103 ns at
fast; `build/bin/flowreport` (`model/flowreport.cpp`, with tests) reads them from the
router's log, the final SDC and one OpenSTA session a corner on the routed design and its
extracted parasitics. Power 6.275 mW at typical Liberty, about half clock tree: an estimate,
with every non-clock net at the mean activity of the RTL's nets in lock (0.0298 transitions
a bit per clk_logic cycle over 20 us of an Icarus run of the logic's development bench
`rtl/tb/behav_loop_tb.sv`, dumped by `flow/lock_vcd.sv`), not a gate-level activity. The
flow's run takes about 5 minutes (296-304 s, four runs). Not run: the flow's own LVS (it
fails as installed) and any gate-level simulation of the routed netlist.

## Faults

Each a slip a designer could make, as a patch in `tests/faults/` whose first lines say it
is a deliberate test bug; signoff's fault check applies each [[fault]] entry of
`signoff/pll.toml` and `signoff/bank.toml` to a copy in `signoff run` (**CI**) and requires
its row to fail.

| Fault | Patch | Row it must fail | Result |
|---|---|---|---|
| filter_r_half | the filter resistor of each line at half its length (about 19 kohm) | model_peaking, on the model bench (the model takes R from the filter deck at the corner; the blocks bench's locked row peaking reads the same figure) | **caught**: the planted copy's model puts the peaking at 2.22 / 2.19 / 2.43 dB and the bandwidth at 1.56 / 1.26 / 1.73 MHz at tt / ss_hot / ff_cold against 1.5 dB (**CI** at d21d5aa on the blocks bench; caught on the model bench in **CI**, half a minute a corner) |
| cp_amp_line | the pump's amplifier B reads vtp instead of vtn: its dump node is held vd away from its line | static_phase_error_corners | **caught**: the planted copy reads +475.0 / +566.1 / +424.8 ps at tt / ss_hot / ff_cold (worst of the three points; -407.5 / -480.2 / -361.7 ps at vd = -0.7 V) against +/-30 ps (**CI**) |
| cp_up_mirror | the pump's up-current source drawn at 1.4 x its twin | static_phase_error_corners | **not caught**: the planted copy reads -5.05 / -10.04 / -2.82 ps at tt / ss_hot / ff_cold against -2.35 / -5.10 / +2.34 ps without it (**CI**): the steered pump's amplifiers set each line's sink to its source at the line's voltage, so the up and down currents stay matched; on `signoff/pending` |
| band_search_direction | each binary step of the band search keeps its bit when the trial is below the target | logic_failures (`make model` rebuilds the copy's model and co-simulated logic) | **caught**: the planted copy's logic bench reads failures = 128 against 0 (**CI**) |
| trim_bits_swapped | the pump-current trim code's two bits swapped where the sequencer takes the search's code at the release (codes 1 and 2 change places) | logic_failures (the logic bench's trim cases at the window's high end; `make model` rebuilds the copy's logic) | **caught** in **CI** (5b071e2; 6 failed checks on a copy by hand: trim_kv0.85_high, trim_kv1.00_high, trim_kv1.15_high) |
| bank_via (`signoff/bank.toml`) | bit 0's unit drawn without the Via1 cuts of its outn side's switch strips (`layout/bank.py`; `make layout` draws the copy's GDS) | lvs of the drawn bank | **caught**: LVS fails on the planted copy (**CI bank**) |

## Drawn bank

The oscillator's bank with its varactor bridge is the one drawn block: `layout/bank.py`
(klayout.db, the kit's PCells: cap_cmim, sg13_lv_nmos (the varactors with rfmode as
simulated), sg13_lv_pmos, rppd; its wires and ports by hand) writes
`build/layout/bank.gds` (`make layout`; never committed); the picture is
`doc/plots/bank_layout.png` (`layout/bank_png.py`). The bridge's section is drawn
symmetric about the block's axis (a mirror check of its shapes found it exact on every
drawing layer), each half's varactor fingers alternate in rows, the four bridge rppd sit
side by side on the axis, and the coupling caps sit over the rows with wide buses into each
plate. Its two halves are mirror images of each other about the rows' middle line (the
vtp half's buses where the vtn half's stand, vtp where vtn), with one stub to a gate
against two to a source/drain, so that both halves weigh alike on the tank: on the
extracted bank alone the wiring moves the common-mode ratio dC/dvcm over dC/dvd by
+0.001 at tt, +0.002 at ss_hot, +0.001 at ff_cold (**bank-wiring**, `make bank-cm`, the
merged "c" netlist, code 0; -0.002 at tt on "rc" and -0.003 on "c" in **bank-sym**, first
draw +0.026). A mirror check of the bridge section's shapes (y above 84.5 um) about the
axis found it exact on every drawing layer again in **bank-wiring**. The switched units are not exactly symmetric: the fixed cap is one cap_cmim with its
bottom plate on outn, as the schematic has it, and the switches' strips and the bias
tracks differ by one pitch side to side.

**bank** (`signoff run signoff/bank.toml`: kind analog, the locked `signoff/bank.limits.toml`
included; extracted view, Magic, parasitics "rc"): DRC no violation (the kit's deck;
density and antenna rules not run), LVS "37 devices and 11 ports match", extraction
432.5 fF of wiring and 2489 resistors, 71.00 x 111.36 um (7906.6 um2), `SIGNOFF PASS`
(**bank-wiring**; 476.7 fF, 2177 resistors and 75.20 x 114.56 um in **bank-sym**). The
fault bank_via (`tests/faults/bank_via.patch`: bit 0's unit drawn without the Via1 cuts of
its outn side's switch strips) fails LVS, as it must ("caught by lvs:bank", **bank-wiring**).

The bench `bank` (`benches/bank.sh`, `benches/bank_cv.sp`): the bank alone, its tank nodes
at vdd and driven differentially at 7.5 GHz, the taps from the bias cell's schematic, each
code 0..7 at the nine rows of vd; `pllmeasure cap-overlap` gives the least overlap of
adjacent codes' capacitance ranges as a share of the smaller code's span (row
bank_overlap, >= 20 %). Schematic (`signoff sim`, with `layout = ""` in a scratch copy of the
configuration, 29 points a code) against the extracted block (`signoff sim
signoff/bank.toml bank`, nine points a code; the extracted columns from **bank-wiring**,
in brackets **bank-sym**'s, the drawing before it):

| | tt schematic | tt extracted | ss_hot schematic | ss_hot extracted | ff_cold schematic | ff_cold extracted |
|---|---|---|---|---|---|---|
| least overlap of adjacent codes, % (bank_overlap >= 20; *extracted* columns) | 47.7 | 50.95 (49.2) | 39.9 | 42.80 (40.9) | 54.2 | 57.80 (56.1) |
| worst pair | 3-4 | 3-4 (3-4) | 3-4 | 3-4 (3-4) | 3-4 | 3-4 (1-2) |
| code 0's C over vd = +0.7..-0.7 V, fF | 188.9-231.0 | 239.7-275.7 (247.5-281.6) | 201.5-242.6 | 254.5-289.5 (262.5-295.8) | 176.5-218.8 | 224.9-261.0 (232.3-266.5) |
| code 7's C, fF | 333.0-375.1 | 357.2-393.1 (363.7-397.8) | 362.9-404.0 | 387.5-422.5 (394.2-427.5) | 303.2-345.5 | 326.9-363.0 (333.2-367.3) |
| mean step a code, fF | 20.6 | 16.8 (16.6) | 23.1 | 19.0 (18.8) | 18.1 | 14.6 (14.4) |
| the bridge's span (each code's C range), fF | 42.1 | 35.9 (34.1) | 41.0 | 35.0 (33.3) | 42.3 | 36.1 (34.2) |

The extracted wiring adds 50.8 / 53.0 / 48.4 fF across the tank to code 0 at vd = +0.7 V
at tt / ss_hot / ff_cold (58.6 / 61.0 / 55.8 in **bank-sym**), cuts the step by 18-20 %
(19-20 % before) and the bridge's span by 15 % (19 % before), so the overlap rises by 1.7-1.9
points. By node class at tt (**bank-wiring**, `make bank-cm`: the bank alone at 7.5 GHz,
vd = 0, the merged "c" netlist less one class's capacitors against the whole; before, the
same on **bank-sym**'s drawing at commit 8973918): at code 0 the switch nodes carry 22.32 fF
of the tank's C (23.58 before; 12.47 of it bit 2's, mostly the switch PCell's own facing
Metal1 strips), the bridge nodes 14.39 (19.65), the tank nodes 12.98 (13.56), 49.72 in all
(56.81); at code 7 30.34 (36.23); the bridge's wiring cuts dC/dvd at code 0 by 12.89 fF/V
(17.40 before), 13 % of the extracted devices' -98.96 fF/V. Net to net, each class and
node, and what was cut: page "Oscillator", "The tank's budget on the drawn bank (as
extracted)". The bank's schematic (cells/bank.spice) is unchanged.

The bank's Q across the tank at 7.5 GHz, vd = 0, from the bank bench (**bank-q**, the
extracted columns **bank-wiring**, in brackets **bank-sym**; the bank
alone, its loss in switches, rppd, varactors and, extracted with "rc", the wires; the
coil's Q of 11 sets most of the tank's):

| | tt schematic | tt extracted | ss_hot schematic | ss_hot extracted | ff_cold schematic | ff_cold extracted |
|---|---|---|---|---|---|---|
| code 0 | 26.2 | 36.1 (38.8) | 27.8 | 37.7 (40.4) | 23.0 | 32.1 (34.8) |
| code 7 | 32.4 | 32.4 (33.4) | 28.4 | 28.0 (28.6) | 31.5 | 32.7 (34.0) |
| least over every code and vd | 26.2 | 32.1 (33.2) | 26.8 | 27.3 (28.0) | 23.0 | 32.1 (33.8) |

The redrawn bridge's narrower buses and one Via1 a stub cost about 2.2 of the Q at code 0
(tt); the first cut of the switches' and tank's wiring cost more and was drawn again
(design failures, Drawn bank).

**The drawn bank in the loop.** Before it returned (the loop's benches on the bank's
schematic), one attempt (**blocks-extracted-57**: the blocks bench on Magic's "c" extraction, each
device's fingers merged by `layout/bank_merge.py`, with the fixed cap at 57 fF to give back
the wiring's 57 fF) met the range, overlap, divider margin, pushing, lock time and spur rows
at all three corners, and missed the bandwidth (2.06 / 1.05 / 2.25 MHz at tt / ss_hot /
ff_cold) and, at ss_hot, the peaking (1.51 dB): schematic against extracted side by side at
tt (fixed cap 57 fF in both; the extracted view with the spur and model on it):

| | schematic (57 fF) | extracted (57 fF) |
|---|---|---|
| f_low / f_high, GHz | 7.020 / 8.709 | 6.830 / 7.979 |
| band step / bridge span, MHz | 192.2 / 265.4 | 130.8 / 193.4 |
| least band overlap, % | 37.3 | 38.8 |
| Kv at the lock point, MHz/V | 226.1 | 217.8 |
| Kcm at vd = 0, MHz/V | 3.9 | 28.2 |
| bandwidth, MHz (*model*, worst of the window) | 3.50 | 2.06 |
| reference spur, dBc | -106.5 | -87.9 |

In that attempt the extracted bridge's two halves no longer matched (layout hazard B1): its
vtn half's nodes carried about 10 fF more wiring capacitance than the vtp half's, and the
merge of the fingers put 3x the drawn source/drain area on the same half (the larger part
of it), so a common step no longer cancelled (Kcm 13-16 % of Kv) and the lock band's C-V
flattened above vd = +0.3 V, where the band search's window ends (Kv 149 and 82 MHz/V there
at tt and ss_hot). With the bridge redrawn and the merge fixed (**blocks-extracted-sym**, tt
only, fixed cap 95 fF): Kcm 9.23 MHz/V at vd = 0, 4.3 % of Kv (212.6 MHz/V, band 0), f_low / f_high
6.630 / 7.672 GHz, step / span 119.3 / 186.8 MHz, overlap 41.8 %, bandwidth 2.57 MHz (2.37
at worst over the window), peaking 1.00 dB, spur -91.7 dBc: every row of the blocks bench met
at tt; ss_hot and ff_cold not run. With the bank redrawn for less wiring
(**blocks-extracted-wiring**, fixed cap 95 fF, every corner; the extracted view):

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| f_low / f_high, GHz (osc_low <= 7.35, osc_high >= 7.65) | 6.658 / 7.738 | 6.535 / 7.684 | 6.785 / 7.796 |
| band step / bridge span, MHz | 122.9 / 197.7 | 134.3 / 189.2 | 111.3 / 208.5 |
| least band overlap, % (>= 20) | 43.5 | 36.6 | 50.7 |
| lock band; Kv at the lock point, MHz/V | 1; 203.9 | 0; 226.2 | 1; 222.4 |
| Kcm at vd = 0, MHz/V (% of Kv there) | 9.68 (4.6) | 10.38 (4.7) | 6.48 (2.9) |
| bandwidth at the lock point and window ends; over the window, MHz (*model*, 2.1..3.9) | 2.51; 2.49 | 2.36; 2.31 | 2.86; 3.33 |
| peaking, dB (<= 1.5) | 0.97 | 0.91 | 1.07 |
| reference spur, dBc (<= -45) | -98.5 | -89.3 | -94.4 |
| pushing, % of Kv; divider margin, %; settled error, MHz | -0.65; 42.15; +0.13 | +12.45; 17.53; -0.04 | +1.12; 41.09; +0.06 |
| trim code; pump compliance, V; lock time, us | 1; 0.450; 22.9 | 0; 0.425; 22.9 | 0; 0.450; 18.6 |
| jitter, ps (estimate); oscillator / in-band phase noise at 1 MHz, dBc/Hz (estimates) | 0.338; -101.2 / -103.3 | 0.388; -105.2 / -102.4 | 0.290; -101.9 / -104.6 |

Every row of the blocks bench is met at every corner but the phase-noise rows (pending, as
on the schematic; the oscillator's reads -105.2 at ss_hot, met there) and osc_table_rows / osc_table_df, which compare the fresh table with the
committed one of the schematic (22-23 rows without a partner, 495-517 MHz): they flag the
bank's extraction, not a fault. f_high at ss_hot stands 34 MHz over its row (the design
review's F3 put it at 7.608 GHz on the drawing before); the crossings were not run on the
extraction. Design failures, "The drawn bank in the loop", has the
figures; the pending row `layout` stood until the loop's rows held on the extraction at
every corner (below).

**Back in the loop (since ead6ea8; CI at c24bcf3, extracted bank, the rest schematic):**
`signoff/pll.toml` gives the bank its GDS and the merged "c" extraction as its netlist, so
the oscillator, spur, pump, model and loop benches all run on it. The fixed cap was cut to
78 fF first, since at 95 fF f_high fell under 7.65 GHz at the ss_cold and ff_wcs crossings
(run **tank-budget**; page "Oscillator", "The fixed cap set on the extraction"), and the
bridge taps got a 6 pF cap across them, since ss_hot now locks where Kv is 227 MHz/V and
jitter_budget read 0.813 ps against 0.8 (design failures, "The drawn bank in the loop").
On that design (**CI**):

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| f_low / f_high, GHz (osc_low <= 7.35, osc_high >= 7.65) | 6.762 / 7.902 | 6.643 / 7.860 | 6.883 / 7.949 |
| band step / bridge span, MHz | 127.9 / 206.2 | 142.2 / 198.0 | 115.7 / 217.2 |
| least band overlap, % (>= 20) | 43.1 | 36.3 | 50.4 |
| lock band; vd, mV; Kv there, MHz/V | 2; +117.3; 205.2 | 1; -310.7; 227.0 | 2; -200.3; 222.9 |
| Kcm at vd = 0, MHz/V (% of Kv there) | 10.06 (4.7) | 10.94 (4.9) | 6.79 (3.1) |
| bandwidth at the lock point and window ends; over the window, MHz (*model*, 2.1..3.9) | 2.52; 2.48-2.92 | 2.27; 2.27-2.84 | 2.92; 2.80-3.38 |
| peaking, dB (<= 1.5); lock time, us | 0.97; 18.6 | 0.93; 18.6 | 1.06; 18.6 |
| reference spur, dBc (<= -45) | -98.2 | -89.0 | -94.0 |
| pushing, % of Kv; divider margin, %; settled error, MHz | -3.2; 39.2; +0.32 | +10.9; 14.9; +0.20 | -0.4; 38.4; +0.24 |
| trim code; pump compliance, V; static phase error, ps | 1; 0.450; -1.95 | 0; 0.425; -4.31 | 0; 0.450; -2.65 |
| loop: open-loop error, MHz; lock error, ps; model gap, %; power, mW | +0.291; 2.65; +10.7; 14.58 | +0.197; 4.48; +15.5; 12.15 | +0.269; 3.07; +9.0; 16.83 |
| jitter, ps (estimate; the taps' share); oscillator / in-band phase noise at 1 MHz, dBc/Hz (estimates) | 0.476 (0.335); -101.2 / -99.6 | 0.593 (0.451); -105.5 / -97.8 | 0.436 (0.327); -102.0 / -100.2 |

Every row is met at every corner but the phase-noise rows (pending); the kept tuning
tables (benches/osc/) are the extraction's, and osc_table_rows / osc_table_df read 0 and 0.
The whole transistor loop (loop-transistor) was not run on the extracted bank.

## Crossings (design review D7)

The specification's ranges also hold corners that tt, ss_hot and ff_cold don't reach: slow
devices at -40 C, fast devices at 125 C and 1.14 V, device corners against the other
passive corner. `make crossings` (`benches/crossings.sh`, outside CI) runs each block's
shortest bench once at ss_cold (slow devices, wcs passives, -40 C, 1.14 V), ff_hot (fast,
bcs, 125 C, 1.14 V), ss_bcs (slow, bcs, 125 C, 1.14 V) and ff_wcs (fast, wcs, -40 C,
1.26 V): the bias (`pump_bias.sp`), refbuf and div2_ref (`div_refbuf.sp`), the oscillator's
start-up margin (`osc_gm.sp`), obuf (`div_obuf.sp`), the chain at 7.5 GHz (`div_chain.sp`),
the blocks bench's oscillator and divider steps (`tuning.sh`, `div_margin.sh`), the pump
bench (`pump.sh`), and the blocks bench's loop-model steps (`tuning.sh`, `pump_params.sh`
at the table's lock point, `model_params.sh`, `pllmodel response` and `pllmodel lock`).
**crossings-ead6ea8** (the extracted bank, fixed cap 78 fF, before the taps' 6 pF; 32 runs,
all completed, four side by side): the oscillator, divider, pump and model steps, whose
figures the bank's extraction moves:

| | ss_cold | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|
| f_low, GHz (osc_low <= 7.35) | 6.602 | 6.955 | 7.010 | 6.535 |
| f_high, GHz (osc_high >= 7.65) | 7.787 | 8.049 | 8.082 | 7.736 |
| least band overlap, % (>= 20) | 33.6 | 52.1 | 44.7 | 42.9 |
| mean step; least bridge span, MHz | 138.9; 188.2 | 117.9; 227.8 | 119.5; 201.1 | 136.4; 213.8 |
| lock band; vd, V; Kv there, MHz/V | 1; -0.014; 203.2 | 3; -0.071; 260.9 | 3; -0.324; 195.5 | 1; +0.281; 203.6 |
| Kcm/Kv at vd = 0, % | +7.1 | +2.6 | +4.2 | +4.1 |
| supply pushing / Kv at the lock point, % (pushing, +/-20) | -2.87 | -0.64 | +0.85 | -5.16 |
| chain's highest frequency dividing by 30, GHz; over f_high, % (div_margin >= 5) | 9.25; 18.8 | 10.78; 34.0 | 9.03; 11.8 | 11.00; 42.2 |
| pump bench: trim code; static phase error at -0.7 V / lock / +0.7 V, ps (+/-30) | 0; -0.69 / -0.56 / -0.61 | 0; +3.38 / -0.85 / -3.62 | 0; +4.17 / -2.45 / -5.57 | 2; +0.24 / +2.90 / -0.64 |
| model: bandwidth at the window's low end / lock point / high end at the codes the count reads, MHz (2.1..3.9) | 2.31 / 2.31 / 2.15 | 2.98 / 3.10 / 3.10 | 2.21 / 2.18 / 2.20 | 3.21 / 3.38 / 3.22 |
| model: bandwidth over the window (41 dies), least-most, MHz | 2.15-2.58 | 2.85-3.40 | 1.99-2.40 | 3.13-3.71 |
| model: peaking, largest, dB (<= 1.5) | 0.95 | 1.02 | 1.26 | 0.75 |
| model: lock time from reset, us (<= 40) | 18.59 | 18.59 | 18.60 | 22.90 |

Met at every crossing: osc_low, osc_high (the least 7.736 GHz at ff_wcs, 86 MHz over),
band_overlap, pushing, div_margin (the least 11.8 % at ss_bcs, whose f_high is the
highest), static_phase_error_corners, peaking and lock_time. The bandwidth at the lock
point and window ends holds at all four (the least 2.15 MHz at ss_cold's high end); over the
whole window ss_bcs reads 1.99 MHz at vd = +0.32 V, 0.11 MHz under 2.1 (*model*;
`signoff/pending`: crossings_bandwidth). On the schematic (below) the fast crossings were
over 3.9 MHz and the slow ones under 2.1; the extraction's wiring cut the bridge's span,
and Kv with it, by about 15 %, which brought the fast ones in.

The other blocks' benches at the crossings (bias, refbuf and div2_ref, the oscillator's
start-up margin, obuf, the chain at 7.5 GHz) do not see the bank; their figures in the
table below are from **crossings** at 18a3d86 on the schematic, but the bias's tap settling
with the taps' 6 pF (since 54fffca): 1012 ns at ss_cold (`benches/pump_bias.sp` by
run_deck, within 1 %; 381 ns without it in crossings-ead6ea8).

Before (the bank's schematic): **crossings**, `JOBS=3 make crossings` on commit 18a3d86 with the crossings bench's model
step, schematic, nominal devices; 30 of its 32 runs completed (18 min wall, three side by
side). At ff_hot the tuning and model benches did not: in `tuning.sh`'s ends run
(`osc_tune.sp` counted over 2-3.5 ns) the transient of band 4 at vd = -0.7 V stopped on
its last step ("Timestep too small", time = 3.5 ns, its tstop). `osc_tune.sp` now runs
24 ps past its counting window and counts to its end (tt's ends read the same to six
figures), and the two ff_hot runs were made again with it (`CORNERS=ff_hot
BENCHES="tuning model" bash benches/crossings.sh`): the ff_hot figures below.

| | ss_cold | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|
| f_low, GHz (osc_low <= 7.35) | 6.607 | 6.974 | 7.035 | 6.533 |
| f_high, GHz (osc_high >= 7.65) | 8.119 | 8.403 | 8.441 | 8.063 |
| least band overlap, % (>= 20) | 28.8 | 47.9 | 39.6 | 38.7 |
| mean step; least bridge span, MHz | 176.7; 216.7 | 156.2; 270.4 | 159.1; 237.2 | 173.4; 247.5 |
| lock band; vd, V; Kv there, MHz/V | 2; -0.207; 242.4 | 4; -0.115; 300.4 | 5; +0.320; 158.4 | 2; +0.087; 256.6 |
| Kcm/Kv at vd = 0, % | +2.9 | +1.3 | +1.8 | +1.3 |
| supply pushing / Kv at the lock point, % (pushing, +/-20) | +9.6 | +2.7 | -11.2 | +6.8 |
| chain's highest frequency dividing by 30, GHz; over f_high, % (div_margin >= 5) | 9.25; 13.9 | 10.78; 28.3 | 9.03; 7.0 | >= 11.0; >= 36.4 |
| chain at 7.5 GHz: ratio; ck3g75 duty, %; tank to fb delay, ps | 30.000; 49.1; 694 | 30.000; 51.8; 486 | 29.999; 50.1; 693 | 30.000; 49.8; 413 |
| oscillator: tail, mA; gm Rp/2; power, mW | 4.25; 4.53; 5.12 | 2.95; 2.84; 3.55 | 4.12; 3.59; 4.96 | 3.56; 3.86; 4.72 |
| obuf swing into 40 fF, V pk-pk differential; power, mW | 0.95; 2.31 | 0.81; 2.55 | 0.76; 2.30 | 1.03; 2.91 |
| refbuf rise / fall delay, ps; div2_ref toggles (clk_logic 8.000 ns) | 96 / 110; yes | 69 / 74; yes | 99 / 110; yes | 58 / 63; yes |
| bias: ibn_vco, uA; ibn_cp, uA | 244.4; 21.2 | 157.5; 25.4 | 233.3; 25.1 | 188.9; 23.6 |
| bias: taps' distance from vcmc (vbp, vbn), mV; its supply slope, mV/V | 441, 445; +114, +84 | 290, 280; +99, +89 | 376, 373; +102, +83 | 378, 369; +107, +81 |
| bias: settled after en (taps within 1 %, currents within 5 %), ns | 381 | 319 | 290 | 325 |
| pump bench: static phase error at -0.7 V / lock / +0.7 V, ps (+/-30) | -0.27 / -2.49 / -0.99 | +4.09 / -1.19 / -4.58 | +4.68 / +0.73 / -6.28 | -0.08 / +1.55 / -0.54 |
| pump bench: up/down mismatch at -0.7 V / lock / +0.7 V, % | +1.88 / -0.15 / -1.36 | -3.18 / -0.82 / -1.30 | +0.30 / -0.00 / -2.32 | -3.87 / +1.08 / -0.59 |
| model: Icp a line, uA; R, kohm; C1, pF; C2h, pF | 20.65; 41.21; 19.83; 0.936 | 25.28; 34.76; 16.24; 0.799 | 23.86; 34.79; 16.23; 0.731 | 24.31; 41.21; 19.83; 0.852 |
| model: Kv at the window's low end / lock point / high end, MHz/V | 241.7 / 242.4 / 154.1 | 307.8 / 300.4 / 195.1 | 223.1 / 158.4 / 158.4 | 279.0 / 256.6 / 206.5 |
| model: bandwidth low end / lock point / high end, MHz (2.1..3.9) | 3.08 / 3.09 / **1.97** | **4.07** / **3.97** / 2.57 | 2.77 / **1.94** / **1.94** | **4.10** / 3.81 / 3.11 |
| model: peaking, largest of the three, dB (<= 1.5) | 1.02 | 1.10 | 1.29 | 0.77 |
| model: lock time from reset, us (<= 40) | 18.59 | 18.59 | 18.59 | 18.59 |

Met at every crossing where they ran: osc_low, osc_high, band_overlap, pushing,
div_margin, static_phase_error_corners, peaking and lock_time. The bandwidth row is
missed at all four (*model*): ss_cold 1.97 MHz at the window's high end, 0.13 MHz under
2.1 MHz; ff_hot 4.07 MHz at the low end, 0.17 MHz over 3.9 MHz (the lock point
3.97 MHz, 0.07 over); ss_bcs 1.94 MHz at the lock point and the high end, 0.16 MHz under;
ff_wcs 4.10 MHz at the low end, 0.20 MHz over. Kv over the window sets it: 154-242 MHz/V
at ss_cold, 158-223 at ss_bcs, 195-308 at ff_hot, 206-279 at ff_wcs, against 173-254 MHz/V
at the three corners. By the model on copies of each crossing's parameters with only Icp
scaled (an analysis; the design is unchanged), all three points come inside 2.1-3.9 MHz
with equal margin to both limits at 24.7 uA at ss_cold (x 1.20 of its 20.65 uA; 0.27 MHz
margin), 22.8 uA at ff_hot (x 0.90; 0.22 MHz), 30.2 uA at ss_bcs (x 1.26; 0.37 MHz) and
20.0 uA at ff_wcs (x 0.82; 0.46 MHz), peaking 0.84-1.18 dB. The slow crossings need at
least x 1.08 of the pump current as built, the fast ones at most x 0.94, so no one scale
serves all four: a pump current that follows the corner (the trim from the band search's
count) is the lever; it is not in this design (doc/crossings.md: every figure, the ranges
of Icp). The design target of gm Rp/2 >= 3 was set at ss_hot; ff_hot has 2.84. The
transistor loop was not run at the crossings.

## What was run and what wasn't

Run on this circuit (schematic, with the drawn bank's merged C-only extraction in every
bench of `signoff/pll.toml`): **CI** (`.ci/run` on a clean clone, commit c24bcf3, 34.2
minutes and 191 CPU minutes): the C++ tests of the measurement code, the model and the logic
bench, the logic's lint and synthesis, the bank's GDS and its extraction for the loop
(`make bank-netlist`), `signoff run signoff/bank.toml` (DRC, LVS, extraction "rc" and the
bank bench on the drawn bank alone at three corners, the fault bank_via) and `signoff run
signoff/pll.toml`: the blocks bench at tt, ss_hot and ff_cold (the tuning table with its
settled check and its comparison with the committed tables, the divider margin, the pump
and filter at the lock point, the spur, the loop model's bandwidth, peaking and lock time,
the oscillator's impulse sensitivity and .noise, and the loop's jitter estimate from six
sources, the bridge taps among them), the spur over ten mismatch samples at tt, the pump
bench at every corner and over ten mismatch samples at each, the model bench at every
corner (its figures equal to the blocks bench's to every digit signoff prints), the loop
bench at every corner (the open-loop count, ten cycles on transistors, the settling run on
the behavioural oscillator with the logic co-simulated, the model beside it), the logic's
OpenROAD flow (routed, slack at slow and fast, power at typical), the logic bench (80
cases) and the Icarus reset test, and the five planted faults (four caught). Beside CI, on
the same design: the blocks bench at the three corners (**tables-54fffca**, `make
osc-tables`, equal to CI's figures), the ends of every band at seven corners with the fixed
cap at 95 and 78 fF (**tank-budget**), and each block's shortest bench at the four
crossings (**crossings-ead6ea8**, before the taps' 6 pF); the bias bench (`pump_bias.sp`)
with the taps' 6 pF by hand at the three corners and the four crossings (the taps within
1 % of their place 656-1012 ns after en: 814 / 998 / 656 ns at tt / ss_hot / ff_cold, 1012
/ 700 / 710 / 959 ns at ss_cold / ff_hot / ss_bcs / ff_wcs, against the 1.28 us of bias
settle and preset before the band search counts). On the bank's
schematic, before: **CI at 5b071e2** and the earlier CI runs; the whole transistor loop at
tt, ss_hot and ff_cold (**loop-transistor**, at 26b2fb5); the crossings at 18a3d86; the E4
deck `benches/loop_band_release.sp` once by hand at ff_cold (page "Logic").

Not run: the whole transistor loop (loop-transistor) on the extracted bank; the loop bench
and the jitter estimate at the crossings; the crossings' other benches with the taps' 6 pF.

Not built: the oscillator's common-mode impulse sensitivity in the jitter estimate (its
tail and bias terms may read up to 3.3 dB low: page "Jitter estimate"); the transistor check
of the bridge taps' gain of one as −vd (a short oscillator run with a small differential tap
step); taps quiet enough for the in-band row (their difference filtered far below 1 MHz
with a start-up path, or It's noise made common to both); the band and trim held against a
temperature drift after lock (design review F2: the drift rows and the band step chosen
for it); the pump's common-mode correction that acts all the time (design review E3); the
E4 transistor run as a step of the loop bench with its row; a reading of the corner's Kv for
the trim at the crossings.

Open in the circuits and benches: the oscillator's phase noise at 1 MHz at tt and ff_cold
(-101.2 and -102.0 dBc/Hz, frozen points; -105.5 at ss_hot, met) and the loop's in band
(-97.8 to -100.2 with the bridge taps) against the architecture's -105, estimates
(`signoff/pending`; the taps' noise leads the loop's, and their gain as −vd is not checked
on transistors); the bandwidth over the window at the ss_bcs crossing by the model (1.99
MHz; `signoff/pending`: crossings_bandwidth); the cp_up_mirror fault is not caught
(`signoff/pending`); CI runs over the 150 CPU minutes aimed at (README, CI time). See the
design failures for each design change and its cause.
