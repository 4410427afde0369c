# Behavioural oscillator and dividers, and the behavioural loop

Bench-only stand-ins (never in `cells/`): the specification's fallback settling run
("the settling run with behavioural oscillator and dividers, fitted to their benches at
that corner") closes the loop on them, with bias, refbuf, pfd, cp and lf as transistors.

| File | What it is |
|---|---|
| `benches/behav/vco_behav.spice` | `vco_behav vtp vtn outp outn vdd vss`: tuning law, integrated phase, sine at the tank |
| `benches/behav/div30_behav.spice` | `div30_behav inp inn rstb fb vdd vss` (the ÷2, CML→CMOS, ÷15 chain) and `div4_behav fb rstb fb_mon vdd vss` |
| `benches/behav/test_vco_behav.spice` | phase accuracy over 1 µs at constant control |
| `benches/behav/test_div30_behav.spice` | count, delay, edge and duty of the divider against the tank's crossings |
| `benches/behav/standin_{refbuf,pfd,cp,lf}.spice` | stand-ins that `loop_behav.sh` uses only for a block missing from `cells/` |
| `benches/loop_behav.sp`, `benches/loop_behav.sh` | the loop deck and its runner (fit, parameters, run time) |

## Oscillator: `vco_behav`

    vd  = v(vtp) - v(vtn),   vcm = (v(vtp) + v(vtn))/2
    f   = f0 + kv (vd - vd0) + kv2 (vd - vd0)^2 + kcm (vcm - vdd/2)
    phi = f0 t + ph0 + ∫ (f - f0) dt                  (cycles)
    outp, outn = vdd ± (amp/2) sin(2π phi)            (amp: peak of v(outp) - v(outn))

The nominal part `f0*time` is the simulator's own time, exact; a 1 pF capacitor charged by
`(f - f0)·1 pF` holds only the departure from f0 (a few to a few hundred cycles per µs), so
the phase node stays small and trapezoidal integration of a constant current is exact.
The op holds that node at 0 (`.ic` inside the subcircuit), whatever the control. Each
control line carries `cline` = 0.1 pF to vss (the bridge's varactors on their coupling
caps). Outputs are ideal sine sources at the tank's DC (vdd), so the real div2_cml can be
driven by them too.

## Divider: `div30_behav`

Edge times are analog and exact; only the count is digital.

1. Count: an XSPICE `adc_bridge` at v(inp,inn) = 0 clocks a `d_fdiv` (÷30, 15 high) on
   the tank's *falling* crossings. adc_bridge reports a crossing at the first time point
   after it (up to one step late), so the count output changes 15–25 ps after a falling
   crossing, inside the negative half cycle, and never sets an edge's time.
2. Retime: a latch transparent while v(inp,inn) > 0 (tanh switch 20 mV wide, 1 ps track
   time constant) passes the count at the next *rising* crossing.
3. Edge: a slew-limited node ramps 0→1 in `tedge/0.832` (10–90 % = tedge).
4. Delay: a matched lossless line carries the rest of `tdel` (rising tank crossing to fb at
   vdd/2): `tdel - tedge/1.664 - 0.8 ps`; `tdel` must exceed `tedge/1.664 + 0.8 ps`.
5. Output: `vdd`-level square through `rout` = 200 Ω.

All XSPICE delays are set (1 ps bridges, 10 ps divider). The count starts at `icount`
(1..30): the first fb rising edge comes at the tank's rising crossing `31 - icount` (the
tank starting at the top of its swing). `rstb` low holds fb low; the count itself runs on.
Levels are referenced to vss = ground. `div4_behav` is a plain XSPICE ÷4 (its edges may
be a step late: fb_mon times nothing analog).

## Their benches (tt)

| Figure | Value | Run |
|---|---|---|
| phase drift at 1 µs, constant control (f = 7.5587 GHz, kv, kv2, kcm all active) | 4.9e-8 relative (0.048 ps at crossing 7400; limit 1e-6) | `benches/run_deck benches/behav/test_vco_behav.spice -o build/beh/test_vco` |
| tank rising crossings per fb cycle (edges 2–20) | 30, every cycle | `benches/run_deck benches/behav/test_div30_behav.spice -o build/beh/test_div30` |
| tank crossing to fb at vdd/2, set 200 ps | 199.97 to 200.01 ps (7.36 GHz) | same |
| fb 10–90 %, set 40 ps | 40.07 to 40.13 ps | same |
| fb duty | 0.4998 to 0.5000 | same |
| fb_mon period | 120.001 tank cycles (4 × 30) | same |

## The loop: `benches/loop_behav.sp`

