`timescale 1ns / 1ps
// freq_monitor: the frequency monitor. fb_mon's rising and falling edges over W = 2048
// clk_logic cycles (4096 reference cycles, 16.4 us), counted in the fb_mon domain with the
// gate synchronised on both edges (fb_window_count): 2048 counts at lock, read within +/-1.
//
// Windows run back to back while the sequencer is active. A state change of the sequencer
// (lock included) ends the window under way unreported and starts the next, so every
// complete window lies within one state. A complete window is reported, and flagged when
// more than TOL counts off (0.5 % of 2048 is 10.24 counts), when that state is a reporting
// one: locked or failed (after cal_fail, and after a loss of lock that ends in cal_fail);
// never a window of the bias settle, the preset, the search or the wait for lock. A window
// with no count from fb_mon within two windows reads 0, flagged, with no_count set.
module freq_monitor #(
  parameter int W    = 2048,
  parameter int FLAG = 10     // counts off 2048 at which the window is flagged
) (
  input  logic        clk_logic,
  input  logic        rst_clk_n,
  input  logic        fb_mon,
  input  logic        rst_fb_n,
  input  logic        active,      // sequencer not idle: windows run
  input  logic        restart,     // one cycle: sequencer state change
  input  logic        report_ok,   // sequencer locked or failed
  input  logic        clear,       // one cycle: a calibration from the start (reading cleared)
  output logic [15:0] reading,     // MON
  output logic        valid,       // MONST[1]: reading is a complete window
  output logic        flag,        // MONST[0]: that window was FLAG or more counts off
  output logic        no_count,    // MONST[2]: that window had no count from fb_mon
  output logic        fb_timeout   // one cycle: a reported window had no count from fb_mon
);
  localparam int CW = $clog2(W) + 2;
  localparam logic [CW-1:0] TARGET = CW'(W);

  logic          ch_busy, ch_done, ch_timeout;
  logic [CW-1:0] ch_count, err;

  fb_window_count #(.W(W), .BOTH_EDGES(1'b1), .CW(CW)) u_count (
    .clk_logic, .rst_clk_n, .fb_mon, .rst_fb_n,
    .start(active && !restart), .abort(restart || !active), .busy(ch_busy),
    .done(ch_done), .timed_out(ch_timeout), .count(ch_count)
  );

  assign err        = (ch_count >= TARGET) ? ch_count - TARGET : TARGET - ch_count;
  assign fb_timeout = ch_done && ch_timeout && report_ok;

  always_ff @(posedge clk_logic or negedge rst_clk_n)
    if (!rst_clk_n) begin
      reading  <= '0;
      valid    <= 1'b0;
      flag     <= 1'b0;
      no_count <= 1'b0;
    end else if (clear) begin
      reading  <= '0;
      valid    <= 1'b0;
      flag     <= 1'b0;
      no_count <= 1'b0;
    end else if (ch_done && report_ok) begin
      reading  <= 16'(ch_count);
      valid    <= 1'b1;
      flag     <= (err >= CW'(FLAG)) || ch_timeout;
      no_count <= ch_timeout;
    end

  logic unused_busy;
  assign unused_busy = ch_busy;
endmodule
