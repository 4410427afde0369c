# Yamber-Tx

Yamber-Tx is a 7.5 GHz integer-N charge-pump PLL, the transmit clock of a 15 Gb/s
half-rate serial transmitter, on IHP SG13G2 at 1.2 V +/- 5 % from -40 to 125 C: 250 MHz
in, N = 30, a 7.5 GHz CML clock out to the transmitter's 2:1 multiplexer and a 3.75 GHz
CMOS clock to its serialiser. Every analog block is a hand-written transistor-level SPICE
subcircuit on the kit's sg13_lv devices, rppd and cap_cmim. Its oscillator is tuned
differentially: a four-point bridge of MOS varactors, its halves biased on rppd taps
symmetric about VDD/2, so that noise common to the two control lines cancels instead of
becoming reference spur.

## Block diagram

```
            250 MHz                                     7.5 GHz                  obuf ──► ck7g5_p/n (CML, 40 fF a side)
ref_in ─► refbuf ─►┬─► PFD ─► up/dn ─► diff pump ─► diff filter ─► vtp/vtn ─► VCO ──┬──┘
                   │    ▲                 ▲ CMFB                  (bridge taps      │
                   │    │ fb 250 MHz      │ vcmc                   vbp/vbn)         ▼
                   │    └── TSPC ÷15 ◄── CML→CMOS ◄──────── CML ÷2 ◄────────────────┘
                   │                        └─► ck3g75 (CMOS 3.75 GHz, to the serialiser)
                   ├─► ÷2 (falling edge) ─► clk_logic 125 MHz ─► logic (not built yet)
          fb ─► ÷4 ─► fb_mon 62.5 MHz ──────────────────────────► logic ─► band[2:0], preset, en, pfd_en, rstb
beta-multiplier bias ─► VCO tail, CML, buffers; V/R ─► pump (22.4 uA); rppd string ─► vbp, vbn, vcmc = VDD/2
```

One block a file in `cells/`: `bias`, `refbuf`, `pfd`, `cp`, `lf`, `vco_core`, `bank`, `coil`,
`obuf`, `div2_cml`, `cml2cmos`, `div15`, `div2_ref`, `div4_fb`; the levels above them,
`vco.spice` and `pll_top.spice`, are included by the decks.

## Results

| Figure | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| lowest frequency reached (band 7, vd = -0.7 V), GHz | <= 7.35 | 6.794 | 6.648 | 6.935 | CI `blocks` |
| highest frequency reached (band 0, vd = +0.7 V), GHz | >= 7.65 | 8.310 | 8.212 | 8.365 | CI `blocks` |
| least adjacent-band overlap, % of a band's span | >= 20 | 40.0 | 28.9 | 47.1 | CI `blocks` |
| Kv at the lock point, MHz/V of vtp - vtn | - | 266 | 186 | 273 | CI `blocks` |
| Kcm (common mode), MHz/V; Kcm/Kv | - | -3.5; -1.3 % | +3.2; +1.4 % | -22.8; -8.4 % | CI `blocks` |
| reference spur, dBc | <= -45 | -102.9 | -103.0 | -91.6 | CI `blocks` |
| reference spur, worst of 10 mismatch samples, dBc | <= -45 | -90.7 | | | CI `blocks`, seeds 1-10 |
| static phase error, nominal, ps | -30..30 | -2.7 | -3.4 | -1.8 | CI `pump` |
| static phase error, worst of 10 mismatch samples, ps | -30..30 | -14.0 | -18.7 | -10.0 | CI `pump`, seeds 1-10 |
| up/dn overlap, ps | - | 157 | 211 | 113 | CI `pump` |
| transistor loop: phase step it starts from, ps | >= 200 | 246 | 219 | 263 | CI `loop` |
| transistor loop: largest phase error, last 50 reference cycles, ps | -30..30 | 18.3 | 10.2 | 9.0 | CI `loop` |
| supply power of the loop at lock, mW | <= 36 | 13.0 | | | CI `loop` |
| simulation time of the transistor loop, s per us | - | 1537 | 1502 | 1492 | CI `loop` (8 cores shared) |
| bandwidth / peaking, MHz / dB (hand calculation) | 2.1-3.9 / <= 1.5 | 3.34 / 0.73 | 2.30 / 0.81 | 3.48 / 0.82 | `loopcalc`; the model's rows are pending |

CI is `make test` (`signoff run signoff/pll.toml`) on a clean clone at commit d78d89a, which
ended `SIGNOFF OPEN`: every row built is met, and the rest stand on `signoff/pending`. The
same run at commit 449d6eb (scripts and documents changed since, no circuit) gave the same
figures.
R1's figure, the technique's: Kcm/Kv = -1.3 % at tt (the bridge's halves cancel the common
mode to 1.3 % of the differential gain; nominal devices, large-signal, from frequency).

Every figure is from the schematic (transistors, kit models, estimated wire loads); no
block is drawn yet. The logic, the loop model and the layout are not built yet: their rows
stand on `signoff/pending`, as does every other row not met. The datasheet
(`docs/datasheet.md`) has every figure with its run, and what was and wasn't run.

## Set-up and the two commands

The project needs the `signoff` command (the project's sign-off; its last line is the
verdict, and only `SIGNOFF PASS` is signed off), ngspice 45 with OSDI, and the IHP SG13G2
kit under `$PDK_ROOT`, as this machine kind has them; the rest (g++, make, gawk) is
installed from Debian's packages where it is missing.

    make loop     # the main job: builds, then the whole transistor loop at the typical corner
    make test     # the tests: builds, the C++ tests, signoff run on each configuration in
                  # signoff/, then prints signoff/pending (CI runs this through .ci/run)

`make test` ends `SIGNOFF OPEN` while rows stand on `signoff/pending`; it took 33 minutes
on 8 cores (the three transistor loops, run side by side, take 22 minutes each). Other targets: `make blocks`, `make pump` (one bench at tt), `make plots`
(the PNGs in `docs/plots`, gnuplot), `make cpp-test`.

## Tree

```
cells/      one block a file; vco.spice and pll_top.spice are the levels above
benches/    ngspice decks (one measurement a deck), blocks.sh and loop.sh (the command
            benches), run_deck (runs one deck in a folder of its own), behav/ (the
            behavioural oscillator and dividers of the fallback settling run)
model/      C++: pllmeasure (edges, frequency, phase error, tuning, spur, overlap, power),
            loopcalc (third-order closed-loop response), their tests
signoff/    pll.toml, the locked pll.limits.toml, pending
docs/       datasheet.md, review.md, failures.md, pages/ (a page a block), plots/
tests/      cases/ (inputs the tests use), faults/ (planted bugs, each a patch signoff applies to a copy)
```
