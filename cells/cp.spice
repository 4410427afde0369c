* cp: differential charge pump, 22.4 uA per line (the bias sets it), source-switched current sources, CMFB to
* vcmc, preset switches.
*  UP (up high, upb low): MP1 sources Ip into vtp and MN1 sinks In from vtn (vd rises).
*  DN (dn high, dnb low): MP2 sources Ip into vtn and MN2 sinks In from vtp.
*  The switches sit between each source's source terminal and its rail, so the drain of
*  every current device stays on its line: no node swings against a line, and no charge is
*  shared in proportion to vd (a drain-side switch with a vcmc dump node shares
*  C_node*(v_line - vcmc) every cycle: 50 fF * 0.2 V = 10 fC against Icp*t_ov = 4 fC).
*  Ip1 + In1 against Ip2 + In2 is the differential up/down match; Ip - In goes to the
*  common mode, which the CMFB removes by trimming vcp.
*  In = ibn_cp (bias, (VDD/2)/R_ref) through a mirror with a replica of the switch and a
*  diode trimmed for the sinks' output resistance at vcmc, so the differential gain
*  2*Icp*Zhalf is a ratio of rppd.
*  preset high shorts both lines to vcmc (band search, start-up).
.subckt cp up upb dn dnb ibp_cp ibn_cp vcmc preset vtp vtn vdd vss
* ---- NMOS sinks 8u/1u (ng = 4). L = 1 um: at L = 0.5 um the sinks' output resistance
* held the compliance to 0.22 V; 1 um gives 0.26 V (benches/pump_cp.sp). Longer L is
* ruled out by the source switch: every pulse the channel charge (I*L^2/(mu*Vov), ~8 fC
* by hand at 1 um) and the source capacitance discharge into the line after the switch
* opens. At L = 1 um the sinks' turn-off charge about matches that of the PMOS sources at
* L = 0.5 um (mu_p ~ mu_n/3): the line common mode stays within 5 mV of vcmc over the
* pump bench's 9 cycles (24 mV with 0.5 um sinks).
* Diode 8.68u/1u: 8 % wider than a sink, because the diode sits at Vds = Vgs (~0.38 V)
* while the sinks sit at vcmc (0.6 V) and draw 8 % more through their output
* resistance; In = ibn_cp at vcmc (benches/pump_cp.sp).
XMND ibn_cp ibn_cp rn vss sg13_lv_nmos w=8.68u l=1u ng=4
* Replica of the switch (always on), so the diode sees the sinks' source voltage.
XRSN rn vdd vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMN1 vtn ibn_cp sn1 vss sg13_lv_nmos w=8u l=1u ng=4
XSN1 sn1 up vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMN2 vtp ibn_cp sn2 vss sg13_lv_nmos w=8u l=1u ng=4
XSN2 sn2 dn vss vss sg13_lv_nmos w=3u l=0.13u ng=1
* ---- PMOS sources 8u/0.5u (ng = 4), same reasons; switches 4u/0.13u (Ron ~ 0.2 kohm,
* 5 mV) so the line may rise to vcmc + 0.35 V.
XMP1 vtp vcp sp1 vdd sg13_lv_pmos w=8u l=0.5u ng=4
XSP1 sp1 upb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMP2 vtn vcp sp2 vdd sg13_lv_pmos w=8u l=0.5u ng=4
XSP2 sp2 dnb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
* PMOS diode fed by ibp_cp with its own switch replica: vpd is the sources' gate voltage
* for Ip = ibp_cp; the CMFB moves vcp about vpd through R_tie.
XMPD ibp_cp ibp_cp rp vdd sg13_lv_pmos w=8u l=0.5u ng=4
XRSP rp vss vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
* R_tie 40 kohm (rppd w = 0.5 um): the CMFB's load; gain from line common mode to vcp
* 4*R_tie/R_deg = 3. With 5 pF on vcp (pole 0.8 MHz) the CM loop crosses near 1.3 MHz at
* the lock's 5 % duty and stays below the line node's 14 MHz pole (R with 0.3 pF) up to
* 50 % duty. The 5 pF to vdd also holds vcp against the sources' switching (Cgs kick).
XRT ibp_cp vcp vss rppd w=0.5u l=77.6u
XCVP vcp vdd cap_cmim w=57.7u l=57.7u
XCVN ibn_cp vss cap_cmim w=25.8u l=25.8u
* ---- CMFB: two source-degenerated NMOS pairs compare vtp and vtn with vcmc. R_deg
* 54 kohm with 6.5 uA a side keeps each pair linear to +-0.35 V; tails mirror ibn_cp
* (2u/1u, a quarter of a sink, same L as the diode).
* Line-side drains feed the PMOS diode ML1; its mirror ML2 and the vcmc-side drains meet
* at vcp: common mode up -> more current into vcp -> vcp up -> Ip down.
XMT1 sa1 ibn_cp vss vss sg13_lv_nmos w=2u l=1u ng=1
XMT2 sa2 ibn_cp vss vss sg13_lv_nmos w=2u l=1u ng=1
XMT3 sb1 ibn_cp vss vss sg13_lv_nmos w=2u l=1u ng=1
XMT4 sb2 ibn_cp vss vss sg13_lv_nmos w=2u l=1u ng=1
XMA1 la vtp sa1 vss sg13_lv_nmos w=4u l=0.5u ng=2
XMA2 vcp vcmc sa2 vss sg13_lv_nmos w=4u l=0.5u ng=2
XRDA sa1 sa2 vss rppd w=0.5u l=103u
XMB1 la vtn sb1 vss sg13_lv_nmos w=4u l=0.5u ng=2
XMB2 vcp vcmc sb2 vss sg13_lv_nmos w=4u l=0.5u ng=2
XRDB sb1 sb2 vss rppd w=0.5u l=103u
XML1 la la vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XML2 vcp la vdd vdd sg13_lv_pmos w=4u l=1u ng=2
* ---- preset: NMOS 4u/0.13u, Ron ~ 0.3 kohm at vcmc, so the pump's 26 uA moves a preset
* line by < 10 mV.
XPS1 vtp preset vcmc vss sg13_lv_nmos w=4u l=0.13u ng=2
XPS2 vtn preset vcmc vss sg13_lv_nmos w=4u l=0.13u ng=2
* Estimated wire loads: line runs to the filter (~50 um), the bias lines.
Cw_vtp vtp vss 5f
Cw_vtn vtn vss 5f
Cw_vcp vcp vss 2f
.ends cp
