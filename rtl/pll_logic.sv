`timescale 1ns / 1ps
// pll_logic: the digital part of the Yamber-Tx PLL: start-up sequencer, band search, lock
// and loss-of-lock detection, watchdogs, registers and frequency monitor.
//
// Two clocks, asynchronous to each other:
//   clk_logic  125 MHz = ref / 2 (div2_ref, on ref's falling edge)
//   fb_mon     62.5 MHz at lock = fb / 4 (div4_fb); runs only while the oscillator does
// fb_mon is exactly half of clk_logic at lock, so fb_mon is never sampled as data in the
// clk_logic domain (it would alias: a fast oscillator would read slow). Every count of fb_mon
// is made by counters clocked by fb_mon and handed over by a handshake (fb_window_count:
// band search, lock windows, monitor, short count) or by Gray code (fb_slip_track: the
// running difference; fb_phase_track: the count of phase steps, whose samples of two
// clk_logic-domain toggles are taken in the fb_mon domain); every crossing has a two-flop
// synchroniser (sync2, reset_sync).
//
// Reset: rst_n (the chip's rstb) asserts every flop of both domains at once; each domain
// leaves reset on its own clock's second edge, so with fb_mon stopped its domain stays reset.
//
// Outputs from both domains: lock is cleared, and the pump preset, by the fb_mon-domain
// reference watchdog directly, since the clk_logic domain is frozen when the reference stops.
module pll_logic
  import pll_logic_pkg::*;
(
  input  logic        clk_logic,  // 125 MHz: ref / 2 (div2_ref, on ref's falling edge)
  input  logic        fb_mon,     // 62.5 MHz at lock: fb / 4 (div4_fb); may stop
  input  logic        rst_n,      // chip reset = pll_top's rstb; asserted asynchronously
  input  logic [3:0]  addr,       // register port, clk_logic domain
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,
  output logic        en,         // to pll_top en: bias and oscillator on
  output logic        pfd_en,     // to pll_top pfd_en: detector released
  output logic        preset,     // to pll_top preset: pump lines held at vcmc
  output logic [2:0]  band,       // to pll_top band2..band0; more code = more C = lower f
  output logic        lock,       // status pins (also in the status register)
  output logic        cal_fail,
  output logic        mon_flag,
  output logic [1:0]  trim        // to pll_top trim1..trim0: the pump-current trim code
);
  // ---------------------------------------------------------------- resets
  logic rst_clk_n, rst_fb_n;
  reset_sync u_rst_clk (.clk(clk_logic), .rst_n, .rst_n_sync(rst_clk_n));
  reset_sync u_rst_fb  (.clk(fb_mon),    .rst_n, .rst_n_sync(rst_fb_n));

  // ---------------------------------------------------------------- registers
  logic       run, manual, force_preset, recal, trim_hold;
  logic [1:0] trim_value;
  logic [2:0] manual_band;
  logic [7:0] settle_cycles, lock_timeout;

  // ---------------------------------------------------------------- sequencer
  seq_state_t state;
  logic       trans, cal_clear;
  logic       seq_preset, seq_lock, cal_done, lol, ref_lost, fb_lost;
  logic [1:0] reruns;
  logic       search_start, search_abort, search_done, search_fail, search_timeout;
  logic [2:0] search_band;
  logic       lock_ok, lock_loss, lock_slip_loss, lock_timeout_ev;
  logic       ref_lost_f, ref_lost_event;
  logic       mon_timeout, short_timeout;

  localparam int SCW = $clog2(SEARCH_WINDOW) + 2;
  logic [SCW-1:0] search_count;

  sequencer #(.SCW(SCW)) u_seq (
    .clk_logic, .rst_clk_n,
    .run, .manual, .manual_band, .recal, .settle_cycles, .lock_timeout,
    .search_start, .search_abort, .search_band, .search_done, .search_fail, .search_count,
    .trim_value, .trim_hold, .trim,
    .lock_ok, .lock_loss,
    .ref_lost_event,
    .fb_timeout(search_timeout || lock_timeout_ev || mon_timeout || short_timeout),
    .state, .trans, .cal_clear,
    .en, .pfd_en, .preset(seq_preset), .band, .lock(seq_lock), .cal_fail, .cal_done,
    .lol, .ref_lost, .fb_lost, .reruns
  );

  logic in_idle, in_lock_wait, in_locked, in_failed;
  assign in_idle      = (state == ST_IDLE);
  assign in_lock_wait = (state == ST_LOCK_WAIT);
  assign in_locked    = (state == ST_LOCKED);
  assign in_failed    = (state == ST_FAILED);

  // ---------------------------------------------------------------- band search
  logic [2:0]     search_binary_code;
  logic           search_neighbour;

  band_search #(.W(SEARCH_WINDOW), .TOL(SEARCH_TOL), .SETTLE(BAND_SETTLE), .CW(SCW)) u_search (
    .clk_logic, .rst_clk_n, .fb_mon, .rst_fb_n,
    .start(search_start), .abort(search_abort),
    .band(search_band), .done(search_done), .fail(search_fail), .fb_timeout(search_timeout),
    .kept_count(search_count), .binary_code(search_binary_code),
    .neighbour_kept(search_neighbour)
  );

  // ---------------------------------------------------------------- lock detector
  localparam int LCW = $clog2(LOCK_WINDOW) + 2;
  logic [LCW-1:0]    lock_count;
  logic signed [3:0] slip_moved;
  logic              slip_was_last;   // STATUS[15]

  lock_detect #(.W(LOCK_WINDOW), .LOCK_TOL(LOCK_TOL), .LOSS_TOL(LOSS_TOL),
                .LOCK_WINDOWS(LOCK_WINDOWS), .SLIP_LIMIT(SLIP_LIMIT), .CW(LCW)) u_lock (
    .clk_logic, .rst_clk_n, .fb_mon, .rst_fb_n,
    .enable(in_lock_wait || in_locked), .restart(trans), .locked(in_locked),
    .lock_ok, .loss(lock_loss), .slip_loss(lock_slip_loss), .fb_timeout(lock_timeout_ev),
    .last_count(lock_count), .slip_moved
  );

  always_ff @(posedge clk_logic or negedge rst_clk_n)
    if (!rst_clk_n)                          slip_was_last <= 1'b0;
    else if (cal_clear)                      slip_was_last <= 1'b0;
    else if (lock_loss && in_locked)         slip_was_last <= lock_slip_loss;

  // ---------------------------------------------------------------- watchdog of the reference
  ref_watchdog #(.LIMIT(REF_WATCHDOG)) u_refwd (
    .clk_logic, .rst_clk_n, .fb_mon, .rst_fb_n,
    .ref_lost_f, .ref_lost_event
  );

  // ---------------------------------------------------------------- monitor
  logic [15:0] mon_reading;
  logic        mon_valid, mon_no_count;

  freq_monitor #(.W(MON_WINDOW), .FLAG(MON_FLAG_COUNTS)) u_mon (
    .clk_logic, .rst_clk_n, .fb_mon, .rst_fb_n,
    .active(!in_idle), .restart(trans), .report_ok(in_locked || in_failed), .clear(cal_clear),
    .reading(mon_reading), .valid(mon_valid), .flag(mon_flag), .no_count(mon_no_count),
    .fb_timeout(mon_timeout)
  );

  // ---------------------------------------------------------------- short count (SHORT)
  // Rising edges of fb_mon in 16 clk_logic cycles, 8 at lock, windows back to back from
  // reset; read by the transistor loop bench. The first window after reset opens while the
  // fb_mon side may still be leaving its own reset (its synchroniser takes two fb_mon
  // edges), so its count can be short: it is dropped, and SHORT is valid from the second
  // window on (the co-simulated loop read 7 in that first window at every corner).
  logic       short_done, short_to, short_busy;
  logic [4:0] short_raw, short_count;
  logic       short_valid, short_no_count;
  logic       short_first;   // the first window since reset has ended

  fb_window_count #(.W(SHORT_WINDOW), .BOTH_EDGES(1'b0), .CW(5)) u_short (
    .clk_logic, .rst_clk_n, .fb_mon, .rst_fb_n,
    .start(1'b1), .abort(1'b0), .busy(short_busy),
    .done(short_done), .timed_out(short_to), .count(short_raw)
  );

  always_ff @(posedge clk_logic or negedge rst_clk_n)
    if (!rst_clk_n) begin
      short_count    <= '0;
      short_valid    <= 1'b0;
      short_no_count <= 1'b0;
      short_first    <= 1'b0;
    end else if (short_done) begin
      short_first    <= 1'b1;
      if (short_first) begin
        short_count    <= short_raw;
        short_valid    <= 1'b1;
        short_no_count <= short_to;
      end
    end

  assign short_timeout = short_done && short_to && short_first;

  // ---------------------------------------------------------------- pins from both domains
  // lock: the sequencer's, never with cal_fail, cleared at once by the reference watchdog.
  // preset: the sequencer's, CTRL.force preset, or the reference watchdog.
  assign lock   = seq_lock && !cal_fail && !ref_lost_f;
  assign preset = seq_preset || force_preset || ref_lost_f;

  // STATUS[0]: the same, with ref_lost_f synchronised into clk_logic
  logic ref_lost_c, status_lock;
  sync2 u_ref_lost (.clk(clk_logic), .rst_n(rst_clk_n), .d(ref_lost_f), .q(ref_lost_c));
  assign status_lock = seq_lock && !cal_fail && !ref_lost_c;

  // ---------------------------------------------------------------- register port
  pll_regs u_regs (
    .clk_logic, .rst_clk_n, .addr, .wdata, .we, .rdata,
    .run, .manual, .manual_band, .force_preset, .recal, .trim_value, .trim_hold,
    .settle_cycles, .lock_timeout,
    .st_lock(status_lock), .st_lol(lol), .st_cal_done(cal_done), .st_cal_fail(cal_fail),
    .st_ref_lost(ref_lost), .st_fb_lost(fb_lost), .st_band(band), .st_state(state),
    .st_reruns(reruns), .st_slip_loss(slip_was_last),
    .short_count, .short_no_count, .short_valid,
    .mon_reading, .mon_flag, .mon_valid, .mon_no_count,
    .search_count(12'(search_count)), .search_binary_code, .search_neighbour,
    .lock_count(9'(lock_count)), .lock_slip_moved(slip_moved),
    .st_trim(trim)
  );

  logic unused_short_busy;
  assign unused_short_busy = short_busy;
endmodule
