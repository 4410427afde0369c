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
at the corner; nothing is drawn or extracted yet. Runs: **blocks** is `signoff sim
signoff/pll.toml blocks --corner tt,ss_hot,ff_cold --samples 0`, **loop** the same for the
loop bench, **CI** `make test` on a clean clone (below), all on the circuits of commit
58e7b1d; CI runs the blocks and loop benches again (its figures for them are the same).

| Figure | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| lowest frequency reached (top band, vd = -0.7 V), GHz | <= 7.35 | 6.773 | 6.645 | 6.901 | blocks |
| highest frequency reached (band 0, vd = +0.7 V), GHz | >= 7.65 | 8.246 | 8.200 | 8.291 | blocks |
| least adjacent-band overlap, % of a band's span | >= 20 | 38.5 | 32.2 | 45.5 | blocks |
| lock band; Kv at the lock point, MHz/V of vtp - vtn | - | 3; 246 | 3; 173 | 4; 207 | blocks |
| supply pushing at the lock point, % of Kv | -20..20 | +7.2 | +9.1 | -10.9 | blocks |
| feedback chain's margin over f_high, % | >= 5 | 33.4 | 11.5 | 32.7 | blocks |
| reference spur, dBc | <= -45 | -103.3 | -96.2 | -99.2 | blocks |
| pump current a line (pump_cp.sp), uA | - | 24.35 | 20.13 | 29.32 | blocks |
| closed-loop bandwidth, worst of lock point and window ends, MHz (model) | 2.1..3.9 | 3.49 | 2.23 | 3.65 | blocks (pllmodel response) |
| closed-loop peaking, dB (model) | <= 1.5 | 0.97 | 0.90 | 1.05 | blocks (pllmodel response) |
| lock time from reset through the band search, us (model) | <= 40 | 18.6 | 18.6 | 18.6 | blocks (pllmodel lock) |
| static phase error at the loop's lock vd, nominal devices, ps | -30..30 | -1.4 | +1.5 | +2.2 | loop (its pump bench at the lock vd) |
| static phase error, worst of vd -0.7 V / lock vd / +0.7 V, nominal devices, ps | -30..30 | -2.2 | -5.1 | +2.3 | CI pump |
| static phase error over 10 mismatch samples a corner, ps | -30..30 | -15.3 .. +15.2 | -22.2 .. +20.9 | -11.5 .. +12.8 | CI pump, seeds 1-10 |
| transistor loop: phase step it starts from, ps | >= 200 | 270.1 | 269.4 | 270.0 | loop |
| transistor loop: largest phase error, last 50 reference cycles, ps | -30..30 | 6.2 | 8.8 | 2.3 | loop |
| model against the transistor loop, largest gap, % of the step | -20..20 | -14.9 | +7.8 | -9.9 | loop |
| the logic's SHORT count at lock less 8 (co-simulated logic) | 0 | 0 | 0 | 0 | loop |
| loop's settled mean less the pump bench at its lock vd, ps | -5..5 | +6.6 | -9.3 | -3.8 | loop (missed: on pending) |
| supply power of the loop at lock, mW | <= 36 | 14.5 | 12.1 | 16.8 | loop |
| transistor loop run time, s per us of loop | - | 2535 | 2507 | 2564 | loop (8 cores shared) |
| integrated jitter, ps rms (estimate) | <= 1.5 | not estimated | | | pending |

The logic bench (the loop model around the Verilated logic over its own spread of
oscillator, pump and filter parameters; CI) runs 62 cases with no failure; the monitor
reads a locked loop with 0.0000 % error and raises no false flag, and the Icarus reset test
leaves no unknown output (reset_unknown_outputs 0). CI at commit 58e7b1d gave the same
loop figures as the loop run above to the printed digit (lock_error 6.20 / 8.79 / 2.25 ps,
model_error_pct -14.95 / +7.79 / -9.99 %).

Not met or not built (each a row of `signoff/pending`): the jitter estimate (no jitter
figure is given), the logic's OpenROAD flow and its timing, area and power rows, the drawn
bank with its varactor bridge, and the planted fault cp_up_mirror, which the steered pump's
amplifiers absorb. The datasheet (`doc/datasheet.md`) has every figure with its run and
view, and what was and wasn't run; `doc/design_review.rst` maps each finding of the design
reviews to its test.

## Set-up and the two commands

The project needs the **`signoff`** command: it is the project's sign-off, which judges the
benches' figures against the locked limits (`signoff/pll.limits.toml`). Its last line is
the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything
that failed stands on `signoff/pending`. It also needs ngspice 45 with OSDI and the
XSPICE d_cosim shim for Icarus, Icarus Verilog, Verilator, Yosys with read_slang, and the
IHP SG13G2 kit under `$PDK_ROOT`, as this machine kind has them; g++, make and gawk are
installed from Debian's packages where missing (`.ci/setup`). On a fresh machine:

    make loop     # the main job: builds, then the whole transistor loop at the typical corner
    make test     # the tests: builds, the C++ tests, the logic's lint and synthesis, signoff
                  # run on each configuration in signoff/, then prints signoff/pending
                  # (CI runs this through .ci/run)

`make test` ends `SIGNOFF OPEN` while rows stand on `signoff/pending`. On a clean clone
with an empty HOME at commit 58e7b1d (`.ci/run`, 8 cores) it took 137 minutes (8233 s) and ended `SIGNOFF OPEN`: the build and
C++ tests about 1 minute, signoff's spec checks 99 minutes, its planted faults 37.5
minutes. signoff runs up to eight bench runs side by side, one bench after another: blocks
at the three corners beside its ten spur samples (18:05-18:34), then pump at the three
corners and its thirty mismatch samples (each sample three ngspice runs side by side,
18:34-18:57), with the three loop corners and the logic bench beside them from 18:51; the
loop is the critical path, 51-53 minutes a corner (2660-2742 s of simulation per us of
loop for its 850 ns settling run, against 1537 before the steered pump and the bias's
repair). This is over the 30 minutes CI aims at; a shorter loop run would not settle the
step's tail (row spe_agreement).
Other targets: `make blocks`, `make pump` (one bench at tt), `make plots` (the PNGs in
`doc/plots`, gnuplot), `make crossings` (each block's shortest bench at the crossings of
the specification's ranges, outside CI), `make cpp-test`, `make rtl-check`.

## Tree

```
cells/      one block a file; vco.spice and pll_top.spice are the levels above
benches/    ngspice decks (one measurement a deck) and the command benches signoff runs:
            blocks.sh, pump.sh, loop.sh, logic.sh; run_deck runs one deck in a folder of its
            own; cosim/ builds the logic for ngspice's d_cosim; crossings.sh (make crossings)
rtl/        the logic, one module a file (pll_logic.f lists them); tb/ the Icarus reset test
model/      C++: pllmeasure (edges, phase error, tuning, spur, overlap, power, counts),
            loopcalc, loop/ (pllmodel, the event-driven loop around the Verilated logic),
            logic_bench/ (the logic's self-checking bench), tests/
signoff/    pll.toml, the locked pll.limits.toml, pending
doc/        datasheet.md, design_review.rst, failures.md, pages/ (a page a block), plots/
tests/      cases/ (inputs the tests write or use), faults/ (planted bugs, each a patch
            that signoff applies to a copy)
```
