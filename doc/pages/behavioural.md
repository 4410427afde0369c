# The settling run's behavioural oscillator and /30

The whole transistor loop costs about 2700-3000 s of simulation per µs of loop on these
machines (schematic, 2.4 ps steps, eight runs side by side: 61.6 s for 20 ns of
`benches/loop.sp` at tt, 3.2 Newton iterations a step, 87 % of the time in the PSP103
devices' loads). A settling run of 0.85-1 µs on it alone takes 40-50 minutes a corner,
over the 30 minutes the specification allows, so CI's loop bench uses the specification's
second way: the settling run with a behavioural oscillator and feedback divider, fitted to
their bench at the corner, and ten reference cycles on transistors alone, started in lock
a set phase off (`benches/loop_tr10.sp`), which show the transistor chain's count and the
sign of its correction. `make loop-transistor` runs the whole transistor settling run
outside CI.

| File | What it is |
|---|---|
| `benches/behav/osc_div30.spice` | `osc_div30 vtp vtn fb vdd vss`: the oscillator's phase from the control lines, and fb at phi/30 |
| `benches/behav/pll_top_behav.spice` | `pll_top_behav`: pll_top's ports, osc_div30 in place of vco, obuf, div2_cml, cml2cmos and div15 |
| `benches/loop_settle.sp` | the settling run's deck (its pins and logic: `benches/loop_pins.inc`, shared with `benches/loop.sp`) |

## osc_div30

    vd = v(vtp) - v(vtn),   vcm = (v(vtp) + v(vtn))/2
    phi = f0 t + ph0 + d,   dd/dt = kv (vd - vd0) + kcm (vcm - vdd/2)        (cycles)
    fbi = vdd/2 (1 + tanh(g sin(2 pi phi / 30)))  through rout = 50 ohm
    g   = 2 x 1.0986 x 30 / (2 pi f0 tedge)        (10-90 % in tedge = 48 ps)
    fb  = div15's own output, transistors: two inverters (the kit's inv_1 sizes), the flop
          C5's output stage with its clock device held on, the three tapered inverters,
          and div15's 1.5 fF at fb, as the pump bench drives fb

f0 = 7.5 GHz at vd0, the lock vd of the lock band's tuning table at the corner
(`benches/tuning.sh` lock mode, `pllmeasure lock`), with the table's Kv there and the lock
band's Kcm at vd = 0. The nominal part f0 t is the simulator's own time; the 1 pF node d carries only the departure
from f0. fb rises at phi = 30 k, so ph0 moves fb's edges by -ph0/f0: the bench sets it
from a placing run (below). A constant delay from the tank to fb only shifts the phase and
does not enter the loop's response; the output stages' own delay (about 0.3 ns at ss_hot)
is such a shift, which the placing run takes up. The detector, though, answers to fb's
edge as well as to its time: with a tanh edge through 200 ohm at fb in place of these
stages the loop settled at +9.4 ps at ss_hot where the pump bench, which drives fb through
the same stages, reads +1.9 ps (+1.9 to +3.0 ps with them; design failures).

The .ic sets d to 0: left to the operating point, the 10 Gohm rshunt would hold d where its
leak cancels the current of an offset preset (vd off vd0), and the oscillator would run at
f0 at the preset vd.

## pll_top_behav

Transistors from `cells/`: bias, refbuf, pfd, cp, lf, the bank with its varactor bridge at
the band's code on the control lines (its tank nodes held at vdd through the coil, not
oscillating, as in the pump and filter benches), div2_ref and div4_fb (the logic's
clk_logic and fb_mon). The bias's outputs to the oscillator, the /2, cml2cmos and obuf end
in diodes like their consumers' mirror diodes; pll_top's wire loads on the nets that are
left. The logic (`rtl/`) is co-simulated as in the transistor loop and counts fb_mon of the
transistor /4 (row divider_count); the count of the transistor /30 itself is
tr10_count_error, from the ten cycles on transistors.

## Steps

No 7.5 GHz node is left: steps of at most 20 ps, the detector's and pump's edges setting
their own by the truncation error at trtol 1. At tt over 400 ns of a 270 ps step (runs by
hand, `benches/run_deck benches/loop_settle.sp -c tt`, machine shared with other runs):

| max step, trtol | largest move of the phase error against 10 ps, trtol 1 | time points | wall s |
|---|---|---|---|
| 10 ps, 1 | - | 41 238 | 287 |
| 20 ps, 1 (the deck) | 0.2 ps | 26 410 | 238 |
| 20 ps, 7 | 1.5 ps | 21 350 | 181 |
| 40 ps, 7 | 5 ps | 12 314 | 128 |

## The placing run

The behavioural fb runs from t = 0 at f0 and does not depend on the reference before the
release. One run of the settling deck with ph0 = 0 to 1 ns after the first reference edge
the detector sees (tref0 + 56 ns) gives that edge and the fb edge before it; ph0 = -f0 s
then puts fb the lead (270 ps) behind it, s being the shift wanted (`benches/loop.sh` step
5). The run prints `osc_ph0_cycles` and measures the step it got (`phase_step_ps`).
