`timescale 1ns / 1ps
// pll_logic_pkg: the sequencer's states and the logic's window lengths, each with its reason.
//
// Clocks: clk_logic = ref / 2 = 125 MHz (8 ns); fb_mon = fb / 4 = 62.5 MHz at lock (16 ns),
// exactly half of clk_logic, asynchronous to it (and stopped while the oscillator is off).
// A count of fb_mon's rising and falling edges over W clk_logic cycles is W at lock.
package pll_logic_pkg;

  // Sequencer states; the code is STATUS[12:9].
  typedef enum logic [3:0] {
    ST_IDLE        = 4'd0,  // CTRL.run low: bias and oscillator off
    ST_BIAS_SETTLE = 4'd1,  // en high, loop open, for TIMING[7:0] cycles
    ST_PRESET      = 4'd2,  // pump lines held at vcmc (preset), detector held (pfd_en low)
    ST_SEARCH      = 4'd3,  // binary band search with the neighbour check, lines still preset
    ST_LOCK_WAIT   = 4'd4,  // loop released (pfd_en high, preset low), lock detector counting
    ST_LOCKED      = 4'd5,  // lock high
    ST_FAILED      = 4'd6,  // cal_fail: pump preset, detector held, band held
    ST_RELEASE     = 4'd7   // the band settles before the release: detector held, lines preset
                            // (automatic) or free (manual)
  } seq_state_t;

  // Band search window: 512 clk_logic cycles (4.096 us), both edges of fb_mon counted:
  // 512 counts at 7.5 GHz, so one count is 0.195 % (14.6 MHz of the oscillator). Half a band
  // is 63-112 MHz (0.84-1.49 %; the bank's steps are 126-224 MHz over the corners, about
  // 2.2 % nominal): one count is 0.13 to 0.23 of half a band. Three windows (3 x 4.3 us
  // with settling and handover) keep the search near 13 us of the 20 us lock target.
  localparam int unsigned SEARCH_WINDOW = 512;
  // A code is accepted when its count is within 10 counts (1.95 %) of 512: the widest half
  // step measured (112 MHz, 1.49 %) plus one count of resolution is 1.69 %; a nearer code
  // still farther off means no band of the bank comes near 7.5 GHz.
  localparam int unsigned SEARCH_TOL = 10;
  // After a band switch the tank settles in a few ns (Q = 11: 2Q/w = 0.5 ns) and the
  // dividers follow in one output period; 16 cycles (128 ns) before each count.
  localparam int unsigned BAND_SETTLE = 16;

  // Release: the band holds RELEASE_SETTLE clk_logic cycles before pfd_en rises, in every
  // mode. Measured settling after a code change (co-simulated transistor loop, the design
  // failures, section Transistor loop, the entry on the band switched at the release): from
  // band 4 to 3 the tank overshoots to 7.85 GHz at tt and 8.00 GHz at ss_hot within 1.5 ns
  // and is back at 7.5 GHz 4 and 7 ns after the switch; released inside that, the dividers
  // dropped six tank cycles at ss_hot. At ff_cold, from band 3 to 4 (011 -> 100, all three
  // bits; benches/loop_band_release.sp by hand), the tank runs up to 8.04 GHz 3.5-5.5 ns
  // after the switch and is within 0.15 % of band 4 12 ns after it, and the dividers keep
  // 30 tank cycles a feedback cycle throughout. 3 cycles (24 ns) is twice the slowest, and
  // the span the manual release already gives the tank in the loop benches (band out at
  // the bias settle's first cycle, TIMING[7:0] = 4; their placing runs end 57 ns after the
  // reference's first edge and would miss a later release).
  localparam int unsigned RELEASE_SETTLE = 3;

  // Preset before the search: the switches hold the lines at vcmc within a few ns; C1 follows
  // through R (R C1 = 0.68 us) during the search, which lasts 13-17 us, so it is at vcmc by
  // release. 64 cycles (512 ns).
  localparam int unsigned PRESET_CYCLES = 64;

  // Lock detector: windows of 128 clk_logic cycles (1.024 us), both edges: 128 counts at
  // lock. Lock after 4 windows in a row within +/-1 count (0.78 %), with fb_mon's phase to
  // 4 ns and the running difference unmoved over the last three (lock_detect.sv); loss of
  // lock when a window is beyond +/-4 counts (3.1 %). Four windows keep the lock decision
  // near 5 us.
  localparam int unsigned LOCK_WINDOW  = 128;
  localparam int unsigned LOCK_TOL     = 1;
  localparam int unsigned LOSS_TOL     = 4;
  localparam int unsigned LOCK_WINDOWS = 4;
  // While locked, the running difference of fb_mon cycles against half the clk_logic cycles
  // (never restarted per window) clears lock when it moves by 2 fb_mon cycles: a lasting
  // 0.3 % error moves it one cycle in 5.3 us (a reference cycle in 1.3 us).
  localparam int unsigned SLIP_LIMIT = 2;

  // Monitor: 2048 clk_logic cycles = 4096 reference cycles (16.4 us), both edges: 2048 counts
  // at lock. The specification flags any error beyond 0.5 % = 10.24 counts. A reading is the
  // true count x = 2048 (1 + e) within +/-1 (floor or ceiling of x), so the flag is set at a
  // reading 10 or more counts from 2048:
  //   |e| > 0.488 % (x more than 10 off): the reading is 10 or more off: always flagged,
  //     every error beyond 0.5 % among them (0.52 % is 10.6 counts: reads 10 or 11);
  //   0.439 % < |e| <= 0.488 % (9 to 10 counts): reads 9 or 10: flagged or not by the
  //     window's phase (0.45 % is 9.2 counts);
  //   |e| <= 0.439 % (9 counts or less): reads 9 or less: never flagged;
  //   a locked loop reads 2048 +/- 1: never flagged.
  // Flagging at 11 counts (more than 10) missed errors up to 0.537 %.
  localparam int unsigned MON_WINDOW      = 2048;
  localparam int unsigned MON_FLAG_COUNTS = 10;

  // Short count: rising edges of fb_mon in 16 clk_logic cycles, 8 at lock (SHORT[4:0]).
  localparam int unsigned SHORT_WINDOW = 16;

  // Reference watchdog: no clk_logic toggle seen for 8 fb_mon cycles (128 ns at lock).
  localparam int unsigned REF_WATCHDOG = 8;

  // Loss of lock re-runs the calibration at most twice; a third loss ends in cal_fail. The
  // budget is refilled by an enable, a recal, or a lock held RERUN_REFILL cycles.
  localparam int unsigned MAX_RERUNS = 2;
  // Refill: 2^16 clk_logic cycles (524 us, 32 monitor windows) in LOCKED. A loop that can't
  // hold lock (a lasting error e) slips the running difference's two fb_mon cycles (32 ns)
  // in 32 ns / e: 27 us at the 0.12 % the lock qualification still lets through, 524 us at
  // e = 0.006 %; so a loop with any lasting error above 0.006 % loses lock again within the
  // span and still ends in cal_fail after its second re-run. Losses from outside (reference
  // glitches) a millisecond or more apart each find the budget full again.
  localparam int unsigned RERUN_REFILL = 65536;

  // TIMING reset values.
  // Bias settle: 96 cycles (768 ns), 1.4 x the bias's slowest start-up (en to the bridge
  // taps settled: 0.36 to 0.54 us over the corners, benches/pump_bias.sp; the taps' start
  // kick and 1 pF decoupling set it), which the oscillator's start follows.
  localparam logic [7:0] SETTLE_RESET = 8'd96;
  // Lock time-out, in lock windows of 128 cycles (1.024 us), counted from release: 13
  // (13.3 us), twice the estimated release-to-lock time of 6.6 us (pull-in from half a band,
  // about 1.3 us, and the lock detector's four good windows, the first one or two spoiled
  // by the pull-in; each window 128 cycles plus about 12 of handover). This is an estimate
  // until the loop model gives its lock time; the whole failing path (settle, preset, a
  // four-window search and the time-out) reaches cal_fail in about 32 us.
  localparam logic [7:0] LOCK_TIMEOUT_RESET = 8'd13;

  // Pump-current trim (page "Pump-current trim"): the pump's current is (8 + code)/9 of
  // its reference (0.889, 1, 1.111, 1.222). The code is taken when the search passes, from
  // the kept band's residual r = kept count - 512 (the band's frequency at vd = 0 against
  // 7.5 GHz, 0.195 % a count): r > 0 puts the lock point at negative vd, where Kv peaks
  // (less current), r < 0 at positive vd, where Kv falls (more current):
  //   r >= TRIM_R0: code 0;  TRIM_R1 <= r < TRIM_R0: 1;  TRIM_R2 <= r < TRIM_R1: 2;  else 3.
  // Thresholds from the loop model (pllmodel trim) over tt, ss_hot, ff_cold and the four
  // crossings, at the lock point and both ends of the half-band window, each count read
  // within one (the page's table): the best of the rules tried. One count is 0.06-0.1 V of
  // vd at the lock point.
  localparam int TRIM_R0 = -1;
  localparam int TRIM_R1 = -3;
  localparam int TRIM_R2 = -6;
  // Out of reset, in manual mode and while no search has passed: code 1, the pump's current
  // before the trim.
  localparam logic [1:0] TRIM_RESET = 2'd1;

  // The first trial of the search, set during preset; also the band out of reset.
  localparam logic [2:0] FIRST_TRIAL = 3'b100;

endpackage
