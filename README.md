# Yamber-Tx

Yamber-Tx is a 7.5 GHz integer-N charge-pump PLL IP, the transmit clock of a 15 Gb/s
half-rate serial transmitter, on IHP SG13G2 at 1.2 V +/- 5 % from -40 to 125 C: 250 MHz
in, N = 30, a 7.5 GHz CML clock out to the transmitter's 2:1 multiplexer and a 3.75 GHz
CMOS clock to its serialiser. Every analog block is a hand-written transistor-level SPICE
subcircuit on the kit's sg13_lv devices, rppd and cap_cmim. The oscillator is an LC tank
tuned differentially by a four-point bridge of MOS varactors on rppd taps about VDD/2, so
that noise common to the two control lines cancels instead of becoming reference spur; a
3-bit bank sets its band. Its SystemVerilog logic starts it, searches the band, detects lock
and loss of lock and monitors the frequency; a C++ model of the loop around the Verilated
logic gives bandwidth, peaking and lock time.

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
          fb ─► ÷4 ─► fb_mon 62.5 MHz ─────────────────────────┴─► logic (rtl/) ─► en, pfd_en, preset, band[2:0];
                                                                   registers, lock, cal_fail, mon_flag
beta-multiplier bias ─► VCO tail, CML, buffers; (VDD/2)/R_ref ─► pump (24.2 uA a line); rppd string ─► vbp, vbn, vcmc = VDD/2
```

One block a file in `cells/`: `bias`, `refbuf`, `pfd`, `cp`, `lf`, `vco_core`, `bank`, `coil`,
`obuf`, `div2_cml`, `cml2cmos`, `div15`, `div2_ref`, `div4_fb`; the levels above them,
`vco.spice` and `pll_top.spice`, are included by the decks. The logic is `rtl/` (top
`pll_logic.sv`), the model `model/loop/` (`pllmodel`), the measurement code `model/`
(`pllmeasure`).

## Results

Every figure is from the schematic (transistors on the kit's models, kit resistors and
capacitors, estimated wire loads) or from the model on parameters taken from the schematic
at the corner; the bank's row bank_overlap is judged on the drawn bank's extraction alone (run **bank**), and the loop still runs on the bank's schematic. Run **CI** is `.ci/run` (`make test`) on a
clean clone with an empty HOME at commit 17ae2f6, 8 cores; run **loop-transistor** is the
loop bench with its settling run on the whole transistor loop (`signoff sim
signoff/pll.toml loop --corner tt`, the bench as it was at commit 500e0b5, which is
`make loop-transistor` now; the circuits are the same).

The whole transistor loop costs about 2700-3400 s of simulation per us of loop here, so
CI's loop bench settles on the specification's second way: a 1 us settling run with the
oscillator and its /30 behavioural (fitted to the lock band's tuning table at the corner)
around the transistor detector, pump, filter, bias, varactor bridge and clock dividers,
with the logic co-simulated, and ten reference cycles on transistors alone started in lock
a set phase off (page `doc/pages/behavioural.md`). The stretch row
settle_on_transistors therefore prints 0.

| Figure | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| lowest frequency reached (top band, vd = -0.7 V), GHz | <= 7.35 | 6.773 | 6.646 | 6.902 | CI blocks |
| highest frequency reached (band 0, vd = +0.7 V), GHz | >= 7.65 | 8.246 | 8.201 | 8.292 | CI blocks |
| least adjacent-band overlap, % of a band's span | >= 20 | 38.3 | 32.0 | 45.5 | CI blocks |
| lock band; Kv at the lock point, MHz/V of vtp - vtn | - | 3; 245 | 3; 172 | 4; 205 | CI blocks |
| supply pushing at the lock point, % of Kv | -20..20 | +7.3 | +9.1 | -10.8 | CI blocks |
| feedback chain's margin over f_high, % (a lower bound) | >= 5 | 33.4 | 10.1 | 32.7 | CI blocks |
| reference spur, dBc | <= -45 | -102.2 | -96.7 | -99.5 | CI blocks |
| reference spur over 10 mismatch samples at tt, dBc | <= -45 | -111.1 .. -95.6 | | | CI blocks, seeds 1-10 |
| closed-loop bandwidth, worst of lock point and window ends, MHz (model) | 2.1..3.9 | 3.51 | 2.22 | 3.81 | CI blocks |
| closed-loop peaking, dB (model) | <= 1.5 | 0.97 | 0.90 | 1.05 | CI blocks |
| lock time from reset through the band search, us (model) | <= 40 | 18.6 | 18.6 | 18.6 | CI blocks |
| static phase error, worst of vd -0.7 V / lock vd / +0.7 V, nominal devices, ps | -30..30 | -2.35 | -5.10 | +2.34 | CI pump |
| static phase error over 10 mismatch samples a corner, ps | -30..30 | -16.5 .. +15.0 | -24.4 .. +21.5 | -12.2 .. +12.5 | CI pump, seeds 1-10 |
| the whole loop held open at the oscillator bench's lock vd, less 7.5 GHz, MHz | -2..2 | -1.117 | -0.446 | -0.571 | CI loop |
| ten cycles on transistors: oscillator cycles per feedback cycle less 30; corrections right | 0; 1 | 0; 1 | 0; 1 | 0; 1 | CI loop |
| supply power of the transistor loop in lock, mW | <= 36 | 14.58 | 12.16 | 16.84 | CI loop (ten-cycle run) |
| settling run: phase step it starts from, ps | >= 200 | 270.1 | 270.3 | 269.9 | CI loop |
| settling run: largest phase error, last 50 reference cycles, ps | -30..30 | 9.4 | 4.0 | 9.7 | CI loop |
| model against the settling run, largest gap, % of the step | -20..20 | +9.9 | +7.4 | +12.3 | CI loop |
| the logic's SHORT count at lock less 8 (co-simulated logic, 61 reads) | 0 | 0 | 0 | 0 | CI loop |
| settling run's mean less the pump bench at its lock vd, ps | -5..5 | -6.90 | -4.29 | -10.21 | CI loop (missed: on pending) |
| settling run all transistors (stretch) | 1 | 0 | 0 | 0 | CI loop |
| whole transistor loop: step; largest error, last 50 cycles; model gap; mean less pump bench | as above | 270.1 ps; 6.2 ps; -14.9 %; +6.51 ps | - | - | loop-transistor |
| the drawn bank alone, extracted: least overlap of adjacent codes' capacitance ranges, % of a code's span | >= 20 | 50.0 | 41.8 | 56.8 | bank |
| the drawn bank: DRC; LVS; extracted wiring | 0; match | no violation; 37 devices and 11 ports match; 446.1 fF | | | bank |
| integrated jitter, ps rms (estimate) | <= 1.5 | not estimated | | | pending |

The logic bench (the loop model around the Verilated logic over its own spread of
oscillator, pump and filter parameters; CI) runs 62 cases with no failure; the monitor
reads a locked loop with 0.0000 % error and raises no false flag, and the Icarus reset test
leaves no unknown output (reset_unknown_outputs 0).

At 1 us the settling run's error still creeps back from the undershoot on the loop's slow
pole (about 0.6 us), so its mean over the last 50 cycles carries part of the step's tail:
the model from the same start reads -10.1 / -16.1 / -12.4 ps there (CI). The whole
transistor loop at tt settled to a mean of +5.2 ps over its last 50 cycles of 850 ns
(loop-transistor) where the behavioural-oscillator run reads -8.1 ps at 1 us: the two
settling runs differ in the oscillator and /30 alone, and that difference is not yet
explained (it stands with spe_agreement on `signoff/pending`).

Not met or not built (each a row of `signoff/pending`): the jitter estimate (no jitter
figure is given), the logic's OpenROAD flow and its timing, area and power rows, the drawn
bank with its varactor bridge, the row spe_agreement, and the planted fault cp_up_mirror,
which the steered pump's amplifiers absorb. The datasheet (`doc/datasheet.md`) has every
figure with its run and view, and what was and wasn't run; `doc/design_review.rst` maps
each finding of the design reviews to its test.

## CI time, bench by bench

signoff starts a configuration's runs in the order of its rows (the locked rows stand
longest first: the loop, then the blocks, the pump, the logic, the mismatch samples last),
eight at once, one core each; every bench runs its decks one after another. The faults
wait for every spec run, then rerun their rows' benches side by side. Each bench's
`minutes` (its time-out) is at most twice its slowest run below. Minutes a run are the
spans of the run folders under `build/signoff/pll/` in **CI** (eight runs sharing the
cores):

| bench | runs in a whole `signoff run` | minutes a run: tt / ss_hot / ff_cold (CI) | minutes (time-out) | phase |
|---|---|---|---|---|
| loop | 3 (one a corner) | 13.9 / 14.5 / 13.5 | 28 | spec (starts first) |
| blocks | 3, and 10 spur mismatch samples at tt | 9.6 / 10.7 / 9.0; samples 2.6-4.0 | 18 | spec |
| pump | 3, and 10 mismatch samples a corner (30) | 2.3 / 2.9 / 3.6; samples 2.4-3.7 | 8 | spec |
| logic | 1 (no corners) | 0.04 (2.4 s; 4 s by hand beside eight busy cores) | 0.13 | spec |
| blocks, fault filter_r_half | 3 | 8.8 / 10.8 / 6.5 | 18 | faults |
| pump, faults cp_amp_line and cp_up_mirror | 6 | 4.5 / 4.6 / 4.0 and 3.0 / 3.4 / 2.5 | 8 | faults |
| logic, fault band_search_direction (after `make model` in the copy) | 1 | 0.04 | 0.13 | faults |
| bank (`signoff/bank.toml`, the extracted bank) | 3 | 2.1 / 2.1 / 2.6 (`signoff sim`, three at once) | 5 | its own `signoff run`, before pll.toml's |

**CI** (`.ci/run` on a clean clone with an empty HOME, commit 17ae2f6, 8 cores) took
**43.8 minutes** (2628 s) and ended `SIGNOFF OPEN`: set-up, the build (the model, the
Verilated logic and the co-simulated logic once) and the C++ and logic tests 1.5 minutes;
signoff's spec phase 26.8 minutes (1610 s; its runs' minutes added up come to about 202,
25 a core, and its longest run is the loop at ss_hot, 14.5 minutes); its faults phase 15.4
minutes (923 s: the fault runs went out in their entries' order and the third blocks run
of filter_r_half started last, at 8.8 minutes; that fault now stands first). The budget
this is held to: build and tests 6 minutes, the longest spec run 30, the spec runs' sum
over 8 cores 30, the longest bench a fault reruns 12 (blocks at ss_hot, 10.8), the whole
`.ci/run` 60. A second `.ci/run` on a clean clone at commit bb829c6 (these time-outs and
the fault order; the machine otherwise idle) took 33.1 minutes (1987 s): spec 19.3,
faults 13.0, with the same verdict and the same row figures.

## Set-up and the two commands

The project needs the **`signoff`** command, a required tool on the machine's PATH: it is the project's sign-off, which judges the
benches' figures against the locked limits (`signoff/pll.limits.toml`). Its last line is
the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything
that failed stands on `signoff/pending`. It also needs ngspice 45 with OSDI and the
XSPICE d_cosim shim for Icarus, Icarus Verilog, Verilator, Yosys with read_slang, and the
IHP SG13G2 kit under `$PDK_ROOT`, as this machine kind has them; g++, make and gawk are
installed from Debian's packages where missing (`.ci/setup`). On a fresh machine:

    make loop     # the main job: builds, then the loop bench at the typical corner (about
                  # 14 minutes; make loop-transistor runs its settling run on the whole
                  # transistor loop, about an hour)
    make test     # the tests: builds, the C++ tests, the logic's lint and synthesis, signoff
                  # run on each configuration in signoff/, then prints signoff/pending
                  # (CI runs this through .ci/run)

`make test` ends `SIGNOFF OPEN` while rows stand on `signoff/pending` (its time: the bench
table above).
Other targets: `make blocks`, `make pump` (one bench at tt), `make plots` (the PNGs in
`doc/plots`, gnuplot), `make crossings` (each block's shortest bench at the crossings of
the specification's ranges, outside CI), `make cpp-test`, `make rtl-check`.


## Tree

```
cells/      one block a file; vco.spice and pll_top.spice are the levels above
benches/    ngspice decks (one measurement a deck) and the command benches signoff runs:
            blocks.sh, pump.sh, loop.sh, logic.sh; run_deck runs one deck in a folder of its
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
