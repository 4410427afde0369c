# Dividers, buffers and the reference path

Schematic view, transistor level (sg13_lv, rppd, cap_cmim), estimated wire loads. Every
figure below names its deck and its run; the single decks were run with `benches/run_deck
DECK -c CORNER -o DIR [-p ...]` (run_deck's headers). Benches stand in for the oscillator
with a differential sine (0.4 V a side, 0.8 V diff, DC vdd, 50 ohm a side unless named)
and for `bias` with 100 uA sources, except div_chain and div_margin, which take the real
bias cell.

Which design a table is from: the chain margin and chain tables are the present circuit
(the /2 and the bias after the crossings' repair, div15 driving fb through three tapered
inverters). obuf, refbuf and div2_ref have not changed since their tables were run. The
div2_cml table and the div_c2c columns of the cml2cmos table are from the earlier /2
(1.2 mA tails, pairs 12 / 8 / 8 um, clock gates at 0.79 VDD) and were not re-run; the
div_div15 figures are from the earlier /15 flops, as said there.

## obuf (cells/obuf.spice)
One NMOS pair (8 um, L 0.13) on the tank nodes, 215 ohm rppd loads, 2.4 mA tail (1:24
mirror of ibn_ob, L 0.3). Gates at vdd DC put the tail near 0.6 V, no level shift needed.
Load pole R(40 fF + 15 fF) = 13 GHz. Bench `div_obuf.sp` (7.5 GHz, 40 fF a side).

| corner | swing V diff pk-pk | Cin fF/side (cycle / small-signal) | power mW |
|---|---|---|---|
| tt | 0.92 | 13.5 / 14.7 | 2.63 |
| ss_hot | 0.88 | 12.9 / 13.5 | 2.29 |
| ff_cold | 0.90 | 14.2 / 15.6 | 2.93 |

## div2_cml (cells/div2_cml.spice)
Master-slave CML latches, tail 1.5 mA each at tt (1:12 of ibn_cml, 125 uA, a copy of the
bias's threshold-over-rppd current; L 0.3), clock pair 20 um, data pair 12 um, latch pair
12 um (gm R about 2 at 125 C with bcs loads), loads 475 ohm. The tank couples in through
100 fF cap_cmim; clock gates biased at 0.85 vdd by an rppd divider through 10 kohm (a clock
pair at vdd DC would sit above the data pairs' sources; at 0.79 vdd the tails sat in
triode with slow devices at 1.14 V).
Bench `div_cml.sp -p fin=...` (I into cml2cmos, Q into a second cml2cmos). The circuit is
symmetric: benches set the slave's state by .ic, or it stays balanced.

| corner | fin GHz | div2_ok | swing V diff pk-pk | Q phase deg | power mW | Cin fF/side |
|---|---|---|---|---|---|---|
| tt | 9.4 / 6.5 | 1 / 1 | 0.71 / 0.82 | 92.5 / 91.4 | 2.59 / 2.62 | 30.4 / 30.7 |
| ss_hot | 9.4 / 6.5 | 1 / 1 | 0.28 / 0.51 | 91.1 / 91.5 | 1.97 / 2.01 | 30.1 / 30.3 |
| ff_cold | 9.4 / 6.5 | 1 / 1 | 0.76 / 0.84 | 92.4 / 91.3 | 3.00 / 3.01 | 30.6 / 30.9 |

All six with the earlier /2 (1.2 mA tails from a 100 uA source, pairs 12 / 8 / 8 um,
clock gates at 0.79 vdd) and the present cml2cmos as load (`benches/run_deck
benches/div_cml.sp -c CORNER -p fin=FIN`); not re-run with the present /2. The load cost
that /2 swing (0.28 V at ss_hot, 9.4 GHz) and moved Q 1.5-2.5 deg off 90 deg.

## cml2cmos (cells/cml2cmos.spice)
Pair 8 um on a 0.8 mA tail (1:8 of ibn_buf, L 0.3) with a PMOS mirror load (8 um, L 0.13):
differential to single-ended, 0.4-0.8 V pk-pk at the high-impedance node y. y is coupled
by 100 fF cap_cmim onto an inverter (P 6 / N 3.6 um) whose 20 kohm rppd from output to
input holds it at its own switching point, then inverters of 10/6 and 16/9.6 um drive
ck3g75 (20 fF serialiser and div15). 12 MOS devices. Benches `div_chain.sp` (7.5 GHz) and
`div_c2c.sp -p fin=...` (div2_cml drives it, div15 and 20 fF load it).

| corner | duty % (div_chain) | delay I edge to ck3g75 ps (div_chain) | power mW (div_chain) | toggles at fin/2, fin 6.5 / 7.5 / 9.4 GHz (div_c2c, earlier /2) | duty % 6.5 / 9.4 GHz (div_c2c, earlier /2) |
|---|---|---|---|---|---|
| tt | 50.0 | 133 | 1.74 | yes / yes / yes | 50.9 / 50.8 |
| ss_hot | 50.1 | 173 | 1.44 | yes / yes / no | 50.8 / - |
| ff_cold | 50.1 | 105 | 2.06 | yes / yes / yes | 50.8 / 50.7 |

The div_chain columns are the present circuit (the chain table below, same runs). In
div_c2c at ss_hot and 9.4 GHz the earlier /2's I swing was 0.3 V diff pk-pk under this
load, y swung 0.44 V pk-pk, and the first inverter, at its switching point with both
devices near threshold (1.14 V, 125 C), had a gain near 1 at 4.7 GHz: ck3g75 did not
toggle in that bench (0.4 V a side, 100 uA ideal bias sources). With the real bias and the
tank's least swing at ss_hot (0.43 V a side in the blocks run) the present chain divides
by 30 up to 9.14 GHz (chain margin below). The earlier rppd-loaded pair (900 ohm) coupled
to a replica-biased inverter chain stopped at ss_hot already at 7.5 GHz.

## div15 (cells/div15.spice)
TSPC: synchronous /3 on ck (A3' = not B3, B3' = nand(B3, not A3)), synchronous /5 on the
/3's buffered output (A5' = not B5, B5' = nand(C5, not A5), C5' = not A5), fb = not C5
(duty 2/5). Every state lies on or enters the cycle. rstb low pulls each flop's stage-2
node low: all outputs 1, with or without a clock. 70 devices.

fb = not C5 through three inverters tapered by about 2.5 (1.6u/0.8u, 4u/2u, 8u/4u), into
the detector's input, div4_fb and pll_top's fb wire. The first stage loads the flop with
2.4 um of gate (6 um before); the last gives fb a 48.5 ps rising edge (10-90 %) against
ref's 48.2 ps at pfd's input (tt; the pump bench's circuit, page "Bias, detector, pump and
filter", section pfd). The single 4u/2u inverter it replaces gave 90.1 ps, and the
detector's latches, which fire high on their inputs, put the balance about 11 ps early at
tt (pump bench). The two added stages lengthen the /15's delay (chain table) and only
shift where the loop settles.

The /3 runs at the full ck (3.75 GHz at lock, 4.1 GHz at ss_hot's f_high) and sets the
chain's limit. Its critical loop in one ck period: ck rises → A3's stage 2 discharges y_a3
→ a3 rises → a3b falls → B3's stage 1 pulls x_b3 up (during ck low) before the next rising
ck. Its flops precharge y through 1.6 µm (reset NMOS 1.6 µm, twice as strong), so that y
reaches vdd within ck's low phase at ss_hot; a3b drives only B3's NAND, and the /5's clock
buffer hangs on an inverter of its own (a3c, 1.2/0.6 µm) on a3. With 0.8 µm precharge and
the ck5 buffer on a3b the /3 ran as /4 above 7.8 GHz at ss_hot, as /2 above 8.4 GHz with
1.6 µm precharge alone (see failures).
Bench `div_div15.sp -p fck=4.7e9` (CMOS clock through 50 ohm, 30 ps edges): ratio 15.000
at ss_hot, tt and ff_cold; power 0.31 / 0.38 / 0.44 mW (ss_hot / tt / ff_cold); these are
the earlier flops' figures (0.8 µm precharge), not re-run. With cml2cmos's own edges (60-70
ps at ss_hot) the earlier flops failed at 3.9 GHz; see the chain margin below.

## div2_ref, div4_fb (cells/div2_ref.spice, cells/div4_fb.spice)
Falling-edge TSPC toggles (N-type dual of Yuan-Svensson, 9 devices), reset by a PMOS on
stage 2 from rstb directly, and an output inverter: div2_ref 12 devices, div4_fb 24
(an fb inverter so the first toggle acts on fb's rising edge). Kit flip-flops (32 devices
each) were not used: they would cost loop simulation time in every step.

## refbuf (cells/refbuf.spice)
sg13g2_inv_2 then sg13g2_inv_8. Bench `div_refbuf.sp` (250 MHz, 50 ohm, 50 ps edges).

| corner | refbuf delay rise / fall ps | div2_ref delay ps (ref fall to clk_logic) | clk_logic period ns | div2_ref_ok |
|---|---|---|---|---|
| tt | 74 / 84 | 154 | 8.000 | 1 |
| ss_hot | 99 / 110 | 211 | 8.000 | 1 |
| ff_cold | 58 / 63 | 110 | 8.000 | 1 |

## Chain margin (div_margin.sp, div_margin.sh; in blocks)
The chain as pll_top builds it (CML /2, cml2cmos, TSPC /15; the /2's Q outputs into 12 fF,
ck3g75 into the serialiser's 20 fF and 20 fF of wire, fb into 30 fF of wire, the detector's
fb input and div4_fb), the real bias cell, and the tank stood in for by a differential sine
of the tank's least swing at the corner (blocks passes amp_diff_min / 2 from its tuning
table: 0.514 / 0.430 / 0.552 V a side at tt / ss_hot / ff_cold in the blocks run)
through 50 ohm a side; rstb rises at 1 ns. A run divides by 30 when fb's third and fourth periods (the first ends a
partial count, the /5 enters its cycle during the second) are both 30 tank cycles within
0.05. The search: 7.5 GHz (must divide; its ck3g75 duty and the powers are printed), then
11 GHz (if it divides, 11 GHz is printed as a lower bound), then four steps of bisection
(219 MHz at the end), and more while the bracket still lies either side of the row's
limit, 1.05 f_high, so that a run on each side decides the row; div_fmax_ghz is the
highest frequency that divided (a lower bound to within the last step). The table below
is from the earlier six-step search (55 MHz). blocks
prints div_margin_pct = 100 × (div_fmax / f_high − 1), f_high from its own tuning table.

| corner | div_fmax GHz | f_high GHz | div_margin % | duty % (7.5 GHz) | /2 mW | cml2cmos mW | tank a side, V |
|---|---|---|---|---|---|---|---|
| tt | ≥ 11.0 | 8.246 | ≥ 33.4 | 49.9 | 3.43 | 1.74 | 0.514 |
| ss_hot | 9.141 | 8.200 | 11.5 | 50.0 | 2.54 | 1.44 | 0.430 |
| ff_cold | ≥ 11.0 | 8.291 | ≥ 32.7 | 49.9 | 4.19 | 2.05 | 0.552 |

Run: blocks, `signoff sim signoff/pll.toml blocks --corner tt,ss_hot,ff_cold --samples 0`
(signoff's headers), the present circuit, schematic. Row `div_margin` (at least 5 %) is met
at the three corners, least 11.5 % at ss_hot, where the bisection ended between 9.141 GHz
(divides) and 9.195 GHz (fails). Before the /15's change to 1.6 µm precharge the same
search gave 10.89 GHz at tt and 7.77 GHz at ss_hot (−5.3 %), with the earlier /2 and bias.
About one minute at tt and ff_cold (two runs), 3.5 minutes at ss_hot (eight), earlier
figures.

## Chain (div_chain.sp, 7.5 GHz tank to fb and fb_mon)

| corner | chain_ratio | fb_mon_ratio | delay tank to fb ps (div2 + cml2cmos + div15) | fb rise / fall ps (20-80 %) | powers mW div2 / cml2cmos / div15 / div4_fb |
|---|---|---|---|---|---|
| tt | 29.999 | 4.000 | 523 (27 + 133 + 364) | 34.4 / 32.3 | 3.42 / 1.74 / 0.35 / 0.009 |
| ss_hot | 30.000 | 3.999 | 706 (33 + 173 + 501) | 48.0 / 46.5 | 2.54 / 1.44 / 0.30 / 0.008 |
| ff_cold | 29.999 | 4.000 | 393 (21 + 105 + 267) | 24.7 / 24.1 | 4.18 / 2.06 / 0.40 / 0.011 |

(`benches/run_deck benches/div_chain.sp -c CORNER`, run_deck's headers, the present
circuit, schematic: the real bias, 0.4 V a side. ck3g75's duty 50.0 / 50.1 / 50.1 %.
The /15's delay is 51-98 ps longer than with the single fb inverter (292 / 403 / 216 ps
then, with the earlier /2 and bias): the two added stages. In this deck fb carries a
10 fF stand-in for the detector's input and 30 fF of wire; with the single inverter it
read 34.5 ps (20-80 %) at tt where the pump bench, with the detector's own input on fb,
read 90 ps (10-90 %). The edge at the detector is the pump bench's (div15 above).)

The delay is traced edge by edge (tank rise, I rise, ck3g75 rise, a3 rise, ck5 rise, c5
fall, fb rise), each stage under its input period; a behavioural divider stands in with
fb rising this long after every 30th rising tank crossing.
