Yamber-Tx transistor loop: an automatic release after a band change, on transistors alone
* Every analog block is transistors (cells/pll_top.spice). The pins do what the logic does
* when the band search keeps a code other than the last one it counted (design review E4;
* at ff_cold it counts band 3 last and keeps band 4, 011 -> 100, all three bits at once):
* the lines preset at vcmc (vd = 0) and the detector held from t = 0; the band switches from
* band_from to band_to at tband, a reference falling edge (the logic's pins change on
* clk_logic's rising edges, which fall on the reference's falling edges); the detector is
* released, the preset let go and the trim code the release takes set hold later (the
* logic's 3 clk_logic cycles, 24 ns). The tank's cycles in each of ten feedback cycles from
* the band's change through the release must be 30 (build/bin/pllmeasure tr10 --from tband).
* Parameters (after the deck's body, by run_deck -p):
*   band_from, band_to   the last code counted and the kept code (0..7)
*   trim0c, trim_rel     the trim code before the release (1, out of reset) and at it (0-3)
*   tref0  first reference edge at ref_in (s)    tband  the band's change (s)
*   hold   the band's hold before the release (s) trst   release of the dividers' reset (s)
*   tstop  end of the run (s)
* Writes band_release.txt (the detector's inputs, the lines, the tank).
.param band_from=3 band_to=4 trim0c=1 trim_rel=2 tref0=2n tband=20n hold=24n trst=1.5n tstop=64n
X1 ref_in rstb en pfd_en preset band0 band1 band2 trim0 trim1 ck7g5_p ck7g5_n ck3g75 fb clk_logic fb_mon
+ vdd 0 pll_top
* Supply.
Vdd vdd 0 {vdd}
* Reference: 250 MHz from the board through 50 ohm, 50 ps edges; held low until tref0.
Vref ref_src 0 pulse(0 {vdd} {tref0} 50p 50p 1.95n 4n)
Rref ref_src ref_in 50
* Logic pins through a small kit driver's 1 kohm, 50 ps edges: enabled; dividers out of
* reset from trst; the band from band_from to band_to at tband; the detector released and
* the preset let go at tband + hold.
Ven en_src 0 {vdd}
Ren en_src en 1k
Vrst rst_src 0 pwl(0 0 {trst} 0 {trst+50p} {vdd})
Rrst rst_src rstb 1k
Vpen pen_src 0 pwl(0 0 {tband+hold} 0 {tband+hold+50p} {vdd})
Rpen pen_src pfd_en 1k
Vpre pre_src 0 pwl(0 {vdd} {tband+hold} {vdd} {tband+hold+50p} 0)
Rpre pre_src preset 1k
.param bf0={band_from-2*floor(band_from/2)} bf1={floor(band_from/2)-2*floor(band_from/4)} bf2={floor(band_from/4)}
.param bt0={band_to-2*floor(band_to/2)} bt1={floor(band_to/2)-2*floor(band_to/4)} bt2={floor(band_to/4)}
Vb0 b0_src 0 pwl(0 {vdd*bf0} {tband} {vdd*bf0} {tband+50p} {vdd*bt0})
Vb1 b1_src 0 pwl(0 {vdd*bf1} {tband} {vdd*bf1} {tband+50p} {vdd*bt1})
Vb2 b2_src 0 pwl(0 {vdd*bf2} {tband} {vdd*bf2} {tband+50p} {vdd*bt2})
Rb0 b0_src band0 1k
Rb1 b1_src band1 1k
Rb2 b2_src band2 1k
* the trim code: trim0c until the release, trim_rel from it (the logic sets it on that edge)
.param tc0={trim0c-2*floor(trim0c/2)} tc1={floor(trim0c/2)} tr0={trim_rel-2*floor(trim_rel/2)} tr1={floor(trim_rel/2)}
Vt0 t0_src 0 pwl(0 {vdd*tc0} {tband+hold} {vdd*tc0} {tband+hold+50p} {vdd*tr0})
Vt1 t1_src 0 pwl(0 {vdd*tc1} {tband+hold} {vdd*tc1} {tband+hold+50p} {vdd*tr1})
Rt0 t0_src trim0 1k
Rt1 t1_src trim1 1k
* Loads as in the settling run (benches/loop.sp).
Cmux_p ck7g5_p 0 40f
Cmux_n ck7g5_n 0 40f
Cser ck3g75 0 20f
Clog_c clk_logic 0 10f
Clog_m fb_mon 0 10f
* Lines at vcmc (the preset), tank kick and the /2's start state as in the settling run.
.ic v(x1.vtp)={vdd/2} v(x1.vtn)={vdd/2}
+ v(x1.xlf.zp)={vdd/2} v(x1.xlf.zn)={vdd/2}
+ v(x1.outp)={vdd+0.1} v(x1.outn)={vdd-0.1}
+ v(x1.q_p)={vdd} v(x1.q_n)={vdd-0.4}
.options method=trap rshunt=1e10
.csparam cs_tstop={tstop}
.save v(x1.ref) v(fb) v(x1.vtp) v(x1.vtn) v(x1.outp) v(x1.outn)
.control
set num_threads=1
* 2.4 ps steps, as the tuning bench: 50 a cycle up to 8.3 GHz.
tran 2.4p $&cs_tstop 0 2.4p
wrdata band_release.txt v(x1.ref) v(fb) v(x1.vtp) v(x1.vtn) v(x1.outp) v(x1.outn)
rusage all
quit
.endc
.end
