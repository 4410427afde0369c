Varactor bridge: small-signal capacitance of each half against vd and against vcm
* The bank alone, tank nodes driven differentially at 7.5 GHz (dc vdd, ac +/-0.5 V),
* bridge taps from the real bias cell, switched units off (band 0).
* Each half's current is read across the 55 mohm series R inside its coupling
* caps' cap_cmim (the kit's R1, node .1): I = (v(out) - v(.1))/0.055.  The
* differential capacitance a half adds to the tank is Im(I_p - I_n)/(2w), with
* I_p, I_n the currents from outp and outn into that half.
* Writes bridge_cv_vd.tsv (vd c_half_p_f c_half_n_f c_total_f) at vcm = vdd/2 and
* bridge_cv_vcm.tsv (vcm c_half_p_f c_half_n_f c_total_f) at vd = 0, and echoes
* the C-V slopes at vd = 0 as figures.
Xbank outp outn vtp vtn 0 0 0 vbp vbn vdd 0 bank
Vp outp 0 dc {vdd} ac 0.5
Vn outn 0 dc {vdd} ac -0.5
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias en ibn_vco ibn_cml ibn_buf ibn_ob ibp_cp ibn_cp vbp vbn vcmc vdd 0 bias
* the bias cell's mirror outputs see their consumers' diodes: a resistor each
* to vss stands for them (the bridge draws no current from the taps)
Rl_vco ibn_vco 0 3k
Rl_cml ibn_cml 0 5k
Rl_buf ibn_buf 0 5k
Rl_ob ibn_ob 0 5k
Vvtp vtp 0 {vdd/2}
Vvtn vtn 0 {vdd/2}
.csparam cs_vdd={vdd}
.control
set num_threads=1
* loop vectors live in the const plot, before any analysis
let w = 2*pi*7.5e9
let vdd2 = cs_vdd/2
let vdv = -0.8
let vcv = vdd2 - 0.25
let dv = 0.02
let a = 0
let b = 0
let cp = 0
let cn = 0
let ct = 0
let c1 = 0
let c2 = 0
let c3 = 0
let c4 = 0
let dcdvd = 0
let dcdvcm = 0
op
let kbp = v(vbp)/v(vdd)
let kbn = v(vbn)/v(vdd)
let kcm = v(vcmc)/v(vdd)
echo "tap_vbp_frac = $&kbp"
echo "tap_vbn_frac = $&kbn"
echo "vcmc_frac = $&kcm"
destroy op1
echo "vd c_half_p_f c_half_n_f c_total_f" > bridge_cv_vd.tsv
echo "vcm c_half_p_f c_half_n_f c_total_f" > bridge_cv_vcm.tsv
* vd sweep at vcm = vdd/2, 0.05 V steps over the pump's +/-0.7 V and a little beyond
while vdv < 0.801
  let a = vdd2 + vdv/2
  let b = vdd2 - vdv/2
  alter vvtp dc = $&a
  alter vvtn dc = $&b
  ac lin 1 7.5e9 7.5e9
  let iap = (v(outp) - v(xbank.xcap.1))/0.055
  let ian = (v(outn) - v(xbank.xcan.1))/0.055
  let ibp = (v(outp) - v(xbank.xcbp.1))/0.055
  let ibn = (v(outn) - v(xbank.xcbn.1))/0.055
  let cp = imag(iap - ian)/(2*w)
  let cn = imag(ibp - ibn)/(2*w)
  let ct = cp + cn
  echo "$&vdv $&cp $&cn $&ct" >> bridge_cv_vd.tsv
  destroy ac1
  let vdv = vdv + 0.05
end
* vcm sweep at vd = 0
while vcv < vdd2 + 0.251
  alter vvtp dc = $&vcv
  alter vvtn dc = $&vcv
  ac lin 1 7.5e9 7.5e9
  let iap = (v(outp) - v(xbank.xcap.1))/0.055
  let ian = (v(outn) - v(xbank.xcan.1))/0.055
  let ibp = (v(outp) - v(xbank.xcbp.1))/0.055
  let ibn = (v(outn) - v(xbank.xcbn.1))/0.055
  let cp = imag(iap - ian)/(2*w)
  let cn = imag(ibp - ibn)/(2*w)
  let ct = cp + cn
  echo "$&vcv $&cp $&cn $&ct" >> bridge_cv_vcm.tsv
  destroy ac1
  let vcv = vcv + 0.025
end
* small-signal slopes at vd = 0, vcm = vdd/2 (+/-20 mV)
let a = vdd2 + dv/2
let b = vdd2 - dv/2
alter vvtp dc = $&a
alter vvtn dc = $&b
ac lin 1 7.5e9 7.5e9
let c1 = imag((v(outp) - v(xbank.xcap.1) - v(outn) + v(xbank.xcan.1)) + (v(outp) - v(xbank.xcbp.1) - v(outn) + v(xbank.xcbn.1)))/0.055/(2*w)
destroy ac1
alter vvtp dc = $&b
alter vvtn dc = $&a
ac lin 1 7.5e9 7.5e9
let c2 = imag((v(outp) - v(xbank.xcap.1) - v(outn) + v(xbank.xcan.1)) + (v(outp) - v(xbank.xcbp.1) - v(outn) + v(xbank.xcbn.1)))/0.055/(2*w)
destroy ac1
let dcdvd = (c1 - c2)/(2*dv)*1e15
alter vvtp dc = $&a
alter vvtn dc = $&a
ac lin 1 7.5e9 7.5e9
let c3 = imag((v(outp) - v(xbank.xcap.1) - v(outn) + v(xbank.xcan.1)) + (v(outp) - v(xbank.xcbp.1) - v(outn) + v(xbank.xcbn.1)))/0.055/(2*w)
destroy ac1
alter vvtp dc = $&b
alter vvtn dc = $&b
ac lin 1 7.5e9 7.5e9
let c4 = imag((v(outp) - v(xbank.xcap.1) - v(outn) + v(xbank.xcan.1)) + (v(outp) - v(xbank.xcbp.1) - v(outn) + v(xbank.xcbn.1)))/0.055/(2*w)
destroy ac1
let dcdvcm = (c3 - c4)/(dv)*1e15
echo "dc_dvd_ff_per_v = $&dcdvd"
echo "dc_dvcm_ff_per_v = $&dcdvcm"
quit
.endc
.end
