Loop filter as the loop sees it: the half circuit's R, C1 and C2h from the lines' impedance
* The lines carry lf, the pump (idle: every device on its dump, the real bias), the
* oscillator's bank at band `band` (tank nodes on the coil, centre tap at VDD, taps from the
* bias) and the lines' 40 fF run to it: all that the pump's current meets.
* A floating AC current between the lines (1 A into vtp, out of vtn) gives the differential
* impedance; the half circuit is Zh = (v(vtp) - v(vtn))/2. The lines' DC points (vcmc +/-
* vd0/2, the lock point) are held through 100 Mohm (a bench fixture: the pump's leakage, pA,
* moves a line by a few mV; 1/(w C1) is 44 kohm at f2 and 8.8 Mohm at f1, so the hold
* adds 4e-4 and 9 % to the admittance there, on its real part only, which the fit's
* imaginary parts at f1 and f3 do not use).
* Fit of Yh = 1/Zh = s C2h + s C1/(1 + s R C1):
*   at f2 = 0.2 MHz (near 1/(2 pi R C1)) the C1 branch W = Yh - s C2h gives 1/W = R + 1/(s C1);
*   at f3 = 10 MHz (the third pole's decade) C2h = Im(Yh - s C1/(1 + s R C1))/w;
*   five rounds from C2h = 0. fit_error_pct compares Im(Yh)/w at f1 = 1 kHz with C1 + C2h.
* C2h holds 2 x the floating C2, the C to vss a line, the bridge, the pump's output and the
* wires, as the differential loop's half circuit does.
* Figures: r_kohm, c1_pf, c2h_pf, fit_error_pct.
.param vd0=0 band=3 trim=1
.csparam cs_f1=1e3
.csparam cs_f2=2e5
.csparam cs_f3=1e7
Vdd vdd 0 {vdd}
Vdb vddb 0 {vdd}
XB vddb ibn_vco ibn_cml ibn_buf ibn_ob ibp_cp ibn_cp vbp vbn vcmc vddb 0 bias
XLV ibn_vco ibn_vco 0 0 sg13_lv_nmos w=16u l=1u ng=8
XLC ibn_cml ibn_cml 0 0 sg13_lv_nmos w=8u l=1u ng=4
XLB ibn_buf ibn_buf 0 0 sg13_lv_nmos w=8u l=1u ng=4
XLO ibn_ob ibn_ob 0 0 sg13_lv_nmos w=8u l=1u ng=4
* the pump idle: detector outputs at their rest levels, preset low
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vpre preset 0 0
* pump-current trim code (0-3, static logic levels; 1 is the pump's current before the trim)
Vt0 trim0 0 {vdd*(trim-2*floor(trim/2))}
Vt1 trim1 0 {vdd*floor(trim/2)}
XC up upb dn dnb ibp_cp ibn_cp vcmc preset trim1 trim0 vtp vtn vdd 0 cp
XF vtp vtn vdd 0 lf
* the oscillator's bank at the band's code, tank nodes on the coil
XK tkp tkn vtp vtn b0 b1 b2 vbp vbn vdd 0 bank
XL tkp tkn vdd vdd 0 coil
Vb0 b0 0 {vdd*(band-2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2 0 {vdd*floor(band/4)}
* the lines' run from pump and filter to the bridge, ~200 um each (pll_top's estimate)
Cw_vtp vtp 0 40f
Cw_vtn vtn 0 40f
* DC hold of the lines at the lock point, and the AC drive
Vhp hp 0 {vdd/2+vd0/2}
Vhn hn 0 {vdd/2-vd0/2}
Rhp hp vtp 1e8
Rhn hn vtn 1e8
Iac vtn vtp dc 0 ac 1
.control
set noaskquit
set num_threads=1
op
let vtp_v = v(vtp)
let vtn_v = v(vtn)
set vtps = $&vtp_v
set vtns = $&vtn_v
ac lin 1 $&cs_f1 $&cs_f1
let y1 = 2/(v(vtp) - v(vtn))
let y1i = imag(y1)
set y1i = $&y1i
ac lin 1 $&cs_f2 $&cs_f2
let y2 = 2/(v(vtp) - v(vtn))
let y2r = real(y2)
let y2i = imag(y2)
set y2r = $&y2r
set y2i = $&y2i
ac lin 1 $&cs_f3 $&cs_f3
let y3 = 2/(v(vtp) - v(vtn))
let y3r = real(y3)
let y3i = imag(y3)
set y3r = $&y3r
set y3i = $&y3i
let w1 = 2*pi*cs_f1
let w2 = 2*pi*cs_f2
let w3 = 2*pi*cs_f3
let y2 = $y2r + j($y2i)
let y3 = $y3r + j($y3i)
let c2 = 0
let r = 0
let c1 = 0
let k = 0
while k lt 5
  let wb = y2 - j(w2*c2)
  let zb = 1/wb
  let r = real(zb)
  let c1 = -1/(w2*imag(zb))
  let b3 = j(w3*c1)/(1 + j(w3*r*c1))
  let c2 = (imag(y3) - imag(b3))/w3
  let k = k + 1
end
let ctot = $y1i/w1
let r_kohm = r/1e3
let c1_pf = c1*1e12
let c2h_pf = c2*1e12
let fit_error_pct = 100*(ctot/(c1 + c2) - 1)
let vtp_v = $vtps
let vtn_v = $vtns
print vtp_v vtn_v
print r_kohm c1_pf c2h_pf fit_error_pct
quit
.endc
.end
