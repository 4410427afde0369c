Yamber-Tx transistor loop with its logic co-simulated: settling from preset band and control voltages after a phase step
* Every analog block is transistors (cells/pll_top.spice). The logic (pll_logic, the RTL)
* runs in Icarus through d_cosim: it takes clk_logic, fb_mon and the chip reset (rst_l, see
* the start) and the register port from the bench's sources (benches/loop_pins.inc), and
* drives pll_top's en, pfd_en, preset and band pins. make builds the logic into
* build/cosim/pll_logic.vvp (benches/cosim/build.sh); benches/loop.sh copies it into the
* run folder. This deck is the settling run of LOOP_SETTLE=transistor (make
* loop-transistor) and the placing runs before it.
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
*   trim   the pump-current trim code the logic's manual release takes (CTRL[8:7]; 0-3)
*   dvp    the lines' and C1's preset offset a half circuit (V; pllmodel fast-start), 0 at lock
*   tref0  first reference edge at ref_in (s)    tstop  end of the run (s)
*   trst   release of the chip reset (s)         timing TIMING[7:0] written at C4 (cycles)
* Writes loop.txt (the detector's inputs, the lines, the supply, the pins en and pfd_en),
* logic.vcd (the logic's clock, release and SHORT register as read); benches/loop.sh
* measures them with build/bin/pllmeasure.
.param band=3 trim=1 vd0=0 dvp=0 tref0=4n tstop=66n trst=1.5n timing=4
X1 ref_in rstb en pfd_en preset band0 band1 band2 trim0 trim1 ck7g5_p ck7g5_n ck3g75 fb clk_logic fb_mon
+ vdd 0 pll_top
* Supply.
Vdd vdd 0 {vdd}
* Reference: 250 MHz from the board through 50 ohm, 50 ps edges; held low until tref0.
Vref ref_src 0 pulse(0 {vdd} {tref0} 50p 50p 1.95n 4n)
Rref ref_src ref_in 50
* The chip reset, the outputs' loads and the co-simulated logic with its register writes.
.include benches/loop_pins.inc

* Preset control voltages: the lines and the filter's capacitors start at vcmc +/- (vd0/2 + dvp);
* the tank is kicked so that it starts within a few cycles; the /2's slave latch starts
* in a set state (a symmetric latch can otherwise sit balanced).
.ic v(x1.vtp)={vdd/2+vd0/2+dvp} v(x1.vtn)={vdd/2-vd0/2-dvp}
+ v(x1.xlf.zp)={vdd/2+vd0/2+dvp} v(x1.xlf.zn)={vdd/2-vd0/2-dvp}
+ v(x1.outp)={vdd+0.1} v(x1.outn)={vdd-0.1}
+ v(x1.q_p)={vdd} v(x1.q_n)={vdd-0.4}
* 10 Gohm from every node to ground (rshunt): at ff_cold a dynamic node of the /15 stopped
* the run with 'timestep too small' without it; it adds 0.1 nA at 1 V.
.options method=trap rshunt=1e10
.csparam cs_tstop={tstop}
.save v(x1.ref) v(fb) v(x1.vtp) v(x1.vtn) i(vdd) v(en) v(pfd_en) v(trim0) v(trim1)
.control
set num_threads=1
* XSPICE lowers trtol to 1 when it finds code models; keep the default 7, as the decks
* without the logic have (the bridges and the logic need no tighter truncation error).
set xtrtol=7
* 2.4 ps steps, as the tuning bench: 50 a cycle up to 8.3 GHz.
tran 2.4p $&cs_tstop 0 2.4p
wrdata loop.txt v(x1.ref) v(fb) v(x1.vtp) v(x1.vtn) i(vdd) v(en) v(pfd_en) v(trim0) v(trim1)
eprvcd d_clk d_pfden d_en d_we d_a3 d_a2 d_a1 d_a0 d_r15 d_r4 d_r3 d_r2 d_r1 d_r0 > logic.vcd
rusage all
quit
.endc
.end
