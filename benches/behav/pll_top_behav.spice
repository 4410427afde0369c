* pll_top_behav: pll_top with its oscillator and feedback chain behavioural (osc_div30), for
* the loop's settling run (benches/loop_settle.sp); bench only. Same ports as pll_top.
* Transistors from cells/: bias, refbuf, pfd, cp, lf, the bank (the control lines' load:
* its varactor bridge at the band's code, its tank nodes held at vdd through the coil, not
* oscillating, as in benches/pump.sp and lf_params.sp), div2_ref and div4_fb (the logic's
* clocks). The bias's outputs to the oscillator, the /2, cml2cmos and obuf end in diodes
* like their consumers' mirror diodes. ck7g5_p/n and ck3g75 are not driven here.
.subckt pll_top_behav ref_in rstb en pfd_en preset band0 band1 band2 trim0 trim1 ck7g5_p ck7g5_n ck3g75 fb
+ clk_logic fb_mon vdd vss f0=7.5e9 kv=200e6 kcm=0 vd0=0 ph0=0
Xbias   en ibn_vco ibn_cml ibn_buf ibn_ob ibp_cp ibn_cp vbp vbn vcmc vdd vss bias
Xrefbuf ref_in ref vdd vss refbuf
Xpfd    ref fb pfd_en up upb dn dnb vdd vss pfd
Xcp     up upb dn dnb ibp_cp ibn_cp vcmc preset trim1 trim0 vtp vtn vdd vss cp
Xlf     vtp vtn vdd vss lf
Xbank   tkp tkn vtp vtn band0 band1 band2 vbp vbn vdd vss bank
Xcoil   tkp tkn vdd vdd vss coil
Xosc    vtp vtn fb vdd vss osc_div30 f0={f0} kv={kv} kcm={kcm} vd0={vd0} ph0={ph0}
Xdivr   ref rstb clk_logic vdd vss div2_ref
Xdivf   fb rstb fb_mon vdd vss div4_fb
* the bias's other outputs: 200 uA into the oscillator tail's diode (16u/1u), 100 uA into
* each of the /2's, cml2cmos's and obuf's (8u/1u), as benches/pump.sp
XLV ibn_vco ibn_vco vss vss sg13_lv_nmos w=16u l=1u ng=8
XLC ibn_cml ibn_cml vss vss sg13_lv_nmos w=8u l=1u ng=4
XLB ibn_buf ibn_buf vss vss sg13_lv_nmos w=8u l=1u ng=4
XLO ibn_ob ibn_ob vss vss sg13_lv_nmos w=8u l=1u ng=4
* outputs of the behavioural part, not driven: held at vss through 1 Mohm
Rhp ck7g5_p vss 1meg
Rhn ck7g5_n vss 1meg
Rhc ck3g75 vss 1meg
* Estimated wire loads, as pll_top's.
Cw_fb fb vss 30f
Cw_ref ref vss 20f
Cw_vtp vtp vss 40f
Cw_vtn vtn vss 40f
Cw_clk clk_logic vss 40f
Cw_fbm fb_mon vss 40f
.ends pll_top_behav
