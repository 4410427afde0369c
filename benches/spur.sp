Spur: control-line ripple at lock from detector, pump and filter (bias, pfd, cp, lf)
* The pump bench's circuit (ref through 50 ohm into refbuf and div2_ref, fb through 50 ohm
* and kit inverters, lines loaded by the varactor estimate and wire), fb
* lagging ref by dt_ps at the sources (the balance is the pump bench's
* static_phase_error_ps - input_skew_ps).
* Lines preset at vcmc until 2 ns; 10 reference cycles settle (to 41 ns), then exactly 32
* reference cycles (41 ns to 169 ns) are kept and written, resampled every 5 ps (800
* points a reference cycle), for the spur tool.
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
* save from 41 ns to 169 ns less one 5 ps sample: 25600 samples, exactly 32 cycles
tran 5p 168.995n 41n 5p
linearize v(vtp) v(vtn)
wrdata spur.txt v(vtp) v(vtn)
* sentinels: a failed measure leaves 1e3 V and the check below catches it
let vtpmax = 1e3
let vtpmin = 1e3
let vtnmax = 1e3
let vtnmin = 1e3
let vdmax = 1e3
let vdmin = 1e3
meas tran vtpmax max v(vtp) from=41n to=168.99n
meas tran vtpmin min v(vtp) from=41n to=168.99n
meas tran vtnmax max v(vtn) from=41n to=168.99n
meas tran vtnmin min v(vtn) from=41n to=168.99n
let vtp_ripple_mv = (vtpmax - vtpmin)*1e3
let vtn_ripple_mv = (vtnmax - vtnmin)*1e3
* the differential ripple within the last reference cycle
let vd = v(vtp) - v(vtn)
meas tran vdmax max vd from=165n to=168.99n
meas tran vdmin min vd from=165n to=168.99n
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
