* vco_behav: behavioural stand-in for the 7.5 GHz oscillator (vco), bench only.
* Frequency of the control lines, phase integrated on a capacitor, differential sine
* at the tank's DC level (the coil's centre tap is at vdd):
*   vd  = v(vtp) - v(vtn),  vcm = (v(vtp) + v(vtn))/2
*   f   = f0 + kv*(vd - vd0) + kv2*(vd - vd0)^2 + kcm*(vcm - vdd/2)        [Hz]
*   phi = f0*t + ph0 + integral of (f - f0) dt                            [cycles]
*   outp, outn = vdd +/- (amp/2)*sin(2*pi*phi)      (amp: peak of v(outp) - v(outn))
* The nominal part f0*t is exact (the simulator's own time); the capacitor holds only
* the departure from f0, a few cycles to some hundred per microsecond, so the phase node
* stays small and converges to the simulator's absolute tolerances. Trapezoidal
* integration of a constant current is exact: no drift at constant control (bench:
* benches/behav/test_vco_behav.spice).
* Fitting: f0, vd0, kv, kv2 from the oscillator bench's tuning of the lock band at the
* corner; kcm from its common-mode run; amp from its differential swing.
.subckt vco_behav vtp vtn outp outn vdd vss
+ f0=7.5e9 kv=200e6 kcm=0 vd0=0 kv2=0 amp=0.8 ph0=0.25 cline=0.1p
* Control-line load: the bridge's varactors on their coupling caps, ~0.1 pF per line to vss.
Cl_vtp vtp vss {cline}
Cl_vtn vtn vss {cline}
* Phase departure in cycles: 1 pF charged by (f - f0)*1 pF, so dv/dt = f - f0 in cycles/s.
Cph ph vss 1p
Bph vss ph I = 1e-12*( {kv}*(v(vtp,vtn) - {vd0}) + {kv2}*(v(vtp,vtn) - {vd0})^2
+ + {kcm}*(0.5*(v(vtp,vss) + v(vtn,vss)) - 0.5*v(vdd,vss)) )
* No departure at the start, whatever the control: the op holds the node at 0.
.ic v(ph)=0
* Tank outputs: ideal sine sources (they stand for the tank's low resonant impedance
* against the divider's and buffer's input capacitance).
Boutp outp vss V = v(vdd,vss) + 0.5*{amp}*sin(2*pi*({f0}*time + {ph0} + v(ph,vss)))
Boutn outn vss V = v(vdd,vss) - 0.5*{amp}*sin(2*pi*({f0}*time + {ph0} + v(ph,vss)))
.ends vco_behav
