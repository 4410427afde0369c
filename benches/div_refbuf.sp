div_refbuf: refbuf and div2_ref, delays and clk_logic = ref/2 on ref's falling edge
* ref_in is driven through 50 ohm with 50 ps edges at 250 MHz; ref carries pfd's 10 fF
* and div2_ref; clk_logic carries the logic's 10 fF. rstb is low for the first 2 ns.
.csparam vddv={vdd}
Vdd vdd 0 {vdd}
Vrb vrb 0 {vdd}
Vdr vdr 0 {vdd}
Vin src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Rin src ref_in 50
Vrst rs 0 pwl(0 0 2n 0 2.05n {vdd})
Rrst rs rstb 1k
Xrb ref_in ref vrb 0 refbuf
Cpfd ref 0 10f
Xd2 ref rstb clk_logic vdr 0 div2_ref
Clog clk_logic 0 10f
.control
set num_threads=1
* 50 steps a 250 MHz cycle is 80 ps; 5 ps steps resolve the 50 ps edges
tran 5p 40n 0 5p
let vh = vddv/2
* every measure starts at -1 and is checked
let a1 = -1
let a2 = -1
let b1 = -1
let b2 = -1
let k1 = -1
let k2 = -1
let k3 = -1
let k4 = -1
let j1 = -1
* refbuf delays at ref_in's 5th rising and falling edges
meas tran a1 when v(ref_in)=$&vh rise=5
meas tran b1 when v(ref)=$&vh rise=5
meas tran a2 when v(ref_in)=$&vh fall=5
meas tran b2 when v(ref)=$&vh fall=5
* clk_logic's edges after ref's 5th fall: it toggles at ref's falls only
meas tran k1 when v(clk_logic)=$&vh cross=1 td=$&a2
let tk = k1 + 1n
meas tran k2 when v(clk_logic)=$&vh cross=1 td=$&tk
let tk2 = k2 + 1n
meas tran k3 when v(clk_logic)=$&vh cross=1 td=$&tk2
let tk3 = k3 + 1n
meas tran k4 when v(clk_logic)=$&vh cross=1 td=$&tk3
meas tran j1 when v(ref)=$&vh fall=1 td=$&tk
let ok = (a1 gt 0) * (b1 gt a1) * (a2 gt 0) * (b2 gt a2) * (k1 gt b2) * (k2 gt k1) * (k3 gt k2) * (k4 gt k3) * (j1 gt k1)
let refbuf_rise_delay_ps = ok * (b1 - a1) * 1e12
let refbuf_fall_delay_ps = ok * (b2 - a2) * 1e12
let div2_ref_delay_ps = ok * (k1 - b2) * 1e12
let clk_logic_period_ns = ok * (k3 - k1) * 1e9
* 1 when clk_logic's period is 2 ref periods and its edges follow ref's falls within 1 ns
let div2_ref_ok = ok * (abs(clk_logic_period_ns - 8) lt 0.01) * ((k1 - b2) lt 1n) * ((k2 - j1) lt 1n) * ((k2 - j1) gt 0)
print refbuf_rise_delay_ps refbuf_fall_delay_ps div2_ref_delay_ps clk_logic_period_ns div2_ref_ok
let p1 = 1
let p2 = 1
meas tran p1 avg i(vrb) from=$&k1 to=$&k3
meas tran p2 avg i(vdr) from=$&k1 to=$&k3
let refbuf_power_mw = -ok * p1 * vddv * 1e3
let div2_ref_power_mw = -ok * p2 * vddv * 1e3
print refbuf_power_mw div2_ref_power_mw
.endc
.end
