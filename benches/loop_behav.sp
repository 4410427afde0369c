Behavioural loop: phase-step settling with behavioural oscillator and dividers
* The loop of pll_top with the oscillator and the feedback dividers behavioural
* (benches/behav), the rest from cells/: bias, refbuf, pfd, cp, lf. While one of refbuf,
* pfd, cp or lf is not yet in cells/, benches/loop_behav.sh puts its stand-in from
* benches/behav/standin_*.spice into standins.spice of the run folder.
* Parameters (all given by benches/loop_behav.sh, which holds the defaults):
*   f0 kv kcm kv2 vd0 amp : vco_behav, fitted to the oscillator bench of the lock band
*   tdel tedge            : div30_behav, tank crossing to fb and fb's edge (divider benches)
*   dt_ps                 : the reference's first edge comes dt_ps before fb's first edge
*                           (at the refbuf input; refbuf's delay, 56 ps at ff_cold to
*                           100 ps at ss_hot, comes off it at the detector)
*   ncyc                  : reference cycles run after the first edge (200: 0.8 us)
*   wstep                 : time step of loop.txt (linear interpolation of the run)
* Start: the control lines preset to the lock values (.ic: vtp, vtn = vdd/2 +- vd0/2; the
* filter's internal nodes follow in the op, as no current flows in its resistors), so the
* oscillator starts at f0; the detector is held in reset until 0.3 ns (the logic's
* release); fb's first edge comes at the tank's 11th rising crossing (icount = 20) plus
* tdel; the reference's first edge dt_ps earlier gives the phase step.
* Printed: phase_step_ps (first fb edge minus first ref edge at the detector) and
* lock_error_ps (the signed fb - ref of largest magnitude over the last 50 reference
* cycles), edge times at the detector's inputs where they cross vdd/2; the error every
* 10 cycles, the last cycles with |error| > 10 ps and > 30 ps (settle_*_ns), the
* control lines at the end. Written: phase_err.txt (error of every cycle) and loop.txt
* (v(ref) v(fb) v(vtp) v(vtn) i(vdd) on a wstep grid).
.include standins.spice
.include benches/behav/vco_behav.spice
.include benches/behav/div30_behav.spice
.param tref=4n
.param tfb1={10.75/f0 + tdel}
.param tstop={tfb1 + ncyc*tref + 0.5n}
Vdd vdd 0 {vdd}
Vrst rstb 0 {vdd}
Vpre preset 0 0
Venb enb 0 {vdd}
* en: the logic's enable, high from the start for the bias; the detector's en is released
* at 0.3 ns through the logic's output inverters (kit inv_1 pair, 50 ohm, 50 ps edge).
Vens ens 0 PWL(0 0 0.3n 0 0.35n {vdd})
Rens ens ens1 50
Xen1 ensb ens1 vdd 0 sg13g2_inv_1
Xen2 enp ensb vdd 0 sg13g2_inv_1
* reference: 250 MHz through 50 ohm, 50 ps edges; its first edge's midpoint at tfb1 - dt.
Vref refs 0 PULSE(0 {vdd} {tfb1 - dt_ps*1p - 25p} 50p 50p {tref/2 - 50p} {tref})
Rref refs ref_in 50
Xbias   enb ibn_vco ibn_cml ibn_buf ibn_ob ibp_cp ibn_cp vbp vbn vcmc vdd 0 bias
Xrefbuf ref_in ref vdd 0 refbuf
Xpfd    ref fb enp up upb dn dnb vdd 0 pfd
Xcp     up upb dn dnb ibp_cp ibn_cp vcmc preset vtp vtn vdd 0 cp
Xlf     vtp vtn vdd 0 lf
Xvco    vtp vtn outp outn vdd 0 vco_behav f0={f0} kv={kv} kcm={kcm} kv2={kv2} vd0={vd0}
+ amp={amp}
Xdiv    outp outn rstb fb vdd 0 div30_behav tdel={tdel} tedge={tedge} icount=20
Xdiv4   fb rstb fb_mon vdd 0 div4_behav
* The bias's outputs to the blocks that are behavioural here end in diodes like their
* consumers' mirror diodes (200 uA: 16u/1u; 100 uA: 8u/1u, as benches/pump_bias.sp).
XLV ibn_vco ibn_vco 0 0 sg13_lv_nmos w=16u l=1u ng=8
XLC ibn_cml ibn_cml 0 0 sg13_lv_nmos w=8u l=1u ng=4
XLB ibn_buf ibn_buf 0 0 sg13_lv_nmos w=8u l=1u ng=4
XLO ibn_ob ibn_ob 0 0 sg13_lv_nmos w=8u l=1u ng=4
* div2_ref's clock input on ref (kit flip-flop clock inverter), div4_fb's on fb (in
* div4_behav), the logic's clock inputs on fb_mon.
XLR refl ref vdd 0 sg13g2_inv_1
XLM fbml fb_mon vdd 0 sg13g2_inv_1
* Estimated wire loads between blocks (as in pll_top).
Cw_ref ref 0 20f $ estimated wire load, ref to the detector and /2, ~100 um
Cw_fb fb 0 30f $ estimated wire load, fb to the detector and /4, ~150 um
Cw_vtp vtp 0 40f $ estimated wire load, control line to the bridge, ~200 um
Cw_vtn vtn 0 40f $ estimated wire load, control line to the bridge, ~200 um
Cw_outp outp 0 8f $ estimated wire load, tank to /2 and obuf, ~40 um
Cw_outn outn 0 8f $ estimated wire load, tank to /2 and obuf, ~40 um
Cw_fbm fb_mon 0 40f $ estimated wire load, fb_mon to the logic, ~200 um
.ic v(vtp)={vdd/2 + vd0/2} v(vtn)={vdd/2 - vd0/2}
.option method=trap
.save v(ref) v(fb) v(vtp) v(vtn) i(vdd)
* steps of at most 2.5 ps: 53 a cycle at 7.5 GHz; wstep is the grid linearize uses
.tran {wstep} {tstop} 0 2.5p
.csparam ncyc={ncyc}
.csparam vdd={vdd}
.csparam tstop={tstop}
.control
run
let vh = vdd/2
let n = ncyc + 1
let err = vector(n)
let ok = 1
* each error from one trig/targ measure (the difference keeps its digits; two absolute
* times at 0.8 us would keep 0.1 ps); 1 s stands for a failed measure
let k = 1
while k <= n
  let d = 1
  meas tran d trig v(ref) val=$&vh rise=$&k targ v(fb) val=$&vh rise=$&k
  if abs(d) > 1n
    echo "loop_behav: edge $&k not found"
    let ok = 0
  end
  let km = k - 1
  let err[km] = d*1e12
  let k = k + 1
end
let phase_step_ps = err[0]
* last 50 reference cycles: the signed error of largest magnitude
let lock_error_ps = 0
let k = n - 50
if k < 0
  let k = 0
end
while k < n
  if abs(err[k]) > abs(lock_error_ps)
    let lock_error_ps = err[k]
  end
  let k = k + 1
end
* settling: the last cycle whose error exceeds 10 ps and 30 ps
let last10 = 0
let last30 = 0
let k = 0
while k < n
  if abs(err[k]) > 10
    let last10 = k + 1
  end
  if abs(err[k]) > 30
    let last30 = k + 1
  end
  let k = k + 1
end
let settle_10ps_ns = last10*4
let settle_30ps_ns = last30*4
let sim_us = tstop*1e6
let vtp_end = v(vtp)[length(v(vtp)) - 1]
let vtn_end = v(vtn)[length(v(vtn)) - 1]
let vd_end_mv = (vtp_end - vtn_end)*1e3
let vcm_end_mv = 0.5*(vtp_end + vtn_end)*1e3
echo "phase error, fb - ref at the detector, ps, by reference cycle:"
let cyc = 0
while cyc < n
  let e1 = err[cyc]
  echo "cycle $&cyc err_ps $&e1"
  let cyc = cyc + 10
end
echo "phase_step_ps = $&phase_step_ps"
echo "lock_error_ps = $&lock_error_ps"
echo "settle_10ps_ns = $&settle_10ps_ns"
echo "settle_30ps_ns = $&settle_30ps_ns"
echo "vd_end_mv = $&vd_end_mv"
echo "vcm_end_mv = $&vcm_end_mv"
echo "sim_us = $&sim_us"
echo "edges_ok = $&ok"
* phase_err.txt: cycle, time of the cycle from the first edge (us), error (ps)
set tranplot = $curplot
set nn = $&n
setplot new
let cycle = vector($nn)
let t_us = cycle*4e-3
let err_ps = {$tranplot}.err
setscale cycle
wrdata phase_err.txt t_us err_ps
setplot $tranplot
* loop.txt on a uniform grid of wstep (the run's own steps are 2.5 ps or less)
linearize v(ref) v(fb) v(vtp) v(vtn) i(vdd)
wrdata loop.txt v(ref) v(fb) v(vtp) v(vtn) i(vdd)
quit
.endc
.end
