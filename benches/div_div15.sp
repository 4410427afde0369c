div_div15: div15 alone at the highest clock it must take (4.7 GHz, ss_hot)
* ck is a CMOS clock at param fck through 50 ohm with 30 ps edges (the drive cml2cmos gives
* it), loaded by the serialiser's 20 fF; fb carries pfd's 10 fF and div4_fb. rstb is low
* for 1 ns. Run with -p fck=... (Hz).
.csparam fck={fck}
.csparam vddv={vdd}
Vdd vdd 0 {vdd}
Vd15 vd15 0 {vdd}
Vck s 0 pulse(0 {vdd} 0.2n 30p 30p {0.5/fck-30p} {1/fck})
Rck s ck 50
Cser ck 0 20f
Vrst rs 0 pwl(0 0 1n 0 1.05n {vdd})
Rrst rs rstb 1k
Xd15 ck rstb fb vd15 0 div15
Cpfd fb 0 10f
Xd4 fb rstb fb_mon vdd 0 div4_fb
Clog fb_mon 0 10f
.control
set num_threads=1
let ts = 1/(50*fck)
let tstop = 1.5n + 75/fck
tran $&ts $&tstop 0 $&ts
let vh = vddv/2
let f1 = -1
let f3 = -1
meas tran f1 when v(fb)=$&vh rise=2
meas tran f3 when v(fb)=$&vh rise=4
let ok = (f1 gt 0) * (f3 gt f1)
let div15_ratio = ok * (f3 - f1)/2 * fck
let p1 = 1
meas tran p1 avg i(vd15) from=$&f1 to=$&f3
let div15_power_mw = -ok * p1 * vddv * 1e3
print div15_ratio div15_power_mw
.endc
.end
