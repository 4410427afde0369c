# Logic: sequencer, band search, lock detector, watchdogs, registers, monitor

SystemVerilog in `rtl/`, one module a file; the top is `rtl/pll_logic.sv` with the fixed
ports (clk_logic, fb_mon, rst_n, addr, wdata, we → rdata, en, pfd_en, preset, band[2:0],
lock, cal_fail, mon_flag). Synthesisable: every flop has the chip reset rst_n as an
asynchronous reset; no latches.

| File | What it is |
|---|---|
| `pll_logic_pkg.sv` | the sequencer's states and every window length, each with its reason |
| `pll_logic.sv` | the top: the two reset synchronisers, the blocks below, the pins that come from both domains |
| `sequencer.sv` | start-up, calibration, lock, loss of lock, failure (clk_logic) |
| `band_search.sv` | binary search of band[2:0] with the neighbour check, on its own count |
| `lock_detect.sv` | lock and loss of lock: count windows and the running difference |
| `fb_window_count.sv` | a count of fb_mon edges over a window of clk_logic cycles, made in the fb_mon domain and handed over by a handshake (search, lock windows, monitor, short count) |
| `fb_slip_track.sv` | the running difference of fb_mon cycles against half the clk_logic cycles (Gray code crossing) |
| `fb_phase_track.sv` | fb_mon's phase against clk_logic to 4 ns, for the lock qualification (Gray code crossing) |
| `ref_watchdog.sv` | the reference watchdog, in the fb_mon domain |
| `freq_monitor.sv` | the frequency monitor |
| `pll_regs.sv` | the register port and map |
| `pll_logic.f` | the sources in compile order (package first), for every tool |
| `sync2.sv`, `reset_sync.sv` | two-flop synchroniser; reset synchroniser |
| `tb/reset_tb.sv` | the Icarus reset test |
| `tb/behav_loop_tb.sv` | development bench against a behavioural stand-in for the loop (not the product's logic bench) |

## Clocks and crossings

clk_logic is ref / 2 = 125 MHz (div2_ref, on ref's falling edge); fb_mon is fb / 4 =
62.5 MHz at lock (div4_fb), exactly half of clk_logic, asynchronous to it, and stopped while
the oscillator is off. Sampled as data in the clk_logic domain, fb_mon would alias (an
oscillator fast by e reads slow by e), so fb_mon is never sampled in the clk_logic domain:

- **Counts over a window** (`fb_window_count`): clk_logic opens a gate for exactly W
  cycles. The gate crosses into the fb_mon domain through two two-flop synchronisers, one
  on fb_mon's rising edge for the rising-edge counter and one on its falling edge for the
  falling-edge counter, so each counter is gated alike by its own edges. Each counter counts
  its edges within the window moved by two of its own periods at both ends; the sum is the
  number of fb_mon edges in a span of W clk_logic cycles, within ±1, and exactly W at lock.
  When both gates have closed, the rising-edge side writes the sum into a holding register
  and raises `done_f`; `done_f` crosses into clk_logic through a two-flop synchroniser and
  the holding register, still while `done_f` is high, is read without one. The clk_logic
  side takes a count only after it has seen `done_f` low in this window and high again.
- **The running difference** (`fb_slip_track`): a free-running count of fb_mon's rising
  edges, registered as Gray code in the fb_mon domain, crosses bit by bit through a two-flop
  synchroniser and is turned back to binary in clk_logic.
- **The phase** (`fb_phase_track`): two toggles of clk_logic, one on its rising and one on
  its falling edge, are sampled on fb_mon's rising edges through two-flop synchronisers (the
  fb_mon domain samples them, never the other way round); a count of the samples' changes,
  registered as Gray code, crosses back bit by bit through a two-flop synchroniser.
- **Single bits**: the reference watchdog's toggle, request and acknowledge, the status
  copy of ref_lost, each through a two-flop synchroniser.
- **Reset**: rst_n asserts every flop of both domains at once; each domain leaves reset on
  its own clock's second rising edge (`reset_sync`), so with fb_mon stopped its domain stays
  in reset and holds known values. Register writes are taken from clk_logic's third edge
  after rst_n rises.

Two pins are made from both domains: `lock` is the sequencer's lock, low whenever cal_fail
is high, and cleared at once by the reference watchdog; `preset` is the sequencer's preset
or CTRL.force preset or the reference watchdog. When the reference stops, the clk_logic
domain is frozen, so only the fb_mon domain can act.

## Sequencer (`sequencer.sv`)

| State (STATUS[12:9]) | en | pfd_en | preset | lock | leaves for |
|---|---|---|---|---|---|
| 0 IDLE | 0 | 0 | 0 | 0 | BIAS_SETTLE when CTRL.run is 1 (its reset value) |
| 1 BIAS_SETTLE | 1 | 0 | 0 | 0 | after TIMING[7:0] cycles (at least 1): PRESET, or the release (LOCK_WAIT, through RELEASE when the band is not settled) in manual mode |
| 2 PRESET | 1 | 0 | 1 | 0 | SEARCH after 64 cycles; band = 4, the first trial |
| 3 SEARCH | 1 | 0 | 1 | 0 | LOCK_WAIT with the kept band when it is the last code counted, else RELEASE; FAILED when no code is within its window |
| 7 RELEASE | 1 | 0 | 1 (0 in manual mode) | 0 | LOCK_WAIT once the band has held 3 cycles (24 ns) |
| 4 LOCK_WAIT | 1 | 1 | 0 | 0 | LOCKED on lock; FAILED after TIMING[15:8] lock windows |
| 5 LOCKED | 1 | 1 | 0 | 1 | on a loss of lock: a re-run (PRESET, or LOCK_WAIT in manual mode) while the budget has one (two), then FAILED |
| 6 FAILED | 1 | 0 | 1 | 0 | held (cal_fail, pump preset, detector held, band held) until CTRL.run is 0 or CTRL.recal |

- CTRL.run low sends the sequencer to IDLE from any state.
- **Release** (design review E4): pfd_en rises only on a band that has held for 3 clk_logic
  cycles (24 ns, `RELEASE_SETTLE`), in every mode. A release whose band has not (the search
  kept the slower or faster neighbour of the last code it counted, as at ff_cold, where it
  counts code 3 last and keeps 4: 011 → 100; a manual band set on the release's own
  edge, by a bias settle that ends on the edge that sets it, or a recal or re-run with a
  new band) waits in RELEASE, detector held and, in automatic mode, the lines still
  preset; one whose band has held goes straight to LOCK_WAIT, so the manual release of the
  loop benches (band out
  at the bias settle's first cycle, TIMING[7:0] = 4, release 24 ns later) is unchanged (a
  one-off Icarus run of the logic with the benches' two register writes, not kept: band at
  clk_logic's 4th edge and pfd_en at its 7th, before the change and after it).
  The 24 ns against the tank's measured settling after a code change: in the co-simulated
  transistor loop, from band 4 to 3, the tank overshoots to 7.85 GHz (tt) and 8.00 GHz
  (ss_hot) within 1.5 ns and is back at 7.5 GHz 4 and 7 ns after the switch; a release on
  the switch's own edge lost six tank cycles at ss_hot (the design failures, Transistor
  loop). At ff_cold, from band 3 to 4 (011 → 100, the pins through the kit driver's 1 kΩ;
  `benches/loop_band_release.sp` by hand: run_deck, schematic, one thread, 175 s), the
  tank runs up to 8.04 GHz 3.5-5.5 ns after the switch and is within 0.15 % of band 4's
  7.438 GHz 12 ns after it, half the hold; the dividers kept 30 tank cycles in every
  feedback cycle through the switch and the release (counted from half a tank period
  before each fb edge; the design failures, Logic). A longer hold would move the manual
  release of the loop benches, whose placing run ends 57 ns after the reference's first
  edge. A release through RELEASE comes 3 cycles later than before.
- Manual mode (CTRL.manual, read when the bias has settled and at a recal): bias settle,
  then release with the manual band (pfd_en high, preset low), then the wait for lock; no
  preset and no search, so a bench that presets the control lines itself keeps them. While
  the calibration runs in manual mode, band follows CTRL[4:2].
- The pump-current trim (page "Pump-current trim"): on the edge that releases the loop
  after a passed search the trim register takes the code for the kept count's residual
  (kept count - 512: >= -1 code 0, -2..-3 code 1, -4..-6 code 2, below code 3); a manual
  release, or any release with CTRL.trim_hold, takes CTRL's trim value; 1 out of reset.
- CTRL.recal (written with run set; self-clearing): a calibration from the preset (or the
  manual release) with cal_fail, cal_done, lol, ref_lost, fb_lost and the re-run budget
  cleared, as at an enable.
- **Re-run budget**: two re-runs; a loss of lock with none left ends in FAILED. The budget
  is full again after an enable, a recal, or a lock held 2^16 clk_logic cycles (524 µs,
  32 monitor windows). A loop that can't hold lock (a lasting error e) slips the running
  difference's two fb_mon cycles (32 ns) in 32 ns / e: 27 µs at the 0.12 % the lock
  qualification still lets through, 524 µs at e = 0.006 %; so a loop with any lasting error
  above 0.006 % loses lock again within the span and still ends in cal_fail after its
  second re-run. Losses from outside (reference glitches) a millisecond or more apart each
  find the budget full. STATUS[14:13] counts the re-runs since the budget was last full.
- A reference stop seen by the watchdog while in PRESET, SEARCH or LOCK_WAIT re-runs the
  calibration the same way as a loss of lock (its counts are spoiled).
- cal_fail is set on entering FAILED and cleared only when a calibration starts from an
  enable or a recal; lock is high only in LOCKED, which no path reaches without such a
  start; the pin is also gated by cal_fail. Lock and cal_fail are never both high (R8).
- cal_done: the band is calibrated (the search passed, or the manual band was released),
  until the next search. With cal_fail, cal_done = 1 says the lock failed after the search
  passed; cal_done = 0 says the search failed.

**Lock time-out**: TIMING[15:8] lock windows of 128 cycles (1.024 µs), counted from the
release; reset value 13 (13.3 µs). It is twice the estimated release-to-lock time of
6.6 µs: pull-in from half a band, about 1.3 µs (the design review's estimate for ±1 % from
the band centre), then the lock detector's four good windows (each 128 cycles plus about
12 of handover), the first one or two spoiled by the pull-in. The loop model's lock time
is to replace this estimate; the model reports lock time from reset, and the time from
release is that less the bias settle, preset and search (whose durations are fixed, below).

