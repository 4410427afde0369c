# Yamber-Tx logic (pll_logic): constraints for the stock flow and for flow/report.tcl.
# Units: ns, pF (the sg13g2 Liberty's).

# clk_logic: 125 MHz, ref / 2 from div2_ref.
create_clock -name clk_logic -period 8.0 [get_ports clk_logic]
# fb_mon: fb / 4 from div4_fb, 62.5 MHz at lock. The band search counts it at every band,
# up to the oscillator's highest tuning frequency (8.29 GHz at ff_cold, / 120 = 69.1 MHz),
# so it is timed at 14.4 ns (69.4 MHz).
create_clock -name fb_mon -period 14.4 [get_ports fb_mon]

# The two clocks are asynchronous: every count of fb_mon crosses by handshake or Gray code
# through two-flop synchronisers (sync2, reset_sync), so no path between them is timed.
set_clock_groups -asynchronous -group [get_clocks clk_logic] -group [get_clocks fb_mon]

# Jitter of the divided reference and of fb_mon's divider, and skew margin.
set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# 5 % on every cell and net delay, early and late.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# Ports: driven by a 4x buffer of the kit, loaded with 10 fF (a pin of pll_top or a
# register of the bus master beyond a short wire).
set inputs  [get_ports {addr[*] wdata[*] we}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk_logic fb_mon rst_n addr[*] wdata[*] we}]
set_load 0.010 $outputs

# The register port (addr, wdata, we, rdata) talks to a bus master clocked by clk_logic:
# 40 % of the period for the far side's clock-to-output and wire, each way; at least 0.3 ns
# of it (a register's clock-to-output at the fast corner) for hold.
set_input_delay  -clock clk_logic -max 3.2 $inputs
set_input_delay  -clock clk_logic -min 0.3 $inputs
# en, pfd_en, preset, band and the status pins are registered in the clk_logic domain
# (lock and preset also by the fb_mon-domain watchdog, asynchronous to it) and go to
# pll_top and the status pins; the same budget.
set_output_delay -clock clk_logic -max 3.2 $outputs
set_output_delay -clock clk_logic -min 0.0 $outputs

# rst_n is asserted asynchronously and released through reset_sync in each domain: no
# path from the port is timed (reset_sync's outputs, on their own clocks, are). Its input
# delay only gives every input one.
set_input_delay -clock clk_logic 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
