* cml2cmos: div2_cml's I outputs (CML, 3.25-4.7 GHz) to the CMOS clock ck3g75.
* A differential pair with a PMOS mirror load (differential to single-ended) turns the
* 0.3-0.9 V diff pk-pk CML clock into a 0.6-0.8 V pk-pk swing at y, a high-impedance node.
* y is coupled by cap_cmim onto the first inverter, whose input and output are tied by a
* resistor: it rests at its own switching point whatever the corner, so the clock crosses
* the threshold at its mid-point (duty near 50 %). Two inverters then drive div15 and the
* serialiser (20 fF). An rppd-loaded pair feeding self-biased inverters gave 0.34-0.4 V
* pk-pk at the first inverter at ss_hot, where an inverter at its switching point has a
* gain near 1 at 3.75 GHz (both devices near threshold at 1.14 V, 125 C): ck3g75 stopped.
.subckt cml2cmos inp inn ibn_buf ck3g75 vdd vss
* Mirror input: 100 uA from bias at 25 uA/um; L = 0.3 um, over twice minimum.
XMb ibn_buf ibn_buf vss vss sg13_lv_nmos w=4u l=0.3u ng=2
* Tail: 0.8 mA (1:8); 1 mA gave no more swing at y (the pair's gain, not its current,
* sets it) and cost 0.24 mW.
XMt tail ibn_buf vss vss sg13_lv_nmos w=32u l=0.3u ng=16
* Pair: 8 um, 50 uA/um at balance. inn's side is the mirror's diode, inp's drives y, so y
* falls as inp rises and ck3g75 (three inversions on) rises with inp. y's swing feeds back
* on inp through Cgd: a 16 um pair took div2_cml's swing from 0.3 to 0.2 V pk-pk a side.
XM1 dm inn tail vss sg13_lv_nmos w=8u l=0.13u ng=4
XM2 y inp tail vss sg13_lv_nmos w=8u l=0.13u ng=4
* Mirror load: 8 um at 0.4 mA each, minimum L so the diode node's pole (about 5 ps) keeps
* y's rising and falling edges alike.
XMpd dm dm vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMpm y dm vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
* Coupling 100 fF (8.2 um square) against the first inverter's 15-20 fF: 0.85 of y's
* swing reaches x. y's own DC (0.4-0.5 V at ss_hot) sits below the inverter's switching
* point (0.57 V); fed DC, ck3g75's duty was off and the chain stopped at ss_hot.
XCc y x cap_cmim w=8.2u l=8.2u
* Self-bias: 20 kohm (0.5 x 38 um) from z to x. Seen from x it is 20 kohm over the
* inverter's gain (a few kohm), against the 100 fF's 0.4 kohm at 3.75 GHz; with the 100 fF
* the bias settles in a few 0.1 ns.
XRf z x vss rppd w=0.5u l=38u
* First inverter: P 6 um over N 3.6 um (ratio 1.67) rests near vdd/2; it carries a
* standing current at its switching point, the price of the self-bias.
XMzp z x vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMzn z x vss vss sg13_lv_nmos w=3.6u l=0.13u ng=2
* Second inverter: 1.67 x the first, fan-out under 2 so its edge stays fast at ss_hot.
XMwp w z vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
XMwn w z vss vss sg13_lv_nmos w=6u l=0.13u ng=2
* Output inverter: drives 20 fF (serialiser) plus div15's clock gates (about 12 fF) and
* the wire; fan-out 1.6 from w.
XMop ck3g75 w vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
XMon ck3g75 w vss vss sg13_lv_nmos w=9.6u l=0.13u ng=4
* estimated wire load, internal nodes of the buffer (a few um each)
Cw_y y vss 1f
Cw_x x vss 0.5f
Cw_z z vss 1f
Cw_w w vss 1f
* estimated wire load, output to div15 and the serialiser (about 50 um of M3)
Cw_ck3g75 ck3g75 vss 5f
.ends cml2cmos
