Pump: static phase error by charge balance, up/dn overlap and up/down mismatch at one control voltage
* Blocks: bias, pfd, cp, lf, refbuf, div2_ref, div4_fb, and the oscillator's bank and coil as
* the lines' load.
* ref: a 250 MHz pulse source with 50 ps edges through 50 ohm into the real refbuf, whose
* ref drives pfd and the real div2_ref. fb: the same source through 50 ohm into a copy of
* div15's output stages, loaded by pfd and the real div4_fb. Both carry pll_top's wires.
* Lines: lf, the bank of the oscillator at band `band` (its varactor bridge on vtp and vtn,
* its tank nodes held at VDD through the coil, its taps vbp and vbn from the bias), and
* the lines' run to the oscillator (40 fF a line, as in pll_top).
* Parameters (benches/run_deck -p NAME=VALUE):
*   vd0    vtp - vtn at which the lines and both C1 are preset (V, default 0)
*   band   the bank's band code (default 3)
*   d0_ps  the first run's source offset (ps, fb minus ref); default: run A's
*          (benches/pump.sh passes the lock vd's balance to the other two points)
*   fullmax  the most full runs (default 2); 1 where only the balance is wanted (the
*          mismatch samples, benches/pump.sh and pump_params.sh under SIGNOFF_SEED): a
*          balance more than 5 ps from the first full run's offset is then found by
*          short runs, and the mismatch is taken only where it lies within 5 ps of it
* A run presets the lines and C1 at vcmc +/- vd0/2 (initial conditions, pump not preset)
* and holds the detector reset (en low) until 2 ns; the reference edges E0, E1, ... come
* at 1, 5, 9, ... ns, E0 inside the reset.
* Charge balance. fb lags ref by dt_ps at the sources (fb minus ref). Q, the net
* differential charge of a reference cycle (fC), is what the pump sends into vtp less what
* it sends into vtn: 0 V ammeters between the pump's outputs and the lines feed a bench
* integrator (two current-controlled sources into 1 pF: v(nq) = 1 mV a fC, loading
* nothing), read 1.5 ns before each reference edge, clear of the pulses. (vd's step a
* cycle is not used: the filter's R moves charge from the lines into C1 over ~20 ns, so
* vd's step in one cycle carries the earlier cycles' charge.) Q rises with the offset,
* with one gain above the point where the inputs meet at pfd (up longer) and another
* below it, the corner between them rounded over a few ps. Two effects set the cycles
* below: after a cycle whose Q is far from 0 the following cycles carry ~15 % of that
* charge again over ~6 cycles (the lines' step and the dump amplifiers' lag; tt, lock
* vd: a run that starts 20 ps from the balance sees its charge a cycle grow by ~2 % a
* cycle), and Q alternates by ~0.01 fC from cycle to cycle (div2_ref and div4_fb).
*   run A (1.6 ns, dt = 0): the offset that aligns the two inputs' VDD/2 crossings at
*     pfd at E0 (unless d0_ps is given);
*   full runs (31.5 ns, one transient each, at most two), at dt = d0, the reference
*     moved from cycle to cycle: E1, E2, E6, E7 at d0 (q1, q2, q6, q7; q0 their mean), E3
*     and E5 with the reference ea = 20 ps earlier (d0 + 20 ps: up longer; qa their
*     mean), E4 with it 20 ps later (d0 - 20 ps; qb); g = (qa - qb)/40 fC/ps. The
*     balance: est = d0 - ((q1 + q2)/2)/g, from the cycles before any moved edge. A
*     second full run at d0 = est only if est lies more than 5 ps from the first's d0
*     (15 ps off, the first run's estimate was 0.7 ps out, tt); with fullmax = 1 a short
*     run in its place;
*   short runs (11.5 ns, E1 and E2 only, every edge at d0 = the last estimate; at most
*     three, for a pump far off, as with a fault) while the estimate still moves by more
*     than 5 ps: the next estimate on the secant through the last two runs.
* static_phase_error_ps is fb minus ref at pfd's inputs at the balance: the source offset
* plus the two input paths' skew (input_skew_ps), taken at the last run's last edge at d0.
* updn_mismatch_pct = 200 (gup - gdn)/(gup + gdn), the up against the down differential
* current, from the last full run (d0 within 5 ps of the balance, as the old search took
* it 20 ps either side of its balance estimate): gup = (qa - q0)/20, gdn = (q0 - qb)/20.
* The order (d0 d0 A B A d0 d0) keeps the charge that follows a moved edge out of
* gup - gdn at one cycle's distance and balances the cycles' parity and a steady drift;
* the charge carried further, and where d0 sits on the rounded corner (the figure moves
* by ~1.5 % a ps of d0 there, tt, -0.7 V), leave it within ~3 % of the old search's
* figure at the corners (tt: +1.1 / +2.0 / -1.0 % at the lock vd / -0.7 / +0.7 V against
* +1.1 / -0.2 / +1.8 %). With a gain that is not positive (a pump whose charge a cycle
* drifts) it is not taken: 1e6, the other figures kept.
* Overlap (both up and dn above VDD/2, E7), power (E1 .. E7) and the common mode (after
* E7) are taken in the last full run.
* Steps: chgtol 3e-16 and trtol 2 (with the default 1e-14 C the time step passes over
* edges that carry a few fC: 20 ps steps moved Q by 15 % at 20 ps from the meeting point,
* tt), 100 ps at most between edges. Against 2 ps steps, tt, Q at the meeting point:
* 0.068 against 0.063 fC (the old 5 ps steps: 0.072), scatter 0.001 fC a cycle.
* Run time, one thread: ~15-20 s a full run, ~6 s a short one.
.param dt_ps=0 vd0=0 band=3 d0_ps=1e6 ea=20 eb=-20 fullmax=2 trim=1
.param tref=4n
Vdd vdd 0 {vdd}
Vdp vddp 0 {vdd}
Vdc vddc 0 {vdd}
Vdb vddb 0 {vdd}
* ---- clock drivers (reference edges E0, E1, ... at 1, 5, 9, ... ns; E0 inside the reset).
* ref: five pulse sources in series, each 0 outside its pulses: E0 .. E2 in place, E3 ea ps
* earlier, E4 eb ps earlier, E5 ea ps earlier, E6 on in place. fb: dt_ps after ref's
* edges in place.
Vrf1 rs rq1 PULSE(0 {vdd} 1n 50p 50p {tref/2-50p} {tref} 3)
Vrf2 rq1 rq2 PULSE(0 {vdd} {1n+3*tref-ea*1p} 50p 50p {tref/2-50p} {tref} 1)
Vrf3 rq2 rq3 PULSE(0 {vdd} {1n+4*tref-eb*1p} 50p 50p {tref/2-50p} {tref} 1)
Vrf4 rq3 rq4 PULSE(0 {vdd} {1n+5*tref-ea*1p} 50p 50p {tref/2-50p} {tref} 1)
Vrf5 rq4 0 PULSE(0 {vdd} {1n+6*tref} 50p 50p {tref/2-50p} {tref})
Vfb  fs 0 PULSE(0 {vdd} {1n+dt_ps*1p} 50p 50p {tref/2-50p} {tref})
Rref rs r0 50
Rfb  fs f0 50
XRB r0 ref vdd 0 refbuf
XRD ref vdd clk_logic vdd 0 div2_ref
* fb: div15's last stages as drawn there (benches/div15_fb.spice: the flop C5's output
* stage and the three tapered output inverters, with div15's 1.5 fF of internal wire); two
* kit inverters bring the source's edge to the flop's input. Loads: pfd and the real
* div4_fb (its reset released).
Xf1 f1 f0 vdd 0 sg13g2_inv_1
Xf2 f2 f1 vdd 0 sg13g2_inv_1
XFB f2 fb vdd 0 div15_fb
.include benches/div15_fb.spice
XDF fb vdd fb_mon vdd 0 div4_fb
* wires of ref and fb across the floorplan, as in pll_top
Cw_ref ref 0 20f
Cw_fb fb 0 30f
* ---- enable: a logic level through a kit inverter, 50 ps edges, release at 2 ns; the
* pump's preset stays low (the lines start from their initial conditions)
Ven es 0 PULSE({vdd} 0 2n 50p 50p 1 2)
Res es e0 50
Xe1 en e0 vdd 0 sg13g2_inv_1
Vpr ps 0 {vdd}
Rps ps p0 50
Xp1 preset p0 vdd 0 sg13g2_inv_1
* ---- the blocks
XB vddb ibn_vco ibn_cml ibn_buf ibn_ob ibp_cp ibn_cp vbp vbn vcmc vddb 0 bias
XD ref fb en up upb dn dnb vddp 0 pfd
* pump-current trim code (0-3, static logic levels; 1 is the pump's current before the trim)
Vt0 trim0 0 {vdd*(trim-2*floor(trim/2))}
Vt1 trim1 0 {vdd*floor(trim/2)}
XC up upb dn dnb ibp_cp ibn_cp vcmc preset trim1 trim0 vtpc vtnc vddc 0 cp
XF vtp vtn vddc 0 lf
* ---- the pump's charge: 0 V ammeters into the lines and a bench integrator on them
* (v(nq) = the charge into vtp less that into vtn, 1 V a pC; it loads nothing)
Vip vtpc vtp 0
Vin vtnc vtn 0
Fqp 0 nq Vip 1
Fqn nq 0 Vin 1
Cq nq 0 1p
* ---- the lines' load: the oscillator's bank at the band's code (static logic levels),
* its tank nodes on the coil with the centre tap at VDD (the oscillator core is left out:
* the bridge's load is taken at its bias point, not oscillating)
XK tkp tkn vtp vtn b0 b1 b2 vbp vbn vddc 0 bank
XL tkp tkn vddc vddc 0 coil
Vb0 b0 0 {vdd*(band-2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2 0 {vdd*floor(band/4)}
* the lines' run from pump and filter to the bridge, ~200 um each (pll_top's estimate)
Cw_vtp vtp 0 40f
Cw_vtn vtn 0 40f
* the bias's other outputs into consumer-like NMOS diodes
XLV ibn_vco ibn_vco 0 0 sg13_lv_nmos w=16u l=1u ng=8
XLC ibn_cml ibn_cml 0 0 sg13_lv_nmos w=8u l=1u ng=4
XLB ibn_buf ibn_buf 0 0 sg13_lv_nmos w=8u l=1u ng=4
XLO ibn_ob ibn_ob 0 0 sg13_lv_nmos w=8u l=1u ng=4
* ---- preset of the control voltage: lines and both C1 at vcmc +/- vd0/2; the integrator
* from 0
.ic v(vtp)={vdd/2+vd0/2} v(vtn)={vdd/2-vd0/2} v(xf.zp)={vdd/2+vd0/2} v(xf.zn)={vdd/2-vd0/2} v(nq)=0
* 10 Gohm from every node to ground (rshunt): at the crossing ss_cold (-40 C, 1.14 V, slow
* devices) the operating point failed (gmin and source stepping, then 'timestep too small'
* at vcmc) without it, as the loop deck's did at ff_cold; it adds 0.1 nA at 1 V.
.options method=trap rshunt=1e10 chgtol=3e-16 trtol=2
.csparam cs_vd0={vd0}
.csparam cs_d0={d0_ps}
.csparam cs_fullmax={fullmax}
.control
set noaskquit
set num_threads=1
* Each run makes a new plot, so results are carried in control variables (set).
* Every measure starts from a sentinel; a run whose measures stay at it sets okp = 0.
set okp = 1
* ---- run A: the offset that aligns the inputs at pfd (E0), unless d0_ps is given
let d0 = cs_d0
if d0 gt 1e5
  alterparam dt_ps = 0
  reset
  tran 1p 1.6n 0 100p
  let tre = 0
  let tfe = 1
  meas tran tre when v(ref)=v(vcmc) rise=1
  meas tran tfe when v(fb)=v(vcmc) rise=1
  let d0 = (tre - tfe)*1e12
  let okp = $okp*(abs(d0) lt 400)
  set okp = $&okp
end
set d0 = $&d0
* ---- full runs (at most two): the charge a cycle (fC), v(nq) 1.5 ns before E1 .. E8;
* E1, E2, E6, E7 at d0, E3 and E5 at d0 + 20 ps (qa), E4 at d0 - 20 ps (qb)
set nrun = 0
set more = 1
let fm = cs_fullmax
set fm = $&fm
while $more gt 0
  alterparam dt_ps = $d0
  reset
  tran 1p 31.503n 0 100p
  let w1 = 1e3
  let w2 = 1e3
  let w3 = 1e3
  let w4 = 1e3
  let w5 = 1e3
  let w6 = 1e3
  let w7 = 1e3
  let w8 = 1e3
  meas tran w1 find v(nq) at=3.5n
  meas tran w2 find v(nq) at=7.5n
  meas tran w3 find v(nq) at=11.5n
  meas tran w4 find v(nq) at=15.5n
  meas tran w5 find v(nq) at=19.5n
  meas tran w6 find v(nq) at=23.5n
  meas tran w7 find v(nq) at=27.5n
  meas tran w8 find v(nq) at=31.5n
  let okr = (abs(w1) lt 1)*(abs(w2) lt 1)*(abs(w3) lt 1)*(abs(w4) lt 1)*(abs(w5) lt 1)*(abs(w6) lt 1)*(abs(w7) lt 1)*(abs(w8) lt 1)
  let q1 = (w2 - w1)*1e3
  let q2 = (w3 - w2)*1e3
  let q3 = (w4 - w3)*1e3
  let q4 = (w5 - w4)*1e3
  let q5 = (w6 - w5)*1e3
  let q6 = (w7 - w6)*1e3
  let q7 = (w8 - w7)*1e3
  let q0 = (q1 + q2 + q6 + q7)/4
  let qa = (q3 + q5)/2
  let qb = q4
  let g = (qa - qb)/40
  let okp = $okp*okr*(g gt 0)
  set okp = $&okp
  if g le 0
    let g = 1
  end
  * the balance from E1 and E2 (no moved edge before them)
  let qe = (q1 + q2)/2
  let est = $d0 - qe/g
  * up/down mismatch: the gains either side of d0
  let gup = (qa - q0)/20
  let gdn = (q0 - qb)/20
  let mm = 200*(gup - gdn)/(gup + gdn)
  let okm = (gup gt 0)*(gdn gt 0)
  * the input skew at E7 (fb minus ref at pfd's inputs, less the sources' offset)
  let tre = 0
  let tfe = 1
  meas tran tre when v(ref)=v(vcmc) rise=8
  meas tran tfe when v(fb)=v(vcmc) rise=8
  let okp = $okp*(abs(tfe - tre) lt 1n)
  set okp = $&okp
  let skw = (tfe - tre)*1e12 - $d0
  * overlap (E7), power (E1 .. E7) and common mode (after E7)
  let tur = 1
  let tdr = 1
  let tuf = 0
  let tdf = 0
  meas tran tur when v(up)=0.6 rise=7
  meas tran tdr when v(dn)=0.6 rise=7
  meas tran tuf when v(up)=0.6 fall=7
  meas tran tdf when v(dn)=0.6 fall=7
  let vsup = 0
  let ipc = 1
  let ipd = 1
  let vcm = 0
  let pc = 1e3
  let nc = 1e3
  meas tran vsup avg v(vdd) from=3.5n to=31.5n
  meas tran ipc avg i(Vdc) from=3.5n to=31.5n
  meas tran ipd avg i(Vdp) from=3.5n to=31.5n
  meas tran vcm avg v(vcmc) from=3.5n to=31.5n
  meas tran pc find v(vtp) at=31.5n
  meas tran nc find v(vtn) at=31.5n
  let okb = (tuf gt tur)*(tdf gt tdr)*(vsup gt 1)*(vcm gt 0.4)*(ipc lt 0)*(ipd lt 0)*(abs(pc) lt 2)*(abs(nc) lt 2)
  let okp = $okp*okb
  set okp = $&okp
  let ovl = (min(tuf,tdf) - max(tur,tdr))*1e12
  let cme = ((pc+nc)/2 - vcm)*1e3
  let ppump = -ipc*vsup*1e3
  let ppfd = -ipd*vsup*1e3
  print q1 q2 q3 q4 q5 q6 q7
  print qe qa qb g est skw gup gdn mm
  set ovl = $&ovl
  set cme = $&cme
  set ppump = $&ppump
  set ppfd = $&ppfd
  set mm = $&mm
  set okm = $&okm
  set g = $&g
  set skw = $&skw
  set est = $&est
  set qe = $&qe
  set dlast = $d0
  set dfull = $d0
  let ni = $nrun + 1
  set nrun = $&ni
  let far = abs($est - $d0)
  set more = 0
  if far gt 5
    if $nrun lt $fm
      set more = 1
      set d0 = $est
    end
  end
end
* ---- short runs (E1, E2 only, every edge at the estimate; at most three), while the
* balance lies more than 5 ps from the last run's offset: the next estimate on the
* secant through the last two runs (run 1's gain where the secant has none)
set dprev = $dlast
set qprev = $qe
alterparam ea = 0
alterparam eb = 0
let far = abs($est - $dlast)
set far = $&far
while $far gt 5
  set d0 = $est
  alterparam dt_ps = $d0
  reset
  tran 1p 11.503n 0 100p
  let w1 = 1e3
  let w3 = 1e3
  meas tran w1 find v(nq) at=3.5n
  meas tran w3 find v(nq) at=11.5n
  let okp = $okp*(abs(w1) lt 1)*(abs(w3) lt 1)
  set okp = $&okp
  let qe = (w3 - w1)*1e3/2
  let gs = (qe - $qprev)/($d0 - $dprev)
  if gs le 0
    let gs = $g
  end
  let est = $d0 - qe/gs
  let tre = 0
  let tfe = 1
  meas tran tre when v(ref)=v(vcmc) rise=3
  meas tran tfe when v(fb)=v(vcmc) rise=3
  let okp = $okp*(abs(tfe - tre) lt 1n)
  set okp = $&okp
  let skw = (tfe - tre)*1e12 - $d0
  print qe gs est skw
  set skw = $&skw
  set est = $&est
  set dprev = $d0
  set qprev = $&qe
  set dlast = $d0
  let far = abs($est - $d0)
  set far = $&far
  let ni = $nrun + 1
  set nrun = $&ni
  if $nrun ge 5
    set far = 0
  end
end
* ---- the figures
let vd0 = cs_vd0
let dlast = $dlast
let balance_ps = $est
let runs = $nrun
let input_skew_ps = $skw
let static_phase_error_ps = balance_ps + input_skew_ps
let overlap_ps = $ovl
let updn_mismatch_pct = $mm
let cm_error_mv = $cme
let pump_power_mw = $ppump
let pfd_power_mw = $ppfd
* the last run's offset must sit near the balance
let okf = $okp*(abs(balance_ps - dlast) le 10)
* a failed measure or a balance the runs did not reach: the figures are replaced by an
* impossible value; a gain that is not positive on one side (a pump whose charge a cycle
* drifts, as with a fault) leaves only the mismatch at that value
if okf lt 0.5
  echo pump: a measure failed or the balance lies outside the last run's reach
  let static_phase_error_ps = 1e6
  let overlap_ps = 1e6
  let updn_mismatch_pct = 1e6
end
* with fullmax = 1 the mismatch is taken only from a full run within 5 ps of the balance
let nearf = (abs(balance_ps - $dfull) le 5) + (cs_fullmax ge 2)
if nearf lt 0.5
  echo pump: no full run within 5 ps of the balance (fullmax = 1): no mismatch
  let updn_mismatch_pct = 1e6
end
if $okm lt 0.5
  echo pump: a gain either side of the last full run's offset is not positive: no mismatch
  let updn_mismatch_pct = 1e6
end
print vd0 runs dlast balance_ps input_skew_ps
print static_phase_error_ps overlap_ps updn_mismatch_pct
print cm_error_mv pump_power_mw pfd_power_mw
quit
.endc
.end
