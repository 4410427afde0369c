div_chain: tank nodes -> div2_cml -> cml2cmos -> div15 -> fb -> div4_fb -> fb_mon
* The oscillator is stood in for by a differential sine at 7.5 GHz, 0.4 V a side (0.8 V
* diff) on a DC of vdd, through 50 ohm a side; the real bias cell feeds ibn_cml and ibn_buf
* (its other outputs into their consumers' diodes). Loads as in pll_top: div2_cml's Q
* outputs 12 fF (cml2cmos's input and wire), ck3g75 the serialiser's 20 fF and 20 fF of
* wire, fb pfd's 10 fF and 30 fF of wire, fb_mon the logic's 10 fF. rstb comes from the
* logic: low for 1 ns, a 50 ps edge through 1 kohm.
* (With 100 uA ideal sources in place of the bias, this deck found no operating point at
* ss_cold and no fb at ff_hot and ss_bcs: the bias gives 150-170 uA there, and 100 uA at
* 125 C left the first /2's latches without gain; see doc/failures.md, Dividers.)
* Prints the chain's ratio (tank cycles per fb cycle, 30), fb_mon's (fb cycles per fb_mon
* cycle, 4), ck3g75's duty, the delay from a tank crossing to fb's rising edge traced
* stage by stage, fb's edge rates, and each block's supply power.
.param fin=7.5e9 amp=0.4
.csparam fin={fin}
.csparam vddv={vdd}
Vdd vdd 0 {vdd}
Vdiv vdiv 0 {vdd}
Vbuf vbuf 0 {vdd}
Vd15 vd15 0 {vdd}
Vd4 vd4 0 {vdd}
Vsp sp 0 sin({vdd} {amp} {fin} 0 0 0)
Vsn sn 0 sin({vdd} {amp} {fin} 0 0 180)
Rsp sp inp 50
Rsn sn inn 50
Ven en 0 {vdd}
Xbias en ibn_vco ibn_cml ibn_buf ibn_ob ibp_cp ibn_cp vbp vbn vcmc vdd 0 bias
XLV ibn_vco ibn_vco 0 0 sg13_lv_nmos w=20u l=1u ng=2
XLO ibn_ob ibn_ob 0 0 sg13_lv_nmos w=4u l=0.3u ng=2
XLP ibp_cp ibp_cp vdd vdd sg13_lv_pmos w=8u l=1u ng=4
XLN ibn_cp ibn_cp 0 0 sg13_lv_nmos w=4u l=1u ng=2
Vrst rs 0 pwl(0 0 1n 0 1.05n {vdd})
Rrst rs rstb 1k
Xd2 inp inn ibn_cml i_p i_n q_p q_n vdiv 0 div2_cml
Xbuf i_p i_n ibn_buf ck3g75 vbuf 0 cml2cmos
Cw_ip i_p 0 6f
Cw_in i_n 0 6f
Cw_qp q_p 0 12f
Cw_qn q_n 0 12f
Cw_ck ck3g75 0 20f
Cser ck3g75 0 20f
Xd15 ck3g75 rstb fb vd15 0 div15
Cpfd fb 0 10f
Cw_fb fb 0 30f
Xd4 fb rstb fb_mon vd4 0 div4_fb
Clog fb_mon 0 10f
* the divider and its drive are symmetric: its state is set at the start (see div_cml.sp)
.ic v(q_p)={vdd} v(q_n)={vdd-0.4}
.options method=trap rshunt=1e10
.control
set num_threads=1
let ts = 1/(50*fin)
let tstop = 28e-9
* 50 steps a tank cycle
tran $&ts $&tstop 0 $&ts
let vt = v(inp) - v(inn)
let vi = v(i_p) - v(i_n)
let vh = vddv/2
let tt = 1/fin
let tc = 2/fin
* every measure starts at -1 and is checked, since a failed one keeps its old value
let f1 = -1
let f2 = -1
let f3 = -1
let m1 = -1
let m2 = -1
let c1 = -1
let c2 = -1
let c3 = -1
* fb's 3rd and 5th rising edges (after the reset at 1 ns and one fb cycle of start-up)
meas tran f1 when v(fb)=$&vh rise=3
meas tran f3 when v(fb)=$&vh rise=5
* fb_mon is 1 in reset; its falls follow fb's 2nd and 6th rises
meas tran m1 when v(fb_mon)=$&vh fall=1
meas tran m2 when v(fb_mon)=$&vh fall=2
let fok = (f1 gt 0) * (f3 gt f1) * (m1 gt 0) * (m2 gt m1)
let fbper = fok * (f3 - f1)/2 + (1 - fok)
let chain_ratio = fok * fbper * fin
let fb_mon_ratio = fok * (m2 - m1)/fbper
print chain_ratio fb_mon_ratio
* ck3g75's duty at vdd/2: a high time after fb's 3rd rise over the mean period of 8 cycles
let tw = f1
meas tran c1 when v(ck3g75)=$&vh rise=1 td=$&tw
meas tran c3 when v(ck3g75)=$&vh rise=9 td=$&tw
let tw2 = c1
meas tran c2 when v(ck3g75)=$&vh fall=1 td=$&tw2
let cok = (c1 gt f1) * (c2 gt c1) * (c3 gt c2)
let cper = cok * (c3 - c1)/8 + (1 - cok)
let cml2cmos_duty_pct = cok * 100 * (c2 - c1)/cper
print cml2cmos_duty_pct
* delay from a tank crossing to fb's rising edge, traced back edge by edge, each stage's
* delay being under its input's period: fb rises as c5 falls; c5 falls after a ck5 rise;
* ck5 rises after a3 rises; a3 rises after a ck3g75 rise; ck3g75 rises after an I rise;
* I rises after a rising tank crossing
let e1 = -1
let e2 = -1
let e3 = -1
let e4 = -1
let e5 = -1
let e6 = -1
let tb1 = f3 - tc
meas tran e1 when v(xd15.c5)=$&vh fall=1 td=$&tb1
let tb2 = e1 - 3*tc
meas tran e2 when v(xd15.ck5)=$&vh rise=1 td=$&tb2
let tb3 = e2 - 3*tc
meas tran e3 when v(xd15.a3)=$&vh rise=1 td=$&tb3
let tb4 = e3 - tc
meas tran e4 when v(ck3g75)=$&vh rise=1 td=$&tb4
let tb5 = e4 - tc
meas tran e5 when vi=0 rise=1 td=$&tb5
let tb6 = e5 - tt
meas tran e6 when vt=0 rise=1 td=$&tb6
let dok = (e1 gt tb1) * (e1 lt f3) * (e2 gt tb2) * (e2 lt e1) * (e3 gt tb3) * (e3 lt e2)
let dok = dok * (e4 gt tb4) * (e4 lt e3) * (e5 gt tb5) * (e5 lt e4) * (e6 gt tb6) * (e6 lt e5)
let div2_delay_ps = dok * (e5 - e6) * 1e12
let cml2cmos_delay_ps = dok * (e4 - e5) * 1e12
let div15_delay_ps = dok * (f3 - e4) * 1e12
let chain_delay_ps = dok * (f3 - e6) * 1e12
print div2_delay_ps cml2cmos_delay_ps div15_delay_ps chain_delay_ps
* fb's edges, 20-80 % of vdd, at its 5th rise and the fall after it
let v2 = 0.2*vddv
let v8 = 0.8*vddv
let r2 = -1
let r8 = -1
let g8 = -1
let g2 = -1
meas tran r2 when v(fb)=$&v2 rise=5
meas tran r8 when v(fb)=$&v8 rise=5
meas tran g8 when v(fb)=$&v8 fall=1 td=$&f3
meas tran g2 when v(fb)=$&v2 fall=1 td=$&f3
let rok = (r2 gt 0) * (r8 gt r2) * (g8 gt f3) * (g2 gt g8)
let fb_rise_ps = rok * (r8 - r2) * 1e12
let fb_fall_ps = rok * (g2 - g8) * 1e12
print fb_rise_ps fb_fall_ps
* supply power of each block over one whole fb_mon cycle
let p1 = 1
let p2 = 1
let p3 = 1
let p4 = 1
meas tran p1 avg i(vdiv) from=$&m1 to=$&m2
meas tran p2 avg i(vbuf) from=$&m1 to=$&m2
meas tran p3 avg i(vd15) from=$&m1 to=$&m2
meas tran p4 avg i(vd4) from=$&m1 to=$&m2
let pok = fok * (p1 lt 0) * (p2 lt 0) * (p3 lt 0) * (p4 lt 0)
let div2_power_mw = -pok * p1 * vddv * 1e3
let cml2cmos_power_mw = -pok * p2 * vddv * 1e3
let div15_power_mw = -pok * p3 * vddv * 1e3
let div4_fb_power_mw = -pok * p4 * vddv * 1e3
print div2_power_mw cml2cmos_power_mw div15_power_mw div4_fb_power_mw
wrdata chain_wave.txt v(ck3g75) v(fb) v(fb_mon) vi vt
.endc
.end
