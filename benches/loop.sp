Yamber-Tx transistor loop: settling from preset band and control voltages after a phase step
* Every analog block is transistors (cells/pll_top.spice). The logic's pins are driven as
* the logic holds them during a settling run: enabled, dividers out of reset from trst, the
* detector released (pfd_en) 1 ns before the first reference edge, pump not preset, band
* fixed at the corner's lock band. Parameters (after the deck's body, by run_deck -p):
*   band   lock band of the corner (0..7)        vd0    vtp - vtn that gives 7.5 GHz there
*   tref0  first reference edge at ref_in (s)    tstop  end of the run (s)
*   trst   release of the dividers' reset (s)   tpen   release of the detector (s)
* Prints nothing itself; benches/loop.sh measures loop.txt with build/bin/pllmeasure.
X1 ref_in rstb en pfd_en preset band0 band1 band2 ck7g5_p ck7g5_n ck3g75 fb clk_logic fb_mon
+ vdd 0 pll_top
* Supply.
Vdd vdd 0 {vdd}
* Reference: 250 MHz from the board through 50 ohm, 50 ps edges; held low until tref0.
Vref ref_src 0 pulse(0 {vdd} {tref0} 50p 50p 1.95n 4n)
Rref ref_src ref_in 50
* Logic pins through the logic's output resistance (about 1 kohm for a small kit driver).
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
* Loads: the transmitter's 2:1 multiplexer and its wires (40 fF a side), the serialiser's
* clock input (20 fF), the logic's clock inputs (10 fF each).
Cmux_p ck7g5_p 0 40f
Cmux_n ck7g5_n 0 40f
Cser ck3g75 0 20f
Clog_c clk_logic 0 10f
Clog_m fb_mon 0 10f
* Preset control voltages: the lines and the filter's capacitors start at vcmc +/- vd0/2;
* the tank is kicked so that it starts within a few cycles; the /2's slave latch starts
* in a set state (a symmetric latch can otherwise sit balanced).
.ic v(x1.vtp)={vdd/2+vd0/2} v(x1.vtn)={vdd/2-vd0/2}
+ v(x1.xlf.zp)={vdd/2+vd0/2} v(x1.xlf.zn)={vdd/2-vd0/2}
+ v(x1.outp)={vdd+0.1} v(x1.outn)={vdd-0.1}
+ v(x1.q_p)={vdd} v(x1.q_n)={vdd-0.4}
* 10 Gohm from every node to ground (rshunt): at ff_cold a dynamic node of the /15 stopped
* the run with 'timestep too small' without it; it adds 0.1 nA at 1 V.
.options method=trap rshunt=1e10
.csparam cs_tstop={tstop}
.save v(x1.ref) v(fb) v(x1.vtp) v(x1.vtn) i(vdd)
.control
set num_threads=1
* 2.4 ps steps, as the tuning bench: 50 a cycle up to 8.3 GHz.
tran 2.4p $&cs_tstop 0 2.4p
wrdata loop.txt v(x1.ref) v(fb) v(x1.vtp) v(x1.vtn) i(vdd)
rusage all
quit
.endc
.end
