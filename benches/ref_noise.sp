ref_noise: the reference buffer's and the detector's ref input buffer's noise at the edge the detector's latch uses (.noise at frozen switching points)
* refbuf as pll_top builds it: ref_in from the reference source through its 50 ohm with
* 50 ps edges at 250 MHz (as benches/div_refbuf.sp drives it), ref loaded by the detector
* (pfd, its input buffers), div2_ref and 100 um of wire (20 fF, pll_top), clk_logic by its
* 200 um of wire. The reference source is outside the IP and its own phase noise is not
* given by the specification or the architecture: this deck's figures are the IP's path
* alone, refbuf and the detector's two ref input inverters (refn, refi), up to the ref
* latch, and the source's 50 ohm is noiseless (Rin, a bench stimulus).
* Every figure here is an ESTIMATE (page "Jitter estimate", section "Reference buffer and
* dividers"), taken as benches/div_noise.sp takes the dividers':
*  1. A transient (no noise) finds the 2nd rising edge of refi (the detector's buffered
*     ref, the ref latch's input; the detector acts on ref's rise) and, traced back, the
*     edges that launched it: refn falls, ref rises, refb (inv_2's output) falls.
*  2. At each edge every node on the path (ref_in, refb, ref, refn, refi) is frozen at its transient
*     value by a bench source through a noiseless 1 ohm resistor (Rh_*, 1e12 ohm in the
*     transient): bench stimuli that set the operating point as the transient had it.
*  3. .noise of the current the stage's output hold takes (1 V an ampere through a
*     current-controlled source): the output's device noise with the stage's input quiet.
*     Its DC value is the current that charges the output at the edge, C_load x slew.
* From the transient each stage's slew at vdd/2 (V/s, over +-1 step); swing vdd. Stage
* names: refb, ref (refbuf), refn, refi (the detector's input buffer); the detector's
* latches are not in (their timing noise is in no source yet).
* Files: ref_<stage>.tsv (f_hz psd: the output current's noise, A^2/Hz, one-sided, 1 kHz
* to 100 GHz at five points a decade) and ref_stages.tsv (stage, file, I, slew, swing),
* which pllmodel edge-noise reads. Figures: ref_<stage>_t_ns, _slew_v_per_ns, _swing_v,
* _i_ua; ref_noise_ok (1 when the four edges were found in order and each current runs with
* its edge). Run: 4.9 s at tt (one thread). Each .noise keeps only its total
* (onoise_spectrum, all this deck reads; benches/div_noise.sp's note).
* KLU is off (Sparse): KLU breaks .noise.
.options sparse
.csparam vddv={vdd}
Vdd vdd 0 {vdd}
Vin src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Rin src ref_in 50 noisy=0
* rstb high from the start (div2_ref runs; its state does not matter to ref's load)
Vrst rstb 0 {vdd}
Xrb ref_in ref vdd 0 refbuf
Cw_ref ref 0 20f
* the detector: its ref input buffers are on the path, its latch (held in reset, fb low)
* loads refi with the same gates as in lock
Vfl fbl 0 0
Vpe pfd_en 0 0
Xpfd ref fbl pfd_en up upb dn dnb vdd 0 pfd
Xd2 ref rstb clk_logic vdd 0 div2_ref
Cw_clk clk_logic 0 40f
*
* ---- holds (bench): Rh_K from node K to Vh_K, 1e12 ohm in the transient, 1 ohm and
* noiseless at the frozen points; Vh_src carries the .noise analysis's nominal input.
Rh_src ref_in hh_src 1e12 noisy=0
Vh_src hh_src 0 dc 0 ac 1
Rh_refb xrb.refb hh_refb 1e12 noisy=0
Vh_refb hh_refb 0 0
Rh_ref ref hh_ref 1e12 noisy=0
Vh_ref hh_ref 0 0
Rh_refn xpfd.refn hh_refn 1e12 noisy=0
Vh_refn hh_refn 0 0
Rh_refi xpfd.refi hh_refi 1e12 noisy=0
Vh_refi hh_refi 0 0
* each stage's output current as a voltage, 1 V an ampere (current-controlled, noiseless)
Hz_refb nz_refb 0 Vh_refb 1
Hz_ref nz_ref 0 Vh_ref 1
Hz_refn nz_refn 0 Vh_refn 1
Hz_refi nz_refi 0 Vh_refi 1
.control
set noaskquit
set num_threads=1
set wr_singlescale
unset wr_vecnames
set appendwrite
let ts = 2p
* 2 ps steps on 50 ps source edges and 25-35 ps buffer edges; refi's 2nd rise near 5.2 ns
tran $&ts 5.8n 0 $&ts
let h_src = v(ref_in)
let h_refb = v(xrb.refb)
let h_ref = v(ref)
let h_refn = v(xpfd.refn)
let h_refi = v(xpfd.refi)
let e_refb = h_refb
let e_ref = h_ref
let e_refn = h_refn
let e_refi = h_refi
let vh = vddv/2
let tref = -1
meas tran tref when v(xpfd.refi)=$&vh rise=2
let ok = tref gt 0
let tw0 = tref - 1n
let tprev = tref + 10p
let dir = 1
let nplot = 0
foreach h src refb ref refn refi
  alter Rh_$h resistance = 1
end
echo stage file i_a slew_v_per_s swing_v > ref_stages.tsv
foreach s refi refn ref refb
  setplot tran1
  let te = -1
  if dir gt 0
    meas tran te when e_$s=$&vh rise=last from=$&tw0 to=$&tprev
  else
    meas tran te when e_$s=$&vh fall=last from=$&tw0 to=$&tprev
  end
  let ok = ok * (te gt tw0) * (te le tprev)
  let ta = te - ts
  let tb = te + ts
  let va = 0
  let vb = 0
  meas tran va find e_$s at=$&ta
  meas tran vb find e_$s at=$&tb
  let slew = (vb - va)/(2*ts)
  let ok = ok * (dir*slew gt 0)
  * freeze the path at this edge
  foreach h src refb ref refn refi
    let hv = 0
    meas tran hv find h_$h at=$&te
    alter Vh_$h dc = $&hv
  end
  let tprev = te
  let ref_{$s}_t_ns = te*1e9
  let ref_{$s}_slew_v_per_ns = slew*1e-9
  let ref_{$s}_swing_v = vddv
  op
  * the output's charging current, C_load x slew: it runs with the edge
  let ie = v(nz_$s)
  set iev = $&ie
  setplot tran1
  let ie = $iev
  let ok = ok * (dir*ie gt 0)
  let ref_{$s}_i_ua = ie*1e6
  print ref_{$s}_t_ns ref_{$s}_slew_v_per_ns ref_{$s}_swing_v ref_{$s}_i_ua
  let aslew = abs(slew)
  let aie = abs(ie)
  echo $s ref_{$s}.tsv $&aie $&aslew $&vddv >> ref_stages.tsv
  let nplot = nplot + 2
  let np = nplot - 1
  set spec = noise$&np
  noise v(nz_$s) Vh_src dec 5 1e3 1e11
  setplot $spec
  let s_i = onoise_spectrum^2
  echo f_hz psd > ref_{$s}.tsv
  wrdata ref_{$s}.tsv s_i
  setplot tran1
  let dir = -dir
end
setplot tran1
let ref_noise_ok = ok
print ref_noise_ok
quit
.endc
.end
