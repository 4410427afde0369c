Oscillator tuning: frequency of one band at a list of control voltages, lines on the loop filter
* Parameters (benches/run_deck -p NAME=VALUE):
*   band=B       band code 0..7 (default 3)
*   bands=K      the same points in K bands, band B to B+K-1 (default 1), one after another
*                in this run (the band bits are sources; each point has its own operating
*                point)
*   dvcm=V       control common mode minus vdd/2 (default 0, the tuning curve)
*   vdmax=V      largest |vd| (default 0.7); the points are vdmax times the rows of
*                  -1 -0.7 -0.4 -0.2 0 0.2 0.4 0.7 1 (the nine) that rows= or pts= chooses:
*                  pts=9 (default): all nine
*                  pts=5: -1 -0.4 0 0.4 1 (the ends and the middle)
*                  pts=4: -0.7 -0.2 0.2 0.7 (the rest of the nine)
*                  rows=M (1..511): row i of the nine (i = 0 for -1 .. 8 for +1) when bit i
*                         of M is set, e.g. 257 the ends, 16 the middle, 238 the six rows
*                         between the ends and the middle; rows= overrides pts=
*                vdmax=0 runs the single point vd = vdpt
*   vdpt=V       the single point's vd (default 0)
*   tset, tend   the counting window (default 8 ns to 11.6 ns, below)
*   tset2, tend2 a second counting window in the same run, when tend2 > 0 (default 0: none);
*                the run goes on to the later window's end, and each point prints its
*                second window's figures as tune2, osc2 (push2), as the first's below
*   kicks=N      with a second window (tend2 > 0): N small charge kicks into the tank between
*                the windows, for the oscillator's impulse sensitivity function (ISF; default
*                0: none; tuning.sh's lock-point row and blocks.sh's settled point take 32);
*                qkick=C each (default 10 fC), the first at tkick (default 66 ns), kcyc + 1/N
*                nominal 7.5 GHz cycles apart (kcyc default 16), so the kicks step across the
*                cycle by 1/N of it; mfroz=M frozen points of one cycle (default 32). Below.
*   push=1       supply pushing at vd = vdpt: two points with the supply 30 mV below and
*                above the corner's vdd, the lines' common mode at half of it (as the
*                pump holds them at vcmc), everything else as the tuning points
* Prints per point:  tune <band> <vd_set> <vcm> <freq_hz> <vd> <vcm_meas> <vbp> <vbn>
*                    osc <band> <vd_set> <vcm> <amp_diff_v> <ivdd_a>
*                    push <band> <vd_set> <vdd> <freq_hz> <vd> <vcm_meas> <vbp> <vbn>
*                    (push=1 only, in place of tune)
* (vd_set and vcm: the preset and the nominal common mode; vd = v(vtp) - v(vtn),
* vcm_meas, vbp and vbn: the lines' and the bridge taps' means over the counting window;
* freq 0: no oscillation; ivdd_a: the whole bench's supply current, bias and loads
* included)
*
* The control lines carry the loop filter (cells/lf.spice) and pll_top's 40 fF of wire, as
* in the loop; no source holds them. Each point's operating point puts them at their
* preset, vcm +/- vd_set/2, through 1 Mohm rhigh from a source (18 us with C1, so they
* float during the run, as the loop's preset lines do once the loop bench releases them).
* When the tank starts, the varactors' mean charge lands on the lines' 0.6 pF and on the
* bridge taps: vd jumps some 25-30 mV above the preset and drains into C1 through R over
* about 100 ns, and vbp - vbn drops about 6 mV and comes back as slowly (tt, band 3, preset
* -66.8 mV, one 150 ns run of this deck on the schematic: vd -34.8 / -41.0 / -60.2 /
* -65.0 mV and f 7.50295 / 7.50026 / 7.49465 / 7.49338 GHz over 2-3.5 / 8-11.6 / 52-60 /
* 140-150 ns). So a point stands at the vd its lines hold over its count (their measured
* mean, printed with the taps' and the common mode's), never at its preset: the tuning
* table (benches/tuning.sh) is written on that vd. On the measured vd alone an early count
* still reads the settled oscillator high, by what the taps and the tank have yet to move:
* against the 140-150 ns count of the same run, at each corner's lock point (band 3 at
* tt and ss_hot, band 4 at ff_cold) and with the corner's Kv, 8-11.6 ns reads +1.0 / +0.1
* / +0.2 MHz (tt / ss_hot / ff_cold) and 6-8 ns +1.1 MHz at tt, 52-60 ns +0.1 / -0.2 /
* -0.3 MHz. The table's lock point must read the settled oscillator within 1 MHz
* (blocks.sh's settled check, a 150 ns run counted over 140-150 ns), so tuning.sh counts
* the lock band's two rows either side of its lock point over 52-60 ns, and one more row
* at the lock point itself (the table's straight line between rows 0.21 V apart misses the
* bent curve by up to 1 MHz: ss_hot), 60 ns runs, five times an 11.6 ns one, three a
* table;
* every other row keeps a short window, where an offset of 1-2 MHz moves no row near its
* limit: the bands' ends 2-3.5 ns (range and overlap), the rows between 6-8 ns (the
* curves away from the lock point), the common-mode and supply points 8-11.6 ns (the
* default below: Kcm and pushing, small differences whose drift depends on vcm and vdd,
* read 9 % and 18 % off at 6-8 ns, tt).
*
* The kicks (kicks=N, the ISF; "A general theory of phase noise in electrical oscillators",
* A. Hajimiri and T. H. Lee, IEEE JSSC 1998, the section on the impulse sensitivity
* function): a bench stimulus, a current source from outn into outp that gives N pulses of
* 3.33 mA for 3 ps (10 fC, 1 ps edges). A kick at the swing's peak moves the amplitude,
* which relaxes with a time constant of 0.26 ns (its excess read at successive peaks 7.9,
* 4.9, 2.8, 1.7, 1.0 mV, a ratio of 0.6 a cycle; 2Q/w0 = 0.36 ns with the tank's Rp = 400
* ohm), so the kicks are 16 + 1/32 cycles (2.14 ns, 8 time constants) apart and pllmeasure
* isf reads each kick's phase step from the crossings 1 ns after it (4 time constants) to
* the next. 32 kicks: 66-132 ns, 6 ns after the first window and 8 ns before the second, and
* the cycle sampled at 1/32 (0.2 rad, the pulse's own width) for a 6th-order series with 19
* degrees of freedom left. Linear in q: 10 fC gives at most 21 mrad, 20 fC 43 mrad; Gamma's
* rms 0.712 / 0.714 and its series within 0.023 of each other, 2 % of its peak (0.032 in the
* cycle's one gap between kicks, 1.9-2.5 rad) (tt, band 3, preset -44.83 mV, the lock
* point's row of CI at 99bc501). Neither count moves: over 52-60 ns the count is identical
* with and without kicks (7.5 GHz + 59664.6 Hz, both), over 140-150 ns 4.5 kHz apart (7.5
* GHz less 1.19414 MHz without, 1.19862 MHz with 10 fC, 1.20302 MHz with 20 fC): the kicks
* leave 26 uV on the lines (vd -43.0143 / -43.0407 mV), 6.5 kHz at Kv; at the lines' vd, as
* the settled check reads it, 2 kHz. At ss_hot (band 3, preset +332.92 mV): 52-60 ns
* identical (+203033 Hz), 140-150 ns 3.7 kHz apart (-23917.5 / -27588.5 Hz). At ff_cold
* (band 4, preset +286.3 mV, blocks.sh's own settled point): 52-60 ns identical, 140-150 ns
* the same six digits, the lines 66 uV higher (settled error 13.7 kHz lower). Time: the
* kicks add only their pulses' breakpoints and the files' writing, 235 s against 227 s
* without at tt (both runs side by side on a shared machine, within its spread). Files, with kicks (in the run folder): isf_wave.tsv
* (t_s vdiff_v: v(outp,outn) from 3 ns before the first kick to a spacing after the last),
* isf_kicks.tsv (t_s q_c: each kick's centroid and charge), osc_points.raw / .tsv (the
* frozen points: u and fz_<node>, the nodes that benches/osc_noise.sp holds), and the line
* osc_core_power_w (vdd times the coil centre tap's mean current over 61-65 ns: the tail's).
*
.param band=3 bands=1 dvcm=0 vdmax=0.7 vdpt=0 push=0 pts=9 rows=0 tset=8n tend=11.6n tset2=0 tend2=0
.param kicks=0 qkick=10f tkick=66n kcyc=16 mfroz=32
.csparam cs_kicks={kicks}
.csparam cs_qkick={qkick}
.csparam cs_tkick={tkick}
.csparam cs_kcyc={kcyc}
.csparam cs_mfroz={mfroz}
.csparam cs_tset={tset}
.csparam cs_tend={tend}
.csparam cs_tset2={tset2}
.csparam cs_tend2={tend2}
.csparam cs_pts={pts}
.csparam cs_band={band}
.csparam cs_bands={bands}
.csparam cs_rows={rows}
.csparam cs_vdd={vdd}
.csparam cs_dvcm={dvcm}
.csparam cs_vdmax={vdmax}
.csparam cs_vdpt={vdpt}
.csparam cs_push={push}
*
Xosc vtp vtn b0 b1 b2 vbp vbn ibn_vco en outp outn vdd 0 vco
* supply and enable (the enable follows the supply, as the logic's output does)
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
* Bias: the real cell gives ibn_vco (200 uA), the loads' currents and the bridge
* taps vbp, vbn; its pump outputs feed the pump's diodes' stand-ins (as cp.spice's).
Xbias en ibn_vco ibn_cml ibn_buf ibn_ob ibp_cp ibn_cp vbp vbn vcmc vdd 0 bias
XLP ibp_cp ibp_cp vdd vdd sg13_lv_pmos w=8u l=1u ng=4
XLN ibn_cp ibn_cp 0 0 sg13_lv_nmos w=4u l=1u ng=2
* Band bits: static CMOS levels from the logic (the bank's gate resistors make the pin's
* source impedance immaterial).
Vb0 b0 0 {vdd*(band-2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2 0 {vdd*floor(band/4)}
* Control lines: the loop filter and the lines' wire, preset through 1 Mohm.
Xlf vtp vtn vdd 0 lf
Cw_vtp vtp 0 40f
Cw_vtn vtn 0 40f
Vsp sp 0 {vdd/2+dvcm}
Vsn sn 0 {vdd/2+dvcm}
XRHP sp vtp 0 rhigh w=0.5u l=340u
XRHN sn vtn 0 rhigh w=0.5u l=340u
* Loads of the tank as in pll_top: the real /2, its I outputs into the real cml2cmos and
* /15, its Q outputs into 12 fF (cml2cmos's input and wire); obuf into the multiplexer's
* 40 fF a side; pll_top's wires.
Xdiv2 outp outn ibn_cml i_p i_n q_p q_n vdd 0 div2_cml
Xc2c i_p i_n ibn_buf ck3g75 vdd 0 cml2cmos
Xd15 ck3g75 rstb fb vdd 0 div15
* the /15 leaves reset at 1.5 ns, as in the loop bench (its dynamic nodes start defined)
Vrst rst_src 0 pwl(0 0 1.5n 0 1.55n {vdd})
Rrst rst_src rstb 1k
Cw_ip i_p 0 6f
Cw_in i_n 0 6f
Cw_qp q_p 0 12f
Cw_qn q_n 0 12f
Cw_ck ck3g75 0 20f
Cser ck3g75 0 20f
Cw_fb fb 0 40f
Xobuf outp outn ibn_ob ck_p ck_n vdd 0 obuf
Cl_ckp ck_p 0 40f
Cl_ckn ck_n 0 40f
Cw_outp outp 0 8f
Cw_outn outn 0 8f
* ISF probe (bench stimulus, kicks > 0 only; see the head): a train of `kicks` current
* pulses into outp and out of outn, qkick each (1 ps rise, 2 ps flat, 1 ps fall: 3 ps of
* full current, centroid 2 ps after each start), kcyc + 1/kicks nominal cycles apart
* (7.5 GHz), from tkick on. kicks = 0: no pulse within any run.
Ikick outn outp pulse(0 {kicks > 0 ? qkick/3p : 0} {kicks > 0 ? tkick : 1} 1p 1p 2p
+ {(kcyc + 1/max(kicks,1))/7.5e9} {max(kicks,1)})
* Kick the tank differentially so it starts within a few cycles; the /2's slave latch
* starts set (a symmetric latch can otherwise sit balanced), as in the loop bench.
.ic v(outp)={vdd+0.1} v(outn)={vdd-0.1} v(q_p)={vdd} v(q_n)={vdd-0.4}
.options method=trap rshunt=1e10
.control
set num_threads=1
* 2.4 ps steps, the loop bench's: 50 a cycle up to 8.3 GHz (trapezoidal integration
* lowers an LC tank's frequency by (w h)^2/12, about 0.1 %, alike in both benches).
let tset = cs_tset
let tend = cs_tend
let tset2 = cs_tset2
let tend2 = cs_tend2
let nwin = 1
let tlen = tend
if tend2 > 0
  let nwin = 2
  if tend2 > tend
    let tlen = tend2
  end
end
* the run goes 25.1 ps past the window's end and the count stops at tend: a run that ended
* on tend stopped on a last step of 3e-24 s ("timestep too small", band 4 at vd -0.7 V,
* the ends run at ff_hot, make crossings), and on the extracted bank one that ended 24 ps
* past it (10 steps of 2.4 ps; 12 of the 16 ends points at tt, every band after the first)
* did the same; 25.1 ps, off the step's grid, ran all 16
let trun = tlen + 25.1e-12
* the rows of the nine that pts= or rows= chooses (bit i of the mask: row i)
compose g values (-1) (-0.7) (-0.4) (-0.2) 0 0.2 0.4 0.7 1
let m = cs_rows
if m = 0
  let m = 511
  if cs_pts = 5
    let m = 341
  end
  if cs_pts = 4
    let m = 170
  end
end
let fr = vector(9)
let npt = 0
let i = 0
while i < 9
  if floor(m/(2^i)) - 2*floor(m/(2^(i+1))) = 1
    let fr[npt] = g[i]
    let npt = npt + 1
  end
  let i = i + 1
end
if cs_vdmax = 0
  let npt = 1
end
if cs_push = 1
  let npt = 2
end
* only what the count and the means need are kept (the tank's nodes, the supply current,
* the control lines and the bridge taps)
save outp outn vdd#branch vtp vtn vbp vbn
* with kicks, the oscillator's inner nodes too, for the frozen points (benches/osc_noise.sp)
let kon = 0
if cs_kicks > 0
  if nwin = 2
    let kon = 1
    save xosc.xcore.tail xosc.xcore.bt xosc.xcore.st
    save xosc.xbank.ap xosc.xbank.an xosc.xbank.bp xosc.xbank.bn_
    save xosc.xbank.x0p xosc.xbank.x0n xosc.xbank.x1p xosc.xbank.x1n xosc.xbank.x2p xosc.xbank.x2n
    save xosc.xbank.g0 xosc.xbank.g1 xosc.xbank.g2
    save l.xosc.xcoil.la#branch l.xosc.xcoil.lb#branch
  end
end
let nfail = 0
let kb = 0
while kb < cs_bands
  let bnd = cs_band + kb
  let vb0v = cs_vdd*(bnd - 2*floor(bnd/2))
  let vb1v = cs_vdd*(floor(bnd/2) - 2*floor(bnd/4))
  let vb2v = cs_vdd*floor(bnd/4)
  alter vb0 dc = $&vb0v
  alter vb1 dc = $&vb1v
  alter vb2 dc = $&vb2v
  let k = 0
  while k < npt
    let vddv = cs_vdd
    let vdv = cs_vdmax*fr[k]
    if cs_vdmax = 0
      let vdv = cs_vdpt
    end
    if cs_push = 1
      let vdv = cs_vdpt
      let vddv = cs_vdd + 0.06*k - 0.03
    end
    let vcmv = vddv/2 + cs_dvcm
    let vtpv = vcmv + vdv/2
    let vtnv = vcmv - vdv/2
    alter vdd dc = $&vddv
    alter ven dc = $&vddv
    alter vsp dc = $&vtpv
    alter vsn dc = $&vtnv
    tran 2.4p $&trun 0 2.4p
    let vx = v(outp) - v(outn)
    let n = length(time)
    let s = vx gt 0
    let t0 = time[0,n-2]
    let t1 = time[1,n-1]
    let x0 = vx[0,n-2]
    let x1 = vx[1,n-1]
    let tc = t0 - x0*(t1-t0)/(x1-x0+1e-30)
    let iv = -i(vdd)
    let vtpw = v(vtp)
    let vtnw = v(vtn)
    let vbpw = v(vbp)
    let vbnw = v(vbn)
    * each window (tset-tend, then tset2-tend2 when tend2 > 0) counted and averaged alike
    let jw = 0
    while jw < nwin
      let ta = tset
      let tb = tend
      if jw = 1
        let ta = tset2
        let tb = tend2
      end
      let w = (time ge ta) * (time le tb)
      * rising zero crossings inside the window, linearly interpolated
      let rw = ((s[1,n-1] - s[0,n-2]) gt 0.5) * w[0,n-2]
      let nr = mean(rw)*(n-1)
      let tfirst = vecmin(tc*rw + 1*(1-rw))
      let tlast = vecmax(tc*rw)
      let amp = (vecmax(vx*w) - vecmin(vx*w))/2
      * mean supply current over the window (trapezoid)
      let iw = (iv[0,n-2] + iv[1,n-1])/2*(t1-t0)*w[0,n-2]
      let ivdd = mean(iw)*(n-1)/(tb-ta)
      * the lines' and taps' means over the same window (trapezoid): vd, common mode, vbp, vbn
      let dtw = (t1-t0)*w[0,n-2]/(tb-ta)
      let mtp = mean((vtpw[0,n-2] + vtpw[1,n-1])/2*dtw)*(n-1)
      let mtn = mean((vtnw[0,n-2] + vtnw[1,n-1])/2*dtw)*(n-1)
      let vdm = mtp - mtn
      let vcmm = (mtp + mtn)/2
      let vbpm = mean((vbpw[0,n-2] + vbpw[1,n-1])/2*dtw)*(n-1)
      let vbnm = mean((vbnw[0,n-2] + vbnw[1,n-1])/2*dtw)*(n-1)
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
        echo "osc_tune: no oscillation at band $&bnd vd $&vdv (window $&ta to $&tb s)"
      end
      * with two windows, each count again to the hertz (its offset from 7.5 GHz: the tune
      * lines keep six digits, 10 kHz), for the check that the kicks move neither count
      if nwin = 2
        let fwo = fosc - 7.5e9
        let jw1 = jw + 1
        echo "fwin $&jw1 $&fwo"
      end
      if jw = 0
        if cs_push = 1
          echo "push $&bnd $&vdv $&vddv $&fosc $&vdm $&vcmm $&vbpm $&vbnm"
        else
          echo "tune $&bnd $&vdv $&vcmv $&fosc $&vdm $&vcmm $&vbpm $&vbnm"
        end
        echo "osc $&bnd $&vdv $&vcmv $&amp $&ivdd"
      else
        if cs_push = 1
          echo "push2 $&bnd $&vdv $&vddv $&fosc $&vdm $&vcmm $&vbpm $&vbnm"
        else
          echo "tune2 $&bnd $&vdv $&vcmv $&fosc $&vdm $&vcmm $&vbpm $&vbnm"
        end
        echo "osc2 $&bnd $&vdv $&vcmv $&amp $&ivdd"
      end
      let jw = jw + 1
    end
    if kon = 1
      * ---- ISF and frozen points (first point of the run only)
      * the cycle: rising crossings over tend + 1 ns to tkick - 1 ns (relaxed, before the kicks)
      let ta = tend + 1e-9
      let tb = cs_tkick - 1e-9
      let w = (time ge ta) * (time le tb)
      let rw = ((s[1,n-1] - s[0,n-2]) gt 0.5) * w[0,n-2]
      let nr = mean(rw)*(n-1)
      let tfirst = vecmin(tc*rw + 1*(1-rw))
      let tlast = vecmax(tc*rw)
      let tcyc = (tlast - tfirst)/(nr - 1)
      * the core's supply current over the same window: what the coil's centre tap gives the
      * tank (La written from outp inward, Lb inward to outn: the circulating current
      * cancels in i(Lb) - i(La)), the tail's current; core power = vdd times it
      let icc = i(l.xosc.xcoil.lb) - i(l.xosc.xcoil.la)
      let icw = (icc[0,n-2] + icc[1,n-1])/2*(t1-t0)*w[0,n-2]
      let icore = mean(icw)*(n-1)/(tb-ta)
      let pcore = icore*cs_vdd
      * mfroz points of the cycle that starts at the window's first rising crossing, at
      * u = m/mfroz of it (the phase x = 2 pi (u + 3/4): 3 pi/2 at the rising crossing of
      * v(outp,outn), as cos x); each node linearly interpolated between time points
      let mf = cs_mfroz
      let fu = vector(mf)/mf
      let fj = vector(mf)
      let fa = vector(mf)
      let m = 0
      while m < mf
        let tm = tfirst + fu[m]*tcyc
        let jj = floor(mean(time lt tm)*n + 0.5) - 1
        let fj[m] = jj
        let fa[m] = (tm - time[jj])/(time[jj+1] - time[jj])
        let m = m + 1
      end
      * fz_<node>, named by the node within its cell (the same interpolation, three cells)
      foreach nd outp outn vtp vtn vbp vbn
        let src = v($nd)
        let fz = vector(mf)
        let m = 0
        while m < mf
          let jj = fj[m]
          let fz[m] = src[jj] + fa[m]*(src[jj+1] - src[jj])
          let m = m + 1
        end
        let fz_$nd = fz
      end
      foreach nd tail bt st
        let src = v(xosc.xcore.$nd)
        let fz = vector(mf)
        let m = 0
        while m < mf
          let jj = fj[m]
          let fz[m] = src[jj] + fa[m]*(src[jj+1] - src[jj])
          let m = m + 1
        end
        let fz_$nd = fz
      end
      foreach nd ap an bp bn_ x0p x0n x1p x1n x2p x2n g0 g1 g2
        let src = v(xosc.xbank.$nd)
        let fz = vector(mf)
        let m = 0
        while m < mf
          let jj = fj[m]
          let fz[m] = src[jj] + fa[m]*(src[jj+1] - src[jj])
          let m = m + 1
        end
        let fz_$nd = fz
      end
      * the kick span's tank voltage, 3 ns before the first kick to a spacing after the last
      let tkp = (cs_kcyc + 1/cs_kicks)/7.5e9
      let tw0 = cs_tkick - 3e-9
      let tw1 = cs_tkick + cs_kicks*tkp
      let i0 = floor(mean(time lt tw0)*n + 0.5)
      let i1 = floor(mean(time lt tw1)*n + 0.5)
      let kt = time[i0,i1]
      let kv = vx[i0,i1]
      let kn = vector(cs_kicks)
      let tk = cs_tkick + 2e-12 + kn*tkp
      let qk = kn*0 + cs_qkick
      set tp = $curplot
      setplot new
      * frozen points: osc_points.raw (ascii, for benches/osc_noise.sp) and osc_points.tsv
      let u = {$tp}.fu
      foreach nd outp outn vtp vtn vbp vbn tail bt st ap an bp bn_ x0p x0n x1p x1n x2p x2n g0 g1 g2
        let fz_$nd = {$tp}.fz_$nd
      end
      set filetype=ascii
      write osc_points.raw
      wrdata osc_points.tsv fz_outp fz_outn fz_tail
      setplot new
      * the kicks: centroid time (s) and charge (C), one a row
      let t_s = {$tp}.tk
      let q_c = {$tp}.qk
      wrdata isf_kicks.tsv q_c
      setplot new
      * the differential tank voltage over the kick span, every time point
      let t_s = {$tp}.kt
      let vdiff_v = {$tp}.kv
      wrdata isf_wave.tsv vdiff_v
      setplot $tp
      echo "isf_files kicks $&cs_kicks qkick $&cs_qkick period $&tcyc"
      echo "osc_core_power_w = $&pcore"
    end
    let kon = 0
    destroy all
    let k = k + 1
  end
  let kb = kb + 1
end
echo "osc_tune_failures = $&nfail"
quit
.endc
.end
