pll_logic_pkg.sv
sync2.sv
reset_sync.sv
fb_window_count.sv
fb_slip_track.sv
fb_phase_track.sv
ref_watchdog.sv
band_search.sv
lock_detect.sv
freq_monitor.sv
sequencer.sv
pll_regs.sv
pll_logic.sv