## Band search (`band_search.sv`, R2)

More code is more capacitance, lower frequency. Each trial code is counted over 512
clk_logic cycles (4.096 µs), both edges of fb_mon: 512 counts at 7.5 GHz.

- **Binary steps**, MSB first from code 4: a trial whose count is at or above 512 (the
  oscillator at or above 7.5 GHz) keeps its bit, a trial below clears it. After three steps
  the code c is the highest code at or above the target and c + 1 the lowest below it.
- **Neighbour**: the nearer of c and c + 1 is kept (smaller |n − 512|; c on a tie), so the
  control lands within half a band, plus one count, of its centre. Both counts are in hand
  from the binary steps (c is the last trial kept, c + 1 the last cleared), except when the
  steps end at c = 0, which is never a trial: code 0 is then counted after them. Code 7 has
  no slower neighbour and is kept alone.
- **Fail**: the kept code more than 10 counts (1.95 %) from 512. The widest half step of
  the bank measured over the corners is 112 MHz (1.49 %; the steps are 126 to 224 MHz, on
  the oscillator page's table of figures); with one count of resolution that is 1.69 %, so 10 counts
  leaves 1.3 counts of margin, and a kept code farther off means no band comes near
  7.5 GHz.
- **Resolution**: one count is 0.195 % (14.6 MHz of the oscillator); half a band is
  0.84 to 1.49 % over the corners (about 1.1 % nominal), so one count is 0.13 to 0.23 of
  half a band (0.18 nominal).
- **Timing**: each count follows 16 cycles (128 ns) of band settling (the tank settles in
  2Q/ω ≈ 0.5 ns, the dividers in an output period; measured in the transistor loop, 4-7 ns
  after a switch) and ends with the handover; a step is 539 cycles (4.31 µs), three steps
  12.9 µs, four (when code 0 is counted) 17.2 µs. When the kept code is not the last one
  counted, the sequencer holds it 3 cycles before the release (RELEASE, above).

SEARCH[11:0] holds the kept code's count, SEARCH[14:12] c and SEARCH[15] whether c + 1 was
kept.

## Lock detector (`lock_detect.sv`, `fb_slip_track.sv`, `fb_phase_track.sv`; S3)

- **Windows**: 128 clk_logic cycles (1.024 µs), both edges: 128 counts at lock; back to
  back (a window every 139 cycles with the handover) while waiting for lock and locked.
- **Lock**: four windows in a row within ±1 count (0.78 %), and, from the end of the first
  of them, neither the running difference nor the phase (below) moved. The windows alone
  pass a loop that is not locked but within 0.78 %; over the last three windows (3.3 µs)
  the running difference moves for any lasting error over 0.48 % (16 ns of phase) and the
  phase for any over 0.12 % (4 ns); neither moves at lock.
- **Loss of lock** (while locked): a window beyond ±4 counts (3.1 %), a window with no
  count from fb_mon, or the running difference moved by 2 fb_mon cycles.
- **Running difference**: fb_mon cycles (Gray count) minus half the clk_logic cycles,
  sampled every second cycle at one phase. At lock fb_mon's edges sit 2 ns from
  clk_logic's (the reason div2_ref toggles on ref's falling edge), so the sampled difference
  is constant; it is armed from the first good window, its reference taken again at lock,
  and never restarted per window. A lasting 0.3 % error moves it one fb_mon cycle in 5.3 µs
  (a reference cycle in 1.3 µs), two in 10.7 µs at most.
