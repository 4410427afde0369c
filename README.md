# Yamber-Tx

Yamber-Tx is a 7.5 GHz integer-N charge-pump PLL IP, the transmit clock of a 15 Gb/s
half-rate serial transmitter, on IHP SG13G2 at 1.2 V +/- 5 % from -40 to 125 C: 250 MHz
in, N = 30, a 7.5 GHz CML clock out to the transmitter's 2:1 multiplexer and a 3.75 GHz
CMOS clock to its serialiser. Every analog block is a hand-written transistor-level SPICE
subcircuit on the kit's sg13_lv devices, rppd and cap_cmim. The oscillator is an LC tank
tuned differentially by a four-point bridge of MOS varactors on rppd taps about VDD/2, so
that noise common to the two control lines cancels instead of becoming reference spur; a
3-bit bank sets its band. Its SystemVerilog logic starts it, searches the band, detects lock
and loss of lock and monitors the frequency, and sets a 2-bit trim of the pump's current
from the band search's count, so that the loop's bandwidth holds where the varactors' gain
falls; a C++ model of the loop around the Verilated logic gives bandwidth, peaking and lock
time.

The project needs the **`signoff`** command (below): it is its sign-off, and only its last
line `SIGNOFF PASS` means signed off.

## Block diagram

```
            250 MHz                                                    7.5 GHz      obuf ──► ck7g5_p/n (CML, 40 fF a side)
ref_in ─► refbuf ─►┬─► PFD ─► up/dn ─► steered diff pump ─► diff filter ─► vtp/vtn ─► LC VCO ─┬──┘  (bank: band[2:0])
                   │    ▲  ▲ pfd_en           ▲ CMFB, preset              (bridge taps       │
                   │    │  │                  │ vcmc                     vbp/vbn)          ▼
                   │    │  │  fb 250 MHz                                                  CML ÷2
                   │    └──┼── 3 inverters ◄── TSPC ÷15 ◄── CML→CMOS ◄─────────────────────┘
                   │       │                        └─► ck3g75 (CMOS 3.75 GHz, to the serialiser)
                   ├─► ÷2 (falling edge) ─► clk_logic 125 MHz ─┐
          fb ─► ÷4 ─► fb_mon 62.5 MHz ─────────────────────────┴─► logic (rtl/) ─► en, pfd_en, preset, band[2:0], trim[1:0];
                                                                   registers, lock, cal_fail, mon_flag
beta-multiplier bias ─► VCO tail, CML, buffers; (VDD/2)/R_ref ─► pump (24.2 uA a line at trim 1, x (8 + trim)/9); rppd string ─► vbp, vbn, vcmc = VDD/2
```

One block a file in `cells/`: `bias`, `refbuf`, `pfd`, `cp`, `lf`, `vco_core`, `bank`, `coil`,
`obuf`, `div2_cml`, `cml2cmos`, `div15`, `div2_ref`, `div4_fb`; the levels above them,
`vco.spice` and `pll_top.spice`, are included by the decks. The logic is `rtl/` (top
`pll_logic.sv`), the model `model/loop/` (`pllmodel`), the measurement code `model/`
(`pllmeasure`).

## Results

Every figure is from the schematic (transistors on the kit's models, kit resistors and
capacitors, estimated wire loads) with the drawn bank as extracted, or from the model on
parameters taken from them at the corner: every bench of `signoff/pll.toml` simulates the
bank's merged C-only extraction (Magic's, of `layout/bank.py`'s GDS, `make bank-netlist`)
in place of its schematic; the drawn bank's own rows come from its extraction alone with
its wires' resistance (run **CI bank**). Run **CI** is `.ci/run` (`make test`) on a clean
clone with an empty HOME at commit c24bcf3, 8 cores: **CI bank** is its `signoff run
signoff/bank.toml`, the rest its `signoff run signoff/pll.toml`. Its figures equal those of
the runs made on the same commits before it (tables-54fffca for the blocks bench, `signoff
sim` of loop, pump and model at ed04447) at every digit signoff prints. Run
**loop-transistor** is `make loop-transistor` at tt, ss_hot and ff_cold, the loop bench
with its 850 ns settling run on the whole transistor loop, at commit 26b2fb5 (the circuits
and model of 99bc501, on the bank's schematic; not run on the extracted bank; three runs
side by side at nice 10, one core each, 2997-3088 s per us of loop). Jitter and phase
noise are estimates (page "Jitter estimate"): small-signal densities of the devices shaped
by the loop model at the corner.

