div2_cml: toggling at fin, output frequency, quadrature, power and large-signal input capacitance
* The tank is stood in for by a differential sine of the tank's swing (amp per side, peak)
* on a DC of vdd, through 50 ohm a side. The bias is stood in for by a 100 uA source into
* ibn_cml. I outputs drive cml2cmos; Q outputs drive a second cml2cmos as their dummy load
* (the same input), whose output is left with its own 20 fF.
* run with -p fin=... (Hz); amp is the tank's swing per side, peak (0.8 V diff)
.param amp=0.4
.csparam fin={fin}
.csparam vddv={vdd}
Vdd vdd 0 {vdd}
Vdiv vdiv 0 {vdd}
Vbuf vbuf 0 {vdd}
Vsp sp 0 sin({vdd} {amp} {fin} 0 0 0)
Vsn sn 0 sin({vdd} {amp} {fin} 0 0 180)
Rsp sp inp 50
Rsn sn inn 50
Ibn vdd ibn_cml 100u
Ibb vdd ibn_buf 100u
Ibq vdd ibn_bq 100u
Xdut inp inn ibn_cml i_p i_n q_p q_n vdiv 0 div2_cml
Xbuf i_p i_n ibn_buf ck3g75 vbuf 0 cml2cmos
Xdum q_p q_n ibn_bq ckq vbuf 0 cml2cmos
Cl ck3g75 0 20f
Clq ckq 0 20f
* The circuit and its drive are symmetric, so the balanced state (all outputs equal) is a
* solution that a simulation never leaves; the slave's state is set at the start.
.ic v(q_p)={vdd} v(q_n)={vdd-0.4}
* 50 steps a cycle at fin; 24 input cycles settle, then 16 output cycles measured
.tran {1/(50*fin)} {56/fin} 0 {1/(50*fin)}
.control
set num_threads=1
run
let t1 = 24/fin
let t2 = 56/fin
let vi = v(i_p) - v(i_n)
let vq = v(q_p) - v(q_n)
* a failed measure keeps its old value: each starts at -1 and is checked
let tr1 = -1
let tr2 = -1
let tq1 = -1
meas tran tr1 when vi=0 rise=13
meas tran tr2 when vi=0 rise=25
meas tran tq1 when vq=0 rise=13
let ipk = -9
let imn = 9
let idd = 1
meas tran ipk max vi from=$&t1 to=$&t2
meas tran imn min vi from=$&t1 to=$&t2
meas tran idd avg i(vdiv) from=$&t1 to=$&t2
let valid = (tr1 gt 0) * (tr2 gt tr1) * (tq1 gt 0)
let per = valid*(tr2-tr1)/12 + (1 - valid)
let div2_fout_ghz = valid/per/1e9
let fhalf = fin/2e9
let div2_swing_vpp_diff = ipk - imn
let div2_ok = valid * (abs(div2_fout_ghz - fhalf) lt 0.01*fhalf) * (div2_swing_vpp_diff gt 0.2)
* quadrature: Q's rising crossing follows I's by a quarter output period (90 degrees)
let dq = tq1 - tr1
let div2_q_phase_deg = valid*360*(dq/per - floor(dq/per))
let div2_power_mw = -idd*vddv*1e3
print fhalf div2_fout_ghz div2_ok div2_swing_vpp_diff div2_q_phase_deg div2_power_mw
* large-signal input capacitance: C = <i, dv/dt> / <dv/dt, dv/dt> over whole input cycles,
* i the current into inp through its 50 ohm
linearize v(sp) v(inp)
let w = (time ge 24/fin) * (time lt 56/fin)
let iin = (v(sp) - v(inp))/50
let dv = deriv(v(inp))
let div2_cin_ff = mean(w*iin*dv)/mean(w*dv*dv)*1e15
print div2_cin_ff
.endc
.end
