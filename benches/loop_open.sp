Yamber-Tx transistor loop held open: the feedback divider's period at a preset band and vd
* Every analog block is transistors (cells/pll_top.spice), held open: the detector in reset
* (pfd_en low) and the reference low, so the oscillator runs free at the preset control
* voltages through the real tank loads and dividers. benches/loop.sh trims the preset vd
* of the settling run (benches/loop.sp) by the feedback period measured here. The pins are
* the bench's here, not the logic's: the measurement is of the oscillator and dividers,
* with the band the settling run's logic sets at its release.
* Parameters (after the deck's body, by run_deck -p):
*   band   lock band of the corner (0..7)        vd0    preset vtp - vtn
*   trst   release of the dividers' reset (s)    tstop  end of the run (s)
* Writes loop_open.txt (fb, the lines); benches/loop.sh measures it with build/bin/pllmeasure.
X1 ref_in rstb en pfd_en preset band0 band1 band2 ck7g5_p ck7g5_n ck3g75 fb clk_logic fb_mon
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
* Loads as in the settling run (benches/loop.sp).
Cmux_p ck7g5_p 0 40f
Cmux_n ck7g5_n 0 40f
Cser ck3g75 0 20f
Clog_c clk_logic 0 10f
Clog_m fb_mon 0 10f
* Preset control voltages, tank kick and the /2's start state as in the settling run.
.ic v(x1.vtp)={vdd/2+vd0/2} v(x1.vtn)={vdd/2-vd0/2}
+ v(x1.xlf.zp)={vdd/2+vd0/2} v(x1.xlf.zn)={vdd/2-vd0/2}
+ v(x1.outp)={vdd+0.1} v(x1.outn)={vdd-0.1}
+ v(x1.q_p)={vdd} v(x1.q_n)={vdd-0.4}
.options method=trap rshunt=1e10
.csparam cs_tstop={tstop}
.save v(fb) v(x1.vtp) v(x1.vtn)
.control
set num_threads=1
* 2.4 ps steps, as the tuning bench: 50 a cycle up to 8.3 GHz.
tran 2.4p $&cs_tstop 0 2.4p
wrdata loop_open.txt v(fb) v(x1.vtp) v(x1.vtn)
rusage all
quit
.endc
.end
