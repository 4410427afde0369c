* coil: centre-tapped differential coil of the 7.5 GHz tank, pi model.
* The kit has no inductor model for ngspice, so the coil is plain R, L, C and K
* (it stays outside the drawn bank).  Differential L = 2*Lh*(1+k) = 1.00 nH;
* Q = w*Ldiff/(2*Rs) = 47.1/4.28 = 11.0 at 7.5 GHz from the series R alone.
* a, b: coil ends (tank nodes); ct: centre tap (vco.spice ties it to vdd).
.subckt coil a b ct vdd vss
* Halves: 0.3125 nH each, coupled k = 0.6 (a spiral's turns), so the differential
* inductance is 2*0.3125n*1.6 = 1.0 nH and the common mode sees only Lh*(1-k).
* Both halves are written in the direction of the differential current (a to b)
* so that the positive k adds: Ldiff = 2*Lh + 2*M.
La a ia 0.3125n
Lb ib b 0.3125n
Kab La Lb 0.6
* Series loss: 2.142 ohm per half, 4.284 ohm across = w*Ldiff/11 at 7.5 GHz.
Ra ia ct 2.142
Rb ib ct 2.142
* Shunt C of each end to the substrate (15 fF, about 200 um of M7 track over field)
* and the substrate R under it (150 ohm to the vss ring): parallel loss 13.5 kohm
* a side at 7.5 GHz (27 kohm across), 2 % of the coil's own Rp = 518 ohm.
Csha a sa 15f
Rsuba sa vss 150
Cshb b sb 15f
Rsubb sb vss 150
.ends coil
