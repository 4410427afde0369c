Yamber-Tx transistor loop: ten reference cycles on transistors alone, started in lock with a phase step
* Every analog block is transistors (cells/pll_top.spice), started in lock: the lock band
* and the trimmed vd from the operating point (the oscillator runs in that band from t = 0),
* the detector released (pfd_en) 1 ns before the reference's first edge, which leads the
* feedback edge after it by the phase step. The pins are the bench's. These ten cycles
* show the transistor chain's count and the sign of its correction, and the loop's power
* in lock, beside the settling run (benches/loop_settle.sp, behavioural oscillator and /30);
* benches/loop.sh places tref0 from the open-loop run's feedback edges.
* Parameters (after the deck's body, by run_deck -p):
*   band   lock band of the corner (0..7)        vd0    vtp - vtn that gives 7.5 GHz there
*   trim   the pump-current trim code (0-3)
*   tref0  first reference edge at ref_in (s)    tstop  end of the run (s)
*   trst   release of the dividers' reset (s)    tpen   release of the detector (s)
* Writes tr10.txt (the detector's inputs, the lines, the tank, the supply current);
* benches/loop.sh measures it with build/bin/pllmeasure tr10 and power.
X1 ref_in rstb en pfd_en preset band0 band1 band2 trim0 trim1 ck7g5_p ck7g5_n ck3g75 fb clk_logic fb_mon
+ vdd 0 pll_top
* Supply.
Vdd vdd 0 {vdd}
* Reference: 250 MHz from the board through 50 ohm, 50 ps edges; held low until tref0.
Vref ref_src 0 pulse(0 {vdd} {tref0} 50p 50p 1.95n 4n)
Rref ref_src ref_in 50
* Logic pins through a small kit driver's 1 kohm: enabled, dividers out of reset from trst,
* the detector released at tpen, pump not preset, band fixed at the lock band.
Ven en_src 0 {vdd}
Ren en_src en 1k
Vrst rst_src 0 pwl(0 0 {trst} 0 {trst+50p} {vdd})
Rrst rst_src rstb 1k
Vpen pen_src 0 pwl(0 0 {tpen} 0 {tpen+50p} {vdd})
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
* Preset control voltages, tank kick and the /2's start state as in the settling run.
.ic v(x1.vtp)={vdd/2+vd0/2} v(x1.vtn)={vdd/2-vd0/2}
+ v(x1.xlf.zp)={vdd/2+vd0/2} v(x1.xlf.zn)={vdd/2-vd0/2}
+ v(x1.outp)={vdd+0.1} v(x1.outn)={vdd-0.1}
+ v(x1.q_p)={vdd} v(x1.q_n)={vdd-0.4}
.options method=trap rshunt=1e10
.csparam cs_tstop={tstop}
.save v(x1.ref) v(fb) v(x1.vtp) v(x1.vtn) v(x1.outp) v(x1.outn) i(vdd)
.control
set num_threads=1
* 2.4 ps steps, as the tuning bench: 50 a cycle up to 8.3 GHz.
tran 2.4p $&cs_tstop 0 2.4p
wrdata tr10.txt v(x1.ref) v(fb) v(x1.vtp) v(x1.vtn) v(x1.outp) v(x1.outn) i(vdd)
rusage all
quit
.endc
.end
