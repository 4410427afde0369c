* pll_top: the Yamber-Tx loop, the level above the leaf blocks (included by decks, never
* a listed cell). Logic pins: en, rstb, pfd_en, preset, band0..2, trim0..1 (the pump-current
* trim, page "Pump-current trim") in; clk_logic, fb_mon out.
* pfd_en is the sequencer's release of the loop: the detector is held reset until the
* reference and the dividers run, so that no lone edge latched before release pumps
* charge into the filter (a lone feedback edge held DN on for 3 ns at a release).
* Outputs: ck7g5_p/n (CML 7.5 GHz to the transmitter's 2:1 multiplexer), ck3g75 (CMOS
* 3.75 GHz to the serialiser), fb (250 MHz feedback, for test).
.subckt pll_top ref_in rstb en pfd_en preset band0 band1 band2 trim0 trim1 ck7g5_p ck7g5_n ck3g75 fb
+ clk_logic fb_mon vdd vss
Xbias   en ibn_vco ibn_cml ibn_buf ibn_ob ibp_cp ibn_cp vbp vbn vcmc vdd vss bias
Xrefbuf ref_in ref vdd vss refbuf
Xpfd    ref fb pfd_en up upb dn dnb vdd vss pfd
Xcp     up upb dn dnb ibp_cp ibn_cp vcmc preset trim1 trim0 vtp vtn vdd vss cp
Xlf     vtp vtn vdd vss lf
Xvco    vtp vtn band0 band1 band2 vbp vbn ibn_vco en outp outn vdd vss vco
Xobuf   outp outn ibn_ob ck7g5_p ck7g5_n vdd vss obuf
Xdiv2   outp outn ibn_cml i_p i_n q_p q_n vdd vss div2_cml
Xc2c    i_p i_n ibn_buf ck3g75 vdd vss cml2cmos
Xdiv15  ck3g75 rstb fb vdd vss div15
Xdivr   ref rstb clk_logic vdd vss div2_ref
Xdivf   fb rstb fb_mon vdd vss div4_fb
* Estimated wire loads between blocks (the floorplan puts the oscillator, its buffer and
* the /2 together; pump, filter and detector together; 0.2 fF/um of Metal3-4):
* tank to the /2 and obuf inputs, ~40 um a side (vco.spice holds the wires inside the
* oscillator; the tuning bench carries this run too, so both load the tank alike)
Cw_outp outp vss 8f
Cw_outn outn vss 8f
* /2 I outputs to cml2cmos, ~30 um; Q outputs carry a dummy load equal to cml2cmos's
* input (about 6 fF) and ~30 um of wire
Cw_ip i_p vss 6f
Cw_in i_n vss 6f
Cw_qp q_p vss 12f
Cw_qn q_n vss 12f
* ck3g75 to /15 and out to the serialiser, ~100 um
Cw_ck ck3g75 vss 20f
* fb to the detector and /4, ~150 um across the floorplan
Cw_fb fb vss 30f
* ref from the buffer to the detector and /2, ~100 um
Cw_ref ref vss 20f
* control lines from the pump and filter to the bridge, ~200 um each
Cw_vtp vtp vss 40f
Cw_vtn vtn vss 40f
* logic clocks to the logic, ~200 um
Cw_clk clk_logic vss 40f
Cw_fbm fb_mon vss 40f
.ends pll_top