The whole transistor loop costs about 2700-3400 s of simulation per us of loop here, so
CI's loop bench settles on the specification's second way: a 1 us settling run with the
oscillator and its /30 behavioural (fitted to the lock band's tuning table at the corner)
around the transistor detector, pump, filter, bias, varactor bridge and clock dividers,
with the logic co-simulated, and ten reference cycles on transistors alone started in lock
a set phase off (page `doc/pages/behavioural.md`). The stretch row
settle_on_transistors therefore prints 0.

| Figure | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| lowest frequency reached (top band, vd = -0.7 V), GHz | <= 7.35 | 6.762 | 6.643 | 6.883 | CI blocks |
| highest frequency reached (band 0, vd = +0.7 V), GHz | >= 7.65 | 7.902 | 7.860 | 7.949 | CI blocks |
| least adjacent-band overlap, % of a band's span | >= 20 | 43.1 | 36.3 | 50.4 | CI blocks |
| lock band; lock vd on settled lines, mV; Kv there (the slope of the table's monotone cubic), MHz/V of vtp - vtn | - | 2; +117.3; 205 | 1; -310.7; 227 | 2; -200.3; 223 | CI blocks |
| settled check: the lock-point row's run carried on to 150 ns (or a 150 ns run at the lock vd where the table has no such row), its last 10 ns, less the table at the vd its lines hold, MHz | -1..1 | +0.32 | +0.20 | +0.24 | CI blocks |
| supply pushing at the lock point, % of Kv | -20..20 | -3.2 | +10.9 | -0.4 | CI blocks |
| feedback chain's margin over f_high, % (a lower bound) | >= 5 | 39.2 | 14.9 | 38.4 | CI blocks |
| pump-current trim code at the lock point (the band search's count less 512: its residual) | - | 1 (-1.68) | 0 (+4.92) | 0 (+3.05) | CI blocks |
| pump compliance at that code, V | >= 0.35 | 0.450 | 0.425 | 0.450 | CI blocks |
| reference spur, dBc | <= -45 | -98.2 | -89.0 | -94.0 | CI blocks |
| reference spur over 10 mismatch samples at tt, dBc | <= -45 | -100.2 .. -94.1 | | | CI blocks, seeds 1-10 |
| closed-loop bandwidth, worst of lock point and the half-band window's ends, each at every trim code its count can read, MHz (model, Kv the slope of the table's monotone cubic) | 2.1..3.9 | 2.52 | 2.27 | 2.92 | CI blocks |
| closed-loop bandwidth over the half-band window (41 dies, each at its codes), worst, MHz (model) | 2.1..3.9 | 2.48 (2.48-2.92) | 2.27 (2.27-2.84) | 3.38 (2.80-3.38) | CI blocks |
| closed-loop peaking, dB (model) | <= 1.5 | 0.97 | 0.93 | 1.06 | CI blocks |
| lock time from reset through the band search, us (model) | <= 40 | 18.6 | 18.6 | 18.6 | CI blocks |
| the model bench (benches/model.sh: the pump and filter decks at the kept table's lock point, then the model): bandwidth; over the window; peaking; lock time (model) | as the four rows above | 2.52; 2.48; 0.97; 18.6 | 2.27; 2.27; 0.93; 18.6 | 2.92; 3.38; 1.06; 18.6 | CI model (equal to the blocks bench's in the same run to every digit signoff prints) |
| static phase error, worst of vd -0.7 V / lock vd / +0.7 V, nominal devices, the pump at the corner's trim code, ps | -30..30 | -1.95 | -4.31 | -2.65 | CI pump |
| static phase error over 10 mismatch samples a corner, ps | -30..30 | -7.6 .. +18.9 | -12.4 .. +26.2 | -6.5 .. +15.1 | CI pump, seeds 1-10 |
| the whole loop held open at the oscillator bench's lock vd, counted on settled lines, less 7.5 GHz, MHz | -2..2 | +0.291 | +0.197 | +0.269 | CI loop |
| ten cycles on transistors: oscillator cycles per feedback cycle less 30; corrections right | 0; 1 | 0; 1 | 0; 1 | 0; 1 | CI loop |
| supply power of the transistor loop in lock, mW | <= 36 | 14.58 | 12.15 | 16.83 | CI loop (ten-cycle run) |
| settling run: phase step it starts from, ps | >= 200 | 271.9 | 272.3 | 272.7 | CI loop |
| settling run: largest phase error, last 50 reference cycles, ps | -30..30 | 2.7 | 4.5 | 3.1 | CI loop |
| model against the settling run, largest gap, % of the step | -20..20 | +10.7 | +15.5 | +9.0 | CI loop |
| the logic's SHORT count at lock less 8 (co-simulated logic, 61 reads) | 0 | 0 | 0 | 0 | CI loop |
| settling run's mean less the pump bench at its lock vd, ps | -5..5 | +0.65 | -0.37 | -0.08 | CI loop |
| settling run all transistors (stretch) | 1 | 0 | 0 | 0 | CI loop |
| whole transistor loop (850 ns), the trim code held: step, ps; largest error, last 50 cycles, ps; model gap, %; mean less pump bench, ps | as above | 270.1; 2.97; +9.9; -1.61 | 269.5; 0.68; +9.6; -1.75 | 270.0; 0.83; +5.9; -1.19 | loop-transistor (the bank's schematic, before the bank returned to the loop) |
| the drawn bank alone, extracted: least overlap of adjacent codes' capacitance ranges, % of a code's span | >= 20 | 50.93 | 42.78 | 57.78 | CI bank (fixed cap 78 fF; 50.95 / 42.80 / 57.80 at 95 fF, CI bank at 5b071e2) |
| the drawn bank: DRC; LVS; extracted wiring | 0; match | no violation; 37 devices and 11 ports match; 431.9 fF (432.5 with the 95 fF fixed cap, 476.7 before the redraw) | | | CI bank (wiring: bank-wiring, the datasheet's Drawn bank) |
| the drawn bank's wiring in the tank's C at code 0 (code 7), extracted, fF: all; switch nodes; bridge nodes; tank nodes | - | 49.72 (30.34); 22.32; 14.39; 12.98 | 51.52; 23.52; 14.99; 12.98 | 47.29; 20.96; 13.32; 12.98 | bank-wiring, fixed cap 95 fF (tt before the redraw: 56.81 (36.23); 23.58; 19.65; 13.56) |
| the logic's flow (OpenROAD, routed): routing and antenna violations; setup/hold slack at slow and fast with 5 % derate, ns; logic power at typical (an estimate), mW | 0; >= 0; <= 36 | 0 and 0; +1.541/+0.339 slow, +3.514/+0.109 fast; 6.353 | | | CI flow |
| the whole IP's power at tt (loop + logic), mW | <= 36 | 20.93 | | | CI loop + flow |
| integrated jitter 10 kHz-100 MHz, ps rms, all six sources (estimate; the bridge taps' share) | <= 1.5 (stretch 1.2; architecture 0.8) | 0.476 (0.335) | 0.593 (0.451) | 0.436 (0.327) | CI blocks (benches/jitter.sh; on the bank's schematic before the taps' 6 pF, CI at 5b071e2: 0.695 / 0.702 / 0.517) |
| phase noise at 1 MHz: the free-running oscillator (frozen points, no taps); the loop's output, in band, all six sources, dBc/Hz (estimates) | <= -105 (architecture) | -101.2; -99.6 | -105.5; -97.8 | -102.0; -100.2 | CI blocks; not met but the oscillator's at ss_hot (`signoff/pending`) |

The logic bench (the loop model around the Verilated logic over its own spread of
oscillator, pump and filter parameters; CI) runs 80 cases with no failure, among them the
monitor's threshold at +/-0.52 % and +/-0.45 %, the re-run budget's refill and the band's
hold before the release (design review E4-E6); the monitor
reads a locked loop with 0.0000 % error and raises no false flag, and the Icarus reset test
leaves no unknown output (reset_unknown_outputs 0).

The oscillator is characterised where the loop runs it: the tuning table stands at the vd
the lines hold over each count (their measured mean, with the taps' and the common mode's
beside it), the lock band's rows either side of the lock point and one at it are counted
again over 52-60 ns, once the varactors' start-up charge has left the lines and the bridge
taps, and the lock-point row's run carried on to 150 ns (a 150 ns run at the lock vd where
the table has no such row) reads within 0.32 MHz of the table at every corner (row
settled_error, CI). Counted 150 ns in, the
oscillator has not quite settled: the tail source's gate still holds part of its start-up
kick, and a 300 ns run at tt read 0.27 MHz higher over 290-300 ns at the same vd
(doc/failures.md, Oscillator). Read before the lines settled, the table had put the lock
vd 28 mV off at tt, where the settled oscillator ran 6.6 MHz slow (doc/failures.md,
Oscillator). The whole loop held open is counted on settled lines the same way (a kick
run, then each kicked node preset its kick short of its place), within 0.30 MHz of
7.5 GHz at the table's lock vd.

The settling run starts on the loop's fast modes: the lines and both C1 are preset a few mV
off the lock point, by the slow pole's left eigenvector of the linearised loop (`pllmodel
fast-start`), so that the 270 ps step leaves no slow tail and its last 50 cycles read the
loop's static error; with fb driven through div15's own output stages, as in the pump
bench, that error agrees with the pump bench's within 0.65 ps at every corner (CI).
The whole transistor loop from the same start (loop-transistor, 850 ns, at all three
corners, the trim code held) settles too: its mean over the last 50 cycles lies -1.61 /
-1.75 / -1.19 ps from the pump bench and the model follows it within 9.9 / 9.6 / 5.9 % of
the step (at c1ff5bd, before the trim, -1.42 / -2.39 / -0.27 ps and 10.0 / 12.0 / 8.0 %);
read on unsettled lines (commit c184d0f) it had stood +15.6 ps off at tt.

The loop holds its bandwidth with a pump-current trim that calibrates its own gain: the
varactors' Kv peaks near vd = -0.2 V and falls by up to a third towards the window's high
end, so the sequencer, when the band search has passed, sets the pump's current to
(8 + code)/9 of its reference from the kept band's count less 512 (where in vd the loop
will lock; page "Pump-current trim"). With Kv read as the slope of the table's monotone
cubic and the codes the count gives (1 / 0 / 0 at tt / ss_hot / ff_cold on the extracted
bank), the bandwidth holds 2.27-3.38 MHz over every die's place in the window (CI, model;
on the bank's schematic, CI at 5b071e2, 2.42-3.70 with codes 0 / 2 / 2).

Not met or not built (each a row of `signoff/pending`): the oscillator's phase noise at
1 MHz at tt and ff_cold and the loop's in band at every corner, against the architecture's
-105 dBc/Hz (estimates; the bridge taps' differential noise still leads the loop's output,
58-66 % of its density at 1 MHz, after a 6 pF cap across the taps cut their share of the
jitter by a third; the tail gate filter's resistor and the bias's Iv branch, copied by the
tail mirror, lead the oscillator's frozen-point figure; the integrated jitter, also an
estimate, meets its row and the architecture's 0.8 ps, 0.593 ps at ss_hot: page "Jitter
estimate"); the bandwidth over the window at the ss_bcs crossing (1.99 MHz at vd = +0.32 V
by the model, against 2.1-3.9; the count does not see the corner's Kv); the settled
check's length (the tail's gate not followed to its end); CI's 150 CPU minutes (the bench
table below); the band and trim held against a temperature drift after lock (design review
F2: about 72 MHz over the range at ss against some 100 MHz of reach beyond vd = 0; not
built); the pump's common mode in lock (design review E3); the transistor run through an
automatic release at ff_cold (E4: its deck is built and was run once by hand; the logic's
hold before the release is in CI); and the planted fault cp_up_mirror, which the steered
pump's amplifiers absorb. The
datasheet (`doc/datasheet.md`) has every figure with its run and view, and what was and
wasn't run; `doc/design_review.rst` maps each finding of the design reviews to its test.
The plots in `doc/plots/` include the phase noise by source at the worst corner
(phase_noise_by_source.png, ss_hot, CI at c24bcf3 with the six sources on the extracted bank, an estimate), the tuning curves and the lock transient at tt from the same run, and the free-running oscillator's by
source (osc_phase_noise.png, hand runs).

## CI time, bench by bench

signoff starts a configuration's runs in the order of its rows (the locked rows stand
longest first: the loop, then the blocks, the pump, the logic, the mismatch samples last),
eight at once, one core each; every bench runs its decks one after another. The faults
wait for every spec run, then rerun their rows' benches side by side. Each bench's
`minutes` (its time-out) is at most twice its slowest run below. Minutes a run are the
spans of the run folders under `build/signoff/pll/` (and `build/signoff/bank/`) in **CI**
at c24bcf3 (eight runs sharing the cores): for blocks, flow, samples and bank from the
run's command line to its log's last line; for the pump's and model's fault runs from the
bench's first file, since signoff writes a fault run's folder up to 3 minutes before a core
takes it:

| bench | runs in a whole `signoff run` | minutes a run: tt / ss_hot / ff_cold (CI at c24bcf3) | minutes (time-out) | phase |
|---|---|---|---|---|
| bank (`signoff/bank.toml`, the extracted bank) | 3 | 1.5 / 1.6 / 1.9 | 5 | its own `signoff run`, before pll.toml's |
| loop | 3 (one a corner) | 11.5 / 11.4 / 12.5 | 23 | spec (starts first) |
| blocks | 3, and 10 spur mismatch samples at tt | 16.3 / 19.1 / 17.2; samples 2.5-2.8 | 32 | spec |
| pump | 3, and 10 mismatch samples a corner (30) | 1.0 / 1.3 / 1.2; samples 1.1-1.7 | 6 | spec |
| model (the loop model on the kept table, benches/model.sh) | 3 | 0.53 / 0.62 / 0.82 | 1.5 | spec |
| flow (the logic through the stock OpenROAD flow, two threads) | 1 (no corners) | 7.2 | 14 | spec |
| logic | 1 (no corners) | 0.15 (9 s; 4.9-5.3 s by hand with its 80 cases) | 0.35 | spec |
| model, fault filter_r_half | 3 | 0.57 / 0.58 / 0.63 | 1.5 | faults |
| pump, fault cp_amp_line | 3 | 2.9 / 3.1 / 3.4 (a balance far from where the inputs meet: the longer search) | 6 | faults |
| pump, fault cp_up_mirror | 3 | 1.1 / 1.4 / 1.2 | 6 | faults |
| logic, faults band_search_direction and trim_bits_swapped (each after `make model` in its copy) | 2 | 0.05; 0.12 | 0.35 | faults |

The pump's and model's time-outs were raised from 5 and 1 minutes after this run (its
slowest runs 3.4 and 0.82 minutes), within twice those.

**CI at c24bcf3** (`.ci/run` on a clean clone with an empty HOME, 8 cores, nothing else on
the machine; every bench on the drawn bank's extraction) took **34.2 minutes** (2049 s) and
**191 CPU minutes** (user and system time of the whole run, `/usr/bin/time -v`), exit 0:
bank `SIGNOFF PASS` (its spec 116 s); pll `SIGNOFF OPEN` with spec 46 of 48 items (the
architecture's phase-noise rows osc_phase_noise, at tt and ff_cold, and inband_phase_noise
open, 1278 s), goals 2 of 2, faults 4 of 5 (cp_up_mirror open, 566 s). It is inside the 35
minutes aimed at and **over the 150 CPU minutes** (`signoff/pending`: ci_cpu_budget); the
runs' spans add up to about the same as at 5b071e2 (the extraction in the build, `make
bank-netlist`, takes 4 s; the merged extracted bank simulates about as fast as its
schematic).

**CI at 9bed18e** (words only since 88abdb0; the same clean clone, empty HOME, nothing else of the session on the machine) took **49.2 minutes and 298 CPU minutes**, exit 0, the same verdicts, and every figure read against the README's table (range, overlap, spur, static phase error, bandwidth and its window, peaking, lock time, lock, power, jitter, phase noise) equal to c24bcf3's. Every bench ran 1.5-1.8 times its c24bcf3 minutes (blocks 25.9 / 30.5 / 27.4, loop 18.2 / 18.0 / 19.9, the spec phase 2027 s against 1278) on the same work, so the machine's cores were slower. Those 298 CPU minutes are over CI's 200, and blocks at ss_hot came within 1.5 minutes of its 32-minute time-out (`signoff/pending`: ci_cpu_budget). **CI at 88abdb0** (the landing's run: `git clone . /tmp/x && cd /tmp/x && HOME=$(mktemp -d) bash .ci/run`, after a second reading of the change mended `make plots`' dependency and a comment) took **34.6 minutes and 181 CPU minutes**, exit 0, every figure of `values.csv` equal to c24bcf3's and 0f9ddae's, the same verdicts (faults phase 710 s). **CI at 0f9ddae** ( the time-outs above, the docs and the taps' settling in the bias cell's comment; clean clone, empty HOME) took **33.2 minutes and 197 CPU minutes**, exit 0, every figure of `values.csv` equal to c24bcf3's, the same verdicts; its blocks runs 17.8 / 20.7 / 18.8 minutes and loop runs 13.4 / 13.0 / 14.3 (the machine slower than in c24bcf3's run). 197 CPU minutes is within the 200 that CI may take, by 3: a later landing that adds a bench needs a cut first (`signoff/pending`: ci_cpu_budget).

Earlier, on the bank's schematic: **CI at 5b071e2** 31.5 minutes and 179 CPU minutes (the faults phase down from 29.6 to 7.4 minutes with filter_r_half on the model bench and trim_bits_swapped back); **CI at f69490f** (the model's commands in one script
for both benches, and the docs; the landing's run) took **32.3 minutes and 188 CPU
minutes**, exit 0, every figure of `values.csv` equal to 5b071e2's, the same verdicts; its
slowest model run 0.56 minutes (the fault filter_r_half's at tt), pump 2.50 (the fault
cp_amp_line's at tt), logic 0.14. **CI at 116ef97** (the benches' figure readers in one
file, `benches/figs.sh`; clean clone, empty HOME): 30.1 minutes and 168 CPU minutes, exit 0,
every figure of `values.csv` the same, the same verdicts. Three runs of the same benches
took 179, 188 and 168 CPU minutes: the machine moves the figure by about 10 %.

The blocks bench's cuts that leave every figure as it was are made: the noise decks keep
only the totals they read (11-30 s a corner, every figure and file the same by `signoff
sim` at f2a3b9c against 8973918 at three corners); the rest of its time is in transients
whose length sets a judged figure: the late rows counted over 52-60 ns and the lock-point
row's run to 150 ns (6.5-9 of its 16-19 minutes), the divider margin's bisection at ss_hot
(six runs, 4.5 minutes) and the spur deck's settling, each of which would move a judged
figure, so none is cut (`signoff/pending`: ci_cpu_budget, with what each would save).

Earlier runs: 52.4 minutes and 204 CPU minutes at 8973918, 50.0 and 209 at 6598310, 48.2
and 199.5 at 0d58cff (exit 2: the logic bench past its 0.13 minutes), 57.1 and 230 at
d21d5aa, 49.7 and 194 at 5ead340 (the kept tuning tables), 67.1 and 267 at 99bc501, 63.0
and 314 at c1ff5bd; 34.7 at 5800652, 41.9 at ee7e8a2, 43.2 at ff875a3, 45.6 at c184d0f,
43.8 at 17ae2f6 and 33.1 at bb829c6.

## Set-up and the two commands

The project needs the **`signoff`** command, a required tool on the machine's PATH: it is the project's sign-off, which judges the
benches' figures against the locked limits (`signoff/pll.limits.toml`). Its last line is
the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything
that failed stands on `signoff/pending`. It also needs ngspice 45 with OSDI and the
XSPICE d_cosim shim for Icarus, Icarus Verilog, Verilator, Yosys with read_slang, OpenROAD
with the stock OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), KLayout,
and the IHP SG13G2 kit under `$PDK_ROOT`, as this machine kind has them; g++, make, gawk
and python3 are
installed from Debian's packages where missing (`.ci/setup`). On a fresh machine:

    make loop     # the main job: builds, then the loop bench at the typical corner (about
                  # 14 minutes; make loop-transistor runs its settling run on the whole
                  # transistor loop, about an hour)
    make test     # the tests: builds, the C++ tests, the logic's lint and synthesis, signoff
                  # run on each configuration in signoff/, then prints signoff/pending
                  # (CI runs this through .ci/run)

`make test` ends `SIGNOFF OPEN` while rows stand on `signoff/pending` (its time: the bench
table above).
Other targets: `make blocks`, `make pump`, `make model-bench` (one bench at tt), `make plots` (the PNGs in
`doc/plots`, gnuplot), `make crossings` (each block's shortest bench at the crossings of
the specification's ranges, outside CI), `make cpp-test`, `make rtl-check`.


## Tree

```
cells/      one block a file; vco.spice and pll_top.spice are the levels above
benches/    ngspice decks (one measurement a deck) and the command benches signoff runs:
            blocks.sh, pump.sh, model.sh, loop.sh, logic.sh; run_deck runs one deck in a folder of its
            own; cosim/ builds the logic for ngspice's d_cosim (make); behav/ the settling
            run's behavioural oscillator and /30; crossings.sh (make crossings)
rtl/        the logic, one module a file (pll_logic.f lists them); tb/ the Icarus reset test
model/      C++: pllmeasure (edges, phase error, tuning, spur, overlap, power, counts),
            loopcalc, loop/ (pllmodel, the event-driven loop around the Verilated logic),
            logic_bench/ (the logic's self-checking bench), tests/
signoff/    pll.toml, the locked pll.limits.toml, pending
doc/        datasheet.md, design_review.rst, failures.md, pages/ (a page a block), plots/
tests/      cases/ (inputs the tests write or use), faults/ (planted bugs, each a patch
            that signoff applies to a copy)
```
