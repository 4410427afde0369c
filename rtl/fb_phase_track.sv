`timescale 1ns / 1ps
// fb_phase_track: movement of fb_mon's phase against clk_logic, to a quarter of a fb_mon
// period (4 ns at lock), for the lock detector's qualification.
//
// clk_logic domain: tog_r toggles on every rising edge of clk_logic, tog_f on every falling
//   edge: two square waves of 16 ns, a quarter period apart, whose edges fall every 4 ns.
// fb_mon domain: each wave is sampled on fb_mon's rising edges through a two-flop
//   synchroniser. At lock fb_mon's period is exactly two clk_logic periods, so each sample is
//   constant; fb_mon's edges sit 2 ns from clk_logic's (div2_ref toggles on ref's falling
//   edge), so 2 ns from every edge of both waves, and the samples hold while fb's phase stays
//   within +/-2 ns. A lasting frequency error e moves fb_mon's phase by e t: the samples
//   change at least once in every 4 ns of movement, so within t for any |e| > 4 ns / t
//   (0.12 % over the 3.3 us of three lock windows; the running difference of fb_slip_track
//   needs a whole fb_mon period, 16 ns, for a step). Each change of either sample steps a
//   count, registered as Gray code.
// clk_logic domain: the Gray count crosses bit by bit through sync2 and back to binary;
//   `moved` is high while it differs from its value when `arm` rose.
module fb_phase_track #(
  parameter int WIDTH = 3
) (
  input  logic clk_logic,
  input  logic rst_clk_n,
  input  logic fb_mon,
  input  logic rst_fb_n,
  input  logic arm,       // clk_logic: high while qualifying (or locked)
  output logic moved      // clk_logic: the phase has moved since arm rose
);
  // ---------------------------------------------------------------- clk_logic domain: the waves
  logic tog_r, tog_f;

  always_ff @(posedge clk_logic or negedge rst_clk_n)
    if (!rst_clk_n) tog_r <= 1'b0;
    else            tog_r <= !tog_r;

  always_ff @(negedge clk_logic or negedge rst_clk_n)
    if (!rst_clk_n) tog_f <= 1'b0;
    else            tog_f <= !tog_f;

  // ---------------------------------------------------------------- fb_mon domain: the samples
  logic             s_r, s_f, s_rd, s_fd;
  logic [WIDTH-1:0] moves, moves_next, moves_gray;
  assign moves_next = moves + 1'b1;

  sync2 u_r (.clk(fb_mon), .rst_n(rst_fb_n), .d(tog_r), .q(s_r));
  sync2 u_f (.clk(fb_mon), .rst_n(rst_fb_n), .d(tog_f), .q(s_f));

  always_ff @(posedge fb_mon or negedge rst_fb_n)
    if (!rst_fb_n) begin
      s_rd       <= 1'b0;
      s_fd       <= 1'b0;
      moves      <= '0;
      moves_gray <= '0;
    end else begin
      s_rd <= s_r;
      s_fd <= s_f;
      if ((s_r != s_rd) || (s_f != s_fd)) begin
        moves      <= moves_next;
        moves_gray <= moves_next ^ (moves_next >> 1);
      end
    end

  // ---------------------------------------------------------------- clk_logic domain: the count
  logic [WIDTH-1:0] gray_c, moves_c, moves_ref;
  logic             have_ref;

  sync2 #(.WIDTH(WIDTH)) u_gray (.clk(clk_logic), .rst_n(rst_clk_n), .d(moves_gray), .q(gray_c));

  for (genvar i = 0; i < WIDTH; i++) begin : g_gray2bin
    assign moves_c[i] = ^gray_c[WIDTH-1:i];
  end

  always_ff @(posedge clk_logic or negedge rst_clk_n)
    if (!rst_clk_n) begin
      moves_ref <= '0;
      have_ref  <= 1'b0;
      moved     <= 1'b0;
    end else if (!arm) begin
      have_ref <= 1'b0;
      moved    <= 1'b0;
    end else if (!have_ref) begin
      moves_ref <= moves_c;
      have_ref  <= 1'b1;
    end else begin
      moved <= (moves_c != moves_ref);
    end
endmodule
