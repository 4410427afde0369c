`timescale 1ns / 1ps
// fb_slip_track: the running difference of fb_mon cycles against half the clk_logic cycles,
// never restarted per window; `slip` rises when it has moved by LIMIT fb_mon cycles since
// `arm` rose (the lock), and stays high while armed.
//
// fb_mon domain: a free-running count of fb_mon rising edges, registered as Gray code, so the
//   bus changes one bit at a time and crosses through sync2 bit by bit.
// clk_logic domain: the count back to binary, minus a count that steps every second
//   clk_logic cycle; the difference is sampled every second cycle at a fixed phase, so at
//   lock (fb_mon edges 2 ns from clk_logic edges) it is constant. Modulo 2^WIDTH: the
//   difference never needs more than +/-LIMIT before lock is cleared.
module fb_slip_track #(
  parameter int WIDTH = 8,
  parameter int LIMIT = 2
) (
  input  logic              clk_logic,
  input  logic              rst_clk_n,
  input  logic              fb_mon,
  input  logic              rst_fb_n,
  input  logic              arm,       // clk_logic: high while locked
  output logic              slip,      // clk_logic: moved by LIMIT or more since arm rose
  output logic signed [3:0] moved      // the movement since arm, saturated to -8..7 (STATUS view)
);
  // ---------------------------------------------------------------- fb_mon domain
  logic [WIDTH-1:0] fb_bin, fb_next, fb_gray;
  assign fb_next = fb_bin + 1'b1;

  always_ff @(posedge fb_mon or negedge rst_fb_n)
    if (!rst_fb_n) begin
      fb_bin  <= '0;
      fb_gray <= '0;
    end else begin
      fb_bin  <= fb_next;
      fb_gray <= fb_next ^ (fb_next >> 1);
    end

  // ---------------------------------------------------------------- clk_logic domain
  logic [WIDTH-1:0] gray_c, fb_c;
  sync2 #(.WIDTH(WIDTH)) u_gray (.clk(clk_logic), .rst_n(rst_clk_n), .d(fb_gray), .q(gray_c));

  // Gray to binary: bit i is the XOR of the Gray bits from i up
  for (genvar i = 0; i < WIDTH; i++) begin : g_gray2bin
    assign fb_c[i] = ^gray_c[WIDTH-1:i];
  end

  logic             phase;      // toggles every cycle
  logic [WIDTH-1:0] half;       // clk_logic cycles / 2
  logic [WIDTH-1:0] ref_diff;   // the difference when arm rose
  logic             have_ref;
  logic [WIDTH-1:0] diff, dev;
  logic signed [WIDTH-1:0] dev_s;
  localparam logic signed [WIDTH-1:0] LIM = WIDTH'(LIMIT);

  assign diff  = fb_c - half;
  assign dev   = diff - ref_diff;
  assign dev_s = signed'(dev);

  always_ff @(posedge clk_logic or negedge rst_clk_n)
    if (!rst_clk_n) begin
      phase    <= 1'b0;
      half     <= '0;
      ref_diff <= '0;
      have_ref <= 1'b0;
      slip     <= 1'b0;
      moved    <= '0;
    end else begin
      phase <= !phase;
      if (phase) half <= half + 1'b1;
      if (!arm) begin
        have_ref <= 1'b0;
        slip     <= 1'b0;
        moved    <= '0;
      end else if (!phase) begin                      // sampled at one phase only
        if (!have_ref) begin
          ref_diff <= diff;
          have_ref <= 1'b1;
        end else begin
          slip  <= (dev_s >= LIM) || (dev_s <= -LIM);
          moved <= (dev_s > 7) ? 4'sd7 : (dev_s < -8) ? -4'sd8 : 4'(dev_s);
        end
      end
    end
endmodule
