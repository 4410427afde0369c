`timescale 1ns / 1ps
// ref_watchdog: the reference watchdog, in the fb_mon domain. When no clk_logic toggle has
// been seen for LIMIT fb_mon cycles, ref_lost_f rises at once (the top clears lock and
// presets the pump with it, since the clk_logic domain is frozen) and a request toggles
// towards clk_logic; when clk_logic runs again its side takes the request (ref_lost_event),
// acts on it and toggles the acknowledge back; ref_lost_f falls only once the acknowledge
// has arrived and clk_logic is seen running.
module ref_watchdog #(
  parameter int LIMIT = 8   // fb_mon cycles without a toggle
) (
  input  logic clk_logic,
  input  logic rst_clk_n,
  input  logic fb_mon,
  input  logic rst_fb_n,
  output logic ref_lost_f,      // fb_mon domain level
  output logic ref_lost_event   // clk_logic, one cycle: clk_logic had stopped
);
  localparam int QW = $clog2(LIMIT + 1);
  localparam logic [QW-1:0] QUIET_MAX = QW'(LIMIT);

  // clk_logic domain: div[2] changes every 4 cycles (32 ns), two fb_mon periods; a toggle at
  // clk_logic's own rate would look still to fb_mon (exactly half the rate) and alias.
  logic [2:0] div;
  logic       req_c, ack_c;

  always_ff @(posedge clk_logic or negedge rst_clk_n)
    if (!rst_clk_n) div <= '0;
    else            div <= div + 1'b1;

  // fb_mon domain
  logic          tog_f, tog_fd, req_f, ack_f;
  logic [QW-1:0] quiet;          // fb_mon cycles since div[2] last changed

  sync2 u_tog (.clk(fb_mon), .rst_n(rst_fb_n), .d(div[2]), .q(tog_f));
  sync2 u_ack (.clk(fb_mon), .rst_n(rst_fb_n), .d(ack_c),  .q(ack_f));

  always_ff @(posedge fb_mon or negedge rst_fb_n)
    if (!rst_fb_n) begin
      tog_fd     <= 1'b0;
      quiet      <= '0;
      ref_lost_f <= 1'b0;
      req_f      <= 1'b0;
    end else begin
      tog_fd <= tog_f;
      if (tog_f != tog_fd)       quiet <= '0;
      else if (quiet != QUIET_MAX) quiet <= quiet + 1'b1;
      if (!ref_lost_f && quiet == QUIET_MAX) begin
        ref_lost_f <= 1'b1;
        req_f      <= !req_f;
      end else if (ref_lost_f && ack_f == req_f && quiet != QUIET_MAX) begin
        ref_lost_f <= 1'b0;
      end
    end

  // clk_logic domain: take the request; the event lasts the one cycle until ack_c follows
  // req_c, and the sequencer's registered outputs change on the same edge as ack_c, two
  // fb_mon edges before ref_lost_f can fall
  sync2 u_req (.clk(clk_logic), .rst_n(rst_clk_n), .d(req_f), .q(req_c));

  assign ref_lost_event = (req_c != ack_c);

  always_ff @(posedge clk_logic or negedge rst_clk_n)
    if (!rst_clk_n) ack_c <= 1'b0;
    else            ack_c <= req_c;
endmodule
