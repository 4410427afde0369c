`timescale 1ns / 1ps
// fb_window_count: a count of fb_mon edges over a window of W clk_logic cycles, made by
// counters clocked by fb_mon and handed to clk_logic by a handshake.
//
// clk_logic side: `start` opens the gate (gate_c) for exactly W cycles.
// fb_mon side: gate_c crosses through two-flop synchronisers, one on the rising edge for
//   the rising-edge counter and one on the falling edge for the falling-edge counter, so
//   each counter is gated alike by its own edges: each counts its edges within the window
//   moved by two of its own periods at both ends, and the sum is the number of fb_mon
//   edges in a span of W clk_logic cycles, within +/-1. At lock (fb_mon = clk_logic / 2)
//   the sum is exactly W (W / 2 with BOTH_EDGES = 0, rising edges only).
//   Once both gates have closed, the rising-edge side writes the sum into hold_f and
//   raises done_f; done_f falls when the next window's gate is seen.
// Handover: done_f crosses into clk_logic through sync2; hold_f is not synchronised but is
//   read only while done_f is high, when it is still. The clk_logic side takes the count
//   only after it has seen done_f low in this window (the fb_mon side saw the new gate) and
//   then high again.
// Watchdog: no count within two windows of `start` reports 0 with `timed_out` (fb_mon
//   stopped or far too slow).
// `abort` ends the window early; an aborted window reports nothing (no `done`), and the
//   channel is free again once the fb_mon side has closed it, or ABORT_WAIT cycles after the
//   abort if fb_mon is stopped (the gate has then been low for 32 fb_mon periods, so a
//   running fb_mon side has seen it close and no window runs into the next).
module fb_window_count #(
  parameter int W          = 512,          // window, clk_logic cycles
  parameter bit BOTH_EDGES = 1'b1,         // count falling edges too
  parameter int PW         = $clog2(W) + 1,  // per-edge counter: saturates at 2W - 1, 4 x the nominal rate
  parameter int CW         = BOTH_EDGES ? PW + 1 : PW
) (
  input  logic          clk_logic,
  input  logic          rst_clk_n,
  input  logic          fb_mon,
  input  logic          rst_fb_n,
  input  logic          start,      // clk_logic: open a window (taken when idle)
  input  logic          abort,      // clk_logic: end the window under way, report nothing
  output logic          busy,
  output logic          done,       // clk_logic, one cycle: count holds a whole window
  output logic          timed_out,  // with done: no count came from fb_mon within two windows
  output logic [CW-1:0] count
);
  localparam int TW = $clog2(2 * W) + 1;
  localparam logic [TW-1:0] GATE_END = TW'(W);      // gate open for cycles 1..W
  localparam logic [TW-1:0] TIMEOUT  = TW'(2 * W);  // two windows from start
  localparam int ABORT_WAIT = 64;                    // clk_logic cycles

  // ---------------------------------------------------------------- fb_mon domain
  logic          gate_c;                 // clk_logic domain, below
  logic          gate_p, gate_pd;        // gate synchronised on rising edges, and delayed
  logic          gate_n;                 // gate synchronised on falling edges
  logic [PW-1:0] cnt_p, cnt_n;
  logic          open_f;                 // a window's gate has been seen open
  logic          done_f;                 // hold_f holds the last window's count
  logic [CW-1:0] hold_f;

  sync2 u_gate_p (.clk(fb_mon), .rst_n(rst_fb_n), .d(gate_c), .q(gate_p));

  always_ff @(posedge fb_mon or negedge rst_fb_n)
    if (!rst_fb_n) begin
      gate_pd <= 1'b0;
      cnt_p   <= '0;
      open_f  <= 1'b0;
      done_f  <= 1'b0;
      hold_f  <= '0;
    end else begin
      gate_pd <= gate_p;
      // count every rising edge at which the synchronised gate is open
      if (gate_p && !gate_pd)  cnt_p <= PW'(1);            // first edge of a window
      else if (gate_p && cnt_p != '1) cnt_p <= cnt_p + 1'b1;
      // gate_n is a falling-edge flop: still for half a period when read here
      if (gate_p) begin
        open_f <= 1'b1;
        done_f <= 1'b0;
      end else if (open_f && !gate_n) begin                 // both gates closed: counts final
        open_f <= 1'b0;
        done_f <= 1'b1;
        hold_f <= CW'(cnt_p) + CW'(cnt_n);
      end
    end

  if (BOTH_EDGES) begin : g_falling
    logic gate_n_meta, gate_nd;
    always_ff @(negedge fb_mon or negedge rst_fb_n)
      if (!rst_fb_n) begin
        gate_n_meta <= 1'b0;
        gate_n      <= 1'b0;
        gate_nd     <= 1'b0;
        cnt_n       <= '0;
      end else begin
        gate_n_meta <= gate_c;       // two-flop synchroniser on the falling edge
        gate_n      <= gate_n_meta;
        gate_nd     <= gate_n;
        if (gate_n && !gate_nd)  cnt_n <= PW'(1);
        else if (gate_n && cnt_n != '1) cnt_n <= cnt_n + 1'b1;
      end
  end else begin : g_rising_only
    assign gate_n = 1'b0;
    assign cnt_n  = '0;
  end

  // ---------------------------------------------------------------- clk_logic domain
  typedef enum logic [1:0] {C_IDLE, C_GATE, C_WAIT} chan_state_t;
  chan_state_t   cst;
  logic [TW-1:0] timer;        // cycles since start
  logic          done_c;       // done_f synchronised
  logic          fb_started;   // done_c seen low since start: fb_mon side saw this gate
  logic          discard;      // aborted
  logic [6:0]    abort_wait;   // cycles since the abort

  sync2 u_done (.clk(clk_logic), .rst_n(rst_clk_n), .d(done_f), .q(done_c));

  assign busy = (cst != C_IDLE);

  always_ff @(posedge clk_logic or negedge rst_clk_n)
    if (!rst_clk_n) begin
      cst        <= C_IDLE;
      timer      <= '0;
      gate_c     <= 1'b0;
      fb_started <= 1'b0;
      discard    <= 1'b0;
      abort_wait <= '0;
      done       <= 1'b0;
      timed_out  <= 1'b0;
      count      <= '0;
    end else begin
      done      <= 1'b0;
      timed_out <= 1'b0;
      case (cst)
        C_IDLE:
          if (start && !abort) begin
            cst        <= C_GATE;
            gate_c     <= 1'b1;
            timer      <= TW'(1);
            fb_started <= 1'b0;
            discard    <= 1'b0;
            abort_wait <= '0;
          end
        C_GATE: begin
          timer <= timer + 1'b1;
          if (!done_c) fb_started <= 1'b1;
          if (abort)   discard    <= 1'b1;
          if (abort || timer == GATE_END) begin
            gate_c <= 1'b0;
            cst    <= C_WAIT;
          end
        end
        C_WAIT: begin
          timer <= timer + 1'b1;
          if (!done_c) fb_started <= 1'b1;
          if (abort)   discard    <= 1'b1;
          if (discard) abort_wait <= abort_wait + 1'b1;
          if (fb_started && done_c) begin
            cst   <= C_IDLE;
            done  <= !(discard || abort);
            count <= hold_f;                 // still: done_f is high
          end else if (discard && abort_wait == 7'(ABORT_WAIT - 1)) begin
            cst <= C_IDLE;                   // aborted, fb_mon stopped: nothing to report
          end else if (timer >= TIMEOUT) begin
            cst       <= C_IDLE;
            done      <= !(discard || abort);
            timed_out <= !(discard || abort);
            count     <= '0;
          end
        end
        default: cst <= C_IDLE;
      endcase
    end
endmodule