- **Phase** (`fb_phase_track.sv`): two toggles of clk_logic, one on each of its edges, make
  square waves of 16 ns a quarter period apart, whose edges fall every 4 ns; both are
  sampled on fb_mon's rising edges. At lock fb_mon's period is two clk_logic periods and
  its edges sit 2 ns from clk_logic's, so both samples hold while fb's phase stays within
  ±2 ns; a lasting error e changes them at least once in every 4 ns of e t. Any change from
  the first good window on restarts the qualification. It is not used once locked (loss of
  lock stays with the windows and the running difference).
- **Limit**: a loop that can't lock but runs within about 0.1 % of 7.5 GHz (a dead pump on a
  band whose centre is that close) can pass the four windows with neither tracker moved and
  show lock until the running difference moves by two cycles. Before the phase tracker the
  limit was about 0.5 %; see the design failures (Logic) for both, and the logic bench below
  for the cases cal_cannot_succeed_near and slip_0p3pct. No count of fb_mon over a few µs
  can tell a loop that close from a locked one.

LOCKWIN[8:0] holds the latest window's count, LOCKWIN[15:12] the running difference since
lock (signed), STATUS[15] whether the last loss of lock came from it.

## Watchdogs (R7)

- **Reference stopped** (`ref_watchdog.sv`): clk_logic makes a toggle every 4 cycles
  (32 ns, two fb_mon periods: a toggle at clk_logic's own rate would look still to fb_mon,
  exactly half the rate). In the fb_mon domain, 8 fb_mon cycles without a change raise
  ref_lost_f, which clears the lock pin and presets the pump at once, and send a request to
  clk_logic. When clk_logic runs again it takes the request: ref_lost and lol are set
  (sticky), the sequencer re-runs the calibration (or fails, with no re-run left), and the
  acknowledge lets ref_lost_f fall.
- **fb_mon stopped**: every count of fb_mon that has not arrived within two of its windows
  reads 0 (`fb_window_count`); outside IDLE and BIAS_SETTLE this sets fb_lost (sticky). The
  monitor reports 0 and flags (MONST[2] says there was no count); SHORT reads 0 with
  SHORT[14] set; a lock window with no count is a loss of lock; a search count of 0 is a
  code far below the target. While locked, the running difference catches a stopped fb_mon
  first, within 100 ns.

## Frequency monitor (`freq_monitor.sv`; R5, S2)

