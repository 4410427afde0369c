* div30_behav: behavioural stand-in for the feedback chain div2_cml -> cml2cmos -> div15
* (the tank's 7.5 GHz to fb at 250 MHz), bench only; div4_behav below stands for div4_fb.
* Edge timing is analog and exact; only the count is digital:
*  - count: XSPICE divider on the tank's FALLING crossings (adc_bridge at v(inp,inn) = 0).
*    adc_bridge reports a crossing at the first time point after it (up to one step late),
*    so the count output qd changes 15-25 ps after a falling crossing, inside the tank's
*    negative half cycle (66 ps at 7.5 GHz), and never decides an edge's time;
*  - retime: a latch transparent while v(inp,inn) > 0 (a smooth tanh switch, 1 ps track
*    time) passes qd at the next RISING crossing, so fb follows the tank's zero crossing
*    to a fraction of a picosecond whatever the time step;
*  - edge: a slew-limited node ramps 0 -> 1 in tedge/0.832 (tedge is 10-90 %: the
*    ramp's soft ends make 10-90 % 0.832 of the whole ramp, as measured);
*  - delay: a matched lossless line supplies the rest of tdel (rising tank crossing to
*    fb crossing vdd/2), tdel - tedge/(2*0.832) - tint; tint = 0.8 ps is the latch's own
*    delay as measured in benches/behav/test_div30_behav.spice. tdel must exceed
*    tedge/1.664 + tint.
*  - output: vdd-level square through rout, the source impedance of the divider's last
*    inverter.
* The count starts at icount (1..30, XSPICE d_fdiv i_count): the first fb rising edge
* comes at the tank's rising crossing number 31 - icount after t = 0 when the tank starts
* at the top of its swing (vco_behav ph0 = 0.25), as the bench measures. rstb low holds fb low (the count
* itself runs on). Levels are referenced to vss = ground.
* Fitting: tdel from the divider chain's delay bench at the corner, tedge from fb's edge.
.subckt div30_behav inp inn rstb fb vdd vss
+ tdel=200p tedge=40p icount=30 vs=0.02 rout=200 tint=0.8p
* Count: falling crossings of the tank, divided by 30 (15 high, 15 low).
Ackf [%vd(inn inp)] [ckf] div30_adc_tank
Arst [%vd(rstb vss)] [rstd] div30_adc_cmos
Afd ckf qc div30_fdiv
Aand [qc rstd] qd div30_and
Adac [qd] [d] div30_dac
.model div30_adc_tank adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model div30_adc_cmos adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model div30_fdiv d_fdiv(div_factor=30 high_cycles=15 i_count={icount}
+ rise_delay=10p fall_delay=10p)
.model div30_and d_and(rise_delay=1p fall_delay=1p input_load=0)
.model div30_dac dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=5p t_fall=5p
+ input_load=0)
* Retime: latch node l (0..1) tracks d with 1 ps while the tank is in its positive half.
Cl l vss 1p
Bl vss l I = 1p/1p*0.5*(1 + tanh(v(inp,inn)/{vs}))*(v(d) - v(l,vss))
Rl l vss 1e12
* Edge: slew-limited ramp, 0 -> 1 in tedge/0.832.
Ce e vss 1p
Be vss e I = 1p/({tedge}/0.832)*tanh((v(l,vss) - v(e,vss))/0.05)
Re e vss 1e12
* Delay: matched line, output v(e)/2 delayed.
Bdl dl vss V = v(e,vss)
Rdl dl lin 50
Tdl lin vss lout vss z0=50 td={tdel - tedge/1.664 - tint}
Rtl lout vss 50
* Output: CMOS level through the last inverter's source impedance.
Bfb fbi vss V = v(vdd,vss)*min(max(2*v(lout,vss), 0), 1)
Rfb fbi fb {rout}
.ends div30_behav

* div4_behav: stand-in for div4_fb (fb -> fb_mon, 62.5 MHz) for the logic's clocks.
* Its edges may come up to one step late (adc_bridge): fb_mon times nothing analog.
.subckt div4_behav fb rstb fb_mon vdd vss tdel4=150p tedge4=40p
Ack [%vd(fb vss)] [ck] div4_adc
Arst [%vd(rstb vss)] [rstd] div4_adc
Afd ck qc div4_fdiv
Aand [qc rstd] qd div4_and
Adac [qd] [d] div4_dac
.model div4_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model div4_fdiv d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay={tdel4}
+ fall_delay={tdel4})
.model div4_and d_and(rise_delay=1p fall_delay=1p input_load=0)
.model div4_dac dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise={tedge4/0.8}
+ t_fall={tedge4/0.8} input_load=0)
Bfm fmi vss V = v(vdd,vss)*min(max(v(d), 0), 1)
Rfm fmi fb_mon 200
.ends div4_behav
