Oscillator tuning: frequency of one band at a list of control voltages
* Parameters (benches/run_deck -p NAME=VALUE):
*   band=B       band code 0..7 (default 3)
*   dvcm=V       control common mode minus vdd/2 (default 0, the tuning curve)
*   vdmax=V      largest |vd| (default 0.7); the points are vdmax * (-1 -0.7 -0.4
*                -0.2 0 0.2 0.4 0.7 1); vdmax=0 runs the single point vd = vdpt
*   vdpt=V       the single point's vd (default 0)
* Prints per point:  tune <band> <vd> <vcm> <freq_hz>   (freq 0: no oscillation)
*                    osc <band> <vd> <vcm> <amp_diff_v> <ivdd_a>
* (ivdd_a: the whole bench's supply current, bias and loads included)
*
.param band=3 dvcm=0 vdmax=0.7 vdpt=0
.csparam cs_band={band}
.csparam cs_vcm={vdd/2+dvcm}
.csparam cs_vdmax={vdmax}
.csparam cs_vdpt={vdpt}
*
Xosc vtp vtn b0 b1 b2 vbp vbn ibn_vco en outp outn vdd 0 vco
* supply and enable
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
* Bias: the real cell gives ibn_vco (200 uA), the loads' currents and the bridge
* taps vbp, vbn from its rppd string; its pump outputs are unused here.
Xbias en ibn_vco ibn_cml ibn_buf ibn_ob ibp_cp ibn_cp vbp vbn vcmc vdd 0 bias
* Band bits: static CMOS levels from the logic.
Vb0 b0 0 {vdd*(band-2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2 0 {vdd*floor(band/4)}
* Control lines: the pump and filter hold them; set in .control per point.
Vvtp vtp 0 {vdd/2+dvcm}
Vvtn vtn 0 {vdd/2+dvcm}
* Loads of the tank: the real /2 and output buffer.  The /2's outputs carry
* cml2cmos's input (I) and its dummy (Q), about 6 fF each, and 6 fF of wire;
* obuf drives the multiplexer's 40 fF a side.
Xdiv2 outp outn ibn_cml i_p i_n q_p q_n vdd 0 div2_cml
Cl_ip i_p 0 12f
Cl_in i_n 0 12f
Cl_qp q_p 0 12f
Cl_qn q_n 0 12f
Xobuf outp outn ibn_ob ck_p ck_n vdd 0 obuf
Cl_ckp ck_p 0 40f
Cl_ckn ck_n 0 40f
* estimated wire load: pll_top's tank run to the /2 and obuf (8 fF a side there)
Cw_outp outp 0 8f
Cw_outn outn 0 8f
* Kick the tank differentially so it starts within a few cycles.
.ic v(outp)={vdd+0.1} v(outn)={vdd-0.1}
.options method=trap
.control
set num_threads=1
* 2.4 ps steps: 50 a cycle up to 8.3 GHz.  The tank starts within 1 ns and the
* bridge nodes (5 kohm, 1.75 ns) settle by 2 ns: counting over 2-3.6 ns (12
* cycles) or over 6-8 ns gave frequencies within 2 MHz of each other (band 3, tt).
* The single point (vdmax = 0, for the common-mode gain, where 50 mV steps move
* the frequency by well under 1 MHz) counts over 6-8 ns.
let tset = 2e-9
let tend = 3.6e-9
compose fr values (-1) (-0.7) (-0.4) (-0.2) 0 0.2 0.4 0.7 1
let npt = length(fr)
if cs_vdmax = 0
  let npt = 1
  let tset = 6e-9
  let tend = 8e-9
end
let nfail = 0
let k = 0
while k < npt
  let vdv = cs_vdmax*fr[k]
  if npt = 1
    let vdv = cs_vdpt
  end
  let vtpv = cs_vcm + vdv/2
  let vtnv = cs_vcm - vdv/2
  alter vvtp dc = $&vtpv
  alter vvtn dc = $&vtnv
  tran 2.4p $&tend 0 2.4p
  let vx = v(outp) - v(outn)
  let n = length(time)
  let w = time ge tset
  let s = vx gt 0
  let t0 = time[0,n-2]
  let t1 = time[1,n-1]
  let x0 = vx[0,n-2]
  let x1 = vx[1,n-1]
  * rising zero crossings inside the window, linearly interpolated
  let rw = ((s[1,n-1] - s[0,n-2]) gt 0.5) * w[0,n-2]
  let nr = mean(rw)*(n-1)
  let tc = t0 - x0*(t1-t0)/(x1-x0+1e-30)
  let tfirst = vecmin(tc*rw + 1*(1-rw))
  let tlast = vecmax(tc*rw)
  let amp = (vecmax(vx*w) - vecmin(vx*w))/2
  * mean supply current over the window (trapezoid)
  let iv = -i(vdd)
  let iw = (iv[0,n-2] + iv[1,n-1])/2*(t1-t0)*w[0,n-2]
  let ivdd = mean(iw)*(n-1)/(tend-tset)
  let fosc = 0
  if nr >= 6
    if tlast > tfirst
      let fosc = (nr-1)/(tlast-tfirst)
    end
  end
  if amp < 0.05
    let fosc = 0
  end
  if fosc = 0
    let nfail = nfail + 1
    echo "osc_tune: no oscillation at band $&cs_band vd $&vdv"
  end
  echo "tune $&cs_band $&vdv $&cs_vcm $&fosc"
  echo "osc $&cs_band $&vdv $&cs_vcm $&amp $&ivdd"
  destroy all
  let k = k + 1
end
echo "osc_tune_failures = $&nfail"
quit
.endc
.end
