Divider chain: does the tank to fb chain divide by exactly 30 at fin?
* One run of the margin search (benches/div_margin.sh): the feedback chain as pll_top
* builds it, CML /2, cml2cmos and TSPC /15, with pll_top's loads (the /2's Q outputs 12 fF,
* ck3g75 the serialiser's 20 fF and 20 fF of wire, fb 30 fF of wire, the detector's fb input
* and div4_fb), the real bias cell, and the tank stood in for by a differential sine of the
* tank's swing (amp a side, peak, on a DC of vdd) through 50 ohm a side.
* Parameters: fin (Hz), amp (V a side, peak).
* Prints div_ratio_1..2 (tank cycles in fb's third and fourth periods after the reset:
* the first edge ends a partial count, and the /5 enters its cycle from its reset state
* during the second, 24 tank cycles at ss_hot), div30_ok (1 when both are 30 within 0.05), and ck3g75's duty over one period (%), with the
* power of the /2 and of cml2cmos (mW).
.param fin=7.5e9 amp=0.53
.csparam fin={fin}
.csparam vddv={vdd}
Vdd vdd 0 {vdd}
* the /2 and cml2cmos on their own supplies, for their power
Vdiv vdiv 0 {vdd}
Vbuf vbuf 0 {vdd}
Ven en 0 {vdd}
Xbias en ibn_vco ibn_cml ibn_buf ibn_ob ibp_cp ibn_cp vbp vbn vcmc vdd 0 bias
* the bias's other outputs into their consumers' diodes (vco_core's 20u/1u reference,
* obuf's 4u/0.3u mirror, the pump's diodes)
XLV ibn_vco ibn_vco 0 0 sg13_lv_nmos w=20u l=1u ng=2
XLO ibn_ob ibn_ob 0 0 sg13_lv_nmos w=4u l=0.3u ng=2
XLP ibp_cp ibp_cp vdd vdd sg13_lv_pmos w=8u l=1u ng=4
XLN ibn_cp ibn_cp 0 0 sg13_lv_nmos w=4u l=1u ng=2
* the tank: a sine of its swing through 50 ohm a side
Vsp sp 0 sin({vdd} {amp} {fin} 0 0 0)
Vsn sn 0 sin({vdd} {amp} {fin} 0 0 180)
Rsp sp inp 50
Rsn sn inn 50
* rstb from the logic: low for 1 ns, a 50 ps edge through 1 kohm
Vrst rs 0 pwl(0 0 1n 0 1.05n {vdd})
Rrst rs rstb 1k
Xd2 inp inn ibn_cml i_p i_n q_p q_n vdiv 0 div2_cml
Xc2c i_p i_n ibn_buf ck3g75 vbuf 0 cml2cmos
Xd15 ck3g75 rstb fb vdd 0 div15
Xd4 fb rstb fb_mon vdd 0 div4_fb
Xpfd ref fb pfd_en up upb dn dnb vdd 0 pfd
Vref ref 0 0
Vpen pfd_en 0 0
* pll_top's wires, the serialiser's and the logic's inputs
Cw_ip i_p 0 6f
Cw_in i_n 0 6f
Cw_qp q_p 0 12f
Cw_qn q_n 0 12f
Cw_ck ck3g75 0 20f
Cser ck3g75 0 20f
Cw_fb fb 0 30f
Cw_fbm fb_mon 0 40f
Clog fb_mon 0 10f
* the /2 is symmetric: its slave starts set (see div_cml.sp)
.ic v(q_p)={vdd} v(q_n)={vdd-0.4}
.options method=trap rshunt=1e10
.control
set num_threads=1
* 50 steps a tank cycle; rstb rises at 1 ns, ck3g75 starts within 3.5 ns (3.1 ns at
* ss_hot, 9 GHz) and fb's first edge, a partial count, follows within one fb period
* (ss_hot at 7.5 GHz: 4.2 ns, then 24 and 30 tank cycles): five edges
let ts = 1/(50*fin)
let t1 = 1e-9
let tstop = 3.5e-9 + 5.2*30/fin
tran $&ts $&tstop 0 $&ts
let vh = vddv/2
* every measure starts at -1 and is checked, since a failed one keeps its old value
let e1 = -1
let e2 = -1
let e3 = -1
meas tran e1 when v(fb)=$&vh rise=3
meas tran e2 when v(fb)=$&vh rise=4
meas tran e3 when v(fb)=$&vh rise=5
let ok = (e1 gt t1) * (e2 gt e1) * (e3 gt e2)
let div_ratio_1 = ok * (e2 - e1) * fin
let div_ratio_2 = ok * (e3 - e2) * fin
let div30_ok = ok * (abs(div_ratio_1 - 30) lt 0.05) * (abs(div_ratio_2 - 30) lt 0.05)
print div_ratio_1 div_ratio_2 div30_ok
* ck3g75's duty: its high time after fb's first edge over the mean of eight periods
let c1 = -1
let c2 = -1
let c3 = -1
meas tran c1 when v(ck3g75)=$&vh rise=1 td=$&e1
let tw = c1
meas tran c2 when v(ck3g75)=$&vh fall=1 td=$&tw
meas tran c3 when v(ck3g75)=$&vh rise=9 td=$&e1
let cok = ok * (c1 gt e1) * (c2 gt c1) * (c3 gt c2)
let cper = cok * (c3 - c1)/8 + (1 - cok)
let ck_duty_pct = cok * 100 * (c2 - c1)/cper
print ck_duty_pct
* supply power over the two whole fb periods
let p1 = 1
let p2 = 1
let ta = e1
let tb = e3
meas tran p1 avg i(vdiv) from=$&ta to=$&tb
meas tran p2 avg i(vbuf) from=$&ta to=$&tb
let div2_power_mw = -ok * (p1 lt 0) * p1 * vddv * 1e3
let cml2cmos_power_mw = -ok * (p2 lt 0) * p2 * vddv * 1e3
print div2_power_mw cml2cmos_power_mw
.endc
.end
