* bias: beta-multiplier current reference with start-up, a threshold-over-rppd current
* Iv, the pump's V/R current, the matched rppd string (vcmc) and the bridge taps (vbp, vbn).
*  - ibn_vco (216 uA) and ibn_cml (125 uA) are copies of Iv (x/Rv, a threshold over rppd
*    held at every supply), so the tail currents that load the tank do not follow the
*    supply. ibn_ob (100 uA) is a mirror output of a 25 uA beta multiplier; ibn_buf
*    (105 uA) is half multiplier, half Iv (tt figures). Each consumer's diode-connected
*    NMOS sinks its current.
*  - ibn_cp sources 24.2 uA into the pump's NMOS diode, ibp_cp sinks 24.2 uA from the
*    pump's PMOS diode. Both copy I = vcmc/R_ref = (VDD/2)/R_ref: a 5-transistor OTA forces vcmc
*    across R_ref (rppd, w = 1 um like the filter's R), so Icp*R_filter is a ratio of like
*    resistors times VDD/2.
*  - Two equal rppd set vcmc = VDD/2 (Thevenin 2.0 kohm, 150 uA); the pump's CMFB loads
*    vcmc with gates only, and the 2 pF decoupling holds it during the preset switches'
*    charge transfer.
*  - The bridge taps are vbp, vbn = vcmc +/- (Iv + vcmc/Rx)*Rt, Iv a threshold over rppd,
*    Rt and Rx rppd like Rv: both taps follow VDD/2 and their distance from it rises
*    0.09 V per volt of supply, which cancels most of the tank's own supply pushing (the
*    bridge rides at VDD/2 over the grounded substrate, the tank's junctions sit at VDD).
*  - en low: the multiplier, the amplifiers, all mirrors and the string are off (no static
*    current); the start-up restarts the multiplier when en rises.
.subckt bias en ibn_vco ibn_cml ibn_buf ibn_ob ibp_cp ibn_cp vbp vbn vcmc vdd vss
.param rs_l=39.2u rv_l=158.5u rt_l=108.5u rx_l=727u

* ---------------------------------------------------------------------------------------
* vcmc = VDD/2: two equal rppd from vdd and vss (w = 2 um, 4.0 kohm each, 150 uA), so the
* pump's common-mode target and the bridge's centre follow the supply at half its step.
* Thevenin resistance 2.0 kohm; the pump's CMFB and the taps' amplifiers load it with
* gates only, the preset switches with their charge (the 2 pF holds it).
XRS1 stop vcmc vss rppd w=2u l=30.06u
XRS2 vcmc sbot vss rppd w=2u l=30.06u
* String switches: wide, because their Ron adds to the string; sized so the two Ron
* match (vcmc/VDD = 0.5002 tt, benches/pump_bias.sp).
XSWP stop enb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8
XSWN sbot en vss vss sg13_lv_nmos w=12u l=0.13u ng=4
XCCM vcmc vss cap_cmim w=36.5u l=36.5u
*
* ---------------------------------------------------------------------------------------
* Bridge taps vbp = vcmc + It*Rt, vbn = vcmc - It*Rt, It = Iv + vcmc/Rx. Each tap is a
* transimpedance stage whose input node (np, nn) an amplifier holds at vcmc: It is sunk
* from np (sourced into nn) through Rt, so the tap sits It*Rt above (below) vcmc and moves
* with vcmc, VDD/2. Two parts: Iv*Rt = x*Rt/Rv, a ratio of like rppd times a threshold
* that moves with the varactors' own over the corners (0.29 V at tt), and vcmc*Rt/Rx
* (0.09 V at tt), which rises 0.075 V per volt of supply. (Taps divided from the supply,
* 0.85 and 0.15 VDD, moved 0.35 V/V each: pushing -64 % of Kv at tt. Taps whose distance
* held at every supply left the tank's own pushing, +12 to +46 % of Kv with a tail that
* does not follow the supply: the bridge rides at VDD/2 over the grounded substrate, so
* both halves' thresholds rise with the supply by the body effect, and the tank's junctions
* sit at VDD. See doc/failures.md, Bias.) The current sources sit at vcmc, 0.6 V from
* either rail, so their copies hold; a source driving the tap itself would have 0.15-0.2 V
* and lose 20 % of its current a volt. The taps sit 0.38 V from vcmc at tt, 0.44 V with
* slow devices at -40 C (the threshold's part is 1.25 x tt's there): 0.1 V from the rails
* at 1.11 V. Their distance moves +0.08 to +0.11 V per volt of supply (benches/pump_bias.sp).
* Iv = x/Rv: a threshold-referenced source puts x, the Vgs of an NMOS of the varactors'
* length (MV1, 5 um / 0.25 um at about 4 uA/um), across Rv.
*   MVA (PMOS, gate pv) feeds Rv at x; MV1 senses x, its current comes up through the
*   PMOS diode MVE and MVC copies it into pv, against MVQ, an NMOS copy of Iv. x up -> MV1
*   passes more -> MVC lifts pv -> MVA passes less: the loop holds x at Vgs(MV1) at Iv
*   (gm1*Rv about 6, above the 1 of the positive loop through MVQ). One threshold stands
*   in each branch, so the source holds at 1.11 V with slow devices at -40 C (x = 0.53 V):
*   a source follower on x (gate at x + Vgs) left its PMOS copy 0.09 V there, and x, with
*   the taps, moved 0.6 V per volt of supply (see doc/failures.md, Bias).
XMVA x pv vdd vdd sg13_lv_pmos w=64u l=8u ng=8
XRV x vss vss rppd w=2u l={rv_l}
XMV1 c1 x vss vss sg13_lv_nmos w=5u l=0.25u ng=5
* MVK: cascode on MV1, gate at vm (MVD's Vgs, 0.62-0.84 V over the corners, set by Iv and
* not by the supply), so that MV1's drain sits at 0.17-0.34 V at every supply: with its
* drain on d1, which follows the supply, DIBL moved x by -52 mV per volt.
XMVK d1 vm c1 vss sg13_lv_nmos w=5u l=0.25u ng=5
* MVE, MVC: 8u/1u (2.5 uA/um), MV1's current 1:1 into pv; short and light, so that d1's
* pole (above 1 GHz) stays far beyond the loop's unity gain (about 20 MHz, set by pv's
* 14 pF of copies' gates).
XMVE d1 d1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMVC pv d1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2
* MVQ: Iv from the NMOS diode MVX (below), like MVP.
XMVQ pv vw vss vss sg13_lv_nmos w=8u l=4u ng=4
* Start-up: 1 uA sunk from pv by a multiplier copy (0.3u/4u of MN1's 4u/2u at 25 uA):
* with no Iv it pulls pv down and MVA conducts; running, it adds 5 % to MV1's current.
XMVS pv vnb vss vss sg13_lv_nmos w=0.3u l=4u ng=1
* Start kick: while the multiplier starts, its start-up node s is high and pulls pv down
* (MVL), so that this loop starts with the multiplier (pv carries 14 pF of long copies).
* Once running, s sits near vss and MVL is off.
XMVL pv s vss vss sg13_lv_nmos w=2u l=0.5u ng=1
* Second kick, until x nears its value: k, a weak inverter of x (1 uA from the multiplier
* against a 10u/0.25u NMOS whose gate is x), is high while x sits below that NMOS's Vgs at
* 0.1 uA/um, about 0.13 V under x at every corner (the same device type and length at a
* fortieth of MV1's current density), and MVJ pulls pv down meanwhile: the 1 uA of MVS
* alone slews pv's 14 pF in about 0.5 us.
XMKP k vpb vdd vdd sg13_lv_pmos w=0.6u l=2u ng=1
XMKN k x vss vss sg13_lv_nmos w=10u l=0.25u ng=5
XMVJ pv k vss vss sg13_lv_nmos w=1u l=0.5u ng=1
* Off state: pv to vdd (MVA and every copy off; x to vss through Rv).
XOFV pv en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* Copies of Iv, like MVA (L = 8 um): into nn (at vcmc, 64u/8u); a quarter into the NMOS
* diode MVD (1u/8u, W/L 1/8: its Vgs, 0.62-0.84 V, biases the cascode MVK); a quarter into
* the NMOS diode MVX (2u/4u), whose copies MVP (into np, at vcmc) and MVQ (into pv) have
* W/L 2, Vdsat under 0.2 V with slow devices at 125 C (at W/L 1/2 they sat at the edge of
* saturation there and MVP's current rose 50 % per volt of supply). MVP's 7.76 um is
* trimmed so that the two taps sit alike (its 2 um fingers match MVX's).
XMVN nn pv vdd vdd sg13_lv_pmos w=64u l=8u ng=8
XMVM vm pv vdd vdd sg13_lv_pmos w=16u l=8u ng=2
XMVD vm vm vss vss sg13_lv_nmos w=1u l=8u ng=1
XMVW vw pv vdd vdd sg13_lv_pmos w=16u l=8u ng=2
XMVX vw vw vss vss sg13_lv_nmos w=2u l=4u ng=1
XMVP np vw vss vss sg13_lv_nmos w=7.76u l=4u ng=4
* Rt: rppd w = 2 um, np to vbpi and nn to vbni (14.1 kohm). Rx: rppd like Rt, np to vss
* and the switched supply top (stop, open with en low) to nn (94 kohm), vcmc across each:
* their current adds to Iv in Rt and rises with the supply. Sized on the pushing at the
* lock point over the seven corners and crossings with a tail that does not follow the
* supply (+12 to +46 % of Kv with Rx left out; 0.14 V/V, at 42 kohm, gave -21 to -2 %).
XRTP vbpi np vss rppd w=2u l={rt_l}
XRTN nn vbni vss rppd w=2u l={rt_l}
XRXP np vss vss rppd w=2u l={rx_l}
XRXN stop nn vss rppd w=2u l={rx_l}
* Tap amplifiers: 5-transistor OTAs, NMOS pairs 8u/2u in weak inversion at vcmc (6 uA
* tail, 0.29 V left under it), PMOS loads 4u/2u; input node on the mirror's diode side.
* Each output stage is sized so that the OTA's output rests near its diode node (0.75 V),
* which keeps the pair's systematic offset small and equal at every supply.
*  vbp: np up -> gp up -> MOP passes less -> vbpi and np down.
XPT pt vnb vss vss sg13_lv_nmos w=1u l=2u ng=1
XPA1 pa np pt vss sg13_lv_nmos w=8u l=2u ng=4
XPA2 gp vcmc pt vss sg13_lv_nmos w=8u l=2u ng=4
XPL1 pa pa vdd vdd sg13_lv_pmos w=4u l=2u ng=2
XPL2 gp pa vdd vdd sg13_lv_pmos w=4u l=2u ng=2
* Output PMOS: 64u/0.5u carries It + 12 uA in triode, down to 0.06 V across it with slow
* devices at -40 C and 1.11 V (32 um lost its hold there); the 12 uA sink (half an NMOS
* unit) lets vbpi fall.
XMOP vbpi gp vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16
XMBP vbpi vnb vss vss sg13_lv_nmos w=2u l=2u ng=1
*  vbn: a PMOS pair (16u/2u, weak inversion; 6 uA tail, a quarter PMOS unit) on NMOS
*  loads 2u/2u, so that both the diode node and gn rest at an NMOS Vgs whatever the
*  supply (an NMOS pair's PMOS loads follow vdd while gn does not, and its gain of 25 let
*  nn move 2.3 mV in 60 mV of supply). nn up -> gn up -> MON sinks more -> nn down.
XNT nt vpb vdd vdd sg13_lv_pmos w=4u l=2u ng=1
XNA1 na nn nt vdd sg13_lv_pmos w=16u l=2u ng=4
XNA2 gn vcmc nt vdd sg13_lv_pmos w=16u l=2u ng=4
XNL1 na na vss vss sg13_lv_nmos w=2u l=2u ng=1
XNL2 gn na vss vss sg13_lv_nmos w=2u l=2u ng=1
* Output NMOS: 16u/0.5u sinks It + 12 uA in triode, down to 0.06 V (4 um lost its hold
* with slow devices at -40 C); the 12 uA source is half a PMOS unit.
XMON vbni gn vss vss sg13_lv_nmos w=16u l=0.5u ng=8
XMBN vbni vpb vdd vdd sg13_lv_pmos w=8u l=2u ng=2
* Miller compensation, 0.5 pF (18.3 um square) each.
XCCP vbpi gp cap_cmim w=18.3u l=18.3u
XCCN vbni gn cap_cmim w=18.3u l=18.3u
* Off state: gp to vdd, gn to vss.
XOFP2 gp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XOFN2 gn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* Tap filters: 10 kohm rppd (w = 0.5 um) and 3 pF cmim to vss on each tap, and 6 pF cmim
* across the two. They take the bridge's start-up charge (the taps moved 3 mV when the
* tank starts with the 3 pF alone) and keep the amplifiers' Miller loops off the caps. No
* DC flows to the bridge: the filter drops nothing. The taps' difference v(vbp, vbn) tunes
* the oscillator as -vd does, with the full Kv, and the noise of their one current It
* moves it (benches/taps_noise.sp): the cap across puts the difference's pole at
* 1/(2 pi * 10k * (3p + 2 * 6p)) = 1.06 MHz (5.3 MHz with the 3 pF alone), under the loop's
* 2-3 MHz bandwidth, where the loop passes the oscillator's input noise most; the common
* mode, which the bridge cancels, keeps its 5.3 MHz. The difference settles in 150 ns a
* time constant: the taps within 1 % 656-1012 ns after en over CI's corners and the
* crossings, 814 at tt, 1012 at ss_cold (benches/pump_bias.sp, tap_settle_ns; 0.29-0.54 us
* with the 3 pF alone), inside the sequencer's bias settle and preset before the band
* search counts (TIMING's reset 96 cycles, 768 ns, then 512 ns: 1.28 us). At ss_hot's
* lock point the cap takes the taps' density at 1 MHz from 155 to 103 nV/rtHz and their
* share of the jitter estimate from 0.72 to 0.45 ps (benches/taps_noise.sp, pllmodel
* jitter).
XRFP vbpi vbp vss rppd w=0.5u l=19u
XRFN vbni vbn vss rppd w=0.5u l=19u
XCBP vbp vss cap_cmim w=44.7u l=44.7u
XCBN vbn vss cap_cmim w=44.7u l=44.7u
XCBD vbp vbn cap_cmim w=63.2u l=63.2u

* Enable inverter: drives only switch gates, minimum size.
XIP enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XIN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u

* Beta multiplier, 25 uA a branch. L = 2 um throughout (the core and every mirror of vpb
* and vnb): its current rises with the supply, 41 %/V at tt, 48 %/V at ss_hot and 109 %/V
* with slow devices and bcs resistors at 125 C (its PMOS near the edge of saturation), so
* the oscillator's tail no longer takes it (see doc/failures.md, Bias).
* MN2 is K = 4 units of MN1: I = 2/(un*Cox*(W/L)*Rs^2)*(1-1/sqrt(K))^2; hand value
* Rs = 5.8 kohm from un*Cox = 300 uA/V^2; Rs = 5.10 kohm (rs_l = 39.2 um) sets 25 uA a
* branch at tt in benches/pump_bias.sp (ibn_vco 216 uA at tt now, from the tail on Iv).
XMN1 vnb vnb vss vss sg13_lv_nmos w=4u l=2u ng=2
XMN2 vpb vnb rs vss sg13_lv_nmos w=16u l=2u ng=8
XRS rs vss vss rppd w=2u l={rs_l}
* PMOS unit 16u/2u (ng = 8): Vsg about 0.62 V at 25 uA, so outputs comply to vdd - 0.3 V.
XMP1 vnb vpb vdd vdd sg13_lv_pmos w=16u l=2u ng=8
XMP2 vpb vpb vdd vdd sg13_lv_pmos w=16u l=2u ng=8
* Start-up: with the loop dead (vnb = 0) the weak pull-up lifts s and MST injects current
* into vnb; once vnb conducts, MS1 holds s near vss (pull-up 1 uA against MS1) and MST is
* off. MSU is gated by enb, so en low leaves no static current.
XMSU s enb vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1
XMS1 s vnb vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XMST vdd s vnb vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* Kick on vpb: while s is high, MSK pulls the mirrors' common gate down, so that MP1 drives
* vnb up and MS1 releases s; alone, MST lifts vnb only to about 0.37 V (a source follower
* from s), below an NMOS threshold with slow devices at -40 C, and MN2's subthreshold current
* took 0.45 us to pull vpb's 6 pF of mirror gates down.
XMSK vpb s vss vss sg13_lv_nmos w=1u l=0.5u ng=1
* Off state: vnb and s to vss, vpb and the OTA output to vdd (minimum L: switches).
XOFN vnb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XOFS s enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XOFP vpb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XOFG og en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* Mirror outputs. ibn_vco: Iv's copy (gate pv), 164u/2u, 216 uA at tt (gm*Rp/2 = 3.0 at
* ss_hot, where Iv is 0.85 x tt's), 0 to -6 %/V of supply: the multiplier's 41-109 %/V
* moved the tail's swing, and the frequency by AM-to-FM, differently at every corner.
* ibn_cml: Iv's copy, 96u/2u, 125 uA at tt, 0.66 x at ff_hot and 1.1-1.17 x with slow
* devices at 125 C and -40 C: the /2 needs the current at slow corners and loses its lock to
* a weak input with more than about 110 uA at ff_hot (see doc/failures.md, Dividers).
* ibn_buf: half from the multiplier (16u/2u units at 25 uA), half from Iv. ibn_ob: the
* multiplier (100 uA).
XMOV ibn_vco pv vdd vdd sg13_lv_pmos w=164u l=2u ng=41
XMOD ibn_cml pv vdd vdd sg13_lv_pmos w=96u l=2u ng=24
XMOB ibn_buf vpb vdd vdd sg13_lv_pmos w=32u l=2u ng=16
XMOE ibn_buf pv vdd vdd sg13_lv_pmos w=84u l=4u ng=14
XMOO ibn_ob vpb vdd vdd sg13_lv_pmos w=64u l=2u ng=16

* Pump current: OTA forces node r = vcmc; R_ref carries vcmc/R_ref = 24.2 uA.
* 24.2 uA: the loop model's bandwidth over the corners and the half-band window the band
* search can leave ran 2.06 (ss_hot, lock point, Kv 173 MHz/V) to 3.37 MHz (ff_cold,
* Kv 245) with 22.4 uA (blocks bench, model); x 1.087 puts the least and the most
* equally far inside 2.1-3.9 MHz (2.25 and 3.67 MHz, the model on the same tables).
* R_ref = 24.76 kohm: rppd w = 1 um (the filter's width), 258.4 ohm/um + 54 ohm heads.
XRREF r vss vss rppd w=1u l=95.6u
* OTA tail 6 uA (MN1 mirror, 1/4 width); pair 4u/1u in weak inversion (Vgs 0.31 V) leaves
* the tail 0.29 V at vcmc = 0.6 V. Output og rises with r (feedback through PMOS MR).
XOT ot vnb vss vss sg13_lv_nmos w=1u l=2u ng=1
XOA1 oa r ot vss sg13_lv_nmos w=4u l=1u ng=2
XOA2 og vcmc ot vss sg13_lv_nmos w=4u l=1u ng=2
XOL1 oa oa vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XOL2 og oa vdd vdd sg13_lv_pmos w=2u l=1u ng=1
* Compensation: 2 pF from og to vdd sets the dominant pole (loop unity gain ~ 20 MHz,
* node r pole at 140 MHz) and keeps the PMOS Vsg on supply steps.
XCOG og vdd cap_cmim w=36.5u l=36.5u
* Start kick: og starts at vdd (off state); while the multiplier starts, s pulls it down
* towards its value, so that the pump's currents settle with the multiplier's.
XOKG og s vss vss sg13_lv_nmos w=1u l=1u ng=1
* MR and its copies: 16u/2u (ng = 8), Vsg 0.62 V at 26 uA (24.2 uA now); L = 2 um as their Vsd
* differ (0.6 V at MR, 0.75 V at ibn_cp): the copy error is 1 % (ibn_cp sets the pump's Icp).
XMR r og vdd vdd sg13_lv_pmos w=16u l=2u ng=8
XMPN ibn_cp og vdd vdd sg13_lv_pmos w=16u l=2u ng=8
XMPP nd og vdd vdd sg13_lv_pmos w=16u l=2u ng=8
* NMOS mirror for the sinking output: 8u/2u, Vgs 0.45 V at 26 uA, 24.2 uA now (the CMFB trims its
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
