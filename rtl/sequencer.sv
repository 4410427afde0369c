`timescale 1ns / 1ps
// sequencer: start-up, calibration, lock and its loss, in the clk_logic domain.
//
//   IDLE -run-> BIAS_SETTLE -(TIMING[7:0] cycles, at least 1)-> PRESET -(64 cycles)-> SEARCH
//        -(band found)-> [RELEASE] -> LOCK_WAIT -(lock_ok)-> LOCKED
//   Manual (CTRL.manual, read when the bias has settled): BIAS_SETTLE -> [RELEASE] ->
//        LOCK_WAIT with the manual band, no preset and no search.
//   Release: pfd_en rises only when the band it releases has held RELEASE_SETTLE cycles
//        (the tank's settling after a code change, pll_logic_pkg). Every entry to LOCK_WAIT
//        whose band has not held that long (the search kept a code other than the last one
//        counted; a manual band set on the release's edge) waits in RELEASE with the
//        detector held until it has; one that has goes straight on.
//   SEARCH -(no code in its window)-> FAILED;  LOCK_WAIT -(time-out)-> FAILED.
//   LOCKED -(loss of lock)-> re-run (PRESET, or LOCK_WAIT in manual mode), at most
//        MAX_RERUNS times, then FAILED. A reference stop seen by the watchdog in
//        PRESET, SEARCH or LOCK_WAIT re-runs the same way (its counts are spoiled).
//   The re-run budget is full again after an enable, a recal, or RERUN_REFILL cycles
//        (524 us) in LOCKED: losses that far apart each get their re-run, while a loop
//        that keeps losing lock sooner still ends in FAILED (pll_logic_pkg gives the span).
//   FAILED holds: cal_fail high, pump preset, detector held, band held; it is left only by
//        CTRL.run low (to IDLE) or CTRL.recal.
//   CTRL.recal (not in IDLE): a calibration from the preset (or the manual release), with
//        cal_fail, the re-run budget and the sticky status bits cleared, as at an enable.
//   CTRL.run low: IDLE from any state.
//
// Outputs per state (registered from the next state):
//   state        en pfd_en preset lock
//   IDLE          0    0     0     0
//   BIAS_SETTLE   1    0     0     0
//   PRESET        1    0     1     0
//   SEARCH        1    0     1     0
//   LOCK_WAIT     1    1     0     0
//   LOCKED        1    1     0     1
//   FAILED        1    0     1     0
//   RELEASE       1    0    1/0    0     (preset: 1 in automatic mode, the lines still preset; 0 manual)
// cal_fail is set on entering FAILED and cleared only when a calibration starts from an
// enable or a recal; lock is high only in LOCKED, which no path reaches without such a
// start: lock and cal_fail are never both high.
//
// Lock time-out: TIMING[15:8] lock windows of 128 cycles (1.024 us) from release.
//
// Pump-current trim (trim, to pll_top trim1..trim0): taken when the search passes, on the
// edge that releases the loop, from the kept band's count (trim_code below, thresholds in
// pll_logic_pkg); CTRL.trim_hold keeps CTRL's trim code instead, as does every entry to
// LOCK_WAIT that is not a search's pass (the manual release). Held otherwise (through a re-run's preset and search, where the pump's current
// does not reach the preset lines); TRIM_RESET out of reset.
module sequencer
  import pll_logic_pkg::*;
#(
  parameter int SCW = $clog2(SEARCH_WINDOW) + 2
) (
  input  logic       clk_logic,
  input  logic       rst_clk_n,
  // CTRL and TIMING
  input  logic       run,
  input  logic       manual,
  input  logic [2:0] manual_band,
  input  logic       recal,              // one cycle
  input  logic [7:0] settle_cycles,
  input  logic [7:0] lock_timeout,       // lock windows
  // band search
  output logic       search_start,       // one cycle
  output logic       search_abort,       // one cycle
  input  logic [2:0] search_band,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic [SCW-1:0] search_count,   // the kept code's count, with search_done
  // pump-current trim (CTRL)
  input  logic [1:0] trim_value,
  input  logic       trim_hold,          // 1: trim_value after a search too
  output logic [1:0] trim,
  // lock detector
  input  logic       lock_ok,
  input  logic       lock_loss,          // one cycle
  // watchdogs: events from the reference watchdog and each count's fb_mon time-out
  input  logic       ref_lost_event,
  input  logic       fb_timeout,
  // state
  output seq_state_t state,
  output logic       trans,              // one cycle, combinational: the state changes or restarts
  output logic       cal_clear,          // one cycle, combinational: a calibration from an enable or recal
  // pins and status
  output logic       en,
  output logic       pfd_en,
  output logic       preset,
  output logic [2:0] band,
  output logic       lock,
  output logic       cal_fail,
  output logic       cal_done,
  output logic       lol,
  output logic       ref_lost,
  output logic       fb_lost,
  output logic [1:0] reruns              // re-runs since the budget was last full
);
  seq_state_t nxt;
  logic [7:0] cnt;          // cycles in BIAS_SETTLE or PRESET
  logic [6:0] win_pre;      // cycles within a lock window (128)
  logic [7:0] win_cnt;      // lock windows spent in LOCK_WAIT
  logic       manual_q;     // mode of the calibration under way
  localparam int HW = $clog2(RERUN_REFILL);
  logic [HW-1:0] held;      // cycles in LOCKED since its entry, up to RERUN_REFILL - 1
  logic       refill;       // lock held RERUN_REFILL cycles: the re-run budget is full again

  // calibration starts
  logic start_fresh;        // IDLE -> BIAS_SETTLE
  logic start_recal;        // CTRL.recal
  logic rerun;              // loss of lock (or reference stop) with budget left
  logic manual_nxt;         // the mode from this cycle on
  logic lost;

  // the band's settling before a release
  localparam int BHW = $clog2(RELEASE_SETTLE + 1);
  logic [BHW-1:0] band_held; // cycles since the band last changed, up to RELEASE_SETTLE - 1
  logic [2:0] band_nxt;
  logic       settled_search, settled_manual, settled_rel;
  // a release on this band may take place on the next edge: it is the band now and has
  // held RELEASE_SETTLE cycles by then
  assign settled_search = (search_band == band) && (band_held == BHW'(RELEASE_SETTLE - 1));
  assign settled_manual = (manual_band == band) && (band_held == BHW'(RELEASE_SETTLE - 1));
  assign settled_rel    = manual_q ? settled_manual : (band_held == BHW'(RELEASE_SETTLE - 1));

  assign start_fresh = run && (state == ST_IDLE);
  assign start_recal = run && recal && (state != ST_IDLE);
  assign cal_clear   = start_fresh || start_recal;

  always_comb begin
    case (state)
      ST_LOCKED:                                     lost = lock_loss || ref_lost_event;
      ST_PRESET, ST_SEARCH, ST_RELEASE, ST_LOCK_WAIT: lost = ref_lost_event;
      default:                                       lost = 1'b0;
    endcase
  end
  assign refill = (state == ST_LOCKED) && (held == HW'(RERUN_REFILL - 1));
  assign rerun  = run && !start_recal && lost && (refill || reruns < 2'(MAX_RERUNS));

  always_comb begin
    nxt        = state;
    manual_nxt = manual_q;
    if (!run) begin
      nxt = ST_IDLE;
    end else if (start_recal) begin
      manual_nxt = manual;
      if (!manual)             nxt = ST_PRESET;
      else if (settled_manual) nxt = ST_LOCK_WAIT;
      else                     nxt = ST_RELEASE;
    end else if (lost) begin
      if (!rerun)              nxt = ST_FAILED;
      else if (!manual_q)      nxt = ST_PRESET;
      else if (settled_manual) nxt = ST_LOCK_WAIT;
      else                     nxt = ST_RELEASE;
    end else begin
      case (state)
        ST_IDLE:        nxt = ST_BIAS_SETTLE;
        ST_BIAS_SETTLE: if ({1'b0, cnt} + 9'd1 >= {1'b0, settle_cycles}) begin   // TIMING[7:0] cycles, at least 1
                          manual_nxt = manual;
                          if (!manual)             nxt = ST_PRESET;
                          else if (settled_manual) nxt = ST_LOCK_WAIT;
                          else                     nxt = ST_RELEASE;
                        end
        ST_PRESET:      if (cnt >= 8'(PRESET_CYCLES - 1)) nxt = ST_SEARCH;
        ST_SEARCH:      if (search_done) begin
                          if (search_fail)         nxt = ST_FAILED;
                          else if (settled_search) nxt = ST_LOCK_WAIT;
                          else                     nxt = ST_RELEASE;
                        end
        ST_RELEASE:     if (settled_rel) nxt = ST_LOCK_WAIT;
        ST_LOCK_WAIT:   if (lock_ok) nxt = ST_LOCKED;
                        else if (win_cnt >= lock_timeout) nxt = ST_FAILED;
        ST_LOCKED:      ;
        ST_FAILED:      ;
        default:        nxt = ST_IDLE;
      endcase
    end
  end

  // the trim code from the kept band's residual r = count - SEARCH_WINDOW
  logic signed [SCW:0] residual;
  logic [1:0]          trim_code;
  assign residual = $signed({1'b0, search_count}) - $signed((SCW+1)'(SEARCH_WINDOW));
  always_comb begin
    if (residual >= signed'((SCW+1)'(TRIM_R0)))      trim_code = 2'd0;
    else if (residual >= signed'((SCW+1)'(TRIM_R1))) trim_code = 2'd1;
    else if (residual >= signed'((SCW+1)'(TRIM_R2))) trim_code = 2'd2;
    else                                    trim_code = 2'd3;
  end

  // band: the first trial during preset, the search's code while it runs (its kept code
  // when it ends, held through RELEASE), the manual band while running in manual mode, and
  // the manual band during the bias settle whenever CTRL.manual is set, so that the tank
  // settles in it during the bias settle (the manual release on a band switched on its own
  // edge lost six tank cycles at ss_hot in the co-simulated loop); otherwise held. A
  // release waits in RELEASE until the band it carries has held RELEASE_SETTLE cycles.
  always_comb begin
    band_nxt = band;
    if (trans && nxt == ST_PRESET)                                                         band_nxt = FIRST_TRIAL;
    else if (state == ST_SEARCH)                                                           band_nxt = search_band;
    else if (manual_nxt && (nxt == ST_RELEASE || nxt == ST_LOCK_WAIT || nxt == ST_LOCKED)) band_nxt = manual_band;
    else if (state == ST_BIAS_SETTLE && nxt == ST_BIAS_SETTLE && manual)                  band_nxt = manual_band;
  end

  assign trans        = (nxt != state) || rerun || start_recal;
  assign search_start = trans && (nxt == ST_SEARCH);
  assign search_abort = trans && (state == ST_SEARCH);

  always_ff @(posedge clk_logic or negedge rst_clk_n)
    if (!rst_clk_n) begin
      state    <= ST_IDLE;
      cnt      <= '0;
      win_pre  <= '0;
      win_cnt  <= '0;
      manual_q <= 1'b0;
      held     <= '0;
      en       <= 1'b0;
      pfd_en   <= 1'b0;
      preset   <= 1'b0;
      band     <= FIRST_TRIAL;
      band_held <= '0;
      trim     <= TRIM_RESET;
      lock     <= 1'b0;
      cal_fail <= 1'b0;
      cal_done <= 1'b0;
      lol      <= 1'b0;
      ref_lost <= 1'b0;
      fb_lost  <= 1'b0;
      reruns   <= '0;
    end else begin
      state    <= nxt;
      manual_q <= manual_nxt;

      // counters of the state, from zero on every entry
      if (trans) begin
        cnt     <= '0;
        win_pre <= '0;
        win_cnt <= '0;
      end else begin
        if (cnt != 8'hff) cnt <= cnt + 1'b1;
        win_pre <= win_pre + 1'b1;
        if (win_pre == 7'h7f && win_cnt != 8'hff) win_cnt <= win_cnt + 1'b1;
      end
      if (trans || state != ST_LOCKED) held <= '0;
      else if (!refill)                held <= held + 1'b1;

      // pins
      en     <= (nxt != ST_IDLE);
      pfd_en <= (nxt == ST_LOCK_WAIT) || (nxt == ST_LOCKED);
      preset <= (nxt == ST_PRESET) || (nxt == ST_SEARCH) || (nxt == ST_FAILED) ||
                ((nxt == ST_RELEASE) && !manual_nxt);
      lock   <= (nxt == ST_LOCKED);

      band      <= band_nxt;
      if (band_nxt != band)                           band_held <= '0;
      else if (band_held != BHW'(RELEASE_SETTLE - 1)) band_held <= band_held + 1'b1;

      // trim: the search's code on the edge that releases the loop (the lines are still
      // preset until then), CTRL's code with trim_hold or on a manual release
      if (trans && nxt == ST_LOCK_WAIT)
        trim <= ((state == ST_SEARCH || state == ST_RELEASE) && !manual_nxt && !trim_hold) ? trim_code : trim_value;

      // status
      if (cal_clear) begin
        cal_fail <= 1'b0;
        cal_done <= 1'b0;
        lol      <= 1'b0;
        ref_lost <= 1'b0;
        fb_lost  <= 1'b0;
        reruns   <= '0;
      end else begin
        if (trans && nxt == ST_FAILED) cal_fail <= 1'b1;
        if (rerun)                     reruns   <= (refill ? 2'd0 : reruns) + 1'b1;
        else if (refill)               reruns   <= '0;
        if (state == ST_LOCKED && lost) lol     <= 1'b1;
        if (ref_lost_event)            ref_lost <= 1'b1;
        if (fb_timeout && state != ST_IDLE && state != ST_BIAS_SETTLE) fb_lost <= 1'b1;
      end
      // cal_done: the band is set (search passed, or manual release) until the next search
      if (trans && nxt == ST_PRESET)                                   cal_done <= 1'b0;
      else if (state == ST_SEARCH && search_done && !search_fail)      cal_done <= 1'b1;
      else if (trans && nxt == ST_LOCK_WAIT && manual_nxt)             cal_done <= 1'b1;
    end
endmodule
