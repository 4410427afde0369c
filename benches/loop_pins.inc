* loop_pins.inc: the loop's pins around its top (pll_top, or benches/behav/pll_top_behav.spice),
* included by benches/loop.sp (all transistors) and benches/loop_settle.sp (behavioural
* oscillator and /30): the chip reset, the loads of the outputs, and the logic (rtl/)
* co-simulated through d_cosim with its inputs, its output drivers and the bench's
* register writes. The deck defines trst, tref0, band, trim and timing; the times below are
* as benches/loop.sp's start describes them. pll_logic.vvp (benches/cosim/build.sh, run by
* make) must be in the run folder.
* Chip reset from the board through 1 kohm, 50 ps edges (see benches/loop.sp's start).
Vrst rst_src 0 pwl(0 0 {trst} 0 {trst+50p} {vdd})
Rrst rst_src rstb 1k
* the logic's reset input: the same reset with a falling edge at 20-50 ps (see benches/loop.sp's start)
Vrsl rst_l 0 pwl(0 {vdd} 20p {vdd} 50p 0 {trst} 0 {trst+50p} {vdd})
* Loads: the transmitter's 2:1 multiplexer and its wires (40 fF a side), the serialiser's
* clock input (20 fF), the logic's clock inputs (10 fF each).
Cmux_p ck7g5_p 0 40f
Cmux_n ck7g5_n 0 40f
Cser ck3g75 0 20f
Clog_c clk_logic 0 10f
Clog_m fb_mon 0 10f

* ---- The logic (co-simulated), its inputs and its drivers.
* Inputs: one threshold at vdd/2 (a band between two thresholds would read X, and an X on
* a clock is an edge); 50 ps for the logic's input and clock buffers. adc_bridge sees a
* crossing at the first time point after it: up to one step (2.4 ps) late.
Ain [clk_logic fb_mon rst_l] [d_clk d_fbmon d_rstn] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
* pll_logic's ports in declaration order (Icarus keeps it; a vector's MSB first):
*   in:  clk_logic fb_mon rst_n addr[3:0] wdata[15:0] we
*   out: rdata[15:0] en pfd_en preset band[2:0] lock cal_fail mon_flag trim[1:0]
* delay 300 ps: the kit flip-flop's clock to output (sg13g2_dfrbp_1, 0.25 ns at tt into
* 23 fF, typical Liberty) and an output buffer.
Alogic [d_clk d_fbmon d_rstn d_a3 d_a2 d_a1 d_a0
+ d_lo d_lo d_lo d_lo d_w11 d_w10 d_w9 d_w8 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_we]
+ [d_r15 d_r14 d_r13 d_r12 d_r11 d_r10 d_r9 d_r8 d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0
+ d_en d_pfden d_preset d_band2 d_band1 d_band0 d_lock d_calfail d_monflag d_trim1 d_trim0] pll_logic
.model pll_logic d_cosim simulation="ivlng" sim_args=["pll_logic.vvp"] delay=300p
* The bench's hold of en (see above), ORed before the driver; 1 ps: no delay of its own.
Aenh [d_en d_enhold] d_en_pin en_hold
.model en_hold d_or rise_delay=1p fall_delay=1p
* Outputs to pll_top's pins: the driver's switching as a 50 ps edge, its output resistance
* as 1 kohm (a small kit driver), into the pin's own load. An X drives vdd/2.
Aout [d_en_pin d_pfden d_preset d_band0 d_band1 d_band2 d_trim0 d_trim1] [en_d pfd_en_d preset_d b0_d b1_d b2_d t0_d t1_d] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
Ren en_d en 1k
Rpen pfd_en_d pfd_en 1k
Rpre preset_d preset 1k
Rb0 b0_d band0 1k
Rb1 b1_d band1 1k
Rb2 b2_d band2 1k
Rt0 t0_d trim0 1k
Rt1 t1_d trim1 1k

