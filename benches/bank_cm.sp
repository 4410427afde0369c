Bank: common-mode against differential slope of the capacitance across the tank at 7.5 GHz
* The bank alone (cells/bank.spice, or its extracted netlist under signoff), driven and
* read as in bank_cv.sp: tank nodes at vdd, ac +/-0.5 V at 7.5 GHz, C = Im(I_p - I_n)/(2w),
* taps vbp, vbn from the bias cell, lines vtp, vtn = vcm +/- vd/2.
* At codes 0 and 7, about vd = 0 and vcm = vdd/2: dC/dvd from vd = +/-50 mV, dC/dvcm from
* vcm = vdd/2 +/- 50 mV (vd = 0), and their ratio. On the schematic the ratio is the
* bridge's small-signal imbalance (the vtp half's turn sits higher in Vgs through its body
* bias, bridge_cv.sp), which the oscillating tank's swing evens out to Kcm of 1-2 % of Kv;
* a bridge node's wiring capacitance to AC ground dilutes its half's share of the tank's
* change of C and moves the ratio, so the ratio on the extracted block against the
* schematic's is the drawn bridge's imbalance, read without the oscillator.
* Prints, per code k: cm_c0_ff_k (C at vd = 0, vcm = vdd/2), cm_dcdvd_ff_per_v_k,
* cm_dcdvcm_ff_per_v_k, cm_ratio_k (dC/dvcm over dC/dvd).
Xbank outp outn vtp vtn band0 band1 band2 vbp vbn vdd 0 bank
Vp outp 0 dc {vdd} ac 0.5
Vn outn 0 dc {vdd} ac -0.5
Vdd vdd 0 {vdd}
Vb0 band0 0 0
Vb1 band1 0 0
Vb2 band2 0 0
Ven en 0 {vdd}
Xbias en ibn_vco ibn_cml ibn_buf ibn_ob ibp_cp ibn_cp vbp vbn vcmc vdd 0 bias
* the bias cell's mirror outputs see their consumers' diodes (as in bank_cv.sp)
Rl_vco ibn_vco 0 3k
Rl_cml ibn_cml 0 5k
Rl_buf ibn_buf 0 5k
Rl_ob ibn_ob 0 5k
Vvtp vtp 0 {vdd/2}
Vvtn vtn 0 {vdd/2}
.csparam cs_vdd={vdd}
.control
set num_threads=1
let w = 2*pi*7.5e9
let vdd2 = cs_vdd/2
let dv = 0.05
* points: (vcm offset, vd) for C0, +vd, -vd, +vcm, -vcm
compose pcm values 0 0 0 0.05 (-0.05)
compose pvd values 0 0.05 (-0.05) 0 0
let cc = vector(5)
let codes = vector(2)
let codes[1] = 7
let n = 0
let code = 0
let k = 0
let a = 0
let b = 0
let b0 = 0
let b1 = 0
let b2 = 0
let y = 0
let dcdvd = 0
let dcdvcm = 0
let ratio = 0
let c0 = 0
while n < 2
  let code = codes[n]
  let b0 = cs_vdd*(code % 2)
  let b1 = cs_vdd*(floor(code/2) % 2)
  let b2 = cs_vdd*(floor(code/4) % 2)
  alter vb0 dc = $&b0
  alter vb1 dc = $&b1
  alter vb2 dc = $&b2
  let k = 0
  while k < 5
    let a = vdd2 + pcm[k] + pvd[k]/2
    let b = vdd2 + pcm[k] - pvd[k]/2
    alter vvtp dc = $&a
    alter vvtn dc = $&b
    ac lin 1 7.5e9 7.5e9
    let y = i(vn) - i(vp)
    let cc[k] = imag(y)/(2*w)*1e15
    destroy ac1
    let k = k + 1
  end
  let c0 = cc[0]
  let dcdvd = (cc[1] - cc[2])/(2*dv)
  let dcdvcm = (cc[3] - cc[4])/(2*dv)
  let ratio = dcdvcm/dcdvd
  echo "cm_c0_ff_$&code = $&c0"
  echo "cm_dcdvd_ff_per_v_$&code = $&dcdvd"
  echo "cm_dcdvcm_ff_per_v_$&code = $&dcdvcm"
  echo "cm_ratio_$&code = $&ratio"
  let n = n + 1
end
quit
.endc
.end
