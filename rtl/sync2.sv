`timescale 1ns / 1ps
// sync2: two-flop synchroniser into the domain of clk. Each bit is synchronised on its own,
// so a bus may cross only if it changes one bit at a time (a Gray code) or is held still
// by a handshake while it is sampled.
module sync2 #(
  parameter int WIDTH = 1
) (
  input  logic             clk,
  input  logic             rst_n,   // this domain's reset (asserted asynchronously)
  input  logic [WIDTH-1:0] d,       // from another domain
  output logic [WIDTH-1:0] q
);
  logic [WIDTH-1:0] meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta <= '0;
      q    <= '0;
    end else begin
      meta <= d;
      q    <= meta;
    end
endmodule
