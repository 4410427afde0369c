Pump: static phase error by search, up/dn overlap and up/down mismatch at one control voltage
* Blocks: bias, pfd, cp, lf, refbuf, div2_ref, div4_fb, and the oscillator's bank and coil as
* the lines' load.
* ref: a 250 MHz pulse source with 50 ps edges through 50 ohm into the real refbuf, whose
* ref drives pfd and the real div2_ref. fb: the same source through 50 ohm into a copy of
* div15's output stages, loaded by pfd and the real div4_fb. Both carry pll_top's wires.
* Lines: lf, the bank of the oscillator at band `band` (its varactor bridge on vtp and vtn,
* its tank nodes held at VDD through the coil, its taps vbp and vbn from the bias), and
* the lines' run to the oscillator (40 fF a line, as in pll_top).
* Parameters (benches/run_deck -p NAME=VALUE):
*   vd0    vtp - vtn at which the lines and both C1 are preset (V, default 0)
*   band   the bank's band code (default 3)
* A run presets the lines and C1 at vcmc +/- vd0/2 (initial conditions, pump not preset),
* holds the detector reset (en low) until 2 ns, and follows vd = v(vtp) - v(vtn) sampled
* 1.5 ns before the ref edges at 13 and 29 ns (cycles 3 and 7), clear of the pulses: the
* net charge per reference cycle is the slope of vd per cycle (mV a cycle).
* Search. fb lags ref by dt_ps at the sources (fb minus ref); the slope rises with dt_ps,
* with one gain above the balance (up longer) and another below it (dn longer).
*   run A (12 ns): the two inputs' VDD/2 crossings at pfd give the offset dB that aligns
*     them; run B at dB; a first balance estimate R from B's slope and a gain of
*     0.035 mV/ps; runs at R and R +/- 20 ps (moved along their secant, at most three
*     times, until R +/- 20 ps bracket the balance).
*   The balance is the zero between R and the neighbour of the other sign; the up gain is
*   (s(R+20) - s(R))/20, the down gain (s(R) - s(R-20))/20.
* static_phase_error_ps is fb minus ref at pfd's inputs at the balance (the source offset
* plus the two input paths' skew, measured in run B); updn_mismatch_pct =
* 200 (gup - gdn)/(gup + gdn), the up against the down differential current. Overlap (both
* up and dn above VDD/2), power and the common mode are taken in run B, cycle 6.
* Steps: 5 ps at most (10 ps moved the mismatch by 2.5 %, 2.5 ps by 0.4 %, tt).
.param dt_ps=0 vd0=0 band=3
.param tref=4n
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
* fb: div15's last stages as drawn there: the flop C5's output stage (PMOS 2.4u, two
* stacked NMOS 1.2u, one of them the clock's, held on) and the three tapered output
* inverters (1.6u/0.8u, 4u/2u, 8u/4u), with div15's 1.5 fF of internal wire; two kit
* inverters bring the source's edge to the flop's input. Loads: pfd and the real div4_fb (its reset released).
Xf1 f1 f0 vdd 0 sg13g2_inv_1
Xf2 f2 f1 vdd 0 sg13g2_inv_1
XMc5p c5 f2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
XMc5c c5 vdd n_c5 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
XMc5n n_c5 f2 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
XMf1p fb1 c5 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XMf1n fb1 c5 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
XMf2p fb2 fb1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMf2n fb2 fb1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XMfbp fb fb2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMfbn fb fb2 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
Cw_fbi fb 0 1.5f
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
XC up upb dn dnb ibp_cp ibn_cp vcmc preset vtp vtn vddc 0 cp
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
* 10 Gohm from every node to ground (rshunt): at the crossing ss_cold (-40 C, 1.14 V, slow
* devices) the operating point failed (gmin and source stepping, then 'timestep too small'
* at vcmc) without it, as the loop deck's did at ff_cold; it adds 0.1 nA at 1 V.
.options method=trap rshunt=1e10
.csparam cs_vd0={vd0}
.control
set noaskquit
set num_threads=1
* Each run makes a new plot, so results are carried in control variables (set).
* Every measure starts from a sentinel; a run whose measures stay at it sets okp = 0.
set okp = 1
* ---- run A: input skew at dt = 0 (cycle 3)
alterparam dt_ps = 0
reset
tran 2p 12n 0 5p
let tre = 0
let tfe = 1
meas tran tre when v(ref)=v(vcmc) rise=3
meas tran tfe when v(fb)=v(vcmc) rise=3
let db = (tre - tfe)*1e12
let okp = (abs(db) lt 400)
set okp = $&okp
set db = $&db
* ---- runs B, R, U, W: the slope at dt (mV a cycle, cycles 3 to 7) into variable sl
set kr = 0
set dtnext = $db
set niter = 0
set done = 0
while $done eq 0
  alterparam dt_ps = $dtnext
  reset
  tran 2p 29.003n 0 5p
  let pa = 1e3
  let na = 1e3
  let pb = 1e3
  let nb = 1e3
  meas tran pa find v(vtp) at=11.5n
  meas tran na find v(vtn) at=11.5n
  meas tran pb find v(vtp) at=27.5n
  meas tran nb find v(vtn) at=27.5n
  let okr = (abs(pa) lt 2)*(abs(na) lt 2)*(abs(pb) lt 2)*(abs(nb) lt 2)
  let okp = $okp*okr
  set okp = $&okp
  let sl = ((pb-nb)-(pa-na))/4*1e3
  if $kr eq 0
    set sb = $&sl
    * up/dn overlap (cycle 6), input skew, power and common mode at B
    let tur = 1
    let tdr = 1
    let tuf = 0
    let tdf = 0
    meas tran tur when v(up)=0.6 rise=6
    meas tran tdr when v(dn)=0.6 rise=6
    meas tran tuf when v(up)=0.6 fall=6
    meas tran tdf when v(dn)=0.6 fall=6
    let tre = 0
    let tfe = 1
    meas tran tre when v(ref)=v(vcmc) rise=6
    meas tran tfe when v(fb)=v(vcmc) rise=6
    let vsup = 0
    let ipc = 1
    let ipd = 1
    let vcm = 0
    meas tran vsup avg v(vdd) from=11n to=27n
    meas tran ipc avg i(Vdc) from=11n to=27n
    meas tran ipd avg i(Vdp) from=11n to=27n
    meas tran vcm avg v(vcmc) from=11n to=27n
    let okb = (tfe gt tre-100p)*(tfe lt tre+200p)*(tuf gt tur)*(tdf gt tdr)*(vsup gt 1)*(vcm gt 0.4)*(ipc lt 0)*(ipd lt 0)
    let okp = $okp*okb
    set okp = $&okp
    let ovl = (min(tuf,tdf) - max(tur,tdr))*1e12
    let cme = ((pb+nb)/2 - vcm)*1e3
    let ppump = -ipc*vsup*1e3
    let ppfd = -ipd*vsup*1e3
    let skw = (tfe - tre)*1e12 - $db
    set skw = $&skw
    set ovl = $&ovl
    set cme = $&cme
    set ppump = $&ppump
    set ppfd = $&ppfd
    let rr = $db - sl/0.035
    set rr = $&rr
    set dtnext = $rr
    set kr = 1
  else
    if $kr eq 1
      set sr = $&sl
      let du = $rr + 20
      set dtnext = $&du
      set kr = 2
    else
      if $kr eq 2
        set su = $&sl
        let dw = $rr - 20
        set dtnext = $&dw
        set kr = 3
      else
        set sw = $&sl
        let brk = ($su gt 0)*($sw lt 0)
        if brk gt 0
          set done = 1
        else
          * not bracketed: move R along the secant through R +/- 20 ps
          let g = ($su - $sw)/40
          if g le 0
            let g = 0.035
          end
          let rn = $rr - $sr/g
          set rr = $&rn
          set dtnext = $rr
          set kr = 1
          let ni = $niter + 1
          set niter = $&ni
          if $niter gt 3
            set done = 1
          end
        end
      end
    end
  end
end
* ---- the balance and the two gains
let sr = $sr
let su = $su
let sw = $sw
let rr = $rr
if sr gt 0
  let dfin = rr - sr*20/(sr - sw)
else
  let dfin = rr - sr*20/(su - sr)
end
let gup = (su - sr)/20
let gdn = (sr - sw)/20
let okf = $okp*(gup gt 0)*(gdn gt 0)*(su gt 0)*(sw lt 0)
* static phase error at pfd's inputs (fb minus ref): the source offset plus the skew of
* the two input paths
let vd0 = cs_vd0
let input_skew_ps = $skw
let static_phase_error_ps = dfin + input_skew_ps
let overlap_ps = $ovl
let updn_mismatch_pct = 200*(gup-gdn)/(gup+gdn)
let cm_error_mv = $cme
let pump_power_mw = $ppump
let pfd_power_mw = $ppfd
* a failed measure or an incomplete search: the figures are replaced by an impossible value
if okf lt 0.5
  echo pump: a measure failed or the search did not bracket the balance
  let static_phase_error_ps = 1e6
  let overlap_ps = 1e6
  let updn_mismatch_pct = 1e6
end
print vd0 rr sr su sw gup gdn input_skew_ps
print static_phase_error_ps overlap_ps updn_mismatch_pct
print cm_error_mv pump_power_mw pfd_power_mw
quit
.endc
.end
