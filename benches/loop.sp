Yamber-Tx transistor loop with its logic co-simulated: settling from preset band and control voltages after a phase step
* Every analog block is transistors (cells/pll_top.spice). The logic (pll_logic, the RTL)
* runs in Icarus through d_cosim: it takes clk_logic, fb_mon and the chip reset (rst_l, see
* the start) and the register port from the bench's sources below, and drives pll_top's en,
* pfd_en, preset and band pins. benches/loop.sh builds the logic into pll_logic.vvp in the
* run folder (benches/cosim/build.sh).
*
* Start, in order (times at the pins; Cn is the n-th rising edge of clk_logic):
*   t = 0       the operating point: bias and oscillator on (en held high by the bench, see
*               below), the lines at the preset vd, the tank kicked; the logic's outputs
*               are 0 (band 0) until its reset values (band 4) come out at 0.35 ns;
*   0-50 ps     rstb is low from the operating point (the dividers' flip-flops and TSPC
*               stages held reset: unreset, they left the operating point undecided and it
*               failed at ss_hot); the logic's own copy of the chip reset, rst_l, is high
*               for the first 20 ps and then falls with it, so that the logic sees it fall
*               and resets (a reset held low from t = 0 is no event to the co-simulator);
*   trst        rstb and rst_l rise (1.5 ns): the dividers count; the logic waits for
*               clk_logic;
*   tref0       the reference's first rising edge (2 to 6 ns, set by loop.sh); div2_ref
*               toggles on its falling edges: clk_logic falls at tref0 + 2 ns and rises at
*               C1 = tref0 + 6 ns, C2 = tref0 + 14 ns, ... (8 ns apart);
*   C2          the logic's clk_logic domain leaves reset (two-flop synchroniser);
*   C3          sequencer IDLE -> BIAS_SETTLE, en high; the bench's CTRL write (run | manual
*               | band << 2) is taken;
*   C4          the bench's TIMING write is taken: settle cycles = timing, lock time-out 13;
*               with CTRL.manual set, the logic puts out the manual band (the lock band)
*               during the bias settle: the oscillator leaves band 4 here and has 24 ns
*               to settle in the lock band (its overshoot at a band switch lasts 4-7 ns);
*   C7          with timing = 4 the bias settle ends: manual mode goes straight to LOCK_WAIT,
*               pfd_en high one clock-to-output delay after C7 (tref0 + 54 ns), a reference
*               FALLING edge: the detector first sees the reference edge 2 ns later,
*               tref0 + 56 ns, and no feedback edge lies between (the feedback edges trail
*               the reference's by the phase step); a feedback edge before the release
*               finds the detector in reset.
* loop.sh places tref0 by a run of this deck up to the release (whose feedback edges before
* the release do not depend on tref0) so that the reference edge at tref0 + 56 ns leads
* the feedback edge after it by the phase step.
*
* en is the logic's from C3; the bench holds the pin high from the start until tref0 +
* 26 ns (a digital OR before the logic's output driver), so that the run starts, as the
* preset lines and band do, from a settled bias and a running oscillator: the bias takes
* 120-150 ns from en to start, and a noiseless oscillator whose kick has died out never
* starts. loop.sh checks that the pin never falls.
*
* Parameters (after the deck's body, by run_deck -p):
*   band   lock band of the corner (0..7)        vd0    vtp - vtn that gives 7.5 GHz there
*   tref0  first reference edge at ref_in (s)    tstop  end of the run (s)
*   trst   release of the chip reset (s)         timing TIMING[7:0] written at C4 (cycles)
*   tr10   1: write tr10.txt, the ten-cycle window from the release with the tank nodes
* Writes loop.txt (the detector's inputs, the lines, the supply, the pins en and pfd_en),
* logic.vcd (the logic's clock, release and SHORT register as read) and, with tr10 = 1,
* tr10.txt; benches/loop.sh measures them with build/bin/pllmeasure.
.param band=3 vd0=0 tref0=4n tstop=66n trst=1.5n timing=4 tr10=0
X1 ref_in rstb en pfd_en preset band0 band1 band2 ck7g5_p ck7g5_n ck3g75 fb clk_logic fb_mon
+ vdd 0 pll_top
* Supply.
Vdd vdd 0 {vdd}
* Reference: 250 MHz from the board through 50 ohm, 50 ps edges; held low until tref0.
Vref ref_src 0 pulse(0 {vdd} {tref0} 50p 50p 1.95n 4n)
Rref ref_src ref_in 50
* Chip reset from the board through 1 kohm, 50 ps edges (see the start above).
Vrst rst_src 0 pwl(0 0 {trst} 0 {trst+50p} {vdd})
Rrst rst_src rstb 1k
* the logic's reset input: the same reset with a falling edge at 20-50 ps (see the start)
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
*   out: rdata[15:0] en pfd_en preset band[2:0] lock cal_fail mon_flag
* delay 300 ps: the kit flip-flop's clock to output (sg13g2_dfrbp_1, 0.25 ns at tt into
* 23 fF, typical Liberty) and an output buffer.
Alogic [d_clk d_fbmon d_rstn d_a3 d_a2 d_a1 d_a0
+ d_lo d_lo d_lo d_lo d_w11 d_w10 d_w9 d_w8 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_we]
+ [d_r15 d_r14 d_r13 d_r12 d_r11 d_r10 d_r9 d_r8 d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0
+ d_en d_pfden d_preset d_band2 d_band1 d_band0 d_lock d_calfail d_monflag] pll_logic
.model pll_logic d_cosim simulation="ivlng" sim_args=["pll_logic.vvp"] delay=300p
* The bench's hold of en (see above), ORed before the driver; 1 ps: no delay of its own.
Aenh [d_en d_enhold] d_en_pin en_hold
.model en_hold d_or rise_delay=1p fall_delay=1p
* Outputs to pll_top's pins: the driver's switching as a 50 ps edge, its output resistance
* as 1 kohm (a small kit driver), into the pin's own load. An X drives vdd/2.
Aout [d_en_pin d_pfden d_preset d_band0 d_band1 d_band2] [en_d pfd_en_d preset_d b0_d b1_d b2_d] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
Ren en_d en 1k
Rpen pfd_en_d pfd_en 1k
Rpre preset_d preset 1k
Rb0 b0_d band0 1k
Rb1 b1_d band1 1k
Rb2 b2_d band2 1k

* ---- The bench's register writes (the port is synchronous to clk_logic; changes at
* reference rising edges, half-way between clk_logic edges):
*   tref0 + 2 ns  .. tref0 + 26 ns   addr 0 (CTRL)   wdata run | manual | band << 2  we 1
*                                    (over C1 to C3: the logic takes it at C3, out of reset)
*   tref0 + 26 ns .. tref0 + 34 ns   addr 5 (TIMING) wdata 13 << 8 | timing          we 1
*                                    (at C4; the lock time-out keeps its reset value, 13)
*   from tref0 + 34 ns               addr 2 (SHORT)  read                           we 0
.func bit(x, i) {floor(x/2**i) - 2*floor(x/2**(i+1))}
.param ctrl={1 + 2 + 4*band} tword={13*256 + timing}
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
* TIMING[11:8] (13 = 1101); CTRL has no bit there
Vw8 w8 0 pwl(0 0 {tw2} 0 {tw2+50p} {vdd*bit(tword,8)} {tw3} {vdd*bit(tword,8)} {tw3+50p} 0)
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
.csparam cs_vhalf={vdd/2}
.csparam cs_tr10={tr10}
.save v(x1.ref) v(fb) v(x1.vtp) v(x1.vtn) i(vdd) v(en) v(pfd_en)
.save v(x1.outp) v(x1.outn)
.control
set num_threads=1
* XSPICE lowers trtol to 1 when it finds code models; keep the default 7, as the decks
* without the logic have (the bridges and the logic need no tighter truncation error).
set xtrtol=7
* 2.4 ps steps, as the tuning bench: 50 a cycle up to 8.3 GHz.
tran 2.4p $&cs_tstop 0 2.4p
wrdata loop.txt v(x1.ref) v(fb) v(x1.vtp) v(x1.vtn) i(vdd) v(en) v(pfd_en)
eprvcd d_clk d_pfden d_en d_we d_a3 d_a2 d_a1 d_a0 d_r15 d_r4 d_r3 d_r2 d_r1 d_r0 > logic.vcd
if cs_tr10 = 1
* The ten-cycle window: from 1 ns before the release (pfd_en at vdd/2) to 11 reference
* cycles after it, with the tank nodes, which are written for this window only (index
* range i1..i2 of the run's time points, copied into a plot of its own).
  meas tran t_release when v(pfd_en)=$&cs_vhalf rise=1
  let n = length(time)
  let i1 = n - mean(time ge t_release - 1n) * n
  let i2 = n - mean(time gt t_release + 46n) * n
  let w_t = time[i1,i2]
  let w_ref = v(x1.ref)[i1,i2]
  let w_fb = v(fb)[i1,i2]
  let w_vtp = v(x1.vtp)[i1,i2]
  let w_vtn = v(x1.vtn)[i1,i2]
  let w_outp = v(x1.outp)[i1,i2]
  let w_outn = v(x1.outn)[i1,i2]
  setplot new
  let time = tran1.w_t
  let v(x1.ref) = tran1.w_ref
  let v(fb) = tran1.w_fb
  let v(x1.vtp) = tran1.w_vtp
  let v(x1.vtn) = tran1.w_vtn
  let v(x1.outp) = tran1.w_outp
  let v(x1.outn) = tran1.w_outn
  setscale time
  wrdata tr10.txt v(x1.ref) v(fb) v(x1.vtp) v(x1.vtn) v(x1.outp) v(x1.outn)
end
rusage all
quit
.endc
.end
