* bank: 3-bit binary switched capacitor bank and the MOS varactor bridge of the
* 7.5 GHz tank.  band code b = 4*band2 + 2*band1 + band0, more code = more C.
* Bridge: each tank side couples through cap_cmim to two bridge nodes.  The vtp
* half (nodes ap, an, held at tap vbp by rppd) has its varactors' gates on the
* bridge nodes and their sources/drains on vtp; the vtn half (nodes bp, bn_, held
* at vbn) has sources/drains on the bridge nodes and gates on vtn.  So vd up
* lowers Vgs of all four varactors (C down, f up); a common step raises one half's
* Vgs and lowers the other's and cancels.  Bulk is the substrate (vss) for both:
* the vtp half sees Vsb = vtp (about 0.6 V), the vtn half Vsb = vbn (0.18 V).
* Taps vbp, vbn = vcmc +/- 0.42 V at tt (the bias: a threshold over rppd, so both
* follow VDD/2 and a supply step leaves the varactors' Vgs as it was): Vgs = 0.42 V
* on both halves at vd = 0, on the turn of each C-V; the body bias puts the vtp
* half's turn about 0.04 V higher in Vgs (bridge_cv.sp: small-signal dC/dvcm is 0.32
* of dC/dvd), yet over the swing the halves balance: the common-mode gain of the
* oscillating tank is -1.2 % of Kv at tt, +0.5 % at ss_hot, -1.6 % at ff_cold
* (blocks).
.subckt bank outp outn vtp vtn band0 band1 band2 vbp vbn vdd vss
*
* ---- switched bank.  Unit: cmim - NMOS switch - cmim across the tank; on, the
* switch nodes sit at 0 V (rppd to the bit's complement, low); off, at vdd
* (complement high), so the switch sees Vgs <= -0.8 V over the swing and its
* junctions stay reversed.  Ron = 700 ohm*um / W at tt; Q_on = 2/(w*Cu*Ron) = 50
* at 7.5 GHz.  Off, Cu is in series with the switch node's junction C (0.5 fF/um).
* bit 0: Cu = 58 fF a side (6.19 um square), switch 48 um: 20 fF across per step,
* 135-206 MHz a step from band 7 to band 0 (tt).
XC0P outp x0p cap_cmim w=6.19u l=6.19u
XC0N outn x0n cap_cmim w=6.19u l=6.19u
XS0 x0p g0 x0n vss sg13_lv_nmos w=48u l=0.13u ng=12
* Switch-node bias: 20 kohm rppd; across a node that swings 0.7 of the tank when
* off it costs under 1 % of the tank's Q per node.
* Gate feed: 20 kohm rppd from the band pin, so the gate floats at RF (it follows the
* switch's common mode at 2f) whatever drives the pin: a pin driven straight through
* 1 kohm moved the tank by +3.4 MHz against an ideal source (band 3, tt), with this
* resistor both read alike and the swing is 1 % larger. 20 kohm x 0.3 pF (bit 2's gate)
* = 6 ns, against the band search's microsecond steps.
XRG0 band0 g0 vss rppd w=0.5u l=38u
XR0P x0p bb0 vss rppd w=0.5u l=38u
XR0N x0n bb0 vss rppd w=0.5u l=38u
* bit 1: twice bit 0 (cmim area and switch width).
XC1P outp x1p cap_cmim w=8.78u l=8.78u
XC1N outn x1n cap_cmim w=8.78u l=8.78u
XS1 x1p g1 x1n vss sg13_lv_nmos w=96u l=0.13u ng=24
XRG1 band1 g1 vss rppd w=0.5u l=38u
XR1P x1p bb1 vss rppd w=0.5u l=38u
XR1N x1n bb1 vss rppd w=0.5u l=38u
* bit 2: four times bit 0.
XC2P outp x2p cap_cmim w=12.46u l=12.46u
XC2N outn x2n cap_cmim w=12.46u l=12.46u
XS2 x2p g2 x2n vss sg13_lv_nmos w=192u l=0.13u ng=48
XRG2 band2 g2 vss rppd w=0.5u l=38u
XR2P x2p bb2 vss rppd w=0.5u l=38u
XR2N x2n bb2 vss rppd w=0.5u l=38u
* Bit complements: minimum inverters, they drive only the 20 kohm bias rppd (static).
XI0P bb0 band0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XI0N bb0 band0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI1P bb1 band1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XI1N bb1 band1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI2P bb2 band2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XI2N bb2 band2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
*
* ---- fixed capacitance across the tank: 78 fF (7.15 um square), set on the drawn bank's
* extraction, whose wiring adds about 50 fF across the tank at code 0: the range on it
* (ends of every band, osc_tune.sp counted at 2-3.5 ns) is 6.760-7.900 GHz at tt, and
* f_high's lowest, at the fast and cold crossing with worst-case passives (ff_wcs), is
* 7.733 GHz, 83 MHz over 7.65 (95 fF there gave 7.569); f_low's highest 7.008 GHz (ss_bcs).
XCFIX outp outn cap_cmim w=7.15u l=7.15u
*
* ---- varactor bridge.
* Coupling caps: 248 fF (12.8 um square), 2.5 x the varactor's top C, so the tank
* sees (Cc/(Cc+Cv))^2 = 0.5-0.8 of the varactor's change of C and the bridge nodes
* swing with 0.7-0.9 of the tank.
XCAP outp ap cap_cmim w=12.8u l=12.8u
XCAN outn an cap_cmim w=12.8u l=12.8u
XCBP outp bp cap_cmim w=12.8u l=12.8u
XCBN outn bn_ cap_cmim w=12.8u l=12.8u
* Varactors: 20 single fingers of 1 um x 0.25 um (m = 20), 34-100 fF each.  One
* finger a device because the kit's rf model puts its gate and bulk resistance per
* device: at 7.5 GHz one 10-finger device had Q 7-10, ten single fingers Q 10 at
* the turn and 28-40 off it.  L = 0.25 um: at 0.5 um the channel's non-quasi-static
* loss gave Q 3-4.  20 fingers give the 1.65-1.7 band steps of reach (tuning.sh).
* vtp half: gate on the bridge node (at vbp), sources/drains on vtp.
XVAP vtp ap vtp vss sg13_lv_nmos w=1u l=0.25u ng=1 m=20 rfmode=1
XVAN vtp an vtp vss sg13_lv_nmos w=1u l=0.25u ng=1 m=20 rfmode=1
* vtn half: sources/drains on the bridge node (at vbn), gate on vtn.
XVBP bp vtn bp vss sg13_lv_nmos w=1u l=0.25u ng=1 m=20 rfmode=1
XVBN bn_ vtn bn_ vss sg13_lv_nmos w=1u l=0.25u ng=1 m=20 rfmode=1
* Bridge bias: matched 5 kohm rppd to the taps (w = 0.5 um, 19 squares).  5 kohm
* with the 350 fF on a node settles the node's mean in 1.75 ns after a start; it
* loads the tank by about 5 % of its Q.
XRAP ap vbp vss rppd w=0.5u l=9.5u
XRAN an vbp vss rppd w=0.5u l=9.5u
XRBP bp vbn vss rppd w=0.5u l=9.5u
XRBN bn_ vbn vss rppd w=0.5u l=9.5u
.ends bank
