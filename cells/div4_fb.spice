* div4_fb: fb_mon = fb / 4, two toggles. fb's rising edge is the one the pfd uses, so the
* first toggle is clocked by fbb = not fb (a falling-edge flop on fbb is a rising-edge
* flop on fb); the second toggles on the first's falling edge. fb_mon's edges therefore
* follow fb's rising edges by a fixed delay, 2 ns from clk_logic's at lock.
* Each toggle is a falling-edge true single-phase flip-flop (the N-type dual of
* Yuan-Svensson's TSPC, 9 devices and a reset PMOS); a kit flip-flop is 32 devices in the
* closed loop's every step.
*   stage 1 (clock high): x = not q; stage 2: y pre-discharged while the clock is high,
*   y = not x as it falls; stage 3 (clock low): q = not y = x. So q' = not q.
* Reset: rstb low pulls each y high through a PMOS: q1 = q2 = 0, fb_mon = 1, with or
* without fb.
.subckt div4_fb fb rstb fb_mon vdd vss
* clock inverter: fbb; minimum-plus, its input is fb's only load here (2.5 fF)
XMcp fbb fb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMcn fbb fb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
* ---- toggle 1, clock fbb (falls at fb's rising edge); out q1
XM1s1n n1_1 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM1s1nc x1 fbb n1_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM1s1p x1 q1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XM1s2n y1 fbb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XM1s2pc p2_1 fbb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XM1s2px y1 x1 p2_1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XM1s3n q1 y1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM1s3pc p3_1 fbb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XM1s3py q1 y1 p3_1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
* reset PMOS: 1.6 um against y1's 0.4 um pre-discharge NMOS
XM1r y1 rstb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
* ---- toggle 2, clock q1 (its falling edge, every second fb rising edge); out q2
XM2s1n n1_2 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM2s1nc x2 q1 n1_2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM2s1p x2 q2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XM2s2n y2 q1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XM2s2pc p2_2 q1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XM2s2px y2 x2 p2_2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XM2s3n q2 y2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM2s3pc p3_2 q1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XM2s3py q2 y2 p3_2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XM2r y2 rstb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
* output inverter: fb_mon drives the logic (10 fF) and keeps that load off q2, which
* floats while q1 is high
XMop fb_mon q2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMon fb_mon q2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* estimated wire load, q1 between the toggles and q2 (a few um each)
Cw_q1 q1 vss 0.5f
Cw_q2 q2 vss 0.5f
* estimated wire load, fb_mon to the cell edge (about 20 um)
Cw_fb_mon fb_mon vss 1.5f
.ends div4_fb
