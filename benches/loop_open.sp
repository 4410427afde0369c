Yamber-Tx transistor loop held open: the feedback divider's period at a preset band and vd
* Every analog block is transistors (cells/pll_top.spice), held open: the detector in reset
* (pfd_en low) and the reference low, so the oscillator runs free at the preset control
* voltages through the real tank loads and dividers. benches/loop.sh trims the preset vd
* of the settling run (benches/loop.sp) by the feedback period measured here. The pins are
* the bench's here, not the logic's: the measurement is of the oscillator and dividers,
* with the band the settling run's logic sets at its release.
* When the tank starts, the varactors' mean charge changes: it lands on the lines (about
* +33 mV of vd at tt, +13 mV at ss_hot; the common mode -3 mV at ss_hot) and on the bridge
* taps (vbp down and vbn up 3-4 mV at tt), and the tail's swing lifts the gate of the
* oscillator's tail source (bt, +1.6 mV at tt) through its gate-drain capacitance. Each
* then drains: the lines into C1 through R in some 35 ns, the taps into the bias in some
* 50 ns, bt through its 100 ns filter. Counted on lines so kicked, the oscillator reads
* some 7 MHz fast at tt (schematic, tt, band 3). Two starts:
*   the kick run (kd = kc = 0, biasic = 0): the lines and C1 at vcmc +/- vd0/2, the taps
*     and bt at their operating point, as the ten-cycle and settling runs start;
*     benches/loop.sh reads the kicks from it;
*   the settled run: each kicked node preset its kick short of where it is to sit (the
*     lines at vd0 - kd and common mode vdd/2 - kc, the taps and bt at vbp_ic, vbn_ic and
*     bt_ic, C1 at vd0), so that once the tank has started the lines sit at vd0 with no
*     current in R, and the taps and bt at their operating point; the bench prints the
*     lines' mean and drift over the counting window.
* Parameters (after the deck's body, by run_deck -p):
*   band   lock band of the corner (0..7)        vd0    vtp - vtn the lines are to sit at
*   trim   the pump-current trim code (0-3)
*   kd     the lines' differential kick (V)      kc     their common-mode kick (V)
*   biasic 1: the taps and bt preset at vbp_ic, vbn_ic, bt_ic (V); 0: at their operating
*          point
*   trst   release of the dividers' reset (s)    tstop  end of the run (s)
* Writes loop_open.txt (fb, the lines, C1's nodes, the taps, bt); benches/loop.sh measures it
* with build/bin/pllmeasure.
X1 ref_in rstb en pfd_en preset band0 band1 band2 trim0 trim1 ck7g5_p ck7g5_n ck3g75 fb clk_logic fb_mon
+ vdd 0 pll_top
* Supply.
Vdd vdd 0 {vdd}
* Reference held low through the board's 50 ohm.
Vref ref_src 0 0
Rref ref_src ref_in 50
* Logic pins through a small kit driver's 1 kohm: enabled, dividers out of reset from
* trst, detector held, pump not preset, band fixed.
Ven en_src 0 {vdd}
Ren en_src en 1k
Vrst rst_src 0 pwl(0 0 {trst} 0 {trst+50p} {vdd})
Rrst rst_src rstb 1k
Vpen pen_src 0 0
Rpen pen_src pfd_en 1k
Vpre pre_src 0 0
Rpre pre_src preset 1k
Vb0 b0_src 0 {vdd*(band-2*floor(band/2))}
Vb1 b1_src 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2_src 0 {vdd*floor(band/4)}
Rb0 b0_src band0 1k
Rb1 b1_src band1 1k
Rb2 b2_src band2 1k
* the pump-current trim code the logic holds at the corner (trim, 0-3; benches/loop.sh)
Vt0 t0_src 0 {vdd*(trim-2*floor(trim/2))}
Vt1 t1_src 0 {vdd*floor(trim/2)}
Rt0 t0_src trim0 1k
Rt1 t1_src trim1 1k
* Loads as in the settling run (benches/loop.sp).
Cmux_p ck7g5_p 0 40f
Cmux_n ck7g5_n 0 40f
Cser ck3g75 0 20f
Clog_c clk_logic 0 10f
Clog_m fb_mon 0 10f
* Preset control voltages (less the kicks), tank kick and the /2's start state as in the
* settling run.
.param kd=0 kc=0 biasic=0 vbp_ic=0 vbn_ic=0 bt_ic=0
.ic v(x1.vtp)={vdd/2-kc+(vd0-kd)/2} v(x1.vtn)={vdd/2-kc-(vd0-kd)/2}
+ v(x1.xlf.zp)={vdd/2+vd0/2} v(x1.xlf.zn)={vdd/2-vd0/2}
+ v(x1.outp)={vdd+0.1} v(x1.outn)={vdd-0.1}
+ v(x1.q_p)={vdd} v(x1.q_n)={vdd-0.4}
* the taps and the tail's gate: a bench's start state only (the bias holds them; .ic
* releases them at t = 0)
.if (biasic == 1)
.ic v(x1.vbp)={vbp_ic} v(x1.vbn)={vbn_ic} v(x1.xvco.xcore.bt)={bt_ic}
.endif
.options method=trap rshunt=1e10
.csparam cs_tstop={tstop}
.save v(fb) v(x1.vtp) v(x1.vtn) v(x1.xlf.zp) v(x1.xlf.zn) v(x1.vbp) v(x1.vbn) v(x1.xvco.xcore.bt)
.control
set num_threads=1
* 2.4 ps steps, as the tuning bench: 50 a cycle up to 8.3 GHz.
tran 2.4p $&cs_tstop 0 2.4p
wrdata loop_open.txt v(fb) v(x1.vtp) v(x1.vtn) v(x1.xlf.zp) v(x1.xlf.zn) v(x1.vbp) v(x1.vbn) v(x1.xvco.xcore.bt)
rusage all
quit
.endc
.end