fb_mon's edges, both, over 2048 clk_logic cycles (4096 reference cycles, 16.4 µs):
2048 counts at lock, through `fb_window_count`, so the gate is synchronised into the fb_mon
domain and applied to both edge counters alike, and the reading is within ±1 of
2048 f / 7.5 GHz. Windows run back to back while the sequencer is not idle; every state
change (lock included) ends the window under way unreported and starts the next, so every
complete window lies within one state. A complete window is reported (MON, MONST.valid) in
LOCKED and FAILED, so after cal_fail and after a loss of lock that ends in cal_fail, and
never in BIAS_SETTLE, PRESET, SEARCH or LOCK_WAIT. The flag (MONST[0], the mon_flag pin)
is set when the reading is 10 or more counts from 2048, or had no count. An enable or a
recal clears the reading.

**Threshold.** The specification flags any error beyond 0.5 %, 10.24 counts. A reading is
the true count x = 2048 (1 + e) within ±1 (x's floor or ceiling, by the window's phase), so
at a flag from 10 counts on:

| Error |e| | x − 2048 | Reading's offset | Flag |
|---|---|---|---|---|
| above 0.488 % (every error beyond 0.5 %) | above 10 | 10 or more | always |
| 0.439 to 0.488 % | 9 to 10 | 9 or 10 | by the window's phase |
| 0.439 % and below | 9 or less | 9 or less | never |
| a locked loop | 0 | ±1 | never |

The flag at more than 10 counts (11 and up) flagged errors only beyond 0.537 %: an
oscillator held 0.52 % fast could read 2058 and raise no flag (the design failures, Logic).

## Short count (R3)

fb_mon's rising edges in 16 clk_logic cycles, 8 at lock, counted in the fb_mon domain
(`fb_window_count` with rising edges only), windows back to back from reset, a new
reading every 24 clk_logic cycles (192 ns). SHORT[4:0], SHORT[15] valid; the transistor
loop bench reads it. A count that has not arrived 32 cycles after its window opened reads
0 (a one-off simulation of the channel alone at commit ec9798d, not kept as a bench: at
lock it reported 8 every 24 cycles; with fb_mon at half its rate it still reported, 4 every
28 cycles, with no time-out).

## Registers (`pll_regs.sv`)

Writes on clk_logic's rising edge with we high; rdata is registered (the register at addr
one cycle later, following addr every cycle); unused addresses and bits read 0. lol,
ref_lost, fb_lost and cal_fail are sticky until a calibration starts from an enable or a
recal.

| addr | name | access | fields (reset) |
|---|---|---|---|
| 0 | CTRL | rw | [0] run (1); [1] manual (0); [4:2] manual band (0); [5] force preset (0); [6] recal (write 1: re-run the calibration; self-clearing, reads 0); [8:7] trim value (1): the pump-current trim code of a manual release, or of every release with [9]; [9] trim hold (0) |
| 1 | STATUS | ro | [0] lock; [1] lol; [2] cal_done; [3] cal_fail; [4] ref_lost; [5] fb_lost; [8:6] band; [12:9] sequencer state; [14:13] re-runs used since the enable, the recal or the last lock held 524 µs (0-2); [15] the last loss of lock came from the running difference |
| 2 | SHORT | ro | [4:0] fb_mon rising edges in 16 clk_logic cycles (8 at lock); [14] no count from fb_mon (reads 0); [15] valid |
| 3 | MON | ro | [15:0] fb_mon edges (both) in 2048 clk_logic cycles (2048 at lock); 0 with no count |
| 4 | MONST | ro | [0] flag; [1] valid (a complete window reported); [2] no count from fb_mon |
| 5 | TIMING | rw | [7:0] bias-settle cycles (96: 768 ns, 1.4 x the bias's slowest start-up, en to the bridge taps settled, 0.36-0.54 us); [15:8] lock time-out in lock windows of 1.024 µs, from the release (13: 13.3 µs) |
| 6 | SEARCH | ro | [11:0] count of the kept code (512 at 7.5 GHz); [14:12] the code where the binary steps ended; [15] the slower neighbour was kept |
| 7 | LOCKWIN | ro | [8:0] latest lock window's count (128 at lock); [15:12] running difference since lock, fb_mon cycles (signed) |
| 8 | TRIM | ro | [1:0] the pump-current trim code on the pins (page "Pump-current trim") |
| 9-15 | - | - | read 0 |

CTRL.force preset holds the pump lines at vcmc whatever the state; the loop opens, so a
locked loop will lose lock and the sequencer responds as to any loss of lock.

## Lock time

**Estimate** (hand calculation from the window lengths above and the pull-in estimate; not
the model): bias settle 0.77 µs (96 cycles) + preset 0.51 µs + search 12.9 µs (17.2 µs when
the steps end at code 0) + release to lock 4.4 to 6.6 µs = **18.6 to 20.8 µs** from reset
(22.9 to 25.1 µs when code 0 is counted), against the 40 µs limit and the 20 µs design
target. The failing path (a four-count search and the full time-out) reaches cal_fail by
about 32 µs.

**Development bench** (`make -C rtl behav`, behavioural stand-in with a 1 µs linear
pull-in, commit ec9798d): lock 18.59 µs after reset, search ended at c = 3 and kept code 4
(count 509, the stand-in 0.66 % slow there); release to lock 4.37 µs
(`+case=lock_from_reset +trace`: LOCK_WAIT at 14.24 µs, LOCKED at 18.61 µs).

**Model** (the logic bench below, commit ec9798d): 18.58 µs from reset on the sample loop
(band 3; release to lock about 4.4 µs, the four lock windows, once the fixed bias settle,
preset and search are taken off), 18.57 to 22.90 µs over every case that locks from reset
(the band edges, ±8 % and the spread; 22.89 to 22.90 µs where the binary steps end at code 0
and code 0 is counted too).

## Checks and results

Make targets in `rtl/Makefile` (`make -C rtl check` runs the first three):

| Target | What it runs | Result (commit ec9798d) |
|---|---|---|
| `lint` | `verilator --lint-only -Wall`; fails on any warning | clean |
| `synth` | `yosys -p "read_slang ...; synth -top pll_logic; stat"`; fails on a warning about latches or multiple drivers, or a latch cell | no such warning, no latch cell; 547 flops (39 on fb_mon's falling edge, 1 on clk_logic's), 2325 generic cells (Yosys 0.69) |
| `reset-test` | Icarus, `tb/reset_tb.sv` | `reset_unknown_outputs = 0` of 46 items |
| `behav` | Icarus, `tb/behav_loop_tb.sv`, 11 cases | 0 failed checks; lock and cal_fail never both high; no monitor flag while locked |

**Reset test** (`tb/reset_tb.sv`): two copies of the logic start from unknown state, one
with both clocks running, one with fb_mon stopped throughout; rst_n is asserted between
clock edges at 3 ns and again at 40 µs in the middle of operation; from 4 clk_logic cycles
after each assertion every output is checked on every clk_logic cycle, and rdata at every
address in turn. An item (an output, or rdata at one address, of one copy: 46 in all) counts
once if it was ever x or z. It prints `reset_unknown_outputs = N` and exits non-zero only if
it can't run (no clock edges or no checks; a compile error or a missing result line fails
the target). A copy at commit ec9798d with the sequencer's band left out of its reset (held,
not set, in the reset branch; a one-off, not kept as a fault) read 4: band and rdata at
address 1 (STATUS), in both copies.

