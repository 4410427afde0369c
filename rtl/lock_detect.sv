`timescale 1ns / 1ps
// lock_detect: lock and loss of lock from counts of fb_mon.
//
// Windows: W clk_logic cycles, both edges of fb_mon counted in the fb_mon domain
//   (fb_window_count), TARGET = W at lock, back to back while enabled.
// Lock: LOCK_WINDOWS windows in a row within +/-LOCK_TOL of TARGET, and, from the end of
//   the first of them, neither the running difference of fb_mon cycles against half the
//   clk_logic cycles (fb_slip_track) nor fb_mon's phase to 4 ns (fb_phase_track) moved
//   (lock_ok). The windows alone pass a loop that is not locked but within 0.78 % (one count
//   in 128). Neither tracker moves at lock (fb_mon's edges sit 2 ns from clk_logic's); over
//   the last three windows (3.3 us) the running difference moves for any lasting error over
//   0.48 % (16 ns of phase), the phase for any over 0.12 % (4 ns). A dead loop within about
//   0.1 % of 7.5 GHz can still pass (doc/failures.md, Logic).
// Loss (while locked): a window beyond +/-LOSS_TOL, a window with no count from fb_mon, or
//   the running difference moved by SLIP_LIMIT since lock (its reference is taken again at
//   lock, the value it held unmoved through the qualifying windows), never restarted per
//   window.
// restart (a state change of the sequencer) ends the window under way and clears the run of
// good windows, in the same cycle, so lock_ok is low on entry to the wait for lock.
module lock_detect #(
  parameter int W            = 128,
  parameter int LOCK_TOL     = 1,
  parameter int LOSS_TOL     = 4,
  parameter int LOCK_WINDOWS = 4,
  parameter int SLIP_LIMIT   = 2,
  parameter int CW           = $clog2(W) + 2
) (
  input  logic              clk_logic,
  input  logic              rst_clk_n,
  input  logic              fb_mon,
  input  logic              rst_fb_n,
  input  logic              enable,       // waiting for lock or locked
  input  logic              restart,      // one cycle: sequencer state change
  input  logic              locked,       // sequencer locked: the loss checks are armed
  output logic              lock_ok,      // LOCK_WINDOWS good windows in a row
  output logic              loss,         // one cycle: loss of lock
  output logic              slip_loss,    // with loss: it came from the running difference
  output logic              fb_timeout,   // one cycle: a window had no count from fb_mon
  output logic [CW-1:0]     last_count,   // the latest window's count (TARGET at lock)
  output logic signed [3:0] slip_moved    // running difference since lock, fb_mon cycles
);
  localparam logic [CW-1:0] TARGET = CW'(W);
  localparam int GW = $clog2(LOCK_WINDOWS + 1);
  localparam logic [GW-1:0] GOOD_MAX = GW'(LOCK_WINDOWS);

  logic          ch_busy, ch_done, ch_timeout;
  logic [CW-1:0] ch_count, err;
  logic          slip;

  fb_window_count #(.W(W), .BOTH_EDGES(1'b1), .CW(CW)) u_count (
    .clk_logic, .rst_clk_n, .fb_mon, .rst_fb_n,
    .start(enable && !restart), .abort(restart), .busy(ch_busy),
    .done(ch_done), .timed_out(ch_timeout), .count(ch_count)
  );

  // the running difference is armed from the first good window (qualifying) and through
  // lock; restart drops it for the one cycle of each state change
  logic [GW-1:0] good;   // good windows in a row, saturating
  logic          track_arm;
  assign track_arm = locked || (enable && !restart && good != '0);

  fb_slip_track #(.WIDTH(8), .LIMIT(SLIP_LIMIT)) u_slip (
    .clk_logic, .rst_clk_n, .fb_mon, .rst_fb_n,
    .arm(track_arm), .slip, .moved(slip_moved)
  );

  // fb_mon's phase to 4 ns, for the qualification alone
  logic phase_moved;
  fb_phase_track u_phase (
    .clk_logic, .rst_clk_n, .fb_mon, .rst_fb_n,
    .arm(track_arm), .moved(phase_moved)
  );

  assign err        = (ch_count >= TARGET) ? ch_count - TARGET : TARGET - ch_count;
  assign fb_timeout = ch_done && ch_timeout;

  assign lock_ok = (good == GOOD_MAX);

  always_ff @(posedge clk_logic or negedge rst_clk_n)
    if (!rst_clk_n) begin
      good       <= '0;
      loss       <= 1'b0;
      slip_loss  <= 1'b0;
      last_count <= '0;
    end else begin
      loss      <= 1'b0;
      slip_loss <= 1'b0;
      if (restart || !enable) begin
        good <= '0;
      end else begin
        if (ch_done) last_count <= ch_count;
        if (!locked && (slip_moved != 4'sd0 || phase_moved)) begin
          good <= '0;                                  // moved while qualifying: start again
        end else if (ch_done) begin
          if (err <= CW'(LOCK_TOL)) begin
            if (good != GOOD_MAX) good <= good + 1'b1;
          end else begin
            good <= '0;
          end
        end
        if (locked && ((ch_done && (err > CW'(LOSS_TOL) || ch_timeout)) || slip)) begin
          loss      <= 1'b1;
          slip_loss <= slip && !(ch_done && (err > CW'(LOSS_TOL) || ch_timeout));
        end
      end
    end

  // ch_busy is not needed here: a window starts whenever the channel is idle and enabled
  logic unused_busy;
  assign unused_busy = ch_busy;
endmodule
