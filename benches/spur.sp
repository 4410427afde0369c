Spur: control-line ripple at lock from detector, pump and filter (bias, pfd, cp, lf)
* The pump bench's circuit (benches/pump.sp): ref through 50 ohm into refbuf and div2_ref,
* fb through 50 ohm into a copy of div15's output stages and the real div4_fb, pll_top's
* wires, the lines loaded by the oscillator's bank at the lock band (tank nodes on the
* coil, taps from the bias) and their run to it.
* Parameters (benches/run_deck -p NAME=VALUE):
*   vd0    the lock vd: lines and both C1 preset at vcmc +/- vd0/2
*   band   the lock band
*   dt_ps  fb lagging ref at the sources: the balance that benches/pump.sp finds at vd0
*          (its static_phase_error_ps - input_skew_ps)
* Detector released at 2 ns; 20 reference cycles settle (to 81 ns), then exactly 4
* reference cycles (81 ns to 97 ns) are kept and written, resampled every 5 ps (800
* points a reference cycle), for the spur tool (which takes the whole periods: 4). The
* ripple at fref is taken over whole periods, so their number matters little once it has
* settled; its differential part has not quite: it still grows from 41 ns on (at ss_hot by
* 17 % to 169 ns, the spur 0.9 dB), so the periods kept are late ones rather than many.
* This deck kept 32 cycles from 41 ns before (31 periods taken): -103.25 / -96.17 /
* -99.25 dBc at tt / ss_hot / ff_cold; the same runs' 4 periods from 81 ns read -103.20 /
* -96.29 / -99.22, from 57 ns -103.34 / -96.66 / -99.34.
* Steps: benches/pump.sp's control (chgtol 3e-16, trtol 2, 100 ps at most between edges),
* the kept cycles resampled every 5 ps (linearize), 37-44 s a run on one thread, against
* 59-84 s with the 5 ps ceiling over the whole run that this deck had before (20,000 steps;
* 7,600-9,000 now). Spur, dBc, 5 ps ceiling / now / 2 ps ceiling, schematic, each the same
* inputs: the pump bench's lock point by hand (benches/run_deck, the datasheet's Kv and
* Kcm): tt -102.62 / -103.26 / -103.31, ss_hot -96.67 / -96.67, ff_cold -99.24 / -99.26 /
* -99.31; the blocks bench at tt (signoff sim, and its decks by hand with 2 ps): -102.41 /
* -102.79 / -103.16; its spur samples at tt, seed 1: -104.32 / -104.29, seed 2: -103.59 /
* -104.22 / -101.68 (commit a5249d3 and this deck). At tt the differential ripple at fref
* is 4-9 uV, which the steps resolve to about 4 uV: there the figure's own resolution is
* 1-2.5 dB; at ss_hot (the worst corner) and ff_cold the two decks agree within 0.02 dB.
* With the default chgtol and a 20 ps ceiling it read -92.2 dBc at ff_cold (the steps
* passed over the pump's edges).
.param dt_ps=0 vd0=0 band=3 trim=1
.param tref=4n tkeep=81n ncyc=4
.csparam cs_tref={tref}
.csparam cs_tkeep={tkeep}
.csparam cs_ncyc={ncyc}
Vdd vdd 0 {vdd}
Vdp vddp 0 {vdd}
Vdc vddc 0 {vdd}
Vdb vddb 0 {vdd}
* ---- clock drivers
Vref rs 0 PULSE(0 {vdd} 1n 50p 50p {tref/2-50p} {tref})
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
XC up upb dn dnb ibp_cp ibn_cp vcmc preset trim1 trim0 vtp vtn vddc 0 cp
XF vtp vtn vddc 0 lf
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
* ---- preset of the control voltage: lines and both C1 at vcmc +/- vd0/2
.ic v(vtp)={vdd/2+vd0/2} v(vtn)={vdd/2-vd0/2} v(xf.zp)={vdd/2+vd0/2} v(xf.zn)={vdd/2-vd0/2}
.options method=trap chgtol=3e-16 trtol=2
.control
set noaskquit
set num_threads=1
* save from tkeep to ncyc whole reference cycles after it (the last sample at the end);
* linearize puts them on the 5 ps grid of the spur tool
let tk = cs_tkeep
let tstop = cs_tkeep + cs_ncyc*cs_tref
let tlast = tstop - cs_tref
tran 5p $&tstop $&tk 100p
linearize v(vtp) v(vtn)
wrdata spur.txt v(vtp) v(vtn)
* sentinels: a failed measure leaves 1e3 V and the check below catches it
let vtpmax = 1e3
let vtpmin = 1e3
let vtnmax = 1e3
let vtnmin = 1e3
let vdmax = 1e3
let vdmin = 1e3
meas tran vtpmax max v(vtp) from=$&tk to=$&tstop
meas tran vtpmin min v(vtp) from=$&tk to=$&tstop
meas tran vtnmax max v(vtn) from=$&tk to=$&tstop
meas tran vtnmin min v(vtn) from=$&tk to=$&tstop
let vtp_ripple_mv = (vtpmax - vtpmin)*1e3
let vtn_ripple_mv = (vtnmax - vtnmin)*1e3
* the differential ripple within the last reference cycle
let vd = v(vtp) - v(vtn)
meas tran vdmax max vd from=$&tlast to=$&tstop
meas tran vdmin min vd from=$&tlast to=$&tstop
let vd_ripple_mv = (vdmax - vdmin)*1e3
if (vtpmax gt 10)+(vtpmin gt 10)+(vtnmax gt 10)+(vtnmin gt 10)+(vdmax gt 10)+(vdmin gt 10)
  echo spur: a measure failed
  let vtp_ripple_mv = 1e6
  let vtn_ripple_mv = 1e6
  let vd_ripple_mv = 1e6
end
print vtp_ripple_mv vtn_ripple_mv vd_ripple_mv
quit
.endc
.end
