`timescale 1ns / 1ps
// reset_tb: the Icarus reset test of pll_logic. Two copies of the logic start from unknown
// state at time 0: one with both clocks running, one with fb_mon stopped (low) throughout.
// rst_n is asserted asynchronously (between clock edges) at 3 ns and again at 40 us, in the
// middle of operation; from 4 clk_logic cycles after each assertion to the next assertion
// or the end, every output is checked on every falling edge of clk_logic, and rdata is
// checked at every address in turn (addr steps every cycle through 0..15; rdata is
// registered, so each check reads the address set one cycle before).
// An item (an output, or rdata at one address, of one copy) counts once if it was ever
// unknown (x or z) when checked. Prints reset_unknown_outputs = N; exits non-zero only if
// the test can't run (no clock edges, or no checks made).
module reset_tb;
  localparam real TCLK      = 8.0;    // clk_logic 125 MHz
  localparam int  N_OUT     = 8;      // en, pfd_en, preset, band, lock, cal_fail, mon_flag, trim
  localparam int  N_ITEMS   = N_OUT + 16;
  localparam real T_RESET_1 = 3.0;
  localparam real T_RESET_2 = 40000.0 + 3.0;
  localparam real T_HOLD    = 10 * TCLK;   // reset held 10 cycles
  localparam real T_END     = 80000.0;

  logic clk_logic = 1'b0;
  logic fb_mon    = 1'b0;
  logic rst_n     = 1'b1;
  logic [3:0]  addr  = 4'd0;
  logic [15:0] wdata = 16'd0;
  logic we = 1'b0;

  // clk_logic: rising edges at 4, 12, 20 ... ns; fb_mon: half of it, edges at 2 + 8k ns,
  // 2 ns from clk_logic's edges as at lock
  always #(TCLK / 2) clk_logic = !clk_logic;
  initial begin
    #2.0;
    forever #(TCLK) fb_mon = !fb_mon;
  end

  // copy 0: clocks running; copy 1: fb_mon stopped
  logic [15:0] rdata [2];
  logic        en [2], pfd_en [2], preset [2], lock [2], cal_fail [2], mon_flag [2];
  logic [2:0]  band [2];
  logic [1:0]  trim [2];

  pll_logic dut_running (
    .clk_logic, .fb_mon, .rst_n, .addr, .wdata, .we, .rdata(rdata[0]),
    .en(en[0]), .pfd_en(pfd_en[0]), .preset(preset[0]), .band(band[0]), .lock(lock[0]),
    .cal_fail(cal_fail[0]), .mon_flag(mon_flag[0]), .trim(trim[0])
  );
  pll_logic dut_fb_stopped (
    .clk_logic, .fb_mon(1'b0), .rst_n, .addr, .wdata, .we, .rdata(rdata[1]),
    .en(en[1]), .pfd_en(pfd_en[1]), .preset(preset[1]), .band(band[1]), .lock(lock[1]),
    .cal_fail(cal_fail[1]), .mon_flag(mon_flag[1]), .trim(trim[1])
  );

  // reset: asserted between clock edges, held 10 cycles
  initial begin
    #(T_RESET_1) rst_n = 1'b0;
    #(T_HOLD)    rst_n = 1'b1;
    #(T_RESET_2 - T_RESET_1 - T_HOLD) rst_n = 1'b0;
    #(T_HOLD)    rst_n = 1'b1;
  end

  // the read address steps every cycle, between edges
  always @(negedge clk_logic) addr <= addr + 4'd1;

  string names [N_OUT] = '{"en", "pfd_en", "preset", "band", "lock", "cal_fail", "mon_flag", "trim"};
  string copies [2]    = '{"clocks_running", "fb_mon_stopped"};
  bit    bad [2][N_ITEMS];
  int    checks = 0;
  int    clk_edges = 0;
  bit    checking = 1'b0;
  logic [3:0] addr_read;   // the address whose register rdata shows now

  always @(posedge clk_logic) clk_edges++;
  always @(posedge clk_logic) addr_read <= addr;

  // check from 4 cycles after each assertion
  initial begin
    #(T_RESET_1 + 4 * TCLK) checking = 1'b1;
    #(T_RESET_2 - T_RESET_1 - 0.5) checking = 1'b0;   // just before the second assertion
    #(0.5 + 4 * TCLK) checking = 1'b1;
  end

  always @(negedge clk_logic) if (checking) begin
    for (int c = 0; c < 2; c++) begin
      logic [N_OUT-1:0] unk;
      unk = {$isunknown(trim[c]), $isunknown(mon_flag[c]), $isunknown(cal_fail[c]), $isunknown(lock[c]),
             $isunknown(band[c]), $isunknown(preset[c]), $isunknown(pfd_en[c]),
             $isunknown(en[c])};
      for (int i = 0; i < N_OUT; i++) if (unk[i]) bad[c][i] = 1'b1;
      if (!$isunknown(addr_read) && $isunknown(rdata[c])) bad[c][N_OUT + addr_read] = 1'b1;
    end
    checks++;
  end

  int n_unknown;
  initial begin
    #(T_END);
    if (clk_edges == 0 || checks == 0) $fatal(1, "reset_tb: no clock edges or no checks made");
    n_unknown = 0;
    for (int c = 0; c < 2; c++)
      for (int i = 0; i < N_ITEMS; i++)
        if (bad[c][i]) begin
          n_unknown++;
          if (i < N_OUT) $display("unknown: %s %s", copies[c], names[i]);
          else           $display("unknown: %s rdata at addr %0d", copies[c], i - N_OUT);
        end
    $display("reset_checks = %0d", checks);
    $display("reset_unknown_outputs = %0d", n_unknown);
    $finish;
  end
endmodule
