* div15: TSPC divide-by-15 of ck3g75, a synchronous divide-by-3 clocked by ck, then a
* synchronous divide-by-5 clocked by the divide-by-3. fb rises once every 15 ck cycles, a
* fixed chain of gate delays after a rising ck edge (ck -> a3 -> a3b -> ck5 -> c5 -> fb).
* Flip-flops are true single-phase (Yuan-Svensson): stage 1 a static gate with a clocked
* PMOS in its pull-up (node x), stage 2 precharged while the clock is low (node y),
* stage 3 out = x sampled at the rising edge. Each stage-1 gate is inverting, so a flop's
* next state is out' = G(inputs).
*   divide-by-3 (clock ck):   A3' = not(B3),  B3' = nand(B3, A3b),  A3b = not(A3)
*     cycle (A3,B3): 01 -> 00 -> 11 -> 01; every state is on it
*   divide-by-5 (clock ck5 = a3 buffered twice):
*     A5' = not(B5), B5' = nand(C5, A5b), C5' = not(A5), A5b = not(A5)
*     cycle (A5,B5,C5): 101 -> 110 -> 010 -> 011 -> 001; all 8 states end on it
*   fb = not(C5): C5 = 1,0,0,1,1, so fb rises once a cycle (duty 2/5).
* Reset: rstb low pulls every flop's y low through an NMOS, which sets out = 1 with or
* without the clock (the reset NMOS is twice as strong as y's clocked PMOS). Reset state
* A3B3 = 11 (on the cycle), A5B5C5 = 111 (enters the cycle at the next ck5 edge).
* Flop sizes (all flops alike): stage 1 PMOS 1.2 um (1.6 um clocked PMOS over a NAND),
* NMOS 0.8 um alone or 1.2 um stacked; stage 2 NMOS 2 um stacked, precharge PMOS 0.8 um,
* so y falls early in the clock's high phase; stage 3 PMOS 2.4 um, so the output rises
* fully before y precharges again as the clock falls (the output can rise only while the
* clock is high); stage 3 NMOS 1.2 um stacked. Reset NMOS 0.8 um, twice the 0.8 um
* precharge PMOS. The divide-by-3's flops, at the full 3.75 GHz, precharge y through
* 1.6 um (reset 1.6 um): at 0.8 um y reached only 0.85 V within ck's low phase at ss_hot
* above 4.2 GHz, b3 fell half-way, and the /3 ran as /4 (benches/div_margin.sp).
.subckt div15 ck rstb fb vdd vss
* ---- reset inverter (rst = not rstb), minimum: it drives five 0.8 um gates
XMrip rst rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMrin rst rstb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
* ================= divide-by-3, clock ck
* ---- flop A3: out a3 = not(b3) sampled
XMa3s1p p_a3 b3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMa3s1c x_a3 ck p_a3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMa3s1n x_a3 b3 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMa3s2p y_a3 ck vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XMa3s2n y_a3 x_a3 m_a3 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMa3s2c m_a3 ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMa3s3p a3 y_a3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
XMa3s3c a3 ck n_a3 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMa3s3n n_a3 y_a3 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMa3r y_a3 rst vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
* ---- a3b = not(a3): one NAND input of B3; small, so that a3 charges fully within ck's
* high phase (a 3 um inverter here made a3 stop at 0.85 V and the divide-by-3 skip a state
* at tt)
XMa3bp a3b a3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XMa3bn a3b a3 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
* ---- flop B3: out b3 = nand(b3, a3b) sampled
XMb3s1pa p_b3 b3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMb3s1pb p_b3 a3b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMb3s1c x_b3 ck p_b3 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XMb3s1na x_b3 b3 q_b3 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMb3s1nb q_b3 a3b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMb3s2p y_b3 ck vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XMb3s2n y_b3 x_b3 m_b3 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMb3s2c m_b3 ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMb3s3p b3 y_b3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
XMb3s3c b3 ck n_b3 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMb3s3n n_b3 y_b3 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMb3r y_b3 rst vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
* ---- ck5 = not(a3c), a3c = not(a3): the divide-by-5's clock, nine clocked gates (about
* 12 fF), through an inverter of its own, so that a3b drives only B3's NAND: with the ck5
* buffer on a3b, a3b fell too late for B3's stage 1 at ss_hot above 4.2 GHz (the /3 ran
* as /4, then /2; benches/div_margin.sp)
XMa3cp a3c a3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMa3cn a3c a3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMk5p ck5 a3c vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMk5n ck5 a3c vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
* ================= divide-by-5, clock ck5 (1.25 GHz at the nominal 3.75 GHz ck)
* ---- flop A5: out a5 = not(b5) sampled
XMa5s1p p_a5 b5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMa5s1c x_a5 ck5 p_a5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMa5s1n x_a5 b5 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMa5s2p y_a5 ck5 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XMa5s2n y_a5 x_a5 m_a5 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMa5s2c m_a5 ck5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMa5s3p a5 y_a5 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
XMa5s3c a5 ck5 n_a5 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMa5s3n n_a5 y_a5 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMa5r y_a5 rst vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
* ---- a5b = not(a5), minimum: one NAND input
XMa5bp a5b a5 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XMa5bn a5b a5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* ---- flop B5: out b5 = nand(c5, a5b) sampled
XMb5s1pa p_b5 c5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMb5s1pb p_b5 a5b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMb5s1c x_b5 ck5 p_b5 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XMb5s1na x_b5 c5 q_b5 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMb5s1nb q_b5 a5b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMb5s2p y_b5 ck5 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XMb5s2n y_b5 x_b5 m_b5 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMb5s2c m_b5 ck5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMb5s3p b5 y_b5 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
XMb5s3c b5 ck5 n_b5 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMb5s3n n_b5 y_b5 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMb5r y_b5 rst vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
* ---- flop C5: out c5 = not(a5) sampled
XMc5s1p p_c5 a5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMc5s1c x_c5 ck5 p_c5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMc5s1n x_c5 a5 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMc5s2p y_c5 ck5 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XMc5s2n y_c5 x_c5 m_c5 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMc5s2c m_c5 ck5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMc5s3p c5 y_c5 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
XMc5s3c c5 ck5 n_c5 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMc5s3n n_c5 y_c5 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMc5r y_c5 rst vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
* ---- fb = not(c5) through three inverters tapered by about 2.5: fb's load is pfd's input
* buffer, div4_fb's clock inverter and pll_top's 150 um wire (about 40 fF in all). A single
* 4u/2u inverter on the flop's slow dynamic output gave fb a 90 ps edge against ref's 48 ps,
* and the detector's latches, firing high on their inputs, put the balance 16 ps early
* (pump bench, tt). The first stage keeps the flop's load at 2.4 um of gate (was 6 um);
* the last is sized for an edge near ref's. Two more stage delays in the feedback path
* only shift where the loop settles; the phase error is taken at the detector's inputs.
XMf1p fb1 c5 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XMf1n fb1 c5 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMf2p fb2 fb1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMf2n fb2 fb1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMfbp fb fb2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMfbn fb fb2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* estimated wire load, ck across the divide-by-3 (about 20 um)
Cw_ck ck vss 1.5f
* estimated wire load, ck5 across the divide-by-5 (about 30 um)
Cw_ck5 ck5 vss 2f
* estimated wire load, fb to the cell edge (about 20 um; the route to pfd and div4_fb is
* in their loads)
Cw_fb fb vss 1.5f
.ends div15
