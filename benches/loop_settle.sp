Yamber-Tx loop settling run: transistor detector, pump, filter, bias and clock dividers around a behavioural oscillator and /30, the logic co-simulated
* The specification's second way for a settling run that the whole transistor loop would
* take past 30 minutes a corner: the oscillator and its feedback chain are behavioural
* (benches/behav/osc_div30.spice, fitted by benches/loop.sh to the lock band's tuning table
* at the corner); the rest is the loop's transistors (benches/behav/pll_top_behav.spice),
* with the bank's varactor bridge on the control lines. The ten reference cycles on
* transistors alone are benches/loop_tr10.sp.
* Start, pins and logic as in benches/loop.sp (benches/loop_pins.inc): the bias runs from
* the operating point, the lines and both C1 are preset at vcmc +/- (vd0/2 + dvp), the logic takes
* the bench's CTRL write (manual, the lock band) and TIMING write, and releases the
* detector (pfd_en) at tref0 + 54 ns; the detector first sees the reference edge of
* tref0 + 56 ns. The behavioural fb runs from t = 0 at f0 (the lines at vd0): its rising
* edges come at phi = 30 k, so ph0 sets the phase step at that first edge seen.
* Parameters (after the deck's body, by run_deck -p):
*   band   lock band (the bank's code, held by the logic)    vd0   lock vd of the table
*   trim   the pump-current trim code the logic's manual release takes (CTRL[8:7]; 0-3)
*   f0 kv kcm                                              the oscillator's fit
*   ph0    phase of the behavioural oscillator at t = 0 (cycles)
*   dvp    the lines' and C1's preset offset a half circuit (V): the step's start on the
*          loop's fast modes (pllmodel fast-start); 0 starts at lock
*   tref0  first reference edge at ref_in (s)   tstop  end of the run (s)
*   trst   release of the chip reset (s)         timing TIMING[7:0] written at C4 (cycles)
* Writes loop.txt (the detector's inputs, the lines, the supply, en and pfd_en) and
* logic.vcd (the logic's clock, release and SHORT register); benches/loop.sh measures them.
.include benches/div15_fb.spice
.include benches/behav/osc_div30.spice
.include benches/behav/pll_top_behav.spice
.param band=3 trim=1 vd0=0 f0=7.5e9 kv=200e6 kcm=0 ph0=0 dvp=0 tref0=4n tstop=1u trst=1.5n timing=4
X1 ref_in rstb en pfd_en preset band0 band1 band2 trim0 trim1 ck7g5_p ck7g5_n ck3g75 fb clk_logic fb_mon
+ vdd 0 pll_top_behav f0={f0} kv={kv} kcm={kcm} vd0={vd0} ph0={ph0}
* Supply.
Vdd vdd 0 {vdd}
* Reference: 250 MHz from the board through 50 ohm, 50 ps edges; held low until tref0.
Vref ref_src 0 pulse(0 {vdd} {tref0} 50p 50p 1.95n 4n)
Rref ref_src ref_in 50
* The chip reset, the outputs' loads and the co-simulated logic with its register writes.
.include benches/loop_pins.inc

* Preset control voltages: the lines and the filter's capacitors at vcmc +/- (vd0/2 + dvp);
* line and C1 alike, so no current flows through R while the detector is held. The
* behavioural oscillator's phase departure d starts at 0: left to the operating point,
* rshunt would hold it where its leak cancels the offset's current, and the oscillator
* would run at f0 at the preset vd.
.ic v(x1.vtp)={vdd/2+vd0/2+dvp} v(x1.vtn)={vdd/2-vd0/2-dvp}
+ v(x1.xlf.zp)={vdd/2+vd0/2+dvp} v(x1.xlf.zn)={vdd/2-vd0/2-dvp}
+ v(x1.xosc.d)=0
* 10 Gohm from every node to ground, as the transistor loop's deck.
.options method=trap rshunt=1e10
.csparam cs_tstop={tstop}
.save v(x1.ref) v(fb) v(x1.vtp) v(x1.vtn) i(vdd) v(en) v(pfd_en) v(trim0) v(trim1)
.control
set num_threads=1
* No 7.5 GHz node here: steps of at most 20 ps, the detector's and pump's edges setting
* their own by the truncation error at trtol 1 (XSPICE's setting). Against 10 ps steps
* the phase error moved by 0.2 ps at most over 400 ns at tt; trtol 7 moved it by 1.5 ps,
* 40 ps steps by 5 ps.
set xtrtol=1
tran 5p $&cs_tstop 0 20p
wrdata loop.txt v(x1.ref) v(fb) v(x1.vtp) v(x1.vtn) i(vdd) v(en) v(pfd_en) v(trim0) v(trim1)
eprvcd d_clk d_pfden d_en d_we d_a3 d_a2 d_a1 d_a0 d_r15 d_r4 d_r3 d_r2 d_r1 d_r0 > logic.vcd
rusage all
quit
.endc
.end
