Pump statics: Icp per line, compliance and the dump amplifiers' tracking, cp with the real bias
* The lines are held by bench sources at vtp = VDD/2 + x, vtn = VDD/2 - x (x from -0.45 to
* +0.45 V in 25 mV steps; vcmc is VDD/2 within 0.1 %): one DC sweep of vtp a switch state,
* vtn following it (VDD - vtp) through a 0 V ammeter.
* Three switch states, static logic levels:
*   UP (up high): MPA's current into vtp is Ip_A at vtp's voltage (MNA sits on its dump);
*   DN (dn high): MPB's current into vtn is Ip_B at vtn's voltage;
*   idle: every device on its dump, where the amplifiers hold dA at vtp and dB at vtn; the
*     tracking error dX - X and the sinks' gates gX show how far the sinks follow
*     (In = Ip wherever the tracking holds).
* The UP current into vtp plus the sink's on vtn is Ip_A + In_B, the DN current Ip_B + In_A;
* with In_X = Ip_X at each line they are equal. The dynamic up/down mismatch, with the
* switching, is benches/pump.sp's.
* Figures:
*   trim          the pump-current trim code (parameter, default 1: the current before the
*                 trim; 0-3 scale it by (8 + trim)/9)
*   icp_ua        (Ip_A at VDD/2 + vd0/2 + Ip_B at VDD/2 - vd0/2)/2: the pump's current a
*                 line at the control voltage vd0 (parameter, default 0)
*   ip_a_ua, ip_b_ua  the two sources at vd = vd0
*   compliance_v  the largest x for which, at every step within +-x, both sources stay
*                 within 10 % of their current at x = 0 and both dumps track their lines
*                 within 5 mV with the sinks' gates inside 0.05 V .. VDD - 0.05 V
*   track_max_mv  the largest |dX - X| within +-0.35 V
* and a line 'point x = ...' a step with the currents, the tracking and the gates.
*   pump_static_ua  the pump's supply current, idle, x = 0
.param x=0 su=0 sd=0 vd0=0 trim=1
.csparam cs_vd0={vd0}
.csparam cs_vdd={vdd}
Vdd vdd 0 {vdd}
Vdb vddb 0 {vdd}
XB vddb ibn_vco ibn_cml ibn_buf ibn_ob ibp_cp ibn_cp vbp vbn vcmc vddb 0 bias
XLV ibn_vco ibn_vco 0 0 sg13_lv_nmos w=16u l=1u ng=8
XLC ibn_cml ibn_cml 0 0 sg13_lv_nmos w=8u l=1u ng=4
XLB ibn_buf ibn_buf 0 0 sg13_lv_nmos w=8u l=1u ng=4
XLO ibn_ob ibn_ob 0 0 sg13_lv_nmos w=8u l=1u ng=4
Vup up 0 {su*vdd}
Vupb upb 0 {(1-su)*vdd}
Vdn dn 0 {sd*vdd}
Vdnb dnb 0 {(1-sd)*vdd}
Vpre preset 0 0
* pump-current trim code (0-3, static logic levels; 1 is the pump's current before the trim)
Vt0 trim0 0 {vdd*(trim-2*floor(trim/2))}
Vt1 trim1 0 {vdd*floor(trim/2)}
XC up upb dn dnb ibp_cp ibn_cp vcmc preset trim1 trim0 vtp vtn vdd 0 cp
Vmp vtp 0 {vdd/2+x}
Vmn vtn nmn 0
Bmn nmn 0 V = {vdd} - v(vtp)
.control
set noaskquit
set num_threads=1
* Three DC sweeps of vtp from VDD/2 - 0.45 V to VDD/2 + 0.45 V (index 18 is x = 0): UP
* (Ip_A), DN (Ip_B), idle (tracking, gates); each sweep makes a plot of its own, read
* back by name ({$p}.vector).
let lo = cs_vdd/2 - 0.45
let hi = cs_vdd/2 + 0.4501
set lo = $&lo
set hi = $&hi
alterparam x = 0
alterparam su = 1
alterparam sd = 0
reset
dc Vmp $lo $hi 0.025
set pu = $curplot
alterparam su = 0
alterparam sd = 1
reset
dc Vmp $lo $hi 0.025
set pd = $curplot
alterparam sd = 0
reset
dc Vmp $lo $hi 0.025
set pi = $curplot
let ipa = {$pu}.i(vmp)*1e6
let ipb = {$pd}.i(vmn)*1e6
let t1 = ({$pi}.v(xc.da) - {$pi}.v(vtp))*1e3
let t2 = ({$pi}.v(xc.db) - {$pi}.v(vtn))*1e3
let g1 = {$pi}.v(xc.ga)
let g2 = {$pi}.v(xc.gb)
let vs = {$pi}.v(vdd)
let isupv = -{$pi}.i(vdd)*1e6
let npt = length(ipa)
let ipa0 = ipa[18]
let ipb0 = ipb[18]
let isup = isupv[18]
let okx = (abs(ipa/ipa0 - 1) le 0.1)*(abs(ipb/ipb0 - 1) le 0.1)*(abs(t1) le 5)*(abs(t2) le 5)*(g1 gt 0.05)*(g2 gt 0.05)*(g1 lt vs-0.05)*(g2 lt vs-0.05)
* outwards from x = 0: compliance while every step within +-x passes, tracking within
* +-0.35 V, a line 'point x = ...' a step
let good = (npt eq 37)
let comp = 0
let tmax = 0
let kk = 0
while kk le 18
  foreach sg 1 -1
    let ix = 18 + $sg*kk
    let xv = $sg*kk*0.025 + 0
    let va = ipa[ix]
    let vb = ipb[ix]
    let ta = t1[ix]
    let tb = t2[ix]
    let ga = g1[ix]
    let gb = g2[ix]
    let good = good*okx[ix]
    if kk le 14
      if abs(ta) gt tmax
        let tmax = abs(ta)
      end
      if abs(tb) gt tmax
        let tmax = abs(tb)
      end
    end
    echo point x = $&xv ip_a_ua = $&va ip_b_ua = $&vb track_a_mv = $&ta track_b_mv = $&tb ga = $&ga gb = $&gb
  end
  if good gt 0.5
    let comp = kk*0.025
  end
  let kk = kk + 1
end
set comp = $&comp
set tmax = $&tmax
set isup = $&isup
* Icp at the control voltage vd0: Ip_A at vtp = VDD/2 + vd0/2, Ip_B at vtn = VDD/2 - vd0/2
let vtpv = cs_vdd/2 + cs_vd0/2
set vtpv = $&vtpv
alterparam su = 1
alterparam sd = 0
reset
alter Vmp dc = $vtpv
op
let ip_a_ua = i(Vmp)*1e6
set ipav = $&ip_a_ua
alterparam su = 0
alterparam sd = 1
reset
alter Vmp dc = $vtpv
op
let ip_a_ua = $ipav
let ip_b_ua = i(Vmn)*1e6
let icp_ua = (ip_a_ua + ip_b_ua)/2
let compliance_v = $comp
let track_max_mv = $tmax
let pump_static_ua = $isup
print icp_ua ip_a_ua ip_b_ua compliance_v track_max_mv pump_static_ua
quit
.endc
.end
