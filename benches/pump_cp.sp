Pump statics: Icp per line, static up/down match and compliance of cp with the real bias
* The lines are held by bench sources at vtp = vcmc + x, vtn = vcmc - x (x swept -0.45 to
* +0.45 V); the switches are held static in the UP state (up high) and then the DN state
* (dn high). Currents are read in the holding sources. Compliance: the widest |x| at which
* each of the four line devices stays within 10 % of its x = 0 current. The CMFB sees the
* lines' common mode at vcmc, so vcp sits at its balance.
.param su=1 sd=0
Vdd vdd 0 {vdd}
XB vdd ibn_vco ibn_cml ibn_buf ibn_ob ibp_cp ibn_cp vbp vbn vcmc vdd 0 bias
XLV ibn_vco ibn_vco 0 0 sg13_lv_nmos w=16u l=1u ng=8
XLC ibn_cml ibn_cml 0 0 sg13_lv_nmos w=8u l=1u ng=4
XLB ibn_buf ibn_buf 0 0 sg13_lv_nmos w=8u l=1u ng=4
XLO ibn_ob ibn_ob 0 0 sg13_lv_nmos w=8u l=1u ng=4
Vup up 0 {su*vdd}
Vupb upb 0 {(1-su)*vdd}
Vdn dn 0 {sd*vdd}
Vdnb dnb 0 {(1-sd)*vdd}
Vpre preset 0 0
XC up upb dn dnb ibp_cp ibn_cp vcmc preset vtp vtn vdd 0 cp
Vx xs 0 0
Bp bp 0 V=v(vcmc)+v(xs)
Bn bn 0 V=v(vcmc)-v(xs)
Vmp bp vtp 0
Vmn bn vtn 0
.control
set noaskquit
dc Vx -0.45 0.45 0.01
let ip1 = -i(Vmp)
let in1 = i(Vmn)
let xv = v(xs)
let i0 = 45
let ip1_ua = ip1[i0]*1e6
let in1_ua = in1[i0]*1e6
* compliance of P1 (line rising: x > 0) and N1 (vtn falling: x > 0)
let devp = abs(ip1/ip1[i0] - 1)
let devn = abs(in1/in1[i0] - 1)
let k = i0
while k lt 90
  if devp[k+1] gt 0.1
    break
  end
  let k = k + 1
end
let cp1 = xv[k]
let k = i0
while k lt 90
  if devn[k+1] gt 0.1
    break
  end
  let k = k + 1
end
let cn1 = xv[k]
* UP differential current Ip1 + In1 at x = 0 and +0.35 V (vd = 0, +0.7 V). (The UP sweep's
* x < 0 half gives no usable operating points; by the pump's symmetry the mismatch at
* vd = -0.7 V is minus that at +0.7 V for nominal devices.)
let up1 = ip1+in1
let up0 = up1[45]
let upp = up1[80]
set up0 = $&up0
set upp = $&upp
set ip1v = $&ip1_ua
set in1v = $&in1_ua
set cp1v = $&cp1
set cn1v = $&cn1
alterparam su = 0
alterparam sd = 1
reset
dc Vx -0.45 0.45 0.01
let ip2 = -i(Vmn)
let in2 = i(Vmp)
let xv = v(xs)
let i0 = 45
let ip2_ua = ip2[i0]*1e6
let in2_ua = in2[i0]*1e6
* P2 into vtn rises for x < 0, N2 from vtp falls for x < 0
let devp = abs(ip2/ip2[i0] - 1)
let devn = abs(in2/in2[i0] - 1)
let k = i0
while k gt 0
  if devp[k-1] gt 0.1
    break
  end
  let k = k - 1
end
let cp2 = -xv[k]
let k = i0
while k gt 0
  if devn[k-1] gt 0.1
    break
  end
  let k = k - 1
end
let cn2 = -xv[k]
* static up/down mismatch 200 (UP - DN)/(UP + DN) at vd = 0 and +0.7 V
let dn1 = ip2+in2
let ub = $up0
let uc = $upp
let mismatch_vd0_pct = 200*(ub-dn1[45])/(ub+dn1[45])
let mismatch_vdp07_pct = 200*(uc-dn1[80])/(uc+dn1[80])
print mismatch_vd0_pct mismatch_vdp07_pct
let ip1_ua = $ip1v
let in1_ua = $in1v
let compliance_v = $cp1v
if $cn1v lt compliance_v
  let compliance_v = $cn1v
end
if cp2 lt compliance_v
  let compliance_v = cp2
end
if cn2 lt compliance_v
  let compliance_v = cn2
end
let icp_up_ua = (ip1_ua + in1_ua)/2
let icp_dn_ua = (ip2_ua + in2_ua)/2
let updn_static_mismatch_pct = 100*(icp_up_ua - icp_dn_ua)/((icp_up_ua + icp_dn_ua)/2)
let ip_in_pct = 100*((ip1_ua+ip2_ua) - (in1_ua+in2_ua))/((ip1_ua+ip2_ua+in1_ua+in2_ua)/2)
print ip1_ua in1_ua ip2_ua in2_ua icp_up_ua icp_dn_ua updn_static_mismatch_pct ip_in_pct
echo compliance_p1 = $cp1v compliance_n1 = $cn1v
print cp2 cn2 compliance_v
quit
.endc
.end