`bias`, `refbuf`, `pfd`, `cp`, `lf` from `cells/` (the real ones; a missing block gets its
stand-in), `vco_behav`, `div30_behav` (icount = 20), `div4_behav`. The bias's outputs to
the behavioural blocks end in NMOS diodes like their consumers'; ref loads a kit inverter
(div2_ref's clock input); estimated wire loads as in `pll_top`. Reference: 250 MHz through
50 Ω, 50 ps edges, into refbuf. Start: `.ic` on vtp, vtn = vdd/2 ± vd0/2 (the filter's
internal nodes follow in the op, as no current flows in its resistors), so the oscillator
starts at f0; the pfd's en is released at 0.3 ns through two kit inverters; fb's first edge
comes at the tank's 11th rising crossing + tdel, and the reference's first edge `dt_ps`
earlier (at refbuf's input). Steps ≤ 2.5 ps (53 a cycle at 7.5 GHz), trap, reltol 1e-3.

Printed: `phase_step_ps` (first fb edge minus first ref edge at the pfd, vdd/2), and
`lock_error_ps` (the signed fb − ref of largest magnitude over the last 50 of 201
reference cycles), both from one trig/targ measure per cycle (two absolute times near
0.8 µs would keep only 0.1 ps); the error every 10 cycles, `settle_10ps_ns` and
`settle_30ps_ns` (the last cycle beyond 10 and 30 ps), the control lines at the end.
Written: `phase_err.txt` (cycle, time, error of every cycle) and `loop.txt`
(`v(ref) v(fb) v(vtp) v(vtn) i(vdd)` linearised on a 5 ps grid, 15.6 MB for 0.8 µs;
`wstep=10p` halves it). `i(vdd)` is the transistor blocks' supply only.

    benches/loop_behav.sh OUTDIR [-c CORNER] [tuning=DIR] [divchain=LOG] [NAME=VALUE]...

`tuning=DIR` fits the oscillator to `benches/tuning.sh`'s `tuning.tsv` and `osc.tsv` at the
same corner (lock band = the band whose vd = 0 point is nearest 7.5 GHz; a parabola through
its three points nearest the 7.5 GHz crossing gives vd0, kv and kv2; kcm from its two
common-mode points; amp from its point nearest vd0; f0 = 7.5 GHz). `divchain=LOG` takes
tdel = `chain_delay_ps` and tedge = 4/3 × `fb_rise_ps` (20–80 % to 10–90 %) from
`benches/div_chain.sp`'s log. Given NAME=VALUE pairs win. The deck has no `.param`
defaults of its own (run_deck puts `-p` values ahead of the deck, and a later `.param`
wins): the script holds them (f0 7.5e9, kv 200e6, kcm 0, kv2 0, vd0 0, amp 0.8, tdel 200p,
tedge 40p, dt_ps 300, ncyc 200, wstep 5p).

## Settling runs (cells/ as of the runs, no stand-in; oscillator fitted per corner)

Commands: `bash benches/loop_behav.sh build/beh/lb_tt tuning=build/osc/tune_tt
divchain=build/div/chain_tt/div_chain.log dt_ps=300`; the same with `-c ff_cold`,
`tune_ff`, `chain_ff_cold`; `-c ss_hot tuning=build/osc/tune_ss` (its divider log held no
delay: tdel 200 ps, tedge 40 ps), dt_ps = 300. The ss_hot run with dt_ps = 340 stopped at
0.34 µs (ngspice terminated from outside) and gave no figure.

| Corner | lock band, vd0, kv, kv2, kcm, amp | tdel, tedge | phase_step_ps | error at 0.16 / 0.4 / 0.6 / 0.8 µs (ps) | lock_error_ps | run s per µs |
|---|---|---|---|---|---|---|
| tt | 3, −91.8 mV, 265.0 MHz/V, 15.3 MHz/V², −3.3 MHz/V, 1.06 V | 462.7, 46.0 ps | 226.8 | −30.0 / −11.3 / −8.9 / −6.9 | −8.87 | 724 |
| ff_cold | 4, 13.2 mV, 267.8 MHz/V, 8.4 MHz/V², −25.5 MHz/V, 1.07 V | 354.3, 34.3 ps | 244.1 | −26.8 / −9.9 / −6.4 / −4.0 | −6.35 | 770 |
| ss_hot (dt 300) | 3, 159.9 mV, 230.3 MHz/V, −55.4 MHz/V², 3.4 MHz/V, 1.04 V | 200, 40 ps | 199.6 | −0.5 / 6.6 / 7.8 / 9.5 | +9.50 | 705 |

At tt and ff_cold the error undershoots to −27…−30 ps at 0.16 µs and then decays on the
loop's slow pole (the zero at 0.23 MHz with ζ ≈ 1.5: 0.38 ωn, τ ≈ 0.6 µs), so the last 50
cycles still carry its tail. At ss_hot the error turns positive after 0.24 µs and is still
rising at 0.8 µs (+9.5 ps): the transistor pfd and pump hold a static phase error there.
With dt_ps = 300 the ss_hot step is 199.6 ps (refbuf is slower there), under the 200 ps
row, so the script's default is now dt_ps = 340.

Run time: 705–770 s per µs of loop (0.8 µs in 9.4–10.3 min), 332 k steps (≤ 2.5 ps), about
1.8 ms a step for the ~110 PSP devices of bias, refbuf, pfd, cp, the diode loads and the
logic inverters, plus 11 rppd and 9 cap_cmim; the behavioural elements cost little. The
XSPICE devices make ngspice lower trtol to 1; steps grew 4 % over the 321 k that 2.5 ps
needs.

Line common mode (from `loop.txt`): tt 623.5 mV against vcmc 600.2 mV (last 10 ns), with
the pump events kicking it by up to 8 mV a cycle; ff_cold 639.7 against 630.9 mV; ss_hot
571.4 against 570.4 mV.
