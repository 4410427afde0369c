* bias: beta-multiplier current reference with start-up, the pump's V/R current and the
* matched rppd string (vbp, vcmc, vbn).
*  - ibn_vco (200 uA), ibn_cml, ibn_buf, ibn_ob (100 uA each) are PMOS mirror outputs of a
*    25 uA beta multiplier; each consumer's diode-connected NMOS sinks its current.
*  - ibn_cp sources 22.4 uA into the pump's NMOS diode, ibp_cp sinks 22.4 uA from the
*    pump's PMOS diode. Both copy I = vcmc/R_ref = (VDD/2)/R_ref: a 5-transistor OTA forces vcmc
*    across R_ref (rppd, w = 1 um like the filter's R), so Icp*R_filter is a ratio of like
*    resistors times VDD/2.
*  - One rppd string vdd-Ra-vbp-Rb-vcmc-Rb-vbn-Ra-vss sets vcmc = VDD/2 and the bridge taps
*    vbp, vbn symmetric about it. Thevenin resistance at vcmc is Rs/4 = 2.0 kohm (string
*    current 150 uA); the pump's CMFB loads vcmc with gates only, and the 2 pF decoupling
*    holds it during the preset switches' charge transfer.
*  - en low: the multiplier, the OTA, all mirrors and the string are off (no static
*    current); the start-up restarts the multiplier when en rises.
.subckt bias en ibn_vco ibn_cml ibn_buf ibn_ob ibp_cp ibn_cp vbp vbn vcmc vdd vss
.param ra_l=8.6u rb_l=21.46u rs_l=40.4u

* ---------------------------------------------------------------------------------------
* Bridge tap string: THE ONE PLACE for its segment sizes (the oscillator's taps).
* All segments rppd w = 2 um (one width, so the ratios hold over corners); rppd at w = 2 um
* is 129.2 ohm/um * l + 27 ohm heads at tt.
*   Ra (ra_l, vdd-vbp and vbn-vss) with the string switch, Rb (rb_l, vbp-vcmc, vcmc-vbn):
*   2*(Ra+Rb) = 8 kohm, 150 uA. vcmc = VDD/2 by symmetry; vbp = VDD - Va, vbn = Va with
*   Va/VDD = Ra/(2Ra+2Rb). ra_l = 8.6 um, rb_l = 21.46 um give vbp = 0.851*VDD,
*   vbn = 0.150*VDD, vcmc = 0.500*VDD at tt (benches/pump_bias.sp).
*   To move the taps, change ra_l and rb_l only, keeping ra_l + rb_l = 30.06 um.
*   (ra_l, rb_l in the .param line under .subckt)
XRA1 stop vbp vss rppd w=2u l={ra_l}
XRB1 vbp vcmc vss rppd w=2u l={rb_l}
XRB2 vcmc vbn vss rppd w=2u l={rb_l}
XRA2 vbn sbot vss rppd w=2u l={ra_l}
* ---------------------------------------------------------------------------------------
* String switches: wide, because their Ron adds to Ra; sized so the two Ron match
* (vcmc/VDD = 0.5002 tt, 0.5003 ss_hot, 0.5007 ff_cold, benches/pump_bias.sp).
XSWP stop enb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8
XSWN sbot en vss vss sg13_lv_nmos w=12u l=0.13u ng=4
* Decoupling: vcmc 2 pF (absorbs the preset's common-mode charge; 2 kohm x 2 pF = 4 ns),
* vbp and vbn 1 pF each (tap noise to the bridge above the string's 2-3 kohm).
XCCM vcmc vss cap_cmim w=36.5u l=36.5u
XCBP vbp vss cap_cmim w=25.8u l=25.8u
XCBN vbn vss cap_cmim w=25.8u l=25.8u

* Enable inverter: drives only switch gates, minimum size.
XIP enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XIN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u

* Beta multiplier, 25 uA a branch. L = 1 um everywhere for mirror accuracy (lambda).
* MN2 is K = 4 units of MN1: I = 2/(un*Cox*(W/L)*Rs^2)*(1-1/sqrt(K))^2; hand value
* Rs = 5.8 kohm from un*Cox = 300 uA/V^2; Rs = 5.25 kohm (rs_l = 40.4 um) sets 25 uA a
* branch at tt in benches/pump_bias.sp.
XMN1 vnb vnb vss vss sg13_lv_nmos w=2u l=1u ng=1
XMN2 vpb vnb rs vss sg13_lv_nmos w=8u l=1u ng=4
XRS rs vss vss rppd w=2u l={rs_l}
* PMOS unit 8u/1u (ng = 4): Vsg 0.62 V at 25 uA, so outputs comply to vdd - 0.3 V.
XMP1 vnb vpb vdd vdd sg13_lv_pmos w=8u l=1u ng=4
XMP2 vpb vpb vdd vdd sg13_lv_pmos w=8u l=1u ng=4
* Start-up: with the loop dead (vnb = 0) the weak pull-up lifts s and MST injects current
* into vnb; once vnb conducts, MS1 holds s near vss (pull-up 1 uA against MS1) and MST is
* off. MSU is gated by enb, so en low leaves no static current.
XMSU s enb vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1
XMS1 s vnb vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XMST vdd s vnb vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* Off state: vnb and s to vss, vpb and the OTA output to vdd (minimum L: switches).
XOFN vnb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XOFS s enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XOFP vpb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XOFG og en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* Mirror outputs: PMOS units of XMP1 (8u/1u at 25 uA each).
XMOV ibn_vco vpb vdd vdd sg13_lv_pmos w=64u l=1u ng=32
XMOC ibn_cml vpb vdd vdd sg13_lv_pmos w=32u l=1u ng=16
XMOB ibn_buf vpb vdd vdd sg13_lv_pmos w=32u l=1u ng=16
XMOO ibn_ob vpb vdd vdd sg13_lv_pmos w=32u l=1u ng=16

* Pump current: OTA forces node r = vcmc; R_ref carries vcmc/R_ref = 22.4 uA.
* 22.4 uA, not the plan's 26: the oscillator's Kv at lock is 186 / 264 / 273 MHz/V
* (ss_hot / tt / ff_cold), not 200, and the third-order hand calculation puts the
* bandwidth at 2.3 / 3.4 / 3.5 MHz with 22.4 uA (26 uA: 2.7 / 3.9 / 4.1 MHz, over 3.9).
* R_ref = 26.9 kohm: rppd w = 1 um (the filter's width), 258.4 ohm/um + 54 ohm heads.
XRREF r vss vss rppd w=1u l=103.9u
* OTA tail 6 uA (MN1 mirror, 1/4 width); pair 4u/1u in weak inversion (Vgs 0.31 V) leaves
* the tail 0.29 V at vcmc = 0.6 V. Output og rises with r (feedback through PMOS MR).
XOT ot vnb vss vss sg13_lv_nmos w=0.5u l=1u ng=1
XOA1 oa r ot vss sg13_lv_nmos w=4u l=1u ng=2
XOA2 og vcmc ot vss sg13_lv_nmos w=4u l=1u ng=2
XOL1 oa oa vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XOL2 og oa vdd vdd sg13_lv_pmos w=2u l=1u ng=1
* Compensation: 2 pF from og to vdd sets the dominant pole (loop unity gain ~ 20 MHz,
* node r pole at 140 MHz) and keeps the PMOS Vsg on supply steps.
XCOG og vdd cap_cmim w=36.5u l=36.5u
* MR and its copies: 16u/2u (ng = 8), Vsg 0.62 V at 26 uA; L = 2 um because their Vsd
* differ (0.6 V at MR, 0.75 V at ibn_cp): the copy error is 1 % (ibn_cp sets the pump's Icp).
XMR r og vdd vdd sg13_lv_pmos w=16u l=2u ng=8
XMPN ibn_cp og vdd vdd sg13_lv_pmos w=16u l=2u ng=8
XMPP nd og vdd vdd sg13_lv_pmos w=16u l=2u ng=8
* NMOS mirror for the sinking output: 8u/2u, Vgs 0.45 V at 26 uA (the pump's CMFB trims its
* PMOS sources, so ibp_cp only starts them).
XMND nd nd vss vss sg13_lv_nmos w=8u l=2u ng=4
XMNP ibp_cp nd vss vss sg13_lv_nmos w=8u l=2u ng=4

* Estimated wire loads (routes to the consumers, ~0.1 fF/um).
Cw_ibn_vco ibn_vco vss 15f
Cw_ibn_cml ibn_cml vss 10f
Cw_ibn_buf ibn_buf vss 10f
Cw_ibn_ob ibn_ob vss 10f
Cw_ibp_cp ibp_cp vss 5f
Cw_ibn_cp ibn_cp vss 5f
Cw_vcmc vcmc vss 10f
Cw_vbp vbp vss 15f
Cw_vbn vbn vss 15f
.ends bias
