Bias: output currents, bridge taps and their supply sensitivity, vcmc drive, power, restart
* Each ibn_* output feeds an NMOS diode like its consumer's (200 uA: 16u/1u, 100 uA: 8u/1u);
* ibp_cp and ibn_cp feed the pump's own diodes (PMOS 8u/1u, NMOS 4u/1u, as in cp.spice).
* Loads run from their own supply vdl so that the bias's own supply current is separable.
* The ammeters are 0 V sources in the bench only.
.param ivcm=0
.csparam cs_vdd={vdd}
Vdd vdd 0 DC {vdd} PWL(0 0 200n {vdd})
Vdl vdl 0 {vdd}
* en from the logic: a kit inverter pair fed through 50 ohm with 50 ps edges.
* en: low 0-0.4 us (power-up with en low), high 0.4-2.0 us, low 2.0-2.5 us, high again.
Ven ens 0 DC {vdd} PWL(0 0 400n 0 400.05n {vdd} 2u {vdd} 2.00005u 0 2.5u 0 2.50005u {vdd})
Rsen ens en0 50
Xe1 enb1 en0 vdd vss sg13g2_inv_1
Xe2 en enb1 vdd vss sg13g2_inv_1
Vss vss 0 0
XB en ibn_vco ibn_cml ibn_buf ibn_ob ibp_cp ibn_cp vbp vbn vcmc vdd vss bias
* consumer diodes
Vav ibn_vco dv 0
XLV dv dv 0 0 sg13_lv_nmos w=16u l=1u ng=8
Vac ibn_cml dc 0
XLC dc dc 0 0 sg13_lv_nmos w=8u l=1u ng=4
Vab ibn_buf db 0
XLB db db 0 0 sg13_lv_nmos w=8u l=1u ng=4
Vao ibn_ob do 0
XLO do do 0 0 sg13_lv_nmos w=8u l=1u ng=4
* pump diodes: PMOS diode from vdl into ibp_cp (bias sinks), NMOS diode from ibn_cp
Vap dp ibp_cp 0
XLP dp dp vdl vdl sg13_lv_pmos w=8u l=1u ng=4
Van ibn_cp dn 0
XLN dn dn 0 0 sg13_lv_nmos w=4u l=1u ng=2
* test current into vcmc (the pump's CM and preset load); 0 except in the sweep
Ivcm 0 vcmc {ivcm}
.control
* --- transient from power-up: the supply ramps in 200 ns with en low, en rises at 0.4 us
tran 1n 3.5u 0 1n
meas tran i_vco_ua avg i(Vav) from=1.8u to=2u
meas tran i_cml_ua avg i(Vac) from=1.8u to=2u
meas tran i_buf_ua avg i(Vab) from=1.8u to=2u
meas tran i_ob_ua avg i(Vao) from=1.8u to=2u
meas tran ibp_cp_ua avg i(Vap) from=1.8u to=2u
meas tran ibn_cp_ua avg i(Van) from=1.8u to=2u
meas tran i_bias_vdd avg i(Vdd) from=1.8u to=2u
meas tran v_cmc avg v(vcmc) from=1.8u to=2u
meas tran v_bp avg v(vbp) from=1.8u to=2u
meas tran v_bn avg v(vbn) from=1.8u to=2u
meas tran v_dd avg v(vdd) from=1.8u to=2u
* en low: currents left
meas tran i_off_vdd avg i(Vdd) from=2.4u to=2.5u
meas tran i_vco_off avg i(Vav) from=2.4u to=2.5u
* restart after en rises again: ibn_vco's value at the end
meas tran i_vco_re avg i(Vav) from=3.4u to=3.5u
* Settling after each enable (en rises at 0.4 us and at 2.5 us): the last time that any
* output is off its value at the end of that enable (1.9-2.0 us, 3.4-3.5 us) by more than
* 1 % for the taps' distance from vcmc, by more than 5 % for ibn_vco, ibn_cml, ibn_buf,
* ibn_cp and ibp_cp (bias_settle_ns, bias_resettle_ns; the mirror outputs creep by 2-3 %
* over microseconds with slow devices at -40 C, after the multiplier's nodes have settled);
* the taps alone (tap_settle_ns); and the first time ibn_vco reaches 90 % (startup_ns,
* restart_ns). Vector arithmetic over the whole run, so that a ringing output is caught on
* its last excursion, not its first crossing.
let offp_t = v(vbp) - v(vcmc)
let offn_t = v(vcmc) - v(vbn)
let w1 = (time gt 400n) * (time lt 2u)
let w2 = (time gt 2.5u)
let tol = 0.01
let ntv = length(time)
let etap1 = 0*time
let eall1 = 0*time
let etap2 = 0*time
let eall2 = 0*time
let e1 = 0
let e2 = 0
let k = 0
while k < 7
  if k = 0
    let sig = offp_t
  end
  if k = 1
    let sig = offn_t
  end
  if k = 2
    let sig = i(Vav)
  end
  if k = 3
    let sig = i(Vac)
  end
  if k = 4
    let sig = i(Vab)
  end
  if k = 5
    let sig = i(Van)
  end
  if k = 6
    let sig = i(Vap)
  end
  let f1 = mean(sig * (time ge 1.9u) * (time le 2u)) / mean((time ge 1.9u) * (time le 2u))
  let f2 = mean(sig * (time ge 3.4u)) / mean(time ge 3.4u)
  let tk = tol
  if k > 1
    let tk = 5*tol
  end
  let d1 = abs(sig/f1 - 1) gt tk
  let d2 = abs(sig/f2 - 1) gt tk
  let eall1 = eall1 + d1 - eall1*d1
  let eall2 = eall2 + d2 - eall2*d2
  if k < 2
    let etap1 = etap1 + d1 - etap1*d1
    let etap2 = etap2 + d2 - etap2*d2
  end
  let k = k + 1
end
let t_all1 = vecmax(time * eall1 * w1)
let t_all2 = vecmax(time * eall2 * w2)
let t_tap1 = vecmax(time * etap1 * w1)
let i90 = 0.9*i_vco_re
meas tran t_up1 when i(Vav)=$&i90 rise=1
meas tran t_up2 when i(Vav)=$&i90 rise=1 td=2.5u
let i_vco_ua = i_vco_ua*1e6
let i_cml_ua = i_cml_ua*1e6
let i_buf_ua = i_buf_ua*1e6
let i_ob_ua = i_ob_ua*1e6
let ibp_cp_ua = ibp_cp_ua*1e6
let ibn_cp_ua = ibn_cp_ua*1e6
* bias supply current less the sourced outputs (those count in their consumers)
let isrc = (i_vco_ua+i_cml_ua+i_buf_ua+i_ob_ua+ibn_cp_ua)*1e-6
let bias_power_mw = (-i_bias_vdd - isrc)*v_dd*1e3
let off_current_ua = -i_off_vdd*1e6
let vco_off_ua = i_vco_off*1e6
let vco_restart_ua = i_vco_re*1e6
let restart_ns = (t_up2-2.5u)*1e9
let startup_ns = (t_up1-400n)*1e9
let tap_settle_ns = (t_tap1-400n)*1e9
let bias_settle_ns = (t_all1-400n)*1e9
let bias_resettle_ns = (t_all2-2.5u)*1e9
let vcmc_over_vdd = v_cmc/v_dd
let vbp_over_vdd = v_bp/v_dd
let vbn_over_vdd = v_bn/v_dd
print i_vco_ua i_cml_ua i_buf_ua i_ob_ua ibp_cp_ua ibn_cp_ua
print bias_power_mw off_current_ua vco_off_ua vco_restart_ua startup_ns restart_ns tap_settle_ns
print bias_settle_ns bias_resettle_ns
print v_dd v_cmc vcmc_over_vdd vbp_over_vdd vbn_over_vdd
* --- vcmc drive: DC shift for +-20 uA into vcmc, with en high and vdd settled
* DC values of Vdd and Ven are vdd (en high)
dc Ivcm -20u 20u 20u
let dvp = v(vcmc)[2]-v(vcmc)[1]
let dvn = v(vcmc)[0]-v(vcmc)[1]
let vcmc_rout_kohm = (dvp-dvn)/40u/1e3
let vcmc_shift_20ua_mv = dvp*1e3
print vcmc_rout_kohm vcmc_shift_20ua_mv
* --- bridge taps against the supply: vbp - vcmc and vcmc - vbn at vdd -/+ 30 mV (en
* follows vdd through its inverters), and their slope in mV per V of supply; a tap that
* follows VDD/2 exactly has a slope of 0 (the string's 0.85/0.15 VDD taps: 350 mV/V)
alter ivcm dc = 0
let vlo = cs_vdd - 0.03
let vhi = cs_vdd + 0.031
dc Vdd $&vlo $&vhi 0.03
let offp = v(vbp) - v(vcmc)
let offn = v(vcmc) - v(vbn)
let tap_off_p_mv = offp[1]*1e3
let tap_off_n_mv = offn[1]*1e3
let tap_slope_p_mv_per_v = (offp[2] - offp[0])/0.06*1e3
let tap_slope_n_mv_per_v = (offn[2] - offn[0])/0.06*1e3
let vcmc_slope = (v(vcmc)[2] - v(vcmc)[0])/0.06
print tap_off_p_mv tap_off_n_mv tap_slope_p_mv_per_v tap_slope_n_mv_per_v vcmc_slope
quit
.endc
.end
