* osc_div30: behavioural stand-in for the oscillator and its feedback chain (vco, div2_cml,
* cml2cmos, div15: the tank's 7.5 GHz to fb at 250 MHz), bench only. It serves the loop's
* settling run (benches/loop_settle.sp), which the whole transistor loop would take past
* 30 minutes a corner; the ten reference cycles on transistors (benches/loop_tr10.sp) show
* the transistor chain's count and correction.
*   phase, cycles:  phi = f0*t + ph0 + d,  dd/dt = kv*(vd - vd0) + kcm*(vcm - vdd/2)
*                   (vd = v(vtp) - v(vtn), vcm their mean; d held on 1 pF, so its node
*                   carries only the departure from f0, a few cycles a microsecond)
*   fb:             high while sin(2 pi phi/30) > 0: a rising edge at phi = 30 k, each edge
*                   a tanh of that sine, 10-90 % in tedge (tanh 0.8 at 1.0986, so the
*                   sine's gain is 2*1.0986*30/(2 pi f0 tedge)), through rout, the output
*                   resistance of div15's last inverter.
* Fitting (benches/loop.sh): f0 = 7.5 GHz at vd0, the lock vd of the lock band's tuning
* table at the corner, kv and kcm there (pllmeasure lock); ph0 places fb's edges.
* The control lines' load is not here: pll_top_behav puts the real bank on them.
.subckt osc_div30 vtp vtn fb vdd vss f0=7.5e9 kv=200e6 kcm=0 vd0=0 ph0=0 tedge=48p rout=200
.param gain={2*1.0986*30/(2*3.14159265*f0*tedge)}
Cph d vss 1p
Bph vss d I = 1e-12*({kv}*(v(vtp,vtn) - {vd0}) + {kcm}*(0.5*(v(vtp,vss) + v(vtn,vss)) - 0.5*v(vdd,vss)))
Bfb fbi vss V = 0.5*v(vdd,vss)*(1 + tanh({gain}*sin(2*3.14159265*({f0}*time + {ph0} + v(d,vss))/30)))
Rfb fbi fb {rout}
.ends osc_div30
