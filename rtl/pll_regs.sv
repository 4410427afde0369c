`timescale 1ns / 1ps
// pll_regs: the register port, in the clk_logic domain. Writes take effect on the rising
// edge of clk_logic with we high; rdata is registered: it shows the register at addr one
// cycle later (and follows addr every cycle). Unused addresses and bits read 0.
//
// addr  name     access  fields (reset value)
// 0     CTRL     rw      [0] run (1: the sequencer starts from reset); [1] manual (0);
//                        [4:2] manual band (0); [5] force preset (0);
//                        [6] recal: write 1 to re-run the calibration (self-clearing, reads 0);
//                        [8:7] trim value (1): the pump-current trim code of a manual release,
//                        or of every release with [9]; [9] trim hold (0): keep [8:7] instead
//                        of the search's code
// 1     STATUS   ro      [0] lock; [1] lol; [2] cal_done; [3] cal_fail; [4] ref_lost;
//                        [5] fb_lost; [8:6] band; [12:9] sequencer state; [14:13] re-runs
//                        used since the enable, the recal or the last lock held 524 us
//                        (0-2); [15] the last loss of lock came from the running
//                        difference (a slow slip) rather than a window
// 2     SHORT    ro      [4:0] fb_mon rising edges in 16 clk_logic cycles (8 at lock),
//                        counted in the fb_mon domain; [14] that window had no count from
//                        fb_mon (time-out: [4:0] = 0); [15] valid (a window has completed)
// 3     MON      ro      [15:0] monitor: fb_mon edges (both) in 2048 clk_logic cycles (2048
//                        at lock); 0 when no count came from fb_mon
// 4     MONST    ro      [0] flag (the window reads 10 or more counts from 2048: every error
//                        beyond 0.5 % and none within 0.439 %; or it had no count);
//                        [1] valid (a complete window is reported); [2] no count from fb_mon
// 5     TIMING   rw      [7:0] bias-settle cycles of clk_logic before the preset (96: 768 ns);
//                        [15:8] lock time-out in lock windows of 128 cycles (1.024 us),
//                        counted from the release (13: 13.3 us)
// 6     SEARCH   ro      [11:0] count of the kept code in the search's 512-cycle window (512
//                        at 7.5 GHz); [14:12] the code where the binary steps ended;
//                        [15] the slower neighbour (that code + 1) was kept
// 7     LOCKWIN  ro      [8:0] the latest lock-detector window's count (128 at lock);
//                        [15:12] the running difference since lock, fb_mon cycles (signed)
// 8     TRIM     ro      [1:0] the pump-current trim code on the pins (trim1..trim0); the
//                        search's code is (8 + code)/9 of the pump's reference current
// 9-15  -        -       read 0
//
// Status bits lol, ref_lost, fb_lost and cal_fail are sticky until a calibration starts from
// an enable (CTRL.run 0 -> 1) or a recal.
module pll_regs
  import pll_logic_pkg::*;
(
  input  logic              clk_logic,
  input  logic              rst_clk_n,
  input  logic [3:0]        addr,
  input  logic [15:0]       wdata,
  input  logic              we,
  output logic [15:0]       rdata,
  // CTRL, TIMING
  output logic              run,
  output logic              manual,
  output logic [2:0]        manual_band,
  output logic              force_preset,
  output logic              recal,           // one cycle
  output logic [1:0]        trim_value,
  output logic              trim_hold,
  output logic [7:0]        settle_cycles,
  output logic [7:0]        lock_timeout,
  // STATUS
  input  logic              st_lock,
  input  logic              st_lol,
  input  logic              st_cal_done,
  input  logic              st_cal_fail,
  input  logic              st_ref_lost,
  input  logic              st_fb_lost,
  input  logic [2:0]        st_band,
  input  seq_state_t        st_state,
  input  logic [1:0]        st_reruns,
  input  logic              st_slip_loss,
  // SHORT
  input  logic [4:0]        short_count,
  input  logic              short_no_count,
  input  logic              short_valid,
  // MON, MONST
  input  logic [15:0]       mon_reading,
  input  logic              mon_flag,
  input  logic              mon_valid,
  input  logic              mon_no_count,
  // SEARCH
  input  logic [11:0]       search_count,
  input  logic [2:0]        search_binary_code,
  input  logic              search_neighbour,
  // LOCKWIN
  input  logic [8:0]        lock_count,
  input  logic signed [3:0] lock_slip_moved,
  // TRIM
  input  logic [1:0]        st_trim
);
  localparam logic [3:0] A_CTRL    = 4'd0;
  localparam logic [3:0] A_STATUS  = 4'd1;
  localparam logic [3:0] A_SHORT   = 4'd2;
  localparam logic [3:0] A_MON     = 4'd3;
  localparam logic [3:0] A_MONST   = 4'd4;
  localparam logic [3:0] A_TIMING  = 4'd5;
  localparam logic [3:0] A_SEARCH  = 4'd6;
  localparam logic [3:0] A_LOCKWIN = 4'd7;
  localparam logic [3:0] A_TRIM    = 4'd8;

  always_ff @(posedge clk_logic or negedge rst_clk_n)
    if (!rst_clk_n) begin
      run           <= 1'b1;
      manual        <= 1'b0;
      manual_band   <= 3'd0;
      force_preset  <= 1'b0;
      recal         <= 1'b0;
      trim_value    <= TRIM_RESET;
      trim_hold     <= 1'b0;
      settle_cycles <= SETTLE_RESET;
      lock_timeout  <= LOCK_TIMEOUT_RESET;
    end else begin
      recal <= 1'b0;
      if (we && addr == A_CTRL) begin
        run          <= wdata[0];
        manual       <= wdata[1];
        manual_band  <= wdata[4:2];
        force_preset <= wdata[5];
        recal        <= wdata[6];
        trim_value   <= wdata[8:7];
        trim_hold    <= wdata[9];
      end
      if (we && addr == A_TIMING) begin
        settle_cycles <= wdata[7:0];
        lock_timeout  <= wdata[15:8];
      end
    end

  logic [15:0] rmux;
  always_comb begin
    case (addr)
      A_CTRL:    rmux = {6'd0, trim_hold, trim_value, 1'b0, force_preset, manual_band, manual, run};
      A_STATUS:  rmux = {st_slip_loss, st_reruns, st_state, st_band, st_fb_lost, st_ref_lost,
                         st_cal_fail, st_cal_done, st_lol, st_lock};
      A_SHORT:   rmux = {short_valid, short_no_count, 9'd0, short_count};
      A_MON:     rmux = mon_reading;
      A_MONST:   rmux = {13'd0, mon_no_count, mon_valid, mon_flag};
      A_TIMING:  rmux = {lock_timeout, settle_cycles};
      A_SEARCH:  rmux = {search_neighbour, search_binary_code, search_count};
      A_LOCKWIN: rmux = {lock_slip_moved, 3'd0, lock_count};
      A_TRIM:    rmux = {14'd0, st_trim};
      default:   rmux = 16'd0;
    endcase
  end

  always_ff @(posedge clk_logic or negedge rst_clk_n)
    if (!rst_clk_n) rdata <= 16'd0;
    else            rdata <= rmux;
endmodule
