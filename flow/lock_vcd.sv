`timescale 1ns / 1ps
// lock_vcd: the logic's activity in lock, for the flow's power figure. A second top beside
// the project's behavioural-loop bench (rtl/tb/behav_loop_tb.sv, its first case: lock from
// reset): 1 us after lock first rises, every net of the logic is dumped for 20 us (2500
// clk_logic cycles, more than one 16.4 us monitor window), then the run ends.
module lock_vcd;
  initial begin
    $dumpfile("lock.vcd");
    @(posedge behav_loop_tb.lock);
    #1000.0;
    $dumpvars(0, behav_loop_tb.dut);
    #20000.0;
    $finish;
  end
endmodule
