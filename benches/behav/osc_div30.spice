* osc_div30: behavioural stand-in for the oscillator and its feedback chain (vco, div2_cml,
* cml2cmos, div15: the tank's 7.5 GHz to fb at 250 MHz), bench only. It serves the loop's
* settling run (benches/loop_settle.sp), which the whole transistor loop would take past
* 30 minutes a corner; the ten reference cycles on transistors (benches/loop_tr10.sp) show
* the transistor chain's count and correction.
*   phase, cycles:  phi = f0*t + ph0 + d,  dd/dt = kv*(vd - vd0) + kcm*(vcm - vdd/2)
*                   (vd = v(vtp) - v(vtn), vcm their mean; d held on 1 pF, so its node
*                   carries only the departure from f0, a few cycles a microsecond)
*   fb:             the phase's square wave, high while sin(2 pi phi/30) > 0 (a rising
*                   edge at phi = 30 k; each edge a tanh of that sine, 10-90 % in tedge:
*                   tanh 0.8 at 1.0986, so the sine's gain is 2*1.0986*30/(2 pi f0 tedge)),
*                   through rout into div15's own output: two inverters that square it for
*                   the flop, the flop C5's output stage (its clock device held on) and the
*                   three tapered inverters, transistors as div15 draws them, so fb's edge
*                   at the detector is div15's (the pump bench drives fb the same way). A
*                   tanh edge through 200 ohm in their place put the loop's settled error
*                   at ss_hot 7.5 ps from the pump bench's (+9.4 against +1.9 ps); with
*                   these stages +1.9 to +3.0 ps (design failures).
* Fitting (benches/loop.sh): f0 = 7.5 GHz at vd0, the lock vd of the lock band's tuning
* table at the corner, kv and kcm there (pllmeasure lock); ph0 places fb's edges.
* The control lines' load is not here: pll_top_behav puts the real bank on them.
.subckt osc_div30 vtp vtn fb vdd vss f0=7.5e9 kv=200e6 kcm=0 vd0=0 ph0=0 tedge=48p rout=50
.param gain={2*1.0986*30/(2*3.14159265*f0*tedge)}
Cph d vss 1p
Bph vss d I = 1e-12*({kv}*(v(vtp,vtn) - {vd0}) + {kcm}*(0.5*(v(vtp,vss) + v(vtn,vss)) - 0.5*v(vdd,vss)))
Bfb fbi vss V = 0.5*v(vdd,vss)*(1 + tanh({gain}*sin(2*3.14159265*({f0}*time + {ph0} + v(d,vss))/30)))
Rfb fbi fs0 {rout}
* two inverters (the kit's inv_1 sizes) bring the edge to the flop's output stage
XMi1p f1 fs0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
XMi1n f1 fs0 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
XMi2p f2 f1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
XMi2n f2 f1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
* div15's last stages (benches/div15_fb.spice, included by benches/loop_settle.sp)
XFB f2 fb vdd vss div15_fb
.ends osc_div30
