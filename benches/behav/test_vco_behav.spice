Behavioural oscillator: phase accuracy over 1 us at constant control
* vco_behav at constant control vd = vd0 + 0.3 V and common mode vdd/2 + 50 mV
* (f = f0 + kv*0.3 + kv2*0.09 + kcm*0.05, off the nominal f0, so the phase capacitor
* integrates; every term of the tuning law counts), loaded by 20 fF a side. The time of
* the rising crossing number n of v(outp,outn) is (n - ph0)/f for a start phase ph0 =
* 0.25: n = 7400 falls just before 1 us. Printed: the crossings' timing errors at n = 100
* and n = 7400 (ps), phase_drift_rel (the error at n = 7400 over its time; limit 1e-6),
* the expected and the measured frequency; test_ok = 0 when a measure fails or the drift
* passes its limit.
.param f0=7.5e9 kv=200e6 kv2=-20e6 kcm=10e6 vdst=0.3 vcst=0.05
.include benches/behav/vco_behav.spice
Vdd vdd 0 {vdd}
Vtp vtp 0 {vdd/2 + vcst + vdst/2}
Vtn vtn 0 {vdd/2 + vcst - vdst/2}
Xvco vtp vtn outp outn vdd 0 vco_behav f0={f0} kv={kv} kv2={kv2} kcm={kcm} vd0=0
Cw_outp outp 0 20f $ estimated wire load and divider input
Cw_outn outn 0 20f $ estimated wire load and divider input
.tran 2.5p 1u 0 2.5p
.csparam f0={f0}
.csparam kv={kv}
.csparam kv2={kv2}
.csparam vdst={vdst}
.csparam kcm={kcm}
.csparam vcst={vcst}
.control
run
let vdif = v(outp) - v(outn)
let f = f0 + kv*vdst + kv2*vdst*vdst + kcm*vcst
let ok = 1
let t1 = -1
meas tran t1 when vdif=0 rise=100
let t2 = -1
meas tran t2 when vdif=0 rise=7400
if t1 < 0 or t2 < 0
  echo "test_vco_behav: crossing measure failed"
  let ok = 0
end
let e1 = t1 - (100 - 0.25)/f
let e2 = t2 - (7400 - 0.25)/f
let e1ps = e1*1e12
let e2ps = e2*1e12
echo "err_t100_ps = $&e1ps"
echo "err_t7400_ps = $&e2ps"
let drift = abs(e2)/t2
echo "phase_drift_rel = $&drift"
if drift > 1e-6
  let ok = 0
end
echo "f_hz = $&f"
let tp = (t2 - t1)/7300
let fm = 1/tp
echo "f_meas_hz = $&fm"
echo "test_ok = $&ok"
quit
.endc
.end
