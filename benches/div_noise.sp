div_noise: the feedback dividers' and the detector's fb input buffer's noise at the edge the detector's latch uses (.noise at frozen switching points)
* The feedback path as pll_top builds it: tank -> div2_cml -> cml2cmos -> div15 -> fb, the
* real bias cell, fb into the detector's input buffer (fbn, fbi: on the path; its latch,
* held in reset, loads fbi with the same gates as in lock), div4_fb and 150 um of
* wire, ck3g75 by the serialiser's 20 fF and 20 fF of wire, the /2's Q outputs by 12 fF.
* The oscillator is stood in for by a differential sine (amp a side, 7.5 GHz, DC vdd)
* through 50 ohm a side, as in benches/div_chain.sp; its own noise is the vco source's.
* Every figure here is an ESTIMATE (page "Jitter estimate", section "Reference buffer and
* dividers"): ngspice has no periodic noise analysis, so each gate on the path is taken
* at the operating point it has at the moment its output crosses mid-swing.
*
* Method, one gate (a "stage") at a time:
*  1. A transient (no noise) finds fbi's 2nd rising edge (fb's first after a whole count,
*     buffered in the detector) and, traced back edge by edge, the edge of each stage
*     that launched it: fbi rises, fbn falls, fb rises,
*     fb2 falls, fb1 rises, c5 falls (C5 clocked by ck5), ck5 rises, a3c falls, a3 rises,
*     y_a3 falls (A3 clocked by ck), ck3g75 rises, w falls, z rises, y falls, the /2's I
*     output (i_p - i_n) rises on the tank's edge. The /15's flops retime to their clocks
*     (their data inputs settle well before the clock edge), so of the /15 only the
*     clock-to-fb path counts; nothing retimes to the tank, so each of these 15 edges'
*     timing noise reaches the latch's input. The detector's latches are not in (their
*     timing noise is in no source yet).
*  2. At that moment every node on the path (and the gates' other inputs: the /2's clock
*     gates and Q outputs, x_a3, y_c5) is frozen: a bench source holds it at its
*     transient value through a noiseless 1 ohm resistor (Rh_*, 1e12 ohm during the
*     transient). These holds are bench stimuli that set the operating point as the
*     transient had it at the edge; they are no part of the IP.
*  3. .noise of the current that the stage's output hold takes (a current-controlled
*     source gives it as a voltage, 1 V an ampere; the /2's is i(i_p) - i(i_n)): the
*     channel noise of every device that drives or touches the output, with the stage's
*     inputs quiet (their noise is the stage before's). Its DC value is the current that
*     charges the output at the edge, C_load x slew. Held out with the /2's clock gates:
*     their 10 kohm bias resistors' noise, kT/C on about 140 fF a gate (0.17 mV rms, below
*     114 MHz), about 7 fs rms at the tank's 3.6e10 V/s differential clock slope at tt.
* From the transient, each stage's slew at the crossing (V/s, over +-1 step) and its
* swing (vdd for the CMOS stages; max - min over 1.5 ns for y and the /2's I output). The
* edge's timing noise is the current noise integrated on the output over the edge's
* window (model/loop/edge_noise.hpp); pllmodel edge-noise reads the table this deck writes.
* Parameters: amp (V a side, the tank's amplitude; benches/jitter.sh passes the lock
* point's), fin. Run: 29 s at tt (one thread, by hand in the blocks bench's run folder
* beside another run: the 8 ns transient 16 s, the 16 stages' .noise 12 s). Each .noise
* keeps only its total (onoise_spectrum, all this deck reads): with its per-device spectra
* (pts_per_summary 1) the 16 plots held thousands of vectors that nothing read, and every
* later measure, alter and let slowed with them: 52 s a run side by side, 36 / 53 / 56 s at
* tt / ss_hot / ff_cold in the blocks bench at 8973918 against 30 / 36 / 29 s without
* (signoff sim), the densities and every figure the same to the last digit.
* Files: div_<stage>.tsv (f_hz psd: the output current's noise, A^2/Hz, one-sided, 1 kHz
* to 100 GHz at five points a decade) and div_stages.tsv (stage, file, I, slew, swing).
* Figures: div_<stage>_i_ua, _slew_v_per_ns, _swing_v, _t_ns (the edge's time),
* div_noise_ok (1 when every edge was found before the next and each current runs with
* its edge).
* KLU is off (Sparse): KLU breaks .noise.
.options sparse
.options method=trap rshunt=1e10
.param fin=7.5e9 amp=0.4
.csparam fin={fin}
.csparam vddv={vdd}
Vdd vdd 0 {vdd}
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
* rstb from the logic: low for 1 ns, a 50 ps edge through 1 kohm
Vrst rs 0 pwl(0 0 1n 0 1.05n {vdd})
Rrst rs rstb 1k
Xd2 inp inn ibn_cml i_p i_n q_p q_n vdd 0 div2_cml
Xbuf i_p i_n ibn_buf ck3g75 vdd 0 cml2cmos
Cw_ip i_p 0 6f
Cw_in i_n 0 6f
Cw_qp q_p 0 12f
Cw_qn q_n 0 12f
Cw_ck ck3g75 0 20f
Cser ck3g75 0 20f
Xd15 ck3g75 rstb fb vdd 0 div15
Cw_fb fb 0 30f
* the detector (ref low, held in reset): its fb input buffer is on the path
Vrl refl 0 0
Vpe pfd_en 0 0
Xpfd refl fb pfd_en up upb dn dnb vdd 0 pfd
Xd4 fb rstb fb_mon vdd 0 div4_fb
Clog fb_mon 0 10f
* the divider and its drive are symmetric: its state is set at the start (div_cml.sp)
.ic v(q_p)={vdd} v(q_n)={vdd-0.4}
*
* ---- holds (bench): Rh_K from node K to Vh_K, 1e12 ohm in the transient, 1 ohm and
* noiseless at the frozen points; Vh_ckp carries the .noise analysis's nominal input.
Rh_ckp xd2.ckp hh_ckp 1e12 noisy=0
Vh_ckp hh_ckp 0 dc 0 ac 1
Rh_ckn xd2.ckn hh_ckn 1e12 noisy=0
Vh_ckn hh_ckn 0 0
Rh_qp q_p hh_qp 1e12 noisy=0
Vh_qp hh_qp 0 0
Rh_qn q_n hh_qn 1e12 noisy=0
Vh_qn hh_qn 0 0
Rh_ip i_p hh_ip 1e12 noisy=0
Vh_ip hh_ip 0 0
Rh_in i_n hh_in 1e12 noisy=0
Vh_in hh_in 0 0
Rh_y xbuf.y hh_y 1e12 noisy=0
Vh_y hh_y 0 0
Rh_x xbuf.x hh_x 1e12 noisy=0
Vh_x hh_x 0 0
Rh_z xbuf.z hh_z 1e12 noisy=0
Vh_z hh_z 0 0
Rh_w xbuf.w hh_w 1e12 noisy=0
Vh_w hh_w 0 0
Rh_ck ck3g75 hh_ck 1e12 noisy=0
Vh_ck hh_ck 0 0
Rh_xa3 xd15.x_a3 hh_xa3 1e12 noisy=0
Vh_xa3 hh_xa3 0 0
Rh_ya3 xd15.y_a3 hh_ya3 1e12 noisy=0
Vh_ya3 hh_ya3 0 0
Rh_a3 xd15.a3 hh_a3 1e12 noisy=0
Vh_a3 hh_a3 0 0
Rh_a3c xd15.a3c hh_a3c 1e12 noisy=0
Vh_a3c hh_a3c 0 0
Rh_ck5 xd15.ck5 hh_ck5 1e12 noisy=0
Vh_ck5 hh_ck5 0 0
Rh_yc5 xd15.y_c5 hh_yc5 1e12 noisy=0
Vh_yc5 hh_yc5 0 0
Rh_c5 xd15.c5 hh_c5 1e12 noisy=0
Vh_c5 hh_c5 0 0
Rh_fb1 xd15.fb1 hh_fb1 1e12 noisy=0
Vh_fb1 hh_fb1 0 0
Rh_fb2 xd15.fb2 hh_fb2 1e12 noisy=0
Vh_fb2 hh_fb2 0 0
Rh_fb fb hh_fb 1e12 noisy=0
Vh_fb hh_fb 0 0
Rh_fbn xpfd.fbn hh_fbn 1e12 noisy=0
Vh_fbn hh_fbn 0 0
Rh_fbi xpfd.fbi hh_fbi 1e12 noisy=0
Vh_fbi hh_fbi 0 0
* each stage's output current as a voltage, 1 V an ampere (current-controlled, noiseless)
Hz_div2p nz_div2p 0 Vh_ip 1
Hz_div2 nz_div2 nz_div2p Vh_in -1
Hz_y nz_y 0 Vh_y 1
Hz_z nz_z 0 Vh_z 1
Hz_w nz_w 0 Vh_w 1
Hz_ck nz_ck 0 Vh_ck 1
Hz_ya3 nz_ya3 0 Vh_ya3 1
Hz_a3 nz_a3 0 Vh_a3 1
Hz_a3c nz_a3c 0 Vh_a3c 1
Hz_ck5 nz_ck5 0 Vh_ck5 1
Hz_c5 nz_c5 0 Vh_c5 1
Hz_fb1 nz_fb1 0 Vh_fb1 1
Hz_fb2 nz_fb2 0 Vh_fb2 1
Hz_fb nz_fb 0 Vh_fb 1
Hz_fbn nz_fbn 0 Vh_fbn 1
Hz_fbi nz_fbi 0 Vh_fbi 1
.control
set noaskquit
set num_threads=1
set wr_singlescale
unset wr_vecnames
set appendwrite
let ts = 1/(50*fin)
* 50 steps a tank cycle; fb's 2nd rise (its first after a whole count) comes near 5.5 ns
* at tt and 6.6 ns at ss_hot
tran $&ts 8n 0 $&ts
* the held nodes and the stages' edge signals, by key
let h_ckp = v(xd2.ckp)
let h_ckn = v(xd2.ckn)
let h_qp = v(q_p)
let h_qn = v(q_n)
let h_ip = v(i_p)
let h_in = v(i_n)
let h_y = v(xbuf.y)
let h_x = v(xbuf.x)
let h_z = v(xbuf.z)
let h_w = v(xbuf.w)
let h_ck = v(ck3g75)
let h_xa3 = v(xd15.x_a3)
let h_ya3 = v(xd15.y_a3)
let h_a3 = v(xd15.a3)
let h_a3c = v(xd15.a3c)
let h_ck5 = v(xd15.ck5)
let h_yc5 = v(xd15.y_c5)
let h_c5 = v(xd15.c5)
let h_fb1 = v(xd15.fb1)
let h_fb2 = v(xd15.fb2)
let h_fb = v(fb)
let h_fbn = v(xpfd.fbn)
let h_fbi = v(xpfd.fbi)
let e_div2 = v(i_p) - v(i_n)
let e_y = h_y
let e_z = h_z
let e_w = h_w
let e_ck = h_ck
let e_ya3 = h_ya3
let e_a3 = h_a3
let e_a3c = h_a3c
let e_ck5 = h_ck5
let e_c5 = h_c5
let e_fb1 = h_fb1
let e_fb2 = h_fb2
let e_fb = h_fb
let e_fbn = h_fbn
let e_fbi = h_fbi
* the stages from fbi back to the /2; their edges alternate, fbi's rising (dir 1)
let vh = vddv/2
let tfb = -1
meas tran tfb when v(xpfd.fbi)=$&vh rise=2
let ok = tfb gt 0
* the path's edges lie within 1 ns before fb's (div_chain: 0.52 ns at tt, 0.71 at ss_hot)
let tw0 = tfb - 1.5n
let tprev = tfb + 10p
let k = 0
let dir = 1
let nplot = 0
* the bench's holds on (their values follow for each stage)
foreach h ckp ckn qp qn ip in y x z w ck xa3 ya3 a3 a3c ck5 yc5 c5 fb1 fb2 fb fbn fbi
  alter Rh_$h resistance = 1
end
echo stage file i_a slew_v_per_s swing_v > div_stages.tsv
foreach s fbi fbn fb fb2 fb1 c5 ck5 a3c a3 ya3 ck w z y div2
  setplot tran1
  let mx = 0
  let mn = 0
  meas tran mx max e_$s from=$&tw0 to=$&tfb
  meas tran mn min e_$s from=$&tw0 to=$&tfb
  * CMOS stages (the first thirteen) cross at vdd/2 over a vdd swing, cml2cmos's y and the
  * /2's I output at mid-swing
  let lvl = (mx + mn)/2
  let swing = mx - mn
  if k lt 13
    let lvl = vh
    let swing = vddv
  end
  let te = -1
  if dir gt 0
    meas tran te when e_$s=$&lvl rise=last from=$&tw0 to=$&tprev
  else
    meas tran te when e_$s=$&lvl fall=last from=$&tw0 to=$&tprev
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
  * freeze every held node at its value at this edge
  foreach h ckp ckn qp qn ip in y x z w ck xa3 ya3 a3 a3c ck5 yc5 c5 fb1 fb2 fb fbn fbi
    let hv = 0
    meas tran hv find h_$h at=$&te
    alter Vh_$h dc = $&hv
  end
  let tprev = te
  let div_{$s}_t_ns = te*1e9
  let div_{$s}_slew_v_per_ns = slew*1e-9
  let div_{$s}_swing_v = swing
  op
  * the output's charging current, C_load x slew: it runs with the edge
  let ie = v(nz_$s)
  set iev = $&ie
  setplot tran1
  let ie = $iev
  let ok = ok * (dir*ie gt 0)
  let div_{$s}_i_ua = ie*1e6
  print div_{$s}_t_ns div_{$s}_slew_v_per_ns div_{$s}_swing_v div_{$s}_i_ua
  let aslew = abs(slew)
  let aie = abs(ie)
  echo $s div_{$s}.tsv $&aie $&aslew $&swing >> div_stages.tsv
  let nplot = nplot + 2
  let np = nplot - 1
  set spec = noise$&np
  noise v(nz_$s) Vh_ckp dec 5 1e3 1e11
  setplot $spec
  let s_i = onoise_spectrum^2
  echo f_hz psd > div_{$s}.tsv
  wrdata div_{$s}.tsv s_i
  setplot tran1
  let dir = -dir
  let k = k + 1
end
setplot tran1
let div_noise_ok = ok
print div_noise_ok
quit
.endc
.end
