Oscillator noise at the cycle's frozen points (.noise): each device's noise current into the tank
* One .noise a point of the oscillation's cycle, all in one run: the mfroz points that
* benches/osc_tune.sp (kicks > 0) wrote to osc_points.raw (ascii; copied into this run's
* folder by benches/osc_noise.sh), each the voltages of the tank, the lines, the taps and
* the oscillator's inner nodes at u = m/mfroz of one cycle of the settled run (u = 0 at a
* rising zero crossing of v(outp,outn)). These are ESTIMATES of what the tank sees: .noise
* is small-signal about a DC point, so each point is the oscillator frozen there
* ("A general theory of phase noise in electrical oscillators", A. Hajimiri and T. H. Lee,
* IEEE JSSC 1998, cyclostationary sources: the noise's modulation alpha(x) read point by
* point).
*
* The circuit: the vco (core, bank, coil) and the real bias, the band bits at the run's
* band. Bench fixtures, none of them part of the IP:
*  - outp, outn held by DC sources at the point's voltages (Vfp, Vfn): their currents are
*    the devices' Norton noise into the tank; two current-controlled sources make
*    v(nid) = (I(Vfp) - I(Vfn))/2, 1 V an ampere, the differential current across the tank
*    (a floating source i between outp and outn gives i; one from outp to ground i/2);
*  - the lines vtp, vtn held by DC sources at the point (their noise, the filter's, is the
*    loop's `res` source, benches/pump_noise.sp, and is not counted twice here);
*  - the inner nodes (tail, bt, st, the bridge nodes ap an bp bn_, the switch nodes and
*    the switch gates) held at the point's voltage at DC only, each through a noiseless
*    1e9 H inductor from a DC source: open above about 20 Hz for the nodes' 0.1-5 pF, so
*    the noise still moves them (the tail's noise reaches the tank through the pair, the
*    tail capacitor stays on the tail node) while the DC point is the transient's;
*  - the loads of the tank (the /2, the output buffer) are left out: with the tank nodes
*    held they reach the tank only through their gate capacitances; the bias's other
*    outputs into diode stand-ins, as benches/pump_noise.sp loads them.
*
* Output, per point m: osc_noise_<m>.raw (binary, 0.55 MB), the point's noise spectra:
* frequency, onoise_spectrum, one onoise_<device> vector per device and one per mechanism
* (onoise_<device>_flicker, ..._thermal), in A/sqrt(Hz) of the tank's differential current,
* 5 points a decade from 1 kHz to 100 GHz (the offsets and the carrier's harmonics up to the
* eighth). pllmeasure osc-pn combines them with the ISF. KLU is off (Sparse): KLU breaks
* .noise. The 32 points took 19 / 21 / 22 s at tt / ss_hot / ff_cold (one thread); in the
* blocks bench (signoff sim) 14 / 16 / 16 s at 8973918 and, each point's spectra plot
* destroyed once written (below), 9 / 12 / 13 s, the same files. Checked
* at tt: an AC current of 1 A into the tail node at 10 kHz gives (I(Vfp) - I(Vfn))/2 =
* +0.49 A over the half cycle after the rising crossing, -0.49 A over the other, 0 at the
* crossings (the pair steers the tail current; the sign osc-pn gives the tail's noise).
.options sparse
.param band=3 mfroz=32
.csparam cs_mfroz={mfroz}
*
Xosc vtp vtn b0 b1 b2 vbp vbn ibn_vco en outp outn vdd 0 vco
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias en ibn_vco ibn_cml ibn_buf ibn_ob ibp_cp ibn_cp vbp vbn vcmc vdd 0 bias
XLP ibp_cp ibp_cp vdd vdd sg13_lv_pmos w=8u l=1u ng=4
XLN ibn_cp ibn_cp 0 0 sg13_lv_nmos w=4u l=1u ng=2
XLC ibn_cml ibn_cml 0 0 sg13_lv_nmos w=8u l=1u ng=4
XLB ibn_buf ibn_buf 0 0 sg13_lv_nmos w=8u l=1u ng=4
XLO ibn_ob ibn_ob 0 0 sg13_lv_nmos w=8u l=1u ng=4
Vb0 b0 0 {vdd*(band-2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2 0 {vdd*floor(band/4)}
* ---- bench fixtures (see the head)
Vfp outp 0 dc {vdd} ac 1
Vfn outn 0 dc {vdd}
Hp nh 0 Vfp 0.5
Hn nid nh Vfn -0.5
Vtp vtp 0 {vdd/2}
Vtn vtn 0 {vdd/2}
Vh_tail h_tail 0 0.5
Lh_tail h_tail xosc.xcore.tail 1e9
Vh_bt h_bt 0 0.5
Lh_bt h_bt xosc.xcore.bt 1e9
Vh_st h_st 0 0.03
Lh_st h_st xosc.xcore.st 1e9
Vh_ap h_ap 0 1
Lh_ap h_ap xosc.xbank.ap 1e9
Vh_an h_an 0 1
Lh_an h_an xosc.xbank.an 1e9
Vh_bp h_bp 0 0.2
Lh_bp h_bp xosc.xbank.bp 1e9
Vh_bn h_bn 0 0.2
Lh_bn h_bn xosc.xbank.bn_ 1e9
Vh_x0p h_x0p 0 0
Lh_x0p h_x0p xosc.xbank.x0p 1e9
Vh_x0n h_x0n 0 0
Lh_x0n h_x0n xosc.xbank.x0n 1e9
Vh_x1p h_x1p 0 0
Lh_x1p h_x1p xosc.xbank.x1p 1e9
Vh_x1n h_x1n 0 0
Lh_x1n h_x1n xosc.xbank.x1n 1e9
Vh_x2p h_x2p 0 0
Lh_x2p h_x2p xosc.xbank.x2p 1e9
Vh_x2n h_x2n 0 0
Lh_x2n h_x2n xosc.xbank.x2n 1e9
Vh_g0 h_g0 0 0
Lh_g0 h_g0 xosc.xbank.g0 1e9
Vh_g1 h_g1 0 0
Lh_g1 h_g1 xosc.xbank.g1 1e9
Vh_g2 h_g2 0 0
Lh_g2 h_g2 xosc.xbank.g2 1e9
.control
set noaskquit
set num_threads=1
set filetype=binary
load osc_points.raw
set pp = $curplot
let mf = length(u)
if mf <> cs_mfroz
  echo "osc_noise: osc_points.raw holds $&mf points, mfroz is $&cs_mfroz"
  quit 1
end
let m = 0
while m < mf
  * the point's voltages on every held node
  let val = fz_outp[m]
  alter vfp dc = $&val
  let val = fz_outn[m]
  alter vfn dc = $&val
  let val = fz_vtp[m]
  alter vtp dc = $&val
  let val = fz_vtn[m]
  alter vtn dc = $&val
  let val = fz_tail[m]
  alter vh_tail dc = $&val
  let val = fz_bt[m]
  alter vh_bt dc = $&val
  let val = fz_st[m]
  alter vh_st dc = $&val
  let val = fz_ap[m]
  alter vh_ap dc = $&val
  let val = fz_an[m]
  alter vh_an dc = $&val
  let val = fz_bp[m]
  alter vh_bp dc = $&val
  let val = fz_bn_[m]
  alter vh_bn dc = $&val
  let val = fz_x0p[m]
  alter vh_x0p dc = $&val
  let val = fz_x0n[m]
  alter vh_x0n dc = $&val
  let val = fz_x1p[m]
  alter vh_x1p dc = $&val
  let val = fz_x1n[m]
  alter vh_x1n dc = $&val
  let val = fz_x2p[m]
  alter vh_x2p dc = $&val
  let val = fz_x2n[m]
  alter vh_x2n dc = $&val
  let val = fz_g0[m]
  alter vh_g0 dc = $&val
  let val = fz_g1[m]
  alter vh_g1 dc = $&val
  let val = fz_g2[m]
  alter vh_g2 dc = $&val
  noise v(nid) vfp dec 5 1e3 1e11 1
  * the spectra's plot: the first of the two that each .noise makes; the first point's
  * number read off the totals' plot, the current one (noiseK: spectra noiseK-1)
  set tot = $curplot
  setplot $pp
  if m = 0
    let k0 = 0
    foreach kc 2 3 4 5 6 7 8 9
      strcmp kcmp $tot noise$kc
      if $kcmp = 0
        let k0 = $kc - 1
      end
    end
  end
  setplot $pp
  if k0 = 0
    echo "osc_noise: the first .noise made no plot noise2 to noise9"
    quit 1
  end
  let kp = k0 + 2*m
  set kps = "$&kp"
  set mi = "$&m"
  setplot noise{$kps}
  write osc_noise_{$mi}.raw
  * the point's spectra plot goes once written: kept, the 32 plots' per-device vectors
  * slowed every later alter and let. Its small totals plot stays: ngspice numbers a new
  * plot past the highest one left, so noise{k0 + 2m} still names each point's spectra
  * (with the totals destroyed too, the numbers were taken again and the run failed)
  setplot $pp
  destroy noise{$kps}
  let m = m + 1
end
echo "osc_noise_points = $&mf"
quit
.endc
.end
