* pfd: tri-state phase-frequency detector of two dynamic resettable latches (true single
* phase, D tied high), an AND with the enable (one OAI21) as the reset; its delay sets the overlap.
* up rises one NMOS stack and one inverter after ref rises; the reset clears both latches
* (rst -> a low -> n high -> outputs low). Overlap of up and dn = OAI21 + latch reset.
* Outputs: up/dn through a transmission gate and an inverter, upb/dnb through two
* inverters, so each complementary pair switches at the same time. en low holds rst high.
.subckt pfd ref fb en up upb dn dnb vdd vss
* ---- input buffers: two inverters an input, PMOS/NMOS 1.5u/1u, whose switching point is
* 0.50 VDD at every corner. The latches fire at about 0.7 VDD of their input: fed directly,
* a slow fb edge (div15's 4u/2u inverter into 45 fF) against a fast ref edge (refbuf's
* inv_8) moved the balance by 13 ps from the inputs' VDD/2 crossings (benches/pump.sp, tt).
* The buffers take each input at VDD/2 and give both latches the same edge.
XBR1P refn ref vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XBR1N refn ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XBR2P refi refn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XBR2N refi refn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XBF1P fbn fb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XBF1N fbn fb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XBF2P fbi fbn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XBF2N fbi fbn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* ---- ref latch. Minimum L throughout (speed); NMOS 2-stack 1 um for the fast fall of nu.
XU1 mu refi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU2 au rst mu vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU3 au rst vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XU4 nu au vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XU5 nu refi xu vss sg13_lv_nmos w=1u l=0.13u ng=1
XU6 xu au vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* ---- fb latch (same sizes)
XD1 md fbi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XD2 ad rst md vdd sg13_lv_pmos w=1u l=0.13u ng=1
XD3 ad rst vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XD4 nd ad vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XD5 nd fbi xd vss sg13_lv_nmos w=1u l=0.13u ng=1
XD6 xd ad vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* ---- reset: rst = not((nu or nd) and en), one OAI21.
* Sized 2x the latch devices: rst drives four gates and sets most of the overlap.
* The PMOS stack is split in two half-width stacks in opposite orders (nu over nd, nd over
* nu), so that the reset's delay does not depend on which latch fires last: one stack
* put the up/down gain mismatch at -2 % at every vd (benches/pump.sp).
XRP1 rpm nu vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XRP2 rst nd rpm vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XRP4 rpn nd vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XRP5 rst nu rpn vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XRP3 rst en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XRN1 rst nu rnm vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XRN2 rst nd rnm vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XRN3 rnm en vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* ---- output drivers, each pair aligned: up = inv(tg(nu)), upb = inv(inv(nu)).
* Last stage 2u/1u drives the pump's switch gates (~10 fF with wire).
XTUN tu vdd nu vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XTUP tu vss nu vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XOU1P up tu vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XOU1N up tu vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XOU2P bu nu vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XOU2N bu nu vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XOU3P upb bu vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XOU3N upb bu vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XTDN td vdd nd vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XTDP td vss nd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XOD1P dn td vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XOD1N dn td vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XOD2P bd nd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XOD2N bd nd vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XOD3P dnb bd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XOD3N dnb bd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* Estimated wire loads: the internal latch and reset nets (~10 um) and the outputs' run
* to the pump (~50 um).
Cw_nu nu vss 1f
Cw_nd nd vss 1f
Cw_rst rst vss 2f
Cw_up up vss 5f
Cw_upb upb vss 5f
Cw_dn dn vss 5f
Cw_dnb dnb vss 5f
.ends pfd
