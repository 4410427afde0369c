Pump: static phase error by search, up/dn overlap and up/down mismatch (bias, pfd, cp, lf)
* ref: a 250 MHz pulse source with 50 ps edges through 50 ohm into the real refbuf, whose
* ref drives pfd and the real div2_ref. fb: the same source through 50 ohm into two kit
* inverters standing for div15's output, loaded by a kit inverter standing for div4_fb.
* Lines: lf, plus 0.15 pF per line for the oscillator's varactor bridge (an estimate) and
* 40 fF of wire.
* fb lags ref by dt_ps (fb minus ref). A run starts with the lines preset at vcmc and en low
* (detector held reset), releases both at 2 ns, and follows vd = v(vtp) - v(vtn) sampled
* 0.5 ns before each ref edge. Cycles 3..9 give the net charge per reference cycle as the
* slope of vd per cycle (linear fit end points; vd moves < 1 mV a cycle near balance).
* Search: secant on the slope over dt_ps; static_phase_error_ps is fb minus ref at pfd's
* inputs at zero slope (the source offset at zero slope plus the two paths' skew).
* Overlap at balance: both up and dn above VDD/2, cycle 6.
* Up/down mismatch: the slope's gain on each side of the balance, d(slope)/d(dt) with up
* longer (+20 ps) against dn longer (-20 ps): the up and the down differential currents.
.param dt_ps=0
.param tref=4n
Vdd vdd 0 {vdd}
Vdp vddp 0 {vdd}
Vdc vddc 0 {vdd}
Vdb vddb 0 {vdd}
* ---- clock drivers
Vref rs 0 PULSE(0 {vdd} 1n 50p 50p {tref/2-50p} {tref})
* ref: ref_in through 50 ohm (50 ps edges) into the real refbuf, which drives pfd and the
* real div2_ref (rstb high: running).
Vfb  fs 0 PULSE(0 {vdd} {1n+dt_ps*1p} 50p 50p {tref/2-50p} {tref})
Rref rs r0 50
Rfb  fs f0 50
XRB r0 ref vdd 0 refbuf
Xf1 f1 f0 vdd 0 sg13g2_inv_1
Xf2 fb f1 vdd 0 sg13g2_inv_2
XRD ref vdd clk_logic vdd 0 div2_ref
* fb: two kit inverters stand in for div15's output stage; a third stands in for div4_fb.
Xfl fl fb vdd 0 sg13g2_inv_1
* ---- enable and preset: logic levels through kit inverters, 50 ps edges, release at 2 ns
Ven es 0 PULSE({vdd} 0 2n 50p 50p 1 2)
Res es e0 50
Xe1 en e0 vdd 0 sg13g2_inv_1
Vpr ps 0 PULSE(0 {vdd} 2n 50p 50p 1 2)
Rps ps p0 50
Xp1 preset p0 vdd 0 sg13g2_inv_1
* ---- the blocks
XB vddb ibn_vco ibn_cml ibn_buf ibn_ob ibp_cp ibn_cp vbp vbn vcmc vddb 0 bias
XD ref fb en up upb dn dnb vddp 0 pfd
XC up upb dn dnb ibp_cp ibn_cp vcmc preset vtp vtn vddc 0 cp
XF vtp vtn vddc 0 lf
* line loads: the oscillator bank's varactor bridge, estimated as 0.15 pF to vss per line
* (an estimate, not the bank's own netlist), and 40 fF of wire per line.
Cvar_vtp vtp 0 150f
Cvar_vtn vtn 0 150f
Cw_vtp vtp 0 40f
Cw_vtn vtn 0 40f
* the bias's other outputs into consumer-like NMOS diodes
XLV ibn_vco ibn_vco 0 0 sg13_lv_nmos w=16u l=1u ng=8
XLC ibn_cml ibn_cml 0 0 sg13_lv_nmos w=8u l=1u ng=4
XLB ibn_buf ibn_buf 0 0 sg13_lv_nmos w=8u l=1u ng=4
XLO ibn_ob ibn_ob 0 0 sg13_lv_nmos w=8u l=1u ng=4
.options method=trap
.control
set noaskquit
* Each run makes a new plot, so results are carried in control variables (set).
* Every measure starts from a sentinel (1e3); a run whose measures stay at it sets ok = 0.
set okp = 1
* vd sampled 0.5 ns before the ref edges at 11.5 ns (cycle 3) and 35.5 ns (cycle 9):
* slope = change of vd per reference cycle in mV (net charge per cycle over the
* differential capacitance).
* ---- runs 1 and 2: dt = 0 and 20 ps, secant root
alterparam dt_ps = 0
reset
tran 2p 41.003n 0 5p
let pa = 1e3
let na = 1e3
let pb = 1e3
let nb = 1e3
meas tran pa find v(vtp) at=11.5n
meas tran na find v(vtn) at=11.5n
meas tran pb find v(vtp) at=35.5n
meas tran nb find v(vtn) at=35.5n
let okr = (abs(pa) lt 2)*(abs(na) lt 2)*(abs(pb) lt 2)*(abs(nb) lt 2)
let s0 = ((pb-nb)-(pa-na))/6*1e3
let cmr = (pb+nb)/2
set s0 = $&s0
let okp = $okp*okr
set okp = $&okp
alterparam dt_ps = 20
reset
tran 2p 41.003n 0 5p
let pa = 1e3
let na = 1e3
let pb = 1e3
let nb = 1e3
meas tran pa find v(vtp) at=11.5n
meas tran na find v(vtn) at=11.5n
meas tran pb find v(vtp) at=35.5n
meas tran nb find v(vtn) at=35.5n
let okr = (abs(pa) lt 2)*(abs(na) lt 2)*(abs(pb) lt 2)*(abs(nb) lt 2)
let s1 = ((pb-nb)-(pa-na))/6*1e3
let cmr = (pb+nb)/2
set s1 = $&s1
let okp = $okp*okr
set okp = $&okp
let dtr = 0-($s0)*20/(($s1)-($s0))
* keep the first root inside the searched range
if abs(dtr) gt 60
  let dtr = 60*dtr/abs(dtr)
end
set dtr = $&dtr
* ---- run 3: at the first root; overlap, power and common mode are taken here
alterparam dt_ps = $dtr
reset
tran 2p 41.003n 0 5p
let pa = 1e3
let na = 1e3
let pb = 1e3
let nb = 1e3
meas tran pa find v(vtp) at=11.5n
meas tran na find v(vtn) at=11.5n
meas tran pb find v(vtp) at=35.5n
meas tran nb find v(vtn) at=35.5n
let okr = (abs(pa) lt 2)*(abs(na) lt 2)*(abs(pb) lt 2)*(abs(nb) lt 2)
let s2 = ((pb-nb)-(pa-na))/6*1e3
let cmr = (pb+nb)/2
set s2 = $&s2
let okp = $okp*okr
set okp = $&okp
let tur = 1
let tdr = 1
let tuf = 0
let tdf = 0
meas tran tur when v(up)=0.6 rise=6
meas tran tdr when v(dn)=0.6 rise=6
meas tran tuf when v(up)=0.6 fall=6
meas tran tdf when v(dn)=0.6 fall=6
* skew of the two input paths: fb minus ref at pfd's inputs (VDD/2 crossings, cycle 6)
let tre = 0
let tfe = 1
meas tran tre when v(ref)=v(vcmc) rise=6
meas tran tfe when v(fb)=v(vcmc) rise=6
let vsup = 0
let ipc = 1
let ipd = 1
let vcm = 0
meas tran vsup avg v(vdd) from=11n to=35n
meas tran ipc avg i(Vdc) from=11n to=35n
meas tran ipd avg i(Vdp) from=11n to=35n
meas tran vcm avg v(vcmc) from=11n to=35n
let ok3 = (tfe gt tre-100p)*(tfe lt tre+200p)*(tuf gt tur)*(tdf gt tdr)*(vsup gt 1)*(vcm gt 0.4)*(ipc lt 0)*(ipd lt 0)
let ovl = min(tuf,tdf) - max(tur,tdr)
let cme = (cmr - vcm)*1e3
let ppump = -ipc*vsup*1e3
let ppfd = -ipd*vsup*1e3
set ok3 = $&ok3
let skw = (tfe - tre)*1e12 - $dtr
set skw = $&skw
set ovl = $&ovl
set cme = $&cme
set ppump = $&ppump
set ppfd = $&ppfd
* ---- runs 4 and 5: 20 ps either side of the root, for the up and down gains
let dtu = $dtr + 20
set dtu = $&dtu
alterparam dt_ps = $dtu
reset
tran 2p 41.003n 0 5p
let pa = 1e3
let na = 1e3
let pb = 1e3
let nb = 1e3
meas tran pa find v(vtp) at=11.5n
meas tran na find v(vtn) at=11.5n
meas tran pb find v(vtp) at=35.5n
meas tran nb find v(vtn) at=35.5n
let okr = (abs(pa) lt 2)*(abs(na) lt 2)*(abs(pb) lt 2)*(abs(nb) lt 2)
let su = ((pb-nb)-(pa-na))/6*1e3
let cmr = (pb+nb)/2
set su = $&su
let okp = $okp*okr
set okp = $&okp
let dtd = $dtr - 20
set dtd = $&dtd
alterparam dt_ps = $dtd
reset
tran 2p 41.003n 0 5p
let pa = 1e3
let na = 1e3
let pb = 1e3
let nb = 1e3
meas tran pa find v(vtp) at=11.5n
meas tran na find v(vtn) at=11.5n
meas tran pb find v(vtp) at=35.5n
meas tran nb find v(vtn) at=35.5n
let okr = (abs(pa) lt 2)*(abs(na) lt 2)*(abs(pb) lt 2)*(abs(nb) lt 2)
let sd = ((pb-nb)-(pa-na))/6*1e3
let cmr = (pb+nb)/2
set sd = $&sd
let okp = $okp*okr
set okp = $&okp
* final root from the pair of points that brackets it
let s2 = $s2
let su = $su
let sd = $sd
let dtr = $dtr
if s2 gt 0
  let dfin = dtr - s2*20/(s2 - sd)
else
  let dfin = dtr - s2*20/(su - s2)
end
let gup = (su - s2)/20
let gdn = (s2 - sd)/20
let okf = $ok3*(gup gt 0)*(gdn gt 0)
* static phase error at pfd's inputs (fb minus ref), the source offset plus the skew of
* the two input paths
let input_skew_ps = $skw
let static_phase_error_ps = dfin + input_skew_ps
let overlap_ps = $ovl*1e12
let updn_mismatch_pct = 200*(gup-gdn)/(gup+gdn)
let slope_at_root_uv = s2*1e3
let cm_error_mv = $cme
let pump_power_mw = $ppump
let pfd_power_mw = $ppfd
* a failed measure anywhere: the figures are replaced by an impossible value
if okf*$okp lt 0.5
  let static_phase_error_ps = 1e6
  let overlap_ps = 1e6
  let updn_mismatch_pct = 1e6
end
print s2 su sd dtr input_skew_ps
print static_phase_error_ps overlap_ps updn_mismatch_pct slope_at_root_uv
print cm_error_mv pump_power_mw pfd_power_mw
quit
.endc
.end
