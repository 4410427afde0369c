* div2_cml: CML divide-by-2 of the 7.5 GHz tank, two rppd-loaded latches in master-slave.
* inp/inn sit on the tank nodes (DC at vdd through the coil's centre tap, 0.8-1 V diff).
* A clock pair whose gates sat at vdd would put the tail node above the data pairs'
* sources, so the tank couples in through cap_cmim and the clock gates are biased at
* 0.85*vdd from an rppd divider. I (master) and Q (slave) outputs are 90 degrees apart.
* Bias: ibn_cml is a copy of the bias's threshold-over-rppd current, 125 uA at tt, about
* 0.85-1.17 x that with slow devices and 0.66 x with fast devices at 125 C: slow corners
* need the current for the latches' gain and swing up to 9 GHz; with fast devices at
* 125 C the latches, given more than about 110 uA, run on their own and lose the lock to
* a weak input (0.375 V a side at 7.5 GHz). See doc/failures.md, Dividers.
.subckt div2_cml inp inn ibn_cml i_p i_n q_p q_n vdd vss
* ---- bias
* Mirror input: 125 uA from bias at 15.6 uA/um (Vgs about 0.5 V): the tails' Vdsat stays
* near 0.1 V, below the 0.13-0.25 V the tail node sits at; L = 0.3 um, over twice minimum.
XMb ibn_cml ibn_cml vss vss sg13_lv_nmos w=8u l=0.3u ng=4
* Clock-gate bias vbck = 0.85*vdd (1.02 V at 1.2 V, 0.97 V at 1.14 V), 21 uA: at 0.79*vdd
* the tails sat at 0.08-0.13 V (triode) with slow devices at 1.14 V.
XRbt vdd vbck vss rppd w=0.5u l=16.4u
XRbb vbck vss vss rppd w=0.5u l=93.2u
* Coupling: 100 fF (8.2 um square, 1.5 fF/um^2) against about 40 fF of clock gates a side
* passes 0.7 of the tank swing.
XCcp inp ckp cap_cmim w=8.2u l=8.2u
XCcn inn ckn cap_cmim w=8.2u l=8.2u
* Gate feeds: 10 kohm each; with the 100 fF coupling the high pass sits at 0.16 GHz.
XRgp vbck ckp vss rppd w=0.5u l=19u
XRgn vbck ckn vss rppd w=0.5u l=19u
* ---- master latch: tracks while ckp is high; outputs i_p, i_n
* Tail: 1.5 mA at tt (1:12); two latches and the bias take 3.3 mW of the 4 mW budget.
XMmt tm ibn_cml vss vss sg13_lv_nmos w=96u l=0.3u ng=24
* Clock pair: 20 um steers the 1.5 mA (75 uA/um when on) with the clock at the gates;
* wide, so that its Vgs leaves the tail above its Vdsat at 125 C and 1.14 V (12 um left
* the tail node at 0.08-0.13 V).
XMmc1 ma ckp tm vss sg13_lv_nmos w=20u l=0.13u ng=10
XMmc2 mb ckn tm vss sg13_lv_nmos w=20u l=0.13u ng=10
* Data pair (D = slave's inverted output): 12 um, 60 uA/um at balance.
XMmd1 i_n q_n ma vss sg13_lv_nmos w=12u l=0.13u ng=6
XMmd2 i_p q_p ma vss sg13_lv_nmos w=12u l=0.13u ng=6
* Latch pair: 12 um, gm*R about 2 at 125 C with bcs loads (8 um lost the state there with
* 100 uA; at 6 um with 330 ohm, gm*R near 1, the latch did not hold its state at tt).
XMml1 i_n i_p mb vss sg13_lv_nmos w=12u l=0.13u ng=6
XMml2 i_p i_n mb vss sg13_lv_nmos w=12u l=0.13u ng=6
* Loads: 475 ohm (1.75 squares + heads); with about 35 fF an output the time constant is
* 17 ps against the 53 ps half period at 9.4 GHz.
XRm1 vdd i_p vss rppd w=2u l=3.5u
XRm2 vdd i_n vss rppd w=2u l=3.5u
* ---- slave latch: tracks while ckn is high; outputs q_p, q_n (same sizes as the master)
XMst ts ibn_cml vss vss sg13_lv_nmos w=96u l=0.3u ng=24
XMsc1 sa ckn ts vss sg13_lv_nmos w=20u l=0.13u ng=10
XMsc2 sb ckp ts vss sg13_lv_nmos w=20u l=0.13u ng=10
XMsd1 q_n i_p sa vss sg13_lv_nmos w=12u l=0.13u ng=6
XMsd2 q_p i_n sa vss sg13_lv_nmos w=12u l=0.13u ng=6
XMsl1 q_n q_p sb vss sg13_lv_nmos w=12u l=0.13u ng=6
XMsl2 q_p q_n sb vss sg13_lv_nmos w=12u l=0.13u ng=6
XRs1 vdd q_p vss rppd w=2u l=3.5u
XRs2 vdd q_n vss rppd w=2u l=3.5u
* estimated wire load, latch outputs (about 30 um of M2 each between the latches)
Cw_i_p i_p vss 2f
Cw_i_n i_n vss 2f
Cw_q_p q_p vss 2f
Cw_q_n q_n vss 2f
* estimated wire load, clock gates (about 20 um to two latches)
Cw_ckp ckp vss 1.5f
Cw_ckn ckn vss 1.5f
.ends div2_cml
