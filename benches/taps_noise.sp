Bridge taps' noise at the lock point (.noise): the differential density of v(vbp, vbn) on the bias cell as the oscillator loads it
* The taps are vbp, vbn = vcmc +/- It*Rt from one current It (cells/bias.spice), so the
* noise of It and of the mirrors that make it moves vbp up and vbn down together: the one
* direction the varactor bridge does not cancel. v(vbp, vbn) tunes the oscillator as -vd
* does (a step up on vbp raises the vtp half's gates, as vtp down; a step down on vbn raises
* the vtn half's Vgs, as vtn up), so its density is pllmodel jitter's `taps` source, taken
* through the control-voltage transfer with the gain of one that the bridge's symmetry
* gives (page "Jitter estimate"; the gain is not measured here). This is an ESTIMATE:
* .noise is small-signal about the DC point of the lock, and the oscillator's swing on the
* bridge nodes is not in it.
*
* The circuit: the real bias cell, the vco (core, bank at band `band`, coil) on its taps and
* on ibn_vco, en high, and the bias's other outputs into diode stand-ins (as
* benches/osc_noise.sp loads them). Bench fixtures, none of them part of the IP:
*  - the lines vtp, vtn held at the lock point, VDD/2 +/- vd0/2 (as benches/pump_noise.sp
*    presets them), by DC sources: their noise is the `res` source (benches/pump_noise.sp),
*    not counted twice here. A line reaches a tap only through its two varactors, at most
*    0.2 pF of the 3.7 pF a tap carries, so held lines and lines on the filter load the
*    taps alike within about 5 %;
*  - the tank is the oscillator's at DC: the coil's centre tap holds outp, outn at vdd
*    (a few ohms below 100 MHz), so the bridge nodes load each tap with their 350 fF behind
*    5 kohm, beside the tap filter's 3 pF;
*  - Vac, the analysis's nominal input (its gain is not used; only the output density).
* Output: taps.tsv, `f_hz psd`, the one-sided density of v(vbp, vbn) in V^2/Hz, 10 kHz to
* 100 MHz at ten points a decade (the unit and grid of the `res` source, vd_idle.tsv);
* taps_1mhz.raw (ascii, one frequency), the same density at 1 MHz with ngspice's noise by
* device (one onoise_<device> vector a device and one a mechanism), which benches/jitter.sh
* ranks into taps_devices.tsv (device, V^2/Hz, share) and removes.
* Figures (estimates; densities one-sided):
*   taps_noise_v_rthz_1mhz    sqrt of the density at 1 MHz (V/sqrt(Hz))
*   taps_noise_v_rthz_10khz   the same at 10 kHz
*   taps_noise_v_rthz_10mhz   the same at 10 MHz
*   taps_vbp_v, taps_vbn_v    the taps' DC points
* Parameters: vd0 (V, the lock vd), band (the lock band). One thread, a few seconds.
* KLU is off (Sparse): KLU breaks .noise.
.options sparse
.param vd0=0 band=3
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias en ibn_vco ibn_cml ibn_buf ibn_ob ibp_cp ibn_cp vbp vbn vcmc vdd 0 bias
Xosc vtp vtn b0 b1 b2 vbp vbn ibn_vco en outp outn vdd 0 vco
* the bias's other outputs into diodes, as their consumers sink them
XLP ibp_cp ibp_cp vdd vdd sg13_lv_pmos w=8u l=1u ng=4
XLN ibn_cp ibn_cp 0 0 sg13_lv_nmos w=4u l=1u ng=2
XLC ibn_cml ibn_cml 0 0 sg13_lv_nmos w=8u l=1u ng=4
XLB ibn_buf ibn_buf 0 0 sg13_lv_nmos w=8u l=1u ng=4
XLO ibn_ob ibn_ob 0 0 sg13_lv_nmos w=8u l=1u ng=4
Vb0 b0 0 {vdd*(band-2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2 0 {vdd*floor(band/4)}
* ---- bench fixtures (see the head)
Vtp vtp 0 {vdd/2+vd0/2}
Vtn vtn 0 {vdd/2-vd0/2}
Vac ac_in 0 dc 0 ac 1
Rac ac_in 0 1k noisy=0
.control
set noaskquit
set num_threads=1
set wr_singlescale
unset wr_vecnames
set appendwrite
op
let taps_vbp_v = v(vbp)
let taps_vbn_v = v(vbn)
let taps_vcmc_v = v(vcmc)
let taps_lines_vd_v = v(vtp) - v(vtn)
set vbps = $&taps_vbp_v
set vbns = $&taps_vbn_v
set vcmcs = $&taps_vcmc_v
set vds = $&taps_lines_vd_v
noise v(vbp, vbn) Vac dec 10 1e4 1e8 1
* (the .noise makes two plots: its spectra, noise1, then its totals)
setplot noise1
let s_taps = onoise_spectrum^2
echo f_hz psd > taps.tsv
wrdata taps.tsv s_taps
let i1m = 20
let i10k = 0
let i10m = 30
let f_check_hz = frequency[i1m]
let taps_noise_v_rthz_1mhz = sqrt(s_taps[i1m])
let taps_noise_v_rthz_10khz = sqrt(s_taps[i10k])
let taps_noise_v_rthz_10mhz = sqrt(s_taps[i10m])
let taps_vbp_v = $vbps
let taps_vbn_v = $vbns
let taps_vcmc_v = $vcmcs
let taps_lines_vd_v = $vds
print f_check_hz taps_noise_v_rthz_1mhz taps_noise_v_rthz_10khz taps_noise_v_rthz_10mhz
print taps_vbp_v taps_vbn_v taps_vcmc_v taps_lines_vd_v
* the same at 1 MHz alone, every device's share (noise3: its spectra), as an ascii file
noise v(vbp, vbn) Vac lin 1 1e6 1e6 1
setplot noise3
set filetype=ascii
write taps_1mhz.raw
quit
.endc
.end
