Pump and filter noise at the lock point (.noise): the pump's differential current noise in its up/down overlap, the lines' noise at vd between overlaps
* Two .noise runs on the real bias, cp (at trim code `trim`) and lf, 10 kHz to 100 MHz, ten
* points a decade. Both are ESTIMATES of what the loop sees: ngspice's .noise is a
* small-signal analysis about one DC point, and the pump's noise reaches the lines only in
* part of each reference cycle (below).
*
* Run 1, the pump ON (as in lock during the up/down overlap): up, upb, dn, dnb at the
* overlap's levels (up and dn high), so the source and the sink of both lines sit on the
* lines. The lines are held at the lock point, vtp = VDD/2 + vd0/2 and vtn = VDD/2 - vd0/2,
* by bench sources (Vmp, Vmn, an AC short as the filter's C1 is to the devices' output
* resistance): their currents are the pump's output current, each line's Norton current.
* Two current-controlled sources give v(nid) = I(Vmp) - I(Vmn), 1 V an ampere: the
* differential current i_d = i_vtp - i_vtn, the one that moves vd (vd = i_d Z_half, the
* half circuit of response.cpp's G(s) = 2 Icp Z_half Kv / s with a signal i_d = 2 Icp).
* The sinks' gates: the matching amplifier of a line holds its sink's gate gX only while
* the sink's current runs into the dump dX; with both devices on the line the amplifier's
* loop is open and at DC it would drive gX to a rail, a state the pump never reaches in
* its 100-250 ps of overlap (C_m holds gX). A first operating point in the idle state
* (every device on its dump, the amplifiers' loops closed) gives gA and gB; run 1 then
* holds them there through bench sources (Rga, Rgb: 1e15 ohm in the idle point, 1 ohm and
* noiseless in run 1). So run 1 counts the channel noise of the four current devices and
* their switches at the sinks' idle bias and leaves out the amplifiers' own noise on the
* sinks' gates and their tracking in the idle state (which makes a sink follow its
* source's slow noise, so the two cancel below the amplifier's bandwidth): an upper
* estimate in band. The PMOS sources share the reference's gate line pc, whose noise moves
* i_vtp and i_vtn alike and leaves i_d.
*
* Time average (an estimate): the four devices reach the lines only during the overlap,
* t_ov of each reference period T_ref (overlap_ps of benches/pump.sp, about 100 ps of the
* 4 ns cycle), and sit on their dumps the rest of the cycle. The line current is the
* on-state current gated by a window w(t) of duty d = t_ov/T_ref; for a white density
* S_on the gated current's density is d S_on at every frequency below fref/2 (the gating
* folds the whole spectrum back), for noise far slower than fref it is d^2 S_on (the
* window's mean). The page (Jitter estimate) takes d S_on over the whole band: the white
* part as it is, the flicker part above it (d > d^2).
*
* Run 2, between overlaps: the pump idle (every device on its dump) on lf, with the
* oscillator's bank at band `band` on its coil and the lines' 40 fF runs, as
* benches/lf_params.sp loads them. The lines' DC points are held at the lock point
* through 100 Mohm noiseless bench resistors, as benches/lf_params.sp holds them (the idle
* pump's leakage moved vd by 85 mV at ss_hot through 1 Gohm; 100 Mohm adds no noise and
* 1 % to the lines' admittance at 10 kHz, on its real part). Output: v(vtp, vtn), the noise at vd of the filter's rppd and of
* everything else on the lines with the pump off; the filter's two rppd resistors' share
* (R per line) is taken from their per-device spectra.
*
* Figures (estimates; densities one-sided):
*   pump_on_id_a_rthz_1mhz   sqrt of run 1's i_d density at 1 MHz (A/sqrt(Hz))
*   pump_on_id_a_rthz_10khz  the same at 10 kHz
*   vd_noise_v_rthz_1mhz     sqrt of run 2's density at vd, 1 MHz (V/sqrt(Hz))
*   vd_noise_lf_v_rthz_1mhz  its filter-resistor share
*   idle_ga_v, idle_gb_v     the sinks' gates at the idle point (run 1 holds them)
* Files: pump_on.tsv (f_hz, S_id in A^2/Hz), vd_idle.tsv (f_hz, S_vd in V^2/Hz) and
* vd_idle_lf.tsv (the filter resistors' share of it), each
* with the header line `f_hz psd`, the source format of `pllmodel jitter` (as the pump's
* on-state density: the duty is applied by the page's command, not here).
* Parameters: vd0 (V, the lock vd), band, trim (the pump-current trim code at lock).
* KLU is off (Sparse): KLU breaks .noise.
.options sparse
.param vd0=0 band=3 trim=1
.csparam cs_vdd={vdd}
.csparam cs_vd0={vd0}
Vdd vdd 0 {vdd}
Vdb vddb 0 {vdd}
Vdc vddc 0 {vdd}
XB vddb ibn_vco ibn_cml ibn_buf ibn_ob ibp_cp ibn_cp vbp vbn vcmc vddb 0 bias
XLV ibn_vco ibn_vco 0 0 sg13_lv_nmos w=16u l=1u ng=8
XLC ibn_cml ibn_cml 0 0 sg13_lv_nmos w=8u l=1u ng=4
XLB ibn_buf ibn_buf 0 0 sg13_lv_nmos w=8u l=1u ng=4
XLO ibn_ob ibn_ob 0 0 sg13_lv_nmos w=8u l=1u ng=4
* the detector's outputs as static levels (0: idle, 1: overlap), set from .control
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vpre preset 0 0
* pump-current trim code (0-3, static logic levels)
Vt0 trim0 0 {vdd*(trim-2*floor(trim/2))}
Vt1 trim1 0 {vdd*floor(trim/2)}
*
* ---- run 1: the pump with its lines held at the lock point
XC up upb dn dnb ibp_cp ibn_cp vcmc preset trim1 trim0 vtp vtn vdd 0 cp
Vmp vtp 0 dc {vdd/2+vd0/2} ac 1
Vmn vtn 0 {vdd/2-vd0/2}
* i_d = I(Vmp) - I(Vmn) as a voltage, 1 V an ampere
Hp nh 0 Vmp 1
Hn nid nh Vmn -1
* the sinks' gates held at their idle point in run 1 (bench fixture, see the head)
Vga hga 0 0
Vgb hgb 0 0
Rga hga xc.ga 1e15 noisy=0
Rgb hgb xc.gb 1e15 noisy=0
*
* ---- run 2: a second pump, idle, on the filter and the bank (its own bias copy, so
* run 1's holds do not reach it)
XB2 vddb ibn_vco2 ibn_cml2 ibn_buf2 ibn_ob2 ibp_cp2 ibn_cp2 vbp2 vbn2 vcmc2 vddb 0 bias
XLV2 ibn_vco2 ibn_vco2 0 0 sg13_lv_nmos w=16u l=1u ng=8
XLC2 ibn_cml2 ibn_cml2 0 0 sg13_lv_nmos w=8u l=1u ng=4
XLB2 ibn_buf2 ibn_buf2 0 0 sg13_lv_nmos w=8u l=1u ng=4
XLO2 ibn_ob2 ibn_ob2 0 0 sg13_lv_nmos w=8u l=1u ng=4
Vz0 z0 0 0
Vz1 z1 0 {vdd}
XC2 z0 z1 z0 z1 ibp_cp2 ibn_cp2 vcmc2 z0 trim1 trim0 fvtp fvtn vdd 0 cp
XF fvtp fvtn vdd 0 lf
XK tkp tkn fvtp fvtn b0 b1 b2 vbp2 vbn2 vddc 0 bank
XL tkp tkn vddc vddc 0 coil
Vb0 b0 0 {vdd*(band-2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2 0 {vdd*floor(band/4)}
Cw_fvtp fvtp 0 40f
Cw_fvtn fvtn 0 40f
Vhp fhp 0 dc {vdd/2+vd0/2} ac 1
Vhn fhn 0 {vdd/2-vd0/2}
Rhp fhp fvtp 1e8 noisy=0
Rhn fhn fvtn 1e8 noisy=0
.control
set noaskquit
set num_threads=1
set wr_singlescale
* each file: the header line of pllmodel jitter's sources, then the rows (f, density)
unset wr_vecnames
set appendwrite
* idle point: the sinks' gates as the amplifiers hold them
op
let idle_ga_v = v(xc.ga)
let idle_gb_v = v(xc.gb)
let vfd = v(fvtp) - v(fvtn)
set gav = $&idle_ga_v
set gbv = $&idle_gb_v
set vfds = $&vfd
* run 2 first, in the idle state: the lines' noise at vd
noise v(fvtp, fvtn) Vhp dec 10 1e4 1e8 1
* (each .noise makes two plots: its spectra, noise1 here, then its totals)
* run 1: overlap levels, the gates held
alter Vga dc = $gav
alter Vgb dc = $gbv
alter Rga resistance = 1
alter Rgb resistance = 1
alter Vup dc = $&cs_vdd
alter Vupb dc = 0
alter Vdn dc = $&cs_vdd
alter Vdnb dc = 0
op
let on_ip_a_ua = i(Vmp)*1e6
let on_ip_b_ua = i(Vmn)*1e6
let on_ga_v = v(xc.ga)
print on_ip_a_ua on_ip_b_ua on_ga_v
noise v(nid) Vmp dec 10 1e4 1e8 1
* spectra: noise3
* the densities, one-sided, squared (ngspice's spectra are per root hertz)
setplot noise3
let s_id = onoise_spectrum^2
echo f_hz psd > pump_on.tsv
wrdata pump_on.tsv s_id
setplot noise1
let s_vd = onoise_spectrum^2
echo f_hz psd > vd_idle.tsv
wrdata vd_idle.tsv s_vd
* the filter's resistors' share: the per-device spectra of lf's XRP and XRN
let s_lf = 0*s_vd
let s_lf = onoise_n.xf.xrp.nr1^2 + onoise_n.xf.xrn.nr1^2
echo f_hz psd > vd_idle_lf.tsv
wrdata vd_idle_lf.tsv s_lf
let i1m = 20
let i10k = 0
let pump_on_id_a_rthz_1mhz = sqrt(noise3.s_id[i1m])
let pump_on_id_a_rthz_10khz = sqrt(noise3.s_id[i10k])
let vd_noise_v_rthz_1mhz = sqrt(s_vd[i1m])
let vd_noise_lf_v_rthz_1mhz = sqrt(s_lf[i1m])
let f_check_hz = frequency[i1m]
let idle_ga_v = $gav
let idle_gb_v = $gbv
let idle_vd_v = $vfds
print f_check_hz pump_on_id_a_rthz_1mhz pump_on_id_a_rthz_10khz vd_noise_v_rthz_1mhz vd_noise_lf_v_rthz_1mhz
print idle_ga_v idle_gb_v idle_vd_v
quit
.endc
.end
