* refbuf: the 250 MHz reference from its pad-side source to the CMOS edge that pfd and
* div2_ref use. Two kit inverters: a small one (little load on ref_in's 50 ohm source)
* and a fan-out-4 one that drives pfd's ref input (10 fF), div2_ref's clock inverter and
* the wire with 25-35 ps edges.
.subckt refbuf ref_in ref vdd vss
* Input inverter: inv_2 (1.48/2.24 um), 5 fF on ref_in; sharpens the 50 ps source edge.
Xi1 refb ref_in vdd vss sg13g2_inv_2
* Output inverter: inv_8, four times inv_2, for 10 fF of pfd plus div2_ref and 10 fF of wire.
Xi2 ref refb vdd vss sg13g2_inv_8
* estimated wire load, between the inverters (a few um)
Cw_refb refb vss 0.5f
* estimated wire load, ref to pfd and div2_ref (about 100 um of M3)
Cw_ref ref vss 10f
.ends refbuf
