`timescale 1ns / 1ps
// reset_sync: the chip reset (rst_n, asserted asynchronously) into one clock domain:
// asserted at once, released on the second rising edge of clk. A domain whose clock is
// stopped stays in reset, so its flops hold known values.
module reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_n_sync
);
  logic meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta       <= 1'b0;
      rst_n_sync <= 1'b0;
    end else begin
      meta       <= 1'b1;
      rst_n_sync <= meta;
    end
endmodule
