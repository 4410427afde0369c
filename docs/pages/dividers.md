# Dividers, buffers and the reference path

Schematic view, transistor level (sg13_lv, rppd, cap_cmim), estimated wire loads. Every
figure below names its deck; each was run with `benches/run_deck DECK -c CORNER -o DIR
[-p ...]`. Benches stand in for the oscillator with a differential sine (0.4 V a side,
0.8 V diff, DC vdd, 50 ohm a side) and for `bias` with 100 uA sources.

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
Master-slave CML latches, tail 1.2 mA each (1:12 of ibn_cml, L 0.3), clock pair 12 um,
data pair 8 um, latch pair 8 um (gm R about 2), loads 475 ohm (0.5-0.55 V a side). The
tank couples in through 100 fF cap_cmim; clock gates biased at 0.79 vdd by an rppd divider
through 10 kohm (a clock pair at vdd DC would sit above the data pairs' sources).
Bench `div_cml.sp -p fin=...` (I into cml2cmos, Q into a second cml2cmos). The circuit is
symmetric: benches set the slave's state by .ic, or it stays balanced.

| corner | fin GHz | div2_ok | swing V diff pk-pk | Q phase deg | power mW | Cin fF/side |
|---|---|---|---|---|---|---|
| tt | 9.4 / 6.5 | 1 / 1 | 0.71 / 0.82 | 92.5 / 91.4 | 2.59 / 2.62 | 30.4 / 30.7 |
| ss_hot | 9.4 / 6.5 | 1 / 1 | 0.28 / 0.51 | 91.1 / 91.5 | 1.97 / 2.01 | 30.1 / 30.3 |
| ff_cold | 9.4 / 6.5 | 1 / 1 | 0.76 / 0.84 | 92.4 / 91.3 | 3.00 / 3.01 | 30.6 / 30.9 |

All six with the present cml2cmos as load (`benches/run_deck benches/div_cml.sp -c CORNER
-p fin=FIN`). The load costs swing (0.28 V at ss_hot, 9.4 GHz) and moves Q 1.5-2.5 deg off
90 deg.

## cml2cmos (cells/cml2cmos.spice)
Pair 8 um on a 0.8 mA tail (1:8 of ibn_buf, L 0.3) with a PMOS mirror load (8 um, L 0.13):
differential to single-ended, 0.4-0.8 V pk-pk at the high-impedance node y. y is coupled
by 100 fF cap_cmim onto an inverter (P 6 / N 3.6 um) whose 20 kohm rppd from output to
input holds it at its own switching point, then inverters of 10/6 and 16/9.6 um drive
ck3g75 (20 fF serialiser and div15). 12 MOS devices. Benches `div_chain.sp` (7.5 GHz) and
`div_c2c.sp -p fin=...` (div2_cml drives it, div15 and 20 fF load it).

| corner | duty % (div_chain) | delay I edge to ck3g75 ps | power mW (div_chain) | toggles at fin/2, fin 6.5 / 7.5 / 9.4 GHz (div_c2c) | duty % 6.5 / 9.4 GHz (div_c2c) |
|---|---|---|---|---|---|
| tt | 50.7 | 130 | 1.65 | yes / yes / yes | 50.9 / 50.8 |
| ss_hot | 51.3 | 178 | 1.32 | yes / yes / no | 50.8 / - |
| ff_cold | 50.7 | 104 | 1.92 | yes / yes / yes | 50.8 / 50.7 |

At ss_hot and 9.4 GHz div2_cml's I swing is 0.3 V diff pk-pk under this load, y swings
0.44 V pk-pk, and the first inverter, at its switching point with both devices near
threshold (1.14 V, 125 C), has a gain near 1 at 4.7 GHz: ck3g75 does not toggle. Not yet
met. The earlier rppd-loaded pair (900 ohm) coupled to a replica-biased inverter chain
stopped at ss_hot already at 7.5 GHz.

## div15 (cells/div15.spice)
TSPC: synchronous /3 on ck (A3' = not B3, B3' = nand(B3, not A3)), synchronous /5 on the
/3's buffered output (A5' = not B5, B5' = nand(C5, not A5), C5' = not A5), fb = not C5
(duty 2/5). Every state lies on or enters the cycle. rstb low pulls each flop's stage-2
node low: all outputs 1, with or without a clock. 64 devices.
Bench `div_div15.sp -p fck=4.7e9` (CMOS clock through 50 ohm, 30 ps edges): ratio 15.000
at ss_hot, tt and ff_cold; power 0.31 / 0.38 / 0.44 mW (ss_hot / tt / ff_cold).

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

## Chain (div_chain.sp, 7.5 GHz tank to fb and fb_mon)

| corner | chain_ratio | fb_mon_ratio | delay tank to fb ps (div2 + cml2cmos + div15) | fb rise / fall ps (20-80 %) | powers mW div2 / cml2cmos / div15 / div4_fb |
|---|---|---|---|---|---|
| tt | 30.000 | 4.000 | 434 (24 + 130 + 280) | 34.5 / 27.9 | 2.61 / 1.65 / 0.31 / 0.009 |
| ss_hot | 30.000 | 3.999 | 593 (24 + 178 + 390) | 47.6 / 40.2 | 2.01 / 1.32 / 0.26 / 0.008 |
| ff_cold | 30.000 | 4.000 | 334 (23 + 104 + 207) | 25.7 / 20.8 | 3.01 / 1.92 / 0.35 / 0.011 |

(`benches/run_deck benches/div_chain.sp -c CORNER`, with the present cml2cmos.)

The delay is traced edge by edge (tank rise, I rise, ck3g75 rise, a3 rise, ck5 rise, c5
fall, fb rise), each stage under its input period; a behavioural divider stands in with
fb rising this long after every 30th rising tank crossing.
