* obuf: 7.5 GHz CML output buffer from the tank nodes to ck7g5_p/n (the transmitter's 2:1
* multiplexer, 40 fF a side). One differential pair with rppd loads: it keeps the
* multiplexer's load and kickback off the tank. Its gates sit on the tank nodes (DC at
* vdd through the coil's centre tap), so the tail node rests near 0.6 V and the drains
* about 0.35 V above it: no level shift is needed in a single pair.
* Measured (div_obuf.sp, 0.4 V a side at 7.5 GHz, 40 fF a side): swing 0.88-0.92 V diff
* pk-pk; input capacitance per side 13-14 fF over the cycle (13.5-15.6 fF small-signal at
* the resting point); supply power 2.3-2.9 mW (ss_hot-ff_cold), 2.6 mW at tt.
.subckt obuf inp inn ibn_ob outp outn vdd vss
* Mirror input: 100 uA from bias at 25 uA/um (Vgs about 0.5 V, Vdsat about 0.12 V);
* L = 0.3 um, over twice minimum, for a 1:24 copy that holds over the tail's range.
XMb ibn_ob ibn_ob vss vss sg13_lv_nmos w=4u l=0.3u ng=2
* Tail: 2.4 mA (1:24), about 3 mW with the mirror at 1.2 V (budget about 3 mW); at
* 2.2 mA the swing was 0.73 V diff pk-pk at ss_hot.
XMt tail ibn_ob vss vss sg13_lv_nmos w=96u l=0.3u ng=48
* Pair: 8 um, steered nearly fully by the tank's 0.4 V a side; no wider, since its gates
* load the tank (about 13 fF a side measured, see div_obuf.sp).
XM1 outn inp tail vss sg13_lv_nmos w=8u l=0.13u ng=4
XM2 outp inn tail vss sg13_lv_nmos w=8u l=0.13u ng=4
* Loads: 215 ohm (0.75 square + heads at w = 6 um), 0.5 V a side at 2.4 mA; with 40 fF
* and the drains (about 55 fF) the pole sits at 13 GHz, 1.8 times the 7.5 GHz clock.
XR1 vdd outp vss rppd w=6u l=4.5u
XR2 vdd outn vss rppd w=6u l=4.5u
* estimated wire load, tail and pair (a few um of M1/M2)
Cw_tail tail vss 1f
* estimated wire load, outputs to the cell edge (about 20 um of M3; the multiplexer's own
* wires are in its 40 fF)
Cw_outp outp vss 2f
Cw_outn outn vss 2f
.ends obuf