**Development bench** (`tb/behav_loop_tb.sv`, against the stand-in; `+case=NAME` runs one,
`+trace` prints the states), figures at commit ec9798d:

| Case | What it showed |
|---|---|
| lock_from_reset | lock 18.59 µs after reset on band 4; monitor 2048, not flagged; SHORT 8 |
| band_edges | the target swept from band −1.9 to 7.6 in quarter bands (39 targets): the nearest band kept every time; cal_fail at the four targets 2.53 to 4.18 % off band 0 (centre −1.15 and below), none 1.98 % off or nearer; no fb_lost with band 7 at 0.80 of 7.5 GHz |
| cal_cannot_lock | (control stuck, kept band 0.66 % off) no lock (STATUS 0x0d0c: cal_done, cal_fail, no lol, no re-run); cal_fail after the time-out with preset high, pfd_en low, band held; the monitor reports in FAILED |
| no_band_in_reach | every band 5 % or more slow: search fails on band 0; monitor 1945 (7.123 GHz), flagged |
| ref_stopped | lock cleared and preset high 165 ns after clk_logic stopped; ref_lost, lol, one re-run, lock again |
| fb_stopped | lock cleared 80 ns after fb_mon stopped; re-run, search on time-outs, cal_fail; fb_lost; MON 0 flagged; SHORT 0xc000 (valid, no count) |
| slow_slip | a lasting −0.3 % error while locked cleared lock after 10.06 µs (running difference, STATUS[15]); the first re-run never locks and its time-out sets cal_fail 26.73 µs after the loss |
| manual_mode | band 2, lock, preset never high (the case clears the previous case's slip first) |
| dead_loop_near_target | control stuck 0.2 % slow: lock never rose before cal_fail |
| monitor_accuracy | readings 1884, 1987, 2054, 2212 at 0.92, 0.97, 1.0031, 1.08 of 7.5 GHz (2048 f: 1884.16, 1986.56, 2054.35, 2211.84); flagged except at 1.0031 |
| recalibration | recal while locked: reading cleared, a new search, lock on band 4, no flag, no re-run counted |

## Logic bench (around the loop model)

The logic's self-checking bench closes its loops around the C++ loop model: `PllModel`
(model/loop/, the model page) with the Verilated logic, driven through the model's bench API
and the logic's register port. It is `build/bin/logic_bench` (model/logic_bench/, built by
`make`), run by the command bench `benches/logic.sh` (signoff's bench `logic`, no_corners),
which then runs `make -C rtl reset-test` into the run's folder:

    bash benches/logic.sh                              # by hand, into build/logic/tt
    signoff sim signoff/pll.toml logic --corner tt     # through signoff
    build/bin/logic_bench tests/cases/model_tt.params tests/cases/model_tt_tuning.tsv \
        tests/cases/logic_spread.tsv [CASE...]         # the bench alone, or some cases

It prints a line a case, `PASS name: figures` or `FAIL name: figures; failed: checks`, a
`misses:` line naming the failed cases, then `failures` (failed checks over every case),
`cases`, `monitor_error_pct`, `false_flags` (and `monitor_error_unlocked_pct`,
`lock_time_max_us`, `release_band_hold_min_ns`, which no row judges); `benches/logic.sh` adds `reset_unknown_outputs`.
A failed case stays in and counts in `failures`. It exits 2 with one message when it can't
run (a missing or garbled input, a case that can't run); `benches/logic.sh` then fails.

**Loops.** No analog corner bears on the logic: the bench runs the sample loop (tests/cases/
model_tt.params: Icp 22.4 µA, R 38 kΩ, C1 18 pF, C2h 0.75 pF; model_tt_tuning.tsv, eight
bands, tt) and its own spread of it, tests/cases/logic_spread.tsv, generated by
logic_spread.sh beside it: every corner of five factors, 32 sets, and the sample.

| Factor | Values | What moves it |
|---|---|---|
| Icp R | × 0.92, 1.08 | the ratio of rppd that sets it, with the supply's ±5 % (budget ±8 %) |
| R (Icp follows as Icp R / R) | × 0.89, 1.12 | rppd at its best and worst case and 170 ppm/K over −40 to 125 °C |
| C1, C2h | × 0.90, 1.10 | cap_cmim at best and worst case |
| Kv (every band's slope about vd = 0) | × 0.85, 1.15 | Kv at lock within ±15 % |
| the tuning table | × 0.98, 1.02 | the oscillator's frequency over the corners (ss_hot's and ff_cold's ranges lie within 2.1 % of tt's) |

**Checked in every case.** Lock and cal_fail are never high together, the monitor
never flags while lock is high, and every rise of pfd_en comes at least 24 ns (the
logic's release settle) after the band's last change, or after the run's start where the
band has not changed (`release_band_hold_min_ns` prints the least over every case); the bench looks at the logic's pins after every event of the
model (every clock edge is one, so no change is missed). Each flag raised while lock is high
counts in `false_flags` (an episode counts once). Each monitor reading a case takes is held
against the model's true mean frequency over the same window: the monitor counts fb_mon's
edges, one every 2N VCO cycles, so a window in which the model's VCO ran `cycles` cycles
should read cycles / 2N; `monitor_error_pct` = 100 (reading − cycles/2N) / (cycles/2N),
the worst by magnitude with its sign over the readings taken while lock was high (the
locked row allows ±0.1 %; the readings in the failed state are held to 0.1 % in their
cases and printed apart). The window is the 2048 clk_logic cycles that end 9 rising edges
before the reading is seen in rdata; the 9 is measured (the header of
model/logic_bench/logic_run.hpp says how). Every reading must also flag exactly when it is
10 or more counts from 2048, the logic's rule.

**Cases.** Figures from the model, `bash benches/logic.sh` at commit ec9798d: 62 cases,
failures = 0, monitor_error_pct = 0.0000, false_flags = 0, reset_unknown_outputs = 0.
With the pump-current trim the bench runs 72 cases (the ten trim cases added, their
figures from `bash benches/logic.sh` on the trim's first build): failures = 0,
monitor_error_pct = 0.0000, false_flags = 0, lock_time_max_us 22.90,
reset_unknown_outputs = 0; the other cases' figures as below. With the monitor's
threshold at 10 counts the bench runs 76 cases (the four monitor_*_0pNNpct cases added,
`bash benches/logic.sh` on the threshold's first build): failures = 0,
monitor_error_pct = 0.0000, monitor_error_unlocked_pct = 0.0322, false_flags = 0,
lock_time_max_us 22.90, reset_unknown_outputs = 0; the other cases' figures unchanged.
With the re-run budget's refill the bench runs 78 cases (rerun_refill_spaced and
rerun_budget_within_span added, `bash benches/logic.sh` on the refill's first build):
failures = 0, monitor_error_pct = 0.0000, false_flags = 0, lock_time_max_us 22.90,
reset_unknown_outputs = 0; the other cases' figures unchanged. With the band's settling
before the release the bench runs 80 cases (release_after_band_change and
manual_short_settle added, and the release's check in every case; `bash benches/logic.sh`
on the release settle's first build): failures = 0, monitor_error_pct = 0.0000,
false_flags = 0, lock_time_max_us 22.91 (22.90 before: a release through RELEASE comes
24 ns later), release_band_hold_min_ns 24.0, reset_unknown_outputs = 0. The same bench on
the logic before the change (the bench's cases and check, the earlier sequencer) failed
43 checks in 43 of the 80 cases: every release after a search that kept a code other than
the last one counted (seven band-edge cases, 32 of the spread's 33 sets, the re-run of
monitor_slow_0p52pct, release_after_band_change) and manual_short_settle came 0 ns after
the band's change.
A band is "right" when its frequency at vd = 0 (the preset) is the nearest to 7.5 GHz
within two search counts (0.39 %: each of the two counts compared may be off by one).

| Case | What it proves | Figures it checks | Result (model, ec9798d) |
|---|---|---|---|
| lock_from_reset | lock from reset through the search on the sample loop; STATUS at lock; lock holds through the first monitor window, which reads right without a flag; SHORT reads 8 | lock ≤ 40 µs (the lock-time row), the nearest band, monitor error | 18.58 µs, band 3 (vd −0.156 V), MON 2048 (error 0.0000 %), SHORT 8 |
| band_edge_B_C_nearB, _nearC (14 cases) | R2: the table scaled so that 7.5 GHz sits 0.25 % (1.3 counts) inside each side of the edge between bands B and C = B + 1 (the midpoint of their frequencies at vd = 0): the nearer band is kept, within half a band of 7.5 GHz, and the loop locks | the band kept, lock time, monitor error | every case kept the nearer band and locked in 18.59 to 22.90 µs; vd at lock −0.29 to +0.32 V; MON 2048 |
| band_edge_0_outer, band_edge_7_outer | R2 at the bank's ends: 7.5 GHz 0.25 % inside band 0's upper edge (half its step above its centre) and band 7's lower edge | as above | band 0 at 22.89 µs (vd +0.31 V), band 7 at 18.57 µs (vd −0.225 V) |
| fast_8pct, slow_8pct | R6: the table 8 % fast and 8 % slow: the search finds the right band (no aliasing of fb_mon) and locks; then the VCO held 8 % off: lock is lost, the re-run's search fails, and the monitor in the failed state reads the 8 % error right and flags | band, lock, monitor error at lock and held | band 7 at 18.58 µs and band 0 at 22.89 µs; held: MON 2212 against 2211.84 (+0.0072 %) and 1884 against 1884.16 (−0.0085 %), both flagged |
| cal_cannot_succeed | R8: a dead pump (1 fA) on the sample loop: the search passes (band 3, 0.55 % fast at vd = 0) but the loop can't lock: time-out, cal_fail, cal_done (the search passed), the defined state (pump preset, detector held, band held, lock low), still so 40 µs later; lock never rises; the monitor reports in the failed state | lock rises, cal_fail, the state | no lock; cal_fail 27.52 µs after reset; MON 2060 (+0.0322 %), flagged (12 counts) |
| cal_cannot_succeed_near | the known limit: the same dead pump with the table scaled so the kept band runs 0.2 % slow; a PLL user expects lock never to rise on a loop that can't lock | as above | no lock (the design failures, Logic, tell of the logic that showed lock here); cal_fail 27.53 µs; MON 2044 (+0.0047 %), not flagged |
| no_band_in_reach | S2, R8: every band 5 % or more below 7.5 GHz at vd = 0: the search fails (cal_done low), band 0 held, pump preset; the monitor reads about 7.125 GHz and flags | cal_fail, the reading within 0.1 % of 7.125 GHz and of the model | MON 1945 (7.1228 GHz, −0.0308 % against the model), flagged |
| ref_stopped | R7: the reference stopped 2 µs after lock: lock cleared and the pump preset by the fb_mon-domain watchdog; when it returns, ref_lost, lol and one re-run in STATUS, and lock again | time to clear lock (≤ 0.5 µs), STATUS, relock | lock cleared 181 ns after the stop; relock 16.81 µs after the reference returned |
| fb_stopped | R7: the feedback stopped 2 µs after lock: lock cleared; the re-run's counts time out and the search fails; fb_lost and lol; the monitor reports 0 with no count and flags | time to clear lock (≤ 0.5 µs), cal_fail, MON | lock cleared 56 ns after the stop; cal_fail 33.9 µs after it; MON 0, flagged, no count |
| loss_of_lock_recal | a lasting loss after lock (the VCO held 5 % fast until the logic clears lock, then given back) re-runs the calibration at most twice while the losses come within the budget's span (each 5 µs after the re-lock): re-runs 1 and 2 lock again (STATUS counts them), the third loss ends in cal_fail with no third re-run, sticky for 60 µs | lock, STATUS re-runs, cal_fail | three locks, two re-runs, cal_fail sticky |
| rerun_refill_spaced | the re-run budget refills: three reference stops of 2 µs, 1 ms apart (the first 2 µs after lock): each re-run locks again, cal_fail never rises, STATUS counts one re-run after each; after the first, one re-run still counted 0.99 of the span (524.288 µs) after the re-lock and none 2 µs after the span | relock, STATUS re-runs, cal_fail | relock 19.82 / 19.82 / 19.81 µs after each stop began; no cal_fail; lock rose 4 times (reset and three re-runs). The logic before the refill failed it: cal_fail at the third stop |
| rerun_budget_within_span | within the span the budget holds: three reference stops of 2 µs, each 100 µs after the loop locked: re-runs 1 and 2 lock again, the third stop ends in cal_fail with the pump preset, the detector held and lock low for 60 µs; STATUS FAILED, two re-runs | lock, STATUS, cal_fail | two re-locks, then cal_fail, held |
| slip_0p3pct | S3: the VCO held 0.3 % slow 2 µs after lock: lock cleared by the running difference (STATUS[15], lol), the search runs again, lock does not rise again while the error lasts, cal_fail | time to clear lock (≤ 16 µs), lock rises after | cleared 7.37 µs after the slip began; no lock after it; cal_fail |
| registers | every register's reset value (STATUS in BIAS_SETTLE with band 4); TIMING's 16 bits and CTRL's fields read back (the trim fields too); CTRL's recal and [15:10] read 0; in IDLE, 0xFFFF written to every read-only and unused address changes nothing; one recal write runs one calibration (one preset) and locks; STATUS's lock, band and cal_fail are the pins' | values | 0 wrong reset values, 0 read-only registers moved, one calibration per recal |
| recalibration | R5: CTRL.recal while locked: the monitor's reading cleared, a new search, lock again, and the first window after it reads right without a flag; no re-run counted, no lol | relock, monitor error, false flags | relock 17.81 µs after the write; MON 2048 (0.0000 %) |
| manual_band | manual mode on the sample's band 3: lock with no preset and no search, the loop released only on that band | lock, monitor error | lock 5.16 µs after reset; MON 2048 |
| release_after_band_change | E4: the table scaled so that 7.5 GHz lies between bands 3 and 4 as at ff_cold (0.346 of the step above band 4): the search ends on code 3, the last code counted, and keeps 4 (011 → 100); band 4 is set at least 24 ns before pfd_en rises and held through it; lock | SEARCH[15:12], the band's hold before the release | code 3, neighbour kept, band 4 set 24.0 ns before the release; lock at 18.59 µs (vd +0.214 V) |
| manual_short_settle | E4 in manual mode: from IDLE with the bias settle cut to one cycle (TIMING 0x0D01) and the manual band 3 where the band stood at 4, so the bias settle ends on the edge that sets the band: the release waits in RELEASE; preset never high; lock on band 3 | the release's hold, preset, lock | pfd_en rose 48 ns after the CTRL write, at least 24 ns after the band's change (the check of every case); lock on band 3 |
| lock_spread_NAME (33 cases) | lock_from_reset's checks on each set of the spread | as lock_from_reset | all 33 lock in 18.58 to 18.61 µs: band 2 (f × 0.98, vd −0.270 to −0.374 V), 3 (the sample) or 4 (f × 1.02, vd −0.115 to −0.155 V); MON 2048 (0.0000 %) in every case |
| trim_kvK_low, _centre, _high (9 cases) | the pump-current trim: Kv scaled by K = 0.85, 1.00, 1.15 about vd = 0, 7.5 GHz placed at 0.9 of half a step below the kept band's vd = 0 frequency (low), on it (centre) or above it (high); the code on the pins at release is the rule's for the kept count, TRIM agrees, the code holds while the loop runs; 0 at the low end and the centre, 2 at the high end | lock, SEARCH, trim | all nine lock in 18.59-18.61 µs on band 3; counts 517 / 512 / 506, codes 0 / 0 / 2; vd at lock −0.23 to −0.31 V (low), +0.31 to +0.44 V (high) |
| monitor_fast_0p52pct, monitor_slow_0p52pct | the monitor's threshold: the VCO held 0.52 % fast or slow 2 µs after lock (beyond the specification's 0.5 %): lock is lost, the re-run's lock wait times out, and in the failed state the monitor reads 2048 (1 ± 0.0052) within 0.1 % of the model and flags | cal_fail, MON, the flag | MON 2059 (+0.0170 %) and 2038 (+0.0319 %) against 2058.65 and 2037.35, both flagged (2038 is 10 counts off, which the threshold of 11 counts left unflagged) |
| monitor_fast_0p45pct, monitor_slow_0p45pct | the same at ±0.45 % (9.2 counts, within 0.5 %): the reading within 0.1 % of the model; the flag the rule's for the reading, printed | MON, the flag (printed) | MON 2057 (−0.0105 %) and 2039 (+0.0106 %) against 2057.22 and 2038.78, 9 counts off: not flagged |
| trim_hold | CTRL.trim_hold with trim value 2: the search's code is not taken, 2 from the release on, 1 before it | trim, TRIM | locks in 18.58 µs; trim 2 |

In the model the loop has settled long before the four lock windows end (Icp, R, C and Kv
over the spread leave the lock time within 0.03 µs): the lock time is the logic's own
timing. The model leaves out the dividers' and reference buffer's delays and all noise, so
the phase tracker's ±2 ns at lock (fb_mon's edges 2 ns from clk_logic's) is not tested here
with the transistor dividers' delays; the co-simulated transistor loop is where that shows.

**Tests of its measurement code** (`make cpp-test` runs `logic_bench_tests`,
model/logic_bench/tests/): the monitor error with known answers (122 880 VCO cycles with
N = 30 read 2048 at 0 %, 2049 and 2047 at ±100/2048 %, 1024 at −50 %, the 8 % fast case at
+0.0072 %); the window over a record with a frequency step at a known edge, and one edge of
lag more; false-flag episodes counted once each however long, and never for a flag without
lock; the worst of unequal values in both orders and both signs; the spread's equations
(Icp R moved by icp_r alone) and its reader; and a missing or garbled input to each (no
cycles, N = 0, a negative or NaN reading, edges out of time order, a cycle count going
back, a window before the record, samples out of order, no value, a spread file missing,
empty, with a wrong header, short or long rows, a name twice, a word or a unit for a number,
a factor out of range), which must fail. One test takes a reading through the model (every
band flat at 5 % low and more: the failed state reads 1945 or 1946 and the error is the
reading's against 1945.6).

## Fault

`tests/faults/band_search_direction.patch` makes each binary step keep its bit when the
trial is below the target, as if more code meant a higher frequency. It applies with
`patch -p1 --dry-run`. In the development bench with the patch applied to a copy at commit
ec9798d, every one of the 39 targets of band_edges ended with cal_fail, 24 on band 7 and 15
on band 1, and lock_from_reset never locked (behav_failures = 53). The logic bench around
the model catches it: with the patch applied to a copy of the tree at commit ec9798d and
`make model` run there, `bash
benches/logic.sh` printed failures = 128 (61 of the 62 cases failed; only manual_band, which
skips the search, passed), against 0 without it. signoff/pll.toml's [[fault]] entry
band_search_direction (fails = "spec:logic_failures", build = "make model") plants it.

## What was run and what wasn't

Run at commit ec9798d: the four targets above; the logic bench around the model (`bash
benches/logic.sh`), and it and the development bench with the fault planted by hand; the
tests of the bench's measurement code (`make -C model BUILD=$PWD/build test-logic-bench`,
the logic bench's part of `make cpp-test`: 10 passed, 0 failed). Not run or not built: the
bench through signoff (`signoff sim signoff/pll.toml logic --corner tt`), the logic
co-simulated in the transistor loop (the short count there), the OpenROAD flow (timing of
both clocks with the fb_mon crossings constrained, fb_phase_track's samples of clk_logic's
toggles among them, power), signoff's own fault run. Every figure on this page is from
synthesis, from RTL simulation (with ideal clocks or against a behavioural stand-in), from
the loop model (the logic bench), or a hand calculation, as each says.
