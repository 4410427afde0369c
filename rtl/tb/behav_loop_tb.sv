`timescale 1ns / 1ps
// behav_loop_tb: development bench of pll_logic against a behavioural stand-in for the loop
// (a clock whose frequency depends on band, preset and release). It exercises the
// sequencer, the band search, the lock detector, the watchdogs and the monitor, and prints
// what each case shows; it is not the product's logic bench, which closes the loop around
// the C++ model.
//
// Stand-in (frequencies relative to 7.5 GHz, fb_mon = f x 62.5 MHz):
//   open loop (en high, pfd_en low or preset high): f = 1 + offset + step (centre - band),
//     so the target sits at band = centre; step 2.2 % a band
//   closed loop (pfd_en high, preset low): if the open-loop error is within the bridge's reach
//     and can_lock, f moves linearly to 1 in t_pull, then fb_mon runs at exactly
//     clk_logic / 2, its edges 2 ns after clk_logic's (1 + slip when slip is set); otherwise f
//     stays at the open-loop value moved by the reach towards 1 (the control at its end)
//   en low or fb_stop: fb_mon stops; ref_stop: clk_logic stops
module behav_loop_tb;
  import pll_logic_pkg::*;

  // ---------------------------------------------------------------- clocks and stand-in
  logic clk_logic = 1'b0, fb_mon = 1'b0, rst_n = 1'b0;
  logic [3:0]  addr = 4'd1;
  logic [15:0] wdata = 16'd0;
  logic        we = 1'b0;
  logic [15:0] rdata;
  logic        en, pfd_en, preset, lock, cal_fail, mon_flag;
  logic [2:0]  band;
  logic [1:0]  trim;

  pll_logic dut (.*);

  real offset = 0.0, step = 0.022, centre = 3.5, reach = 0.015, t_pull = 1000.0, slip = 0.0;
  bit  can_lock = 1'b1, fb_stop = 1'b0, ref_stop = 1'b0;

  always #4.0 if (!ref_stop) clk_logic = !clk_logic;

  function automatic real f_open(input logic [2:0] b);
    return 1.0 + offset + step * (centre - real'(b));
  endfunction

  bit      closed;
  realtime t_closed;
  assign closed = en && pfd_en && !preset;
  always @(posedge closed) t_closed = $realtime;

  function automatic bit reachable();
    real e;
    e = f_open(band) - 1.0;
    return can_lock && (e <= reach) && (e >= -reach);
  endfunction

  function automatic bit pulled_in();
    return closed && reachable() && ($realtime - t_closed >= t_pull);
  endfunction

  function automatic real f_now();
    real fo, e;
    fo = f_open(band);
    e  = fo - 1.0;
    if (!closed || !can_lock) return fo;         // can_lock low: a dead pump, the control stays
    if (ref_stop) return fo - reach;              // detector pins DN while the reference is away
    if (!reachable()) return (e > 0.0) ? fo - reach : fo + reach;
    if ($realtime - t_closed < t_pull) return fo - e * ($realtime - t_closed) / t_pull;
    return 1.0 + slip;
  endfunction

  bit was_locked = 1'b0;
  initial forever begin
    if (!en || fb_stop) begin
      fb_mon = 1'b0;
      wait (en && !fb_stop);
    end
    if (pulled_in() && !was_locked && !ref_stop) begin   // phase-align once at lock
      @(posedge clk_logic);
      #2.0;
    end
    was_locked = pulled_in();
    #(8.0 / f_now()) fb_mon = !fb_mon;
  end

  // ---------------------------------------------------------------- register port
  task automatic reg_write(input logic [3:0] a, input logic [15:0] d);
    @(negedge clk_logic);
    addr = a; wdata = d; we = 1'b1;
    @(negedge clk_logic);
    we = 1'b0; addr = 4'd1;
  endtask

  task automatic reg_read(input logic [3:0] a, output logic [15:0] d);
    @(negedge clk_logic);
    addr = a;
    @(negedge clk_logic);
    d = rdata;
    addr = 4'd1;
  endtask

  // ---------------------------------------------------------------- checks
  int failures = 0, cases = 0;
  task automatic expect_true(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("  FAIL: %s", what);
    end
  endtask

  // +trace prints every state change
  bit trace;
  initial trace = $test$plusargs("trace");
  seq_state_t st_seen;
  always @(dut.state) begin
    st_seen = dut.state;
    if (trace) $display("    %0.3f us: state %s band %0d", $realtime / 1000.0, st_seen.name(), band);
  end

  // lock and cal_fail never both high (R8)
  int both_high = 0;
  always @(posedge clk_logic) if (lock && cal_fail) both_high++;

  // monitor flags raised while lock is high
  int false_flags = 0;
  always @(posedge mon_flag) if (lock) false_flags++;

  task automatic reset_dut();
    rst_n = 1'b0;
    fb_stop = 1'b0; ref_stop = 1'b0; slip = 0.0; can_lock = 1'b1;
    #20.5;
    rst_n = 1'b1;
  endtask

  // wait until a state, or give up after t_max ns; returns the time taken
  task automatic wait_state(input seq_state_t s, input real t_max, output real t_took);
    realtime t0;
    t0 = $realtime;
    while (dut.state != s && $realtime - t0 < t_max) #8.0;
    t_took = $realtime - t0;
  endtask

  logic [15:0] d;
  real t;

  // ---------------------------------------------------------------- cases
  task automatic case_lock_from_reset();
    realtime t0;
    cases++;
    $display("case lock_from_reset");
    offset = 0.0; centre = 3.7;   // nearest band 4 (0.66 % off), band 3 1.5 % off
    reset_dut();
    t0 = $realtime;
    wait_state(ST_LOCKED, 60000.0, t);
    $display("  lock_time_us = %0.2f (from reset, stand-in with 1 us pull-in)", ($realtime - t0) / 1000.0);
    expect_true(dut.state == ST_LOCKED, "locked");
    expect_true(band == 3'd4, $sformatf("band 4 kept (got %0d)", band));
    reg_read(4'd6, d);
    $display("  search: kept count %0d, binary code %0d, neighbour kept %0d", d[11:0], d[14:12], d[15]);
    #(40000.0);
    reg_read(4'd3, d);
    $display("  monitor reading %0d", d);
    expect_true(d == 16'd2048, "monitor reads 2048 at lock");
    reg_read(4'd4, d);
    expect_true(d[1:0] == 2'b10, "monitor valid, not flagged");
    reg_read(4'd2, d);
    $display("  short count %0d valid %0d", d[4:0], d[15]);
    expect_true(d[4:0] == 5'd8 && d[15], "short count 8");
    expect_true(lock, "still locked");
  endtask

  // the target swept across the bank: band kept against the nearest band
  task automatic case_band_edges();
    int expect_band, kept, failed;
    real c;
    cases++;
    $display("case band_edges: centre -> kept band (nearest), cal_fail");
    offset = 0.0;
    for (int k = -4; k <= 34; k++) begin
      c = 0.25 * k - 0.9;            // target from band -1.9 to 7.6, never on a tie
      centre = c;
      reset_dut();
      wait_state(ST_LOCK_WAIT, 30000.0, t);
      if (dut.state != ST_LOCK_WAIT) wait_state(ST_FAILED, 100.0, t);
      kept = band;
      failed = (dut.state == ST_FAILED);
      expect_true(!dut.fb_lost, $sformatf("no fb_lost (band 7 at %0.3f)", f_open(3'd7)));
      expect_band = (c < 0.0) ? 0 : (c > 7.0) ? 7 : $rtoi(c + 0.5);
      $display("  centre %5.2f -> band %0d%s (nearest %0d, error %5.2f %%)", c, kept,
               failed ? " cal_fail" : "", expect_band, 100.0 * step * (c - kept));
      expect_true(kept == expect_band, "nearest band kept");
      // 10 counts of 512 (1.95 %) is 0.89 band at 2.2 %
      // within one count (0.2 %) of the 10-count window either outcome is right
      if ((c - kept > 0.888 + 0.09) || (kept - c > 0.888 + 0.09)) expect_true(failed, "cal_fail beyond 1.95 %");
      if ((c - kept < 0.888 - 0.09) && (kept - c < 0.888 - 0.09)) expect_true(!failed, "no cal_fail within 1.95 %");
    end
  endtask

  task automatic case_cal_cannot_lock();
    cases++;
    $display("case cal_cannot_lock");
    offset = 0.0; centre = 3.7;
    reset_dut();
    can_lock = 1'b0;
    wait_state(ST_FAILED, 60000.0, t);
    expect_true(dut.state == ST_FAILED && cal_fail, "cal_fail after the lock time-out");
    expect_true(preset && !pfd_en && band == 3'd4, "failed state: preset, detector held, band held");
    reg_read(4'd1, d);
    $display("  status %h: cal_done %0d cal_fail %0d", d, d[2], d[3]);
    #(40000.0);
    reg_read(4'd4, d);
    expect_true(d[1] == 1'b1, "monitor reports in the failed state");
  endtask

  task automatic case_no_band_in_reach();
    cases++;
    $display("case no_band_in_reach: every band 5 %% or more below 7.5 GHz");
    offset = -0.05 - 0.022 * 3.5; centre = 3.5;     // band 0 at 0.95
    reset_dut();
    wait_state(ST_FAILED, 60000.0, t);
    expect_true(dut.state == ST_FAILED && cal_fail && band == 3'd0, "search fails, band 0 held");
    #(40000.0);
    reg_read(4'd3, d);
    $display("  monitor reading %0d (%0.3f GHz)", d, 7.5 * real'(d) / 2048.0);
    expect_true(d >= 16'd1944 && d <= 16'd1948, "reads 0.95 x 2048 within +/-1");
    expect_true(mon_flag, "flagged");
  endtask

  task automatic case_ref_stopped();
    cases++;
    $display("case ref_stopped");
    offset = 0.0; centre = 3.7;
    reset_dut();
    wait_state(ST_LOCKED, 60000.0, t);
    #(1000.0);
    ref_stop = 1'b1;
    t = $realtime;
    wait (!lock || $realtime - t > 300.0);
    $display("  lock cleared %0.0f ns after the reference stopped (preset %0d)", $realtime - t, preset);
    #(300.0 - ($realtime - t));
    expect_true(!lock && preset, "lock cleared and pump preset with the reference stopped");
    #(700.0);
    ref_stop = 1'b0;
    #(200.0);
    reg_read(4'd1, d);
    expect_true(d[4] && d[1] && d[14:13] == 2'd1, "ref_lost, lol, one re-run");
    wait_state(ST_LOCKED, 60000.0, t);
    expect_true(dut.state == ST_LOCKED, "locks again");
  endtask

  task automatic case_fb_stopped();
    cases++;
    $display("case fb_stopped");
    offset = 0.0; centre = 3.7;
    reset_dut();
    wait_state(ST_LOCKED, 60000.0, t);
    #(1000.0);
    fb_stop = 1'b1;
    t = $realtime;
    wait (!lock || $realtime - t > 500.0);
    $display("  lock cleared %0.0f ns after fb_mon stopped", $realtime - t);
    #(500.0 - ($realtime - t));
    expect_true(!lock, "lock cleared with fb_mon stopped");
    wait_state(ST_FAILED, 200000.0, t);
    expect_true(cal_fail, "cal_fail after the re-runs");
    #(40000.0);
    reg_read(4'd1, d);
    expect_true(d[5], "fb_lost");
    reg_read(4'd3, d);
    expect_true(d == 16'd0 && mon_flag, "monitor reads 0 and flags");
    reg_read(4'd2, d);
    $display("  short %h", d);
  endtask

  task automatic case_slow_slip();
    realtime t0;
    cases++;
    $display("case slow_slip: a lasting 0.3 %% error while locked");
    offset = 0.0; centre = 3.7;
    reset_dut();
    wait_state(ST_LOCKED, 60000.0, t);
    #(5000.0);
    slip = -0.003;
    t0 = $realtime;
    wait (!lock);
    $display("  lock cleared %0.2f us after the slip began", ($realtime - t0) / 1000.0);
    reg_read(4'd1, d);
    expect_true(d[15] && d[1], "loss from the running difference, lol");
    wait_state(ST_FAILED, 200000.0, t);
    $display("  waited %0.2f us for FAILED, now %0.2f us", t / 1000.0, $realtime / 1000.0);
    expect_true(cal_fail && !lock, "sticky cal_fail after the re-runs");
  endtask

  task automatic case_manual();
    bit preset_seen;
    cases++;
    $display("case manual_mode: band 2, no preset, no search");
    offset = 0.0; centre = 2.2;
    fb_stop = 1'b0; ref_stop = 1'b0; slip = 0.0; can_lock = 1'b1;   // as reset_dut leaves them
    rst_n = 1'b0;
    #20.5;
    rst_n = 1'b1;
    #(3 * 8.0);                      // the register port leaves reset on clk_logic's second edge
    reg_write(4'd0, 16'h000B);       // run, manual, band 2
    preset_seen = 1'b0;
    t = 0.0;
    while (dut.state != ST_LOCKED && t < 20000.0) begin
      #8.0;
      t += 8.0;
      if (preset) preset_seen = 1'b1;
    end
    expect_true(dut.state == ST_LOCKED && band == 3'd2 && !preset_seen, "locked on band 2, preset never high");
  endtask

  // a dead pump with the kept band 0.2 % off: the running difference can't see so small an
  // error within the three qualifying windows every time, so lock may rise until it has
  // moved by two cycles; the case prints how long lock was high before cal_fail
  task automatic case_dead_loop_near_target();
    realtime t_hi, t_rise, t_start;
    int rises;
    cases++;
    $display("case dead_loop_near_target: control stuck, kept band 0.2 %% slow");
    offset = -0.002; centre = 4.0;
    reset_dut();
    can_lock = 1'b0;
    t_hi = 0.0; rises = 0; t_rise = 0.0; t_start = $realtime;
    while (dut.state != ST_FAILED && $realtime - t_start < 400000.0) begin
      @(posedge clk_logic);
      if (lock) t_hi += 8.0;
      if (lock && dut.state == ST_LOCKED && t_rise == 0.0) begin rises++; t_rise = $realtime; end
      if (!lock) t_rise = 0.0;
    end
    $display("  lock rose %0d times, high %0.2f us in all, before cal_fail", rises, t_hi / 1000.0);
    expect_true(dut.state == ST_FAILED && cal_fail && !lock, "ends in cal_fail");
  endtask

  // the monitor in the failed state of a manual band whose loop can't lock: readings at
  // -8 %, -3 %, +0.31 % and +8 % against 2048 f within +/-1
  task automatic case_monitor_accuracy();
    real fs [4] = '{0.92, 0.97, 1.0031, 1.08};
    real expect_n;
    cases++;
    $display("case monitor_accuracy");
    foreach (fs[i]) begin
      offset = fs[i] - 1.0; centre = 5.0;   // manual band 5 at f
      rst_n = 1'b0;
      #20.5;
      rst_n = 1'b1;
      can_lock = 1'b0;
      #(3 * 8.0);
      reg_write(4'd5, 16'h0140);            // lock time-out 1 window, bias settle 64
      reg_write(4'd0, 16'h0017);            // run, manual, band 5
      wait_state(ST_FAILED, 20000.0, t);
      #(2 * 16400.0 + 1000.0);
      reg_read(4'd3, d);
      expect_n = 2048.0 * fs[i];
      $display("  f %0.4f: reading %0d, 2048 f = %0.2f, flag %0d", fs[i], d, expect_n, mon_flag);
      expect_true((real'(d) - expect_n <= 1.0) && (expect_n - real'(d) <= 1.0), "reading within +/-1 of 2048 f");
      expect_true(mon_flag == ((fs[i] > 1.005) || (fs[i] < 0.995)), "flag beyond 0.5 %");
    end
  endtask

  // CTRL.recal while locked: a new search and lock, and no monitor flag on the way
  task automatic case_recalibration();
    cases++;
    $display("case recalibration");
    offset = 0.0; centre = 3.7;
    reset_dut();
    wait_state(ST_LOCKED, 60000.0, t);
    #(20000.0);
    reg_write(4'd0, 16'h0041);            // run, recal
    #(100.0);
    expect_true(dut.state == ST_PRESET, "preset again before the search");
    reg_read(4'd4, d);
    expect_true(d[1] == 1'b0, "monitor reading cleared");
    wait_state(ST_LOCKED, 60000.0, t);
    expect_true(dut.state == ST_LOCKED && band == 3'd4, "locked again on band 4");
    #(20000.0);
    reg_read(4'd4, d);
    expect_true(d[1:0] == 2'b10, "monitor valid and not flagged after the recalibration");
    reg_read(4'd1, d);
    expect_true(d[14:13] == 2'd0 && !d[1], "no re-run counted, no lol");
  endtask

  // +case=NAME runs one case
  string only;
  function automatic bit want(input string name);
    return (only == "") || (only == name);
  endfunction

  initial begin
    if (!$value$plusargs("case=%s", only)) only = "";
    if (want("lock_from_reset"))  case_lock_from_reset();
    if (want("band_edges"))       case_band_edges();
    if (want("cal_cannot_lock"))  case_cal_cannot_lock();
    if (want("no_band_in_reach")) case_no_band_in_reach();
    if (want("ref_stopped"))      case_ref_stopped();
    if (want("fb_stopped"))       case_fb_stopped();
    if (want("slow_slip"))        case_slow_slip();
    if (want("manual_mode"))      case_manual();
    if (want("dead_loop_near_target")) case_dead_loop_near_target();
    if (want("monitor_accuracy")) case_monitor_accuracy();
    if (want("recalibration"))    case_recalibration();
    $display("behav_cases = %0d", cases);
    $display("behav_failures = %0d", failures);
    $display("lock_and_cal_fail_both_high_cycles = %0d", both_high);
    $display("monitor_flags_while_locked = %0d", false_flags);
    $finish;
  end
endmodule
