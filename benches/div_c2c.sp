cml2cmos: ck3g75's toggling, frequency and duty, driven by div2_cml, loaded by div15
* The oscillator is stood in for by a differential sine (amp a side, peak, on a DC of vdd)
* through 50 ohm a side; the bias by 100 uA sources into each ibn. cml2cmos is driven by
* div2_cml's I outputs (its real source), Q drives a second cml2cmos (the dummy load);
* ck3g75 drives div15 (rstb high after 1 ns) and the serialiser's 20 fF.
* run with -p fin=... (Hz, the tank frequency); ck3g75 should toggle at fin/2.
.param fin=7.5e9 amp=0.4
.csparam fin={fin}
.csparam vddv={vdd}
Vdiv vdiv 0 {vdd}
Vbuf vbuf 0 {vdd}
Vdum vdum 0 {vdd}
Vd15 vd15 0 {vdd}
Vsp sp 0 sin({vdd} {amp} {fin} 0 0 0)
Vsn sn 0 sin({vdd} {amp} {fin} 0 0 180)
Rsp sp inp 50
Rsn sn inn 50
Ibn vdiv ibn_cml 100u
Ibb vbuf ibn_buf 100u
Ibq vdum ibn_bq 100u
Vrst rs 0 pwl(0 0 1n 0 1.05n {vdd})
Rrst rs rstb 1k
Xd2 inp inn ibn_cml i_p i_n q_p q_n vdiv 0 div2_cml
Xbuf i_p i_n ibn_buf ck3g75 vbuf 0 cml2cmos
Xdum q_p q_n ibn_bq ckq vdum 0 cml2cmos
Cser ck3g75 0 20f
Cdq ckq 0 20f
Xd15 ck3g75 rstb fb vd15 0 div15
Cpfd fb 0 10f
* the divider and its drive are symmetric: its state is set at the start (see div_cml.sp)
.ic v(q_p)={vdd} v(q_n)={vdd-0.4}
.control
set num_threads=1
* 50 steps a tank cycle; 6 ns settle the coupling and div15's start, then 60 tank cycles
let ts = 1/(50*fin)
let t1 = 6e-9
let t2 = t1 + 60/fin
tran $&ts $&t2 0 $&ts
let vh = vddv/2
* every measure starts at -1 and is checked, since a failed one keeps its old value
let c1 = -1
let c2 = -1
let c3 = -1
let n1 = -1
meas tran c1 when v(ck3g75)=$&vh rise=1 td=$&t1
let tw = c1
meas tran c2 when v(ck3g75)=$&vh fall=1 td=$&tw
meas tran c3 when v(ck3g75)=$&vh rise=25 td=$&t1
let cok = (c1 gt t1) * (c2 gt c1) * (c3 gt c2)
let cper = cok * (c3 - c1)/24 + (1 - cok)
let c2c_fout_ghz = cok/cper/1e9
let fhalf_ghz = fin/2e9
let c2c_ok = cok * (abs(c2c_fout_ghz - fhalf_ghz) lt 0.01*fhalf_ghz)
* duty: the high times of the 1st and 25th cycles after t1 over the mean period
let c4 = -1
let tw3 = c3
meas tran c4 when v(ck3g75)=$&vh fall=1 td=$&tw3
let cok = cok * (c4 gt c3)
let c2c_duty_pct = cok * 100 * ((c2 - c1) + (c4 - c3))/(2*cper)
* div15: fb's period over 2 cycles, in tank cycles (30)
let f1 = -1
let f3 = -1
meas tran f1 when v(fb)=$&vh rise=1 td=$&t1
meas tran f3 when v(fb)=$&vh rise=2 td=$&t1
let fok = (f1 gt t1) * (f3 gt f1)
let chain_ratio = fok * (f3 - f1) * fin
let ib = 1
meas tran ib avg i(vbuf) from=$&t1 to=$&t2
let c2c_power_mw = -(ib lt 0) * ib * vddv * 1e3
print fhalf_ghz c2c_fout_ghz c2c_ok c2c_duty_pct chain_ratio c2c_power_mw
.endc
.end
