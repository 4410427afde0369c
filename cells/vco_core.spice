* vco_core: NMOS cross-coupled pair and long-channel tail of the 7.5 GHz oscillator.
* Tank nodes outp/outn carry the coil (centre tap at vdd) and the bank; see vco.spice.
* ibn_vco: 200 uA sourced by bias into the reference diode XMR; the tail mirrors it 18:1.
* en low opens the tail's and the reference's source switches: no current at all.
* Measured (osc_gm.sp, band 3): tail 3.67 mA, 4.65 mW with the reference at tt;
* Rp = 400 ohm with the real loads; gm*Rp/2 = 3.7 tt, 3.2 ss_hot, 4.2 ff_cold.
.subckt vco_core outp outn ibn_vco en vdd vss
* Pair: 48 fingers of 2 um: gm 18.4 mS each at the 1.84 mA balance point (tt),
* 16 mS at ss_hot, >= 3 x 2/Rp = 15 mS; at 24 um it was 10 mS (strong inversion).
* Minimum L keeps the pair's 130 fF across the tank for that gm.
XM1 outp outn tail vss sg13_lv_nmos w=96u l=0.13u ng=48
XM2 outn outp tail vss sg13_lv_nmos w=96u l=0.13u ng=48
* Tail: 3.6 mA = 18 x 200 uA; L = 1 um (about 8 x minimum) for low flicker and high
* output resistance; W/L = 360 gives Vdsat 0.23 V (0.30 V ss_hot) under the tail
* node's 0.52 V (0.45 V ss_hot).
XMT tail bt st vss sg13_lv_nmos w=360u l=1u ng=36
* Reference diode: one eighteenth of the tail (20 um of 1 um), same L and finger width.
XMR ibn_vco ibn_vco sr vss sg13_lv_nmos w=20u l=1u ng=2
* Enable switches in the sources: 72 um carries 3.6 mA with about 30 mV drop; the
* reference's 4 um switch is the same 1:18 so the mirror sees equal degeneration.
XMST st en vss vss sg13_lv_nmos w=72u l=0.13u ng=18
XMSR sr en vss vss sg13_lv_nmos w=4u l=0.13u ng=1
* Mirror gate filter: 20 kohm rppd and 5 pF cmim, pole at 1.6 MHz, keeps the bias
* block's noise off the tail above the loop bandwidth.
XRF ibn_vco bt vss rppd w=0.5u l=38u
XCF bt vss cap_cmim w=57.7u l=57.7u
* Tail capacitor: 2 pF cmim, |Z| = 5 ohm at 2f0 = 15 GHz, shunts the tail's 2f0 noise.
XCT tail vss cap_cmim w=36.5u l=36.5u
.ends vco_core
