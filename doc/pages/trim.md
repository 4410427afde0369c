# Pump-current trim

A 2-bit trim of the pump's current that the sequencer sets once a calibration, when the band
search has passed, from the kept band's count. It is in the pump, the logic, the model, the
logic bench and every bench that runs the pump: the pump bench and the blocks bench run the
pump at the code of their lock band's count (`pllmodel trim-code`), the loop bench holds that
code on every deck's trim pins (the co-simulated logic through CTRL's trim value, checked on
the pins after the release), and the bandwidth rows are the model's at every code the count
can read ("In the benches", below). The sections from "Why" to "Runs" are the design and
its first figures, made on the tuning tables before they were read on settled lines.

## Why

The closed-loop bandwidth row (2.1-3.9 MHz at every corner, at the lock point and at both
ends of the half-band window the search can leave; peaking <= 1.5 dB) holds at tt, ss_hot
and ff_cold only with Kv read as a chord of the tuning table. Bandwidth goes as
Icp R Kv / N and the damping as sqrt(Icp R Kv R C1), so holding Icp Kv about constant holds
both. Icp R is a ratio of like rppd times VDD/2 (the bias's (VDD/2)/R_ref), so it spreads
only with the supply (0.83-1.00 V over the seven corners below); Kv spreads with the
corner and, more, with where in vd the loop locks: it peaks near vd = -0.2 V (255-293
MHz/V) and falls to 150-210 MHz/V at the window's high end. Untrimmed (the pump as built,
24.2 uA at tt), the model gives 1.95-4.25 MHz over the seven corners and the window's three
points (table below), and no single pump current serves all of them (Crossings of the
specification's ranges, "Pump current that would bring each crossing inside").

## How the code is chosen: the kept band's residual

The band search counts fb_mon's edges over 512 cycles of clk_logic with the lines preset
at vd = 0 (fb_window_count, both edges): n = 512 f_b(0) / 7.5 GHz, one count 0.195 %
(14.6 MHz). The kept band's count is in hand when the search ends (SEARCH[11:0]). Its
residual r = n - 512 says where in vd the loop will lock: r > 0 (the band fast at vd = 0)
puts the lock point at negative vd, near Kv's peak; r < 0 at positive vd, where Kv falls.
The code is a falling step of r (pll_logic_pkg):

| r = kept count - 512 | >= -1 | -2, -3 | -4 .. -6 | <= -7 |
|---|---|---|---|---|
| code | 0 | 1 | 2 | 3 |
| pump current, of the reference | 8/9 = 0.889 | 1 | 10/9 = 1.111 | 11/9 = 1.222 |

The thresholds are the best of the rules tried (R0 from -3 to 4, R1 from -6 to 2, R2 from
-9 to -1) by the least margin to 2.1-3.9 MHz over the seven corners and the whole window
with Kv read smoothly, then with Kv read as a chord (below). One count is 0.06-0.10 V of vd at the lock point (14.6 MHz over
Kv 150-260 MHz/V); the logic's count is within one of n, so a die whose residual lies
within one count of a threshold may take either code, and the model takes both.

### Range and step: why 2 bits

The range, 0.889-1.222 of the reference, spans what the crossings ask of a single pump
current (at most x 0.94-0.96 at the fast ones, at least x 1.06-1.08 at the slow ones, equal
margin at x 0.82-1.26; Crossings of the specification's ranges), with the window's ends
now taking their own codes. A finer step would not close what the scan below
leaves open: the limit is how far apart the corners' bandwidths lie among the dies that
can read the same count. For each count read, the untrimmed bandwidth of every die of the
seven corners whose count can read so (the window scanned at 81 points, counts within one;
`pllmodel trim` with every count on code 1) spans at most 1.83 x with Kv read smoothly
(count -4: ss_bcs 1.95 MHz to ff_wcs 3.56 MHz) and 1.94 x read as a chord (count -3: ss_bcs
1.96 to ff_wcs 3.80 MHz), against the 3.9/2.1 = 1.86 x the row allows. So no trim keyed on
the count alone, however fine, holds the chord reading, and the smooth one only with about
+-0.8 % of room, a step of under 2 % (six bits or so). Two bits, with the margin at the
window's three points below, is the build; the rest needs a reading of the corner's Kv
(next section).

### The two-point Kv count, and why it is not the first build

The architecture names a two-point Kv count: after the search, preset the lines to
vd = -/+ Delta about the middle (two more taps of the bias's rppd string and two more pairs
of preset switches), count fb_mon at each, and take Kv from the difference. With the
search's window (512 cycles, 4.1 us a count) and Delta = 0.35 V the difference is
Kv x 0.7 V = 105-180 MHz, 7-12 counts; each count is within one, so the difference is
within two: Kv to +-16-28 %, which is as much as the spread it would correct. A window of
2048 cycles (the monitor's) brings that to +-4-7 % but adds two windows of 16.4 us to the
lock time, 18.6 us (model) to about 52 us, over the 40 us row. And the chord about vd = 0
does not see where in vd the loop locks, which moves Kv by 1.3-1.6 x within one corner's
window (255 to 153 MHz/V at ss_hot, smooth reading). The residual costs no count, no
analog part and no lock time, and reads exactly that position; what it does not see is the
corner's Kv at a given position (ff_wcs runs 1.3-1.6 x ss_bcs's Kv at the same r, table
below), and that is what limits it.

## The circuit (cells/cp.spice)

The pump's NMOS mirror, which copies the bias's ibn_cp into the PMOS diode that sets both
sources, is cut into units of 0.5u/8u: the diode MND is 9 units, the copy MNC 8 units
always on, and two legs of 1 and 2 units (MNT0, MNT1) reach the copy's node through NMOS
switches (1u/0.13u) gated by trim0 and trim1. Icp = ibn_cp (8 + code)/9. Code 1 is the
pump as it was (one 4u/8u diode and one 4u/8u copy); the unit keeps its current density
(5.4 uA/um against 6) and L = 8 um. The switches sit in the legs' drains, so the legs share
MND's gate line; off, a leg's drain falls to vss. The sinks follow the sources through the
amplifiers (In = Ip at every line voltage), so the trim needs nothing on the sink side. New
pins trim1, trim0 on cp and trim0, trim1 on pll_top (after band2) and pll_top_behav; the
decks that instantiate cp (pump_cp.sp, pump.sp, lf_params.sp, spur.sp) take a parameter
`trim` (default 1) and drive the pins as static logic levels, as they drive band.

Pump deck check, tt, schematic (`benches/run_deck benches/pump_cp.sp -c tt -p trim=K`,
run **pump_cp trim**):

| code | 0 | 1 | 2 | 3 |
|---|---|---|---|---|
| Icp a line at vd = 0, uA | 21.715 | 24.353 | 26.970 | 29.595 |
| over code 1 (design (8 + k)/9) | 0.8917 (0.8889) | 1 | 1.1075 (1.1111) | 1.2153 (1.2222) |
| compliance (10 % of Icp, dumps within 5 mV), V | 0.45 | 0.45 | 0.45 | 0.45 |
| dumps' largest tracking error within +-0.35 V, mV | 2.17 | 2.45 | 2.71 | 2.95 |
| pump's static supply current, uA | 171.2 | 179.1 | 186.9 | 194.8 |

The same deck at ss_hot and ff_cold (run **pump_cp trim**, codes 0, 1, 3):

| corner | Icp at codes 0 / 1 / 3, uA | over code 1 | compliance at codes 0 / 1 / 3, V |
|---|---|---|---|
| ss_hot | 18.030 / 20.216 / 24.553 | 0.8919 / 1 / 1.2145 | 0.425 / 0.400 / 0.375 |
| ff_cold | 26.211 / 29.392 / 35.712 | 0.8918 / 1 / 1.2150 | 0.45 / 0.45 / 0.45 |
| ss_cold (crossing) | - / 20.596 / 24.992 | - / 1 / 1.2134 | - / 0.45 / 0.425 |
| ss_bcs (crossing) | - / 24.075 / 29.189 | - / 1 / 1.2124 | - / 0.400 / **0.350** |

At code 3 the sources' headroom shrinks with their Vsg: the compliance falls to 0.375 V at
ss_hot and to 0.350 V at ss_bcs (the deck's 25 mV steps), where a line swings 0.35 V at
vd = +-0.7 V: at ss_bcs code 3 meets the range's end with nothing to spare. The rule gives
ss_bcs code 2 at most over its window (residual -4.9 at the high end), so code 3 is not
asked there by the model; the pump bench at ss_hot with code 3 at vd = +0.7 V (run **pump
trim ss_hot**: `benches/run_deck benches/pump.sp -c ss_hot -p vd0=0.7 -p band=3 -p trim=3`)
gives -5.87 ps of static phase error (-5.1 ps at code 1, pump page) and -4.6 % up/down
mismatch (+1.4 % at code 1), the sources nearing their edge.

Code 1 reads 24.353 uA at vd = 0 against 24.348 uA for the pump before the trim at the
lock point, vd = -0.070 V (run **blocks-trim tt**'s pump_cp.sp, the same deck). The model takes the design ratio
(8 + k)/9, within 0.6 % of these.

Pump bench at the range's ends, tt, band 3 (`benches/run_deck benches/pump.sp -c tt
-p vd0=V -p band=3 -p trim=K`, run **pump trim**; schematic):

| code | static phase error at vd = -0.7 / +0.7 V, ps | up/down mismatch at -0.7 / +0.7 V, % |
|---|---|---|
| 0 | +0.81 / -1.99 | +1.38 / +0.50 |
| 1 | +1.14 / -2.30 | +2.13 / -0.85 |
| 2 | +1.45 / -2.56 | +1.99 / -0.21 |
| 3 | +1.67 / -2.79 | +2.51 / -0.54 |

The spur deck at code 1 (`benches/run_deck benches/spur.sp -c tt -p dt_ps=-141.896
-p vd0=-0.0697 -p band=3`, blocks-trim tt's balance and lock point, then `pllmeasure spur`;
run **spur trim**): -102.411 dBc, as blocks-trim tt's -102.411 dBc on the pump before the
trim.

Code 1 reproduces the pump page's tt figures for the static phase error (+1.1 / -2.3 ps);
the static phase error moves by under 0.9 ps a code over the range's ends, and the
static_phase_error_corners row (+-30 ps) keeps its margin at tt.

## The logic

- `sequencer.sv`: the trim register (`trim`, to pll_top trim1..trim0), TRIM_RESET = 1 out of
  reset; on the edge that releases the loop after a passed search it takes the rule's code
  for the kept count (the lines are preset until that edge, so the pump's new current
  reaches them only with the release); every other entry to LOCK_WAIT (the manual release)
  and every release with CTRL.trim_hold takes CTRL's trim value. Held through re-runs'
  presets and searches. No extra count state: the residual is the search's own count.
- `pll_regs.sv`: CTRL[8:7] trim value (1), CTRL[9] trim hold (0); TRIM (address 8, read
  only) [1:0] the code on the pins.
- `pll_logic.sv`: output `trim[1:0]`, the last port.
- `make rtl-check`: lint clean, synthesis without latch or multiple driver. The Icarus
  reset test checks trim too: reset_unknown_outputs 0 (bash benches/logic.sh).

## The model

`model/loop/pump.hpp`: Icp(k) = Icp (8 + k)/9, icp_a being the pump at code 1 (the benches'
default); the event loop takes k from the logic's trim pins. `pllmodel trim PARAMS TUNING`
(`model/loop/trim.cpp`): for the lock point and both window ends, the count n and its
residual, the codes of the counts within one of n, and the bandwidth and peaking at the
worst of them; and a scan of the window at 41 points evenly in vd (each a die locking
there; the code steps inside the window), every code within one count of each.

## In the benches

Runs **e2-sim**: `signoff sim signoff/pll.toml BENCH --corner C --samples 0 -j 1` of the
blocks, pump and loop benches at tt, ss_hot and ff_cold on the settled tables, schematic,
nominal devices, one thread each (the commit that wires the trim into the benches); and
**e2-crossings**: `CORNERS="ss_cold ff_hot ss_bcs ff_wcs" BENCHES=model bash
benches/crossings.sh` on the same commit (the blocks bench's model steps at the crossings).
Kv is the slope of the table's monotone cubic at every point (the model's one reading).

| corner | lock band, vd (V) | residual at the lock point, counts; code | untrimmed worst of the three points, MHz | bandwidth row (three points, every code the count can read), MHz | bandwidth_window (41 dies over the window), MHz | peaking, dB | compliance at the code, V |
|---|---|---|---|---|---|---|---|
| tt | 3, -0.039 | +0.65; 0 | 3.45 | 3.07 (2.97-3.07) | 3.43 (2.94-3.43) | 0.88 | 0.450 |
| ss_hot | 3, +0.334 | -5.03; 2 | 2.17 | 2.42 (2.42-2.90) | 2.42 (2.42-3.06) | 0.85 | 0.375 |
| ff_cold | 4, +0.286 | -4.36; 2 | 3.61 | 3.43 (3.20-3.43) | 3.70 (2.89-3.70) | 0.94 | 0.450 |
| ss_cold | 2, -0.171 | +2.77; 0 | 2.16 | 2.40 | 2.40 (2.40-2.96) | 0.90 | 0.450 |
| ff_hot | 4, -0.096 | +1.95; 0 | 4.00 | 3.56 | **3.94** (3.31-3.94) | 0.94 | 0.425 |
| ss_bcs | 5, +0.335 | -4.43; 2 | 2.10 | 2.34 | 2.19 (2.19-2.56) | 1.14 | 0.375 |
| ff_wcs | 2, +0.114 | -2.11; 1 | 4.08 | **3.93** | **4.20** (3.55-4.20) | 0.73 | 0.450 |

(e2-sim at the three CI corners, e2-crossings at the four crossings; *model* on the
schematic benches' tables and parameters.) At the three CI corners every point of the
window is inside with 0.20 MHz or more to spare; the pump bench at the same code reads a
static phase error of -1.92 / -5.47 / +1.87 ps (e2-sim, worst of -0.7 V, the lock vd and
+0.7 V; -2.18 / -5.13 / +2.31 at code 1, CI at c1ff5bd) and its residual agrees with the
blocks bench's within 0.05 counts (+0.69 / -4.98 / -4.33). The fast crossings still run
high: ff_wcs by 0.03 MHz at its three points and 0.30 MHz over its window, ff_hot by 0.04
over its window. A sweep of the rule's thresholds (R0 -3..3, R1 -6..1, R2 -9..-2) over the
seven tables finds no rule that holds every window: the best, (-2, -5, -7), leaves 0.04 MHz
over at ff_hot and ff_wcs, the rule as built 0.30 (`pllmodel trim --r0 --r1 --r2` on
e2-sim's and e2-crossings' parameters and tables). The count sees where in vd the die
locks, not the corner's Kv at that place ("Range and step", above); the crossings stay on
`signoff/pending` (crossings_bandwidth).

The loop bench with the code held (e2-sim; the settling run with the behavioural oscillator
and the ten cycles on transistors): codes 0 / 2 / 2 on the pins after the release at tt /
ss_hot / ff_cold; largest error over the last 50 reference cycles 1.32 / 1.88 / 2.48 ps;
model against the settling run 10.8 / 12.0 / 8.3 % of the step (the model's step run at the
same code); the settling run's mean less the pump bench at its lock vd +0.18 / +0.54 /
+0.49 ps; ten cycles 30 tank cycles each, corrections right; SHORT - 8 = 0 (CI at c1ff5bd,
code 1: 1.3 / 2.5 / 4.0 ps, 11.3 / 16.4 / 7.5 %, +0.17 / +0.60 / +0.78 ps).

## Figures (model, before the settled tables)

`pllmodel trim` with the rule above on each corner's parameters and table. Chord: the
table as the benches write it (Kv the slope between rows). Smooth: a study copy of the same
table whose lock band is a natural cubic spline through its nine rows, tabulated every
10 mV, so that the model's slope reads the smooth local slope; it gives ss_hot's window
high end at +0.468 V, Kv 153 MHz/V, 1.96 MHz untrimmed. The copies were made outside the
repository and are not committed benches; the smooth fit itself is the tuning table's
to give.

| corner | Kv | untrimmed lo / lock / hi, MHz | trimmed: residual, code lo / lock / hi | trimmed, three points, MHz (least margin) | scan of the window, MHz (least margin) | peaking, largest over the scan, dB |
|---|---|---|---|---|---|---|
| tt | chord | 3.51 / 3.40 / 2.53 | +6.1, 0 / +1.2, 0 / -5.8, 2 | 2.81-3.13 (0.71) | 2.79-3.19 (0.69) | 0.91 |
| tt | smooth | 3.60 / 3.41 / 2.46 | same | 2.75-3.21 (0.65) | 2.71-3.23 (0.61) | 0.93 |
| ss_hot | chord | 3.27 / 2.22 / 2.22 | +6.6, 0 / -4.7, 2 / -6.4, 2-3 | 2.47-2.92 (0.37) | 2.47-2.99 (0.37) | 0.84 |
| ss_hot | smooth | 3.35 / 2.40 / 1.96 | same | 2.19-3.00 (0.09) | 2.19-3.04 (0.09) | 0.91 |
| ff_cold | chord | 3.81 / 3.03 / 2.69 | +4.9, 0 / -3.8, 1-2 / -5.5, 2 | 3.00-3.38 (0.52) | 2.92-3.38 (0.52) | 1.00 |
| ff_cold | smooth | 3.83 / 2.93 / 2.67 | same | 2.93-3.40 (0.50) | 2.81-3.40 (0.50) | 1.02 |
| ss_cold | chord | 3.07 / 3.08 / 1.96 | +6.3, 0 / +3.3, 0 / -6.9, 2-3 | 2.19-2.75 (0.09) | 2.19-2.79 (0.09) | 0.95 |
| ss_cold | smooth | 3.09 / 3.08 / 2.00 | same | 2.23-2.77 (0.13) | 2.23-2.80 (0.13) | 0.94 |
| ff_hot | chord | 4.09 / 4.00 / 2.59 | +4.9, 0 / +2.4, 0 / -5.6, 2 | 2.89-3.65 (0.25) | 2.89-3.69 (0.21) | 1.02 |
| ff_hot | smooth | 4.09 / 4.06 / 2.86 | same | 3.19-3.65 (0.25) | 3.19-3.74 (0.16) | 0.97 |
| ss_bcs | chord | 2.79 / 1.96 / 1.96 | +4.9, 0 / -4.1, 2 / -4.9, 2 | 2.18-2.46 (0.08) | **1.96**-2.51 (**-0.14**) | 1.28 |
| ss_bcs | smooth | 2.88 / 2.09 / 1.95 | same | 2.17-2.55 (0.07) | **2.08**-2.55 (**-0.02**) | 1.23 |
| ff_wcs | chord | 4.09 / 3.80 / 3.11 | +6.3, 0 / -1.5, 0-1 / -6.8, 2-3 | 3.42-3.80 (0.10) | 3.42-3.86 (0.04) | 0.73 |
| ff_wcs | smooth | 4.25 / 3.77 / 2.97 | same | 3.29-3.84 (0.06) | 3.29-**3.91** (**-0.01**) | 0.74 |

(Residual, code: the residual in counts at that point and the codes of the counts within
one of it.) Lock time from reset through the search (`pllmodel lock`, the logic setting the
trim): 18.586-18.594 us at all seven corners with either Kv reading, as before the trim
(the code costs no count). Runs: **blocks-trim** at tt and ss_hot, **blocks-trim ff_cold** (the table)
with **params ff_cold** (the pump and filter), **crossings-trim** at ss_cold, ff_hot,
ss_bcs and ff_wcs (below). At code 1 these reproduce the CI figures (tt 3.51 MHz and 0.97
dB, ss_hot 2.22 MHz, ff_cold 3.81 MHz and 1.06 dB) and, at the crossings, Crossings of the
specification's ranges within 0.02 MHz.

Against the row as the model reads it, at the lock point and both window ends: met at all
seven corners with either Kv reading, bandwidth 2.17-3.84 MHz, least margin 0.057 MHz
(ff_wcs, smooth) and 0.078 MHz (ss_bcs, chord); peaking at most 1.20 dB. Untrimmed the same
points run 1.95-4.25 MHz. Across the whole window (the scan), two dies are still outside by
a little: ss_bcs locking at vd = +0.29 V (chord: the table's +0.28 to +0.49 V segment reads
158 MHz/V there; residual -3.8, so a count read as -3 gives code 1 and 1.96 MHz) or at
+0.14 V (smooth: 2.08 MHz at code 1), and ff_wcs at +0.19 V (smooth: 3.91 MHz at code 1 or
2). At those residuals the corners' Kv differ by 1.3-1.6 x (ff_wcs 234-257 MHz/V, ss_bcs
158-189 MHz/V at r = -2 to -4) while the row allows 1.86 x, and the count's one-count
smear takes the rest; no rule of this form closes both (the best of the sweep: -0.020 MHz
smooth, -0.143 MHz chord). The table's rows near vd = +0.14-0.3 V and the smooth fit of
the tuning table will move these figures.

## Runs

All on the branch's schematic, nominal devices, one ngspice thread each, outside CI; run
folders outside the repository.

- **blocks-trim**: `signoff sim signoff/pll.toml blocks --corner C --samples 0 -j 1` at tt
  and ss_hot, on the pump as it was before the trim entered the cell (the current of
  code 1).
- **blocks-trim ff_cold**: the same at ff_cold; its tuning table is used, its pump step
  failed (the pump's ports changed during the run); **params ff_cold** is
  `benches/pump_params.sh` at its lock band 4 and lock vd +0.2625 V, `model_params.sh`
  and `pllmodel response`, by hand.
- **crossings-trim**: `CORNERS="ss_bcs ss_cold" BENCHES=model bash benches/crossings.sh`
  and the same for ff_wcs and ff_hot (the blocks bench's model steps at the crossings; the
  pump at code 1).
- **pump_cp trim**, **pump trim**, **pump trim ss_hot**, **spur trim**: the decks named
  with their tables (run_deck's own header, the corners as signoff writes them).
- Logic: `make rtl-check`; `bash benches/logic.sh` (72 cases, none failing;
  reset_unknown_outputs 0); `make cpp-test` (the model's tests with `test_trim.cpp`).

These runs were made before the loop's benches drove the trim pins (the loop bench was
not run on them); the runs of the benches with the trim are e2-sim and e2-crossings
("In the benches").

The planted fault `tests/faults/trim_bits_swapped.patch` (the code's two bits swapped at
the release) is a fault of `signoff/pll.toml`: caught by the logic bench in CI at 99bc501
(6 failed checks), out of CI while the blocks bench's fault held it over its hour, and
caught again in CI at 5b071e2, its patch brought to the sequencer's RELEASE state.

## What is left

- The fast crossings' bandwidth (above): a reading of the corner's Kv besides the count
  (a two-point count: with 1024-cycle windows +-8-14 % for about 17 us more lock time,
  36 us in all), or a tuning curve whose Kv spreads less over the window.
- The pump bench at codes 0 and 3 away from tt's range ends, and its mismatch samples at
  codes other than the corner's own (CI runs the samples at their own count's code).
- The sources' headroom at code 3 with slow devices (0.375 V at ss_hot and 0.350 V at
  ss_bcs on pump_cp.sp, against the 0.35 V a line swings at vd = +-0.7 V); the row
  pump_compliance holds the code each CI corner runs at.