* ---- The bench's register writes (the port is synchronous to clk_logic; changes at
* reference rising edges, half-way between clk_logic edges):
*   tref0 + 2 ns  .. tref0 + 26 ns   addr 0 (CTRL)   wdata run | manual | band << 2  we 1
*                                    | trim << 7 (the trim value the manual release takes)
*                                    (over C1 to C3: the logic takes it at C3, out of reset)
*   tref0 + 26 ns .. tref0 + 34 ns   addr 5 (TIMING) wdata 13 << 8 | timing          we 1
*                                    (at C4; the lock time-out keeps its reset value, 13)
*   from tref0 + 34 ns               addr 2 (SHORT)  read                           we 0
.func bit(x, i) {floor(x/2**i) - 2*floor(x/2**(i+1))}
.param ctrl={1 + 2 + 4*band + 128*trim} tword={13*256 + timing}
.param tw1={tref0+2n} tw2={tref0+26n} tw3={tref0+34n}
* wdata bit i: bit i of CTRL until tw2, of TIMING until tw3, then 0
Vw0 w0 0 pwl(0 0 {tw1} 0 {tw1+50p} {vdd*bit(ctrl,0)} {tw2} {vdd*bit(ctrl,0)}
+ {tw2+50p} {vdd*bit(tword,0)} {tw3} {vdd*bit(tword,0)} {tw3+50p} 0)
Vw1 w1 0 pwl(0 0 {tw1} 0 {tw1+50p} {vdd*bit(ctrl,1)} {tw2} {vdd*bit(ctrl,1)}
+ {tw2+50p} {vdd*bit(tword,1)} {tw3} {vdd*bit(tword,1)} {tw3+50p} 0)
Vw2 w2 0 pwl(0 0 {tw1} 0 {tw1+50p} {vdd*bit(ctrl,2)} {tw2} {vdd*bit(ctrl,2)}
+ {tw2+50p} {vdd*bit(tword,2)} {tw3} {vdd*bit(tword,2)} {tw3+50p} 0)
Vw3 w3 0 pwl(0 0 {tw1} 0 {tw1+50p} {vdd*bit(ctrl,3)} {tw2} {vdd*bit(ctrl,3)}
+ {tw2+50p} {vdd*bit(tword,3)} {tw3} {vdd*bit(tword,3)} {tw3+50p} 0)
Vw4 w4 0 pwl(0 0 {tw1} 0 {tw1+50p} {vdd*bit(ctrl,4)} {tw2} {vdd*bit(ctrl,4)}
+ {tw2+50p} {vdd*bit(tword,4)} {tw3} {vdd*bit(tword,4)} {tw3+50p} 0)
Vw5 w5 0 pwl(0 0 {tw1} 0 {tw1+50p} {vdd*bit(ctrl,5)} {tw2} {vdd*bit(ctrl,5)}
+ {tw2+50p} {vdd*bit(tword,5)} {tw3} {vdd*bit(tword,5)} {tw3+50p} 0)
Vw6 w6 0 pwl(0 0 {tw1} 0 {tw1+50p} {vdd*bit(ctrl,6)} {tw2} {vdd*bit(ctrl,6)}
+ {tw2+50p} {vdd*bit(tword,6)} {tw3} {vdd*bit(tword,6)} {tw3+50p} 0)
Vw7 w7 0 pwl(0 0 {tw1} 0 {tw1+50p} {vdd*bit(ctrl,7)} {tw2} {vdd*bit(ctrl,7)}
+ {tw2+50p} {vdd*bit(tword,7)} {tw3} {vdd*bit(tword,7)} {tw3+50p} 0)
* CTRL[8] (the trim value's high bit), then TIMING[11:8] (13 = 1101; CTRL has no bit above 9)
Vw8 w8 0 pwl(0 0 {tw1} 0 {tw1+50p} {vdd*bit(ctrl,8)} {tw2} {vdd*bit(ctrl,8)}
+ {tw2+50p} {vdd*bit(tword,8)} {tw3} {vdd*bit(tword,8)} {tw3+50p} 0)
Vw9 w9 0 pwl(0 0 {tw2} 0 {tw2+50p} {vdd*bit(tword,9)} {tw3} {vdd*bit(tword,9)} {tw3+50p} 0)
Vw10 w10 0 pwl(0 0 {tw2} 0 {tw2+50p} {vdd*bit(tword,10)} {tw3} {vdd*bit(tword,10)} {tw3+50p} 0)
Vw11 w11 0 pwl(0 0 {tw2} 0 {tw2+50p} {vdd*bit(tword,11)} {tw3} {vdd*bit(tword,11)} {tw3+50p} 0)
* addr 0, then 5 (0101), then 2 (0010); we 1 from tw1 to tw3
Va0 a0 0 pwl(0 0 {tw2} 0 {tw2+50p} {vdd} {tw3} {vdd} {tw3+50p} 0)
Va1 a1 0 pwl(0 0 {tw3} 0 {tw3+50p} {vdd})
Va2 a2 0 pwl(0 0 {tw2} 0 {tw2+50p} {vdd} {tw3} {vdd} {tw3+50p} 0)
Va3 a3 0 0
Vwe we 0 pwl(0 0 {tw1} 0 {tw1+50p} {vdd} {tw3} {vdd} {tw3+50p} 0)
Vlo lo 0 0
* the hold of en: high until tref0 + 26 ns
Venh enhold 0 pwl(0 {vdd} {tref0+26n} {vdd} {tref0+26n+50p} 0)
Aport [a3 a2 a1 a0 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 we lo enhold]
+ [d_a3 d_a2 d_a1 d_a0 d_w11 d_w10 d_w9 d_w8 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_we d_lo
+ d_enhold] logic_in
