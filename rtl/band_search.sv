`timescale 1ns / 1ps
// band_search: binary search of band[2:0], MSB first, on its own count of fb_mon, then the
// nearer of the two codes around the target.
//
// More code is more capacitance, lower frequency. The target is 7.5 GHz, where a window of
// W clk_logic cycles counts TARGET = W edges of fb_mon (both edges, fb_mon = f / 120).
// Binary steps: trial = code with the bit under test set; its count n >= TARGET (the
//   oscillator at or above 7.5 GHz: more capacitance needed) keeps the bit, n < TARGET
//   clears it. After three steps the code c is the highest code at or above the target
//   and c + 1 the lowest below it.
// Neighbour: the nearer of c and c + 1 is kept (|n - TARGET| smaller; c on a tie), so the
//   control lands within half a band, plus one count, of its centre. Both counts are in hand
//   from the binary steps (c is the last trial kept, c + 1 the last cleared), except when
//   c = 0, which is never a trial: code 0 is then counted after the binary steps. Code 7
//   has no slower neighbour and is kept alone.
// Fail: the kept code's count is more than TOL off TARGET (no code near 7.5 GHz); the band
//   stays on the kept code.
// Timing (W = 512, SETTLE = 16): a step is SETTLE + W + the handover (about 12 cycles), about
// 540 cycles (4.3 us): 12.9 us for three steps, 17.3 us when code 0 is counted as well.
module band_search #(
  parameter int W      = 512,  // count window, clk_logic cycles
  parameter int TOL    = 10,   // counts: largest accepted error of the kept code
  parameter int SETTLE = 16,   // clk_logic cycles after a band switch before its count
  parameter int CW     = $clog2(W) + 2
) (
  input  logic          clk_logic,
  input  logic          rst_clk_n,
  input  logic          fb_mon,
  input  logic          rst_fb_n,
  input  logic          start,          // one cycle: search from the first trial
  input  logic          abort,          // one cycle: stop, report nothing
  output logic [2:0]    band,           // the code under count; after done, the kept code
  output logic          done,           // one cycle
  output logic          fail,           // with done
  output logic          fb_timeout,     // one cycle: a count timed out (fb_mon stopped)
  output logic [CW-1:0] kept_count,     // count of the kept code
  output logic [2:0]    binary_code,    // c, where the binary steps ended
  output logic          neighbour_kept  // the kept code is c + 1
);
  localparam logic [CW-1:0] TARGET = CW'(W);
  localparam logic [CW-1:0] TOLC   = CW'(TOL);
  localparam int SW = $clog2(SETTLE + 1);

  typedef enum logic [2:0] {SR_IDLE, SR_SETTLE, SR_COUNT, SR_CHOOSE} search_state_t;
  search_state_t sst;

  logic [1:0]    bit_idx;        // bit under test: 2, 1, 0
  logic          counting_zero;  // the count under way is code 0's, after the binary steps
  logic [SW-1:0] settle;
  logic [2:0]    code_fast;      // last trial at or above the target ...
  logic [CW-1:0] n_fast;         // ... and its count
  logic          have_fast;
  logic [2:0]    code_slow;      // last trial below the target ...
  logic [CW-1:0] n_slow;         // ... and its count
  logic          have_slow;

  // the count
  logic          ch_start, ch_done, ch_timeout, ch_busy;
  logic [CW-1:0] ch_count;

  fb_window_count #(.W(W), .BOTH_EDGES(1'b1), .CW(CW)) u_count (
    .clk_logic, .rst_clk_n, .fb_mon, .rst_fb_n,
    .start(ch_start), .abort, .busy(ch_busy),
    .done(ch_done), .timed_out(ch_timeout), .count(ch_count)
  );

  assign ch_start   = (sst == SR_SETTLE) && (settle == SW'(SETTLE)) && !ch_busy;
  assign fb_timeout = ch_done && ch_timeout;

  // one binary step's decision
  logic       keep;        // this trial is at or above the target
  logic [2:0] decided;     // the trial with its bit decided
  logic [2:0] next_bit;    // the next bit to test
  assign keep     = (ch_count >= TARGET);
  assign decided  = keep ? band : (band & ~(3'b001 << bit_idx));
  assign next_bit = 3'b001 << (bit_idx - 2'd1);

  // the choice between c (fast side) and c + 1 (slow side)
  logic [CW-1:0] d_fast, d_slow;
  logic          take_fast;
  assign d_fast    = (n_fast >= TARGET) ? n_fast - TARGET : TARGET - n_fast;
  assign d_slow    = (n_slow >= TARGET) ? n_slow - TARGET : TARGET - n_slow;
  assign take_fast = have_fast && (!have_slow || d_fast <= d_slow);

  always_ff @(posedge clk_logic or negedge rst_clk_n)
    if (!rst_clk_n) begin
      sst            <= SR_IDLE;
      band           <= 3'b100;
      bit_idx        <= 2'd2;
      counting_zero  <= 1'b0;
      settle         <= '0;
      code_fast      <= '0;
      n_fast         <= '0;
      have_fast      <= 1'b0;
      code_slow      <= '0;
      n_slow         <= '0;
      have_slow      <= 1'b0;
      done           <= 1'b0;
      fail           <= 1'b0;
      kept_count     <= '0;
      binary_code    <= '0;
      neighbour_kept <= 1'b0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        sst <= SR_IDLE;
      end else if (start) begin
        sst           <= SR_SETTLE;
        band          <= 3'b100;          // MSB first
        bit_idx       <= 2'd2;
        counting_zero <= 1'b0;
        settle        <= '0;
        have_fast     <= 1'b0;
        have_slow     <= 1'b0;
        fail          <= 1'b0;
      end else begin
        case (sst)
          SR_IDLE: ;
          SR_SETTLE: begin
            if (settle != SW'(SETTLE)) settle <= settle + 1'b1;
            if (ch_start) sst <= SR_COUNT;
          end
          SR_COUNT:
            if (ch_done) begin
              settle <= '0;
              if (counting_zero) begin                 // code 0, after the binary steps
                code_fast <= 3'd0;
                n_fast    <= ch_count;
                have_fast <= 1'b1;
                sst       <= SR_CHOOSE;
              end else begin
                if (keep) begin
                  code_fast <= band;
                  n_fast    <= ch_count;
                  have_fast <= 1'b1;
                end else begin
                  code_slow <= band;
                  n_slow    <= ch_count;
                  have_slow <= 1'b1;
                end
                if (bit_idx != 2'd0) begin             // next binary step
                  band    <= decided | next_bit;
                  bit_idx <= bit_idx - 2'd1;
                  sst     <= SR_SETTLE;
                end else begin
                  binary_code <= decided;
                  if (decided == 3'd0) begin           // every trial below: count code 0
                    band          <= 3'd0;
                    counting_zero <= 1'b1;
                    sst           <= SR_SETTLE;
                  end else begin
                    sst <= SR_CHOOSE;
                  end
                end
              end
            end
          SR_CHOOSE: begin
            band           <= take_fast ? code_fast : code_slow;
            kept_count     <= take_fast ? n_fast : n_slow;
            fail           <= take_fast ? (d_fast > TOLC) : (d_slow > TOLC);
            neighbour_kept <= !take_fast;
            done           <= 1'b1;
            sst            <= SR_IDLE;
          end
          default: sst <= SR_IDLE;
        endcase
      end
    end
endmodule
