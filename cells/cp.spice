* cp: differential steered-current charge pump, 24.2 uA per line at trim code 1 (the bias's
* ibn_cp sets it; the code trim1:trim0 scales it by (8 + code)/9: 0.889, 1, 1.111, 1.222),
* one matching amplifier per line, CMFB to vcmc, preset switches.
*  Each line X (A = vtp, B = vtn) has a PMOS source MPX and an NMOS sink MNX that are always
*  on; their drains are steered between the line and the line's dump node dX:
*   UP (up high, upb low):  MPA -> vtp and MNB <- vtn (vd rises);
*   DN (dn high, dnb low):  MPB -> vtn and MNA <- vtp (vd falls);
*   otherwise each device's current flows through its dump switch into dX.
*  The sources are fixed copies of the reference (flat to within 4 % from vcmc to
*  vcmc + 0.35 V). Amplifier X holds dX at line X by setting the gate gX of sink MNX: with
*  both devices on dX, dX only stays put when In = Ip, and it sits at the line's voltage,
*  so In = Ip at every line voltage. Then the UP current Ip_A + In_B equals the DN
*  current Ip_B + In_A whatever the sources' own spread (a source drawn 1.4 x its twin
*  moved the static phase error by 2.5 ps in CI's cp_up_mirror fault run at tt, a sink
*  1.4 x its twin by 0.2 ps in the pump bench at vd = +0.7 V, tt), and a device's node
*  meets the same voltage on line and dump.
*  CMFB: line common mode above vcmc injects current into both dump nodes; the amplifiers
*  answer with In = Ip + Iinj, so that the lines lose Iinj during every overlap of UP and
*  DN (the only time both devices of a line sit on it): a common-mode correction only, as
*  the two injections match. (Moving any pump current common to line and dump states
*  would be undone by the amplifiers.)
*  preset high shorts both lines to vcmc (band search, start-up).
*  trim1, trim0 (static logic levels from the sequencer, set after the band search while
*  the lines are still preset): the pump-current trim, page "Pump-current trim".
.subckt cp up upb dn dnb ibp_cp ibn_cp vcmc preset trim1 trim0 vtp vtn vdd vss
*
* ---- reference: ibn_cp (bias: (VDD/2)/R_ref) -> NMOS diode MND -> copy MNC and the trim
* legs -> PMOS diode MPD. Unit 0.5u/8u (one finger): MND is 9 units, MNC 8 units always on,
* leg MNT0 1 unit (trim0) and leg MNT1 2 units (trim1), so Icp = ibn_cp (8 + code)/9:
* 0.889, 1, 1.111, 1.222 of ibn_cp at codes 0-3 (code 1 is the pump as it was, one 4u/8u
* diode and one 4u/8u copy). Binary legs of one finger size match the diode finger for
* finger. L = 8 um and strong inversion (5.4 uA/um, Vgs 0.6-0.84 V over the corners), so a
* copy, whose drain sits at the PMOS diode (VDD - 0.5 V), differs from the diode by < 2 %;
* Vgs near vcmc also keeps the bias's output device at its reference's Vsd.
XMND ibn_cp ibn_cp vss vss sg13_lv_nmos w=4.5u l=8u ng=9
XMNC pc ibn_cp vss vss sg13_lv_nmos w=4u l=8u ng=8
* Trim legs: each leg's drain reaches pc through an NMOS switch (1u/0.13u, gate at VDD):
* with pc at VDD - 0.4..0.5 V the switch runs as its leg's cascode, and the leg's drain
* settles where the leg's 2.7 or 5.4 uA flows, well above the 8 um leg's saturation voltage
* (about 0.15 V), so the leg copies as MNC does (benches/pump_cp.sp at tt: every code within
* 0.6 % of (8 + code)/9). The switch, not the leg's gate, is switched, so the legs share
* MND's gate line and its settling. Off, a leg's drain falls to vss and carries nothing.
XMNT0 pt0 ibn_cp vss vss sg13_lv_nmos w=0.5u l=8u ng=1
XST0 pc trim0 pt0 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNT1 pt1 ibn_cp vss vss sg13_lv_nmos w=1u l=8u ng=2
XST1 pc trim1 pt1 vss sg13_lv_nmos w=1u l=0.13u ng=1
* MPD and the sources 80u/1u (ng = 16): Vsg 0.38-0.41 V, so a source keeps its current to
* within 4 % with its line at vcmc + 0.35 V (Vsd ~0.2 V after the switch's drop). 40u/2u
* sources behind 1u switches sat at the edge of saturation there at ss_hot, and the
* static phase error at vd = +0.7 V was 8 ps worse (pump bench, ss_hot).
XMPD pc pc vdd vdd sg13_lv_pmos w=80u l=1u ng=16
*
* ---- line A (vtp): source MPA (UP), sink MNA (DN, regulated), dump da
XMPA pa pc vdd vdd sg13_lv_pmos w=80u l=1u ng=16
* steering switches: PMOS 2u/0.13u for the source, NMOS 1u/0.13u for the sink, each pair
* (line, dump) sharing the device's node. Their channel charge is what the switching
* carries between line and dump each cycle: 4u PMOS switches halved the effect of the
* pair's threshold mismatch but doubled the static phase error's swing over vd (to -27 ps
* at vd = +0.7 V, tt). Where a switch runs saturated (the PMOS with its line low, the NMOS
* with its line high) its device's node sits a Vgs from its gate, so the line and dump
* switches' threshold mismatch moves that node's charge at every steering (see the sink).
XSPLA vtp gpla pa vdd sg13_lv_pmos w=2u l=0.13u ng=1
XSPDA da gpda pa vdd sg13_lv_pmos w=2u l=0.13u ng=1
XSNLA vtp gnla na vss sg13_lv_nmos w=1u l=0.13u ng=1
XSNDA da gnda na vss sg13_lv_nmos w=1u l=0.13u ng=1
* sink 10u/0.5u (ng = 2): small, so that its node na carries little charge when the
* switches' threshold mismatch moves it (40u/2u: the worst of ten mismatch samples at tt
* was -31 ps, 10u/0.5u: -23 ps for the same sample); moderate inversion, it carries Icp
* down to Vds 0.15 V with gA below 0.7 V. Its drain-induced current rise is the
* amplifier's to remove (the sink is regulated, so its output resistance does not count).
XMNA na ga vss vss sg13_lv_nmos w=10u l=0.5u ng=2
*
* ---- line B (vtn): source MPB (DN), sink MNB (UP, regulated), dump db
XMPB pb pc vdd vdd sg13_lv_pmos w=80u l=1u ng=16
XSPLB vtn gplb pb vdd sg13_lv_pmos w=2u l=0.13u ng=1
XSPDB db gpdb pb vdd sg13_lv_pmos w=2u l=0.13u ng=1
XSNLB vtn gnlb nb vss sg13_lv_nmos w=1u l=0.13u ng=1
XSNDB db gndb nb vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNB nb gb vss vss sg13_lv_nmos w=10u l=0.5u ng=2
*
* ---- switch drivers: one inverter a switch gate, from the detector's complementary pair,
* so that the two gates of a steering pair cross at a set level whatever the line voltage:
* NMOS pairs (fast rise, slow fall) cross near 0.85 VDD, above the line switch's threshold
* (its source na sits ~0.45 V below the gate with the line at the top); PMOS pairs (fast
* fall, slow rise) cross near 0.15 VDD. Both switches of a pair then conduct at the
* crossing, and the current moves between line and dump at the crossing time at every
* line voltage. With the detector's outputs on the switches both gates of a pair sat off
* for tens of ps at one end of the range: -42 ps of static phase error at vd = +0.7 V
* against -29 ps at vd = 0 (pump bench, tt).
* P drivers: NMOS 0.5u/0.13u, PMOS 0.3u/0.4u; N drivers: PMOS 1u/0.13u, NMOS 0.3u/0.4u.
XIPLAP gpla up vdd vdd sg13_lv_pmos w=0.3u l=0.4u ng=1
XIPLAN gpla up vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XIPDAP gpda upb vdd vdd sg13_lv_pmos w=0.3u l=0.4u ng=1
XIPDAN gpda upb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XINLAP gnla dnb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XINLAN gnla dnb vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1
XINDAP gnda dn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XINDAN gnda dn vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1
XIPLBP gplb dn vdd vdd sg13_lv_pmos w=0.3u l=0.4u ng=1
XIPLBN gplb dn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XIPDBP gpdb dnb vdd vdd sg13_lv_pmos w=0.3u l=0.4u ng=1
XIPDBN gpdb dnb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XINLBP gnlb upb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XINLBN gnlb upb vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1
XINDBP gndb up vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XINDBN gndb up vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1
*
* ---- dump nodes: the matching loop is gX -> MNX -> dX (the devices' net current) ->
* amplifier -> gX. C_d = 1 pF (cmim 25.8 um square) on dX keeps the dump node as stiff as
* the line (0.6 pF and the bridge): a 20 ps pulse that leaves one device alone on dX moves
* it by 0.5 mV, so its device does not carry charge to the line when it is steered back
* (with 5 kohm in series with C_d the node moved 30 mV in 20 ps, and the up/down mismatch
* at vd = -0.7 V was -4 %). C_m = 1 pF from gX to dX across the sink (an inverting stage)
* splits the poles: dominant at gX (Miller), the other near gm_n/C_d; the amplifier's g_a
* (~40 uS a pair) puts the loop's unity gain near g_a/C_m, 4 to 19 MHz over the corners
* and the line's range (45 to 67 degrees of phase margin, an AC run with the loop broken
* at the amplifier's input, outside the committed benches).
XCDA da vss cap_cmim w=25.8u l=25.8u
XCMA ga da cap_cmim w=25.8u l=25.8u
XCDB db vss cap_cmim w=25.8u l=25.8u
XCMB gb db cap_cmim w=25.8u l=25.8u
*
* ---- bias for the amplifiers and the CMFB: ibp_cp (the bias sinks 24.2 uA; the currents
* below were set at 22.4 uA and scale with it) through PMOS
* diode MPT 40u/2u; the amplifiers' PMOS tails are eighth copies (5u/2u, 2.8 uA). MPTN (a
* quarter copy) feeds NMOS diode MNT 8u/2u (weak inversion, Vgs ~0.3 V), whose copies are
* the NMOS tails (8u/2u, 5.6 uA, for the CMFB; 4u/2u, 2.8 uA, for the amplifiers; Vds(sat)
* ~0.1 V, so the pairs reach a line at 0.4 V).
XMPT ibp_cp ibp_cp vdd vdd sg13_lv_pmos w=40u l=2u ng=8
XMPTN nt ibp_cp vdd vdd sg13_lv_pmos w=10u l=2u ng=2
XMNT nt nt vss vss sg13_lv_nmos w=8u l=2u ng=2
*
* ---- amplifier A: + input da, - input vtp, output ga. Complementary inputs (an NMOS pair
* works from a line at ~0.4 V up, a PMOS pair up to ~0.7 V; the line spans 0.22-0.98 V
* over the corners). Pair currents are summed in two PMOS diodes: xa carries the NMOS
* pair's da-side current and a copy of the PMOS pair's vtp-side current (both rise with
* da - vtp), xb the other two. Output: copy of xa pushes into ga, copy of xb (through
* diode za) pulls from ga. Pairs 8u/1u in weak inversion (1.4 uA a device, gm ~40 uS);
* PMOS diodes 8u/1u (Vsg ~0.35 V) leave the NMOS pair 0.15 V of Vds with the line at the
* top. The dump follows the line within 4 mV over +-0.45 V (benches/pump_cp.sp).
XATNA sna nt vss vss sg13_lv_nmos w=4u l=2u ng=1
XAN1A xaa da sna vss sg13_lv_nmos w=8u l=1u ng=2
XAN2A xba vtp sna vss sg13_lv_nmos w=8u l=1u ng=2
XATPA spa ibp_cp vdd vdd sg13_lv_pmos w=5u l=2u ng=1
XAP1A yaa da spa vdd sg13_lv_pmos w=8u l=1u ng=2
XAP2A yba vtp spa vdd sg13_lv_pmos w=8u l=1u ng=2
XAXA1 xaa xaa vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XAXA2 xba xba vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XAYA1 yaa yaa vss vss sg13_lv_nmos w=4u l=1u ng=1
XAYA2 yba yba vss vss sg13_lv_nmos w=4u l=1u ng=1
XACA1 xaa yba vss vss sg13_lv_nmos w=4u l=1u ng=1
XACA2 xba yaa vss vss sg13_lv_nmos w=4u l=1u ng=1
XAOA1 ga xaa vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XAOA2 zaa xba vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XAZA zaa zaa vss vss sg13_lv_nmos w=4u l=1u ng=1
XAOA3 ga zaa vss vss sg13_lv_nmos w=4u l=1u ng=1
*
* ---- amplifier B: + input db, - input vtn, output gb (same sizes)
XATNB snb nt vss vss sg13_lv_nmos w=4u l=2u ng=1
XAN1B xab db snb vss sg13_lv_nmos w=8u l=1u ng=2
XAN2B xbb vtn snb vss sg13_lv_nmos w=8u l=1u ng=2
XATPB spb ibp_cp vdd vdd sg13_lv_pmos w=5u l=2u ng=1
XAP1B yab db spb vdd sg13_lv_pmos w=8u l=1u ng=2
XAP2B ybb vtn spb vdd sg13_lv_pmos w=8u l=1u ng=2
XAXB1 xab xab vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XAXB2 xbb xbb vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XAYB1 yab yab vss vss sg13_lv_nmos w=4u l=1u ng=1
XAYB2 ybb ybb vss vss sg13_lv_nmos w=4u l=1u ng=1
XACB1 xab ybb vss vss sg13_lv_nmos w=4u l=1u ng=1
XACB2 xbb yab vss vss sg13_lv_nmos w=4u l=1u ng=1
XAOB1 gb xab vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XAOB2 zab xbb vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XAZB zab zab vss vss sg13_lv_nmos w=4u l=1u ng=1
XAOB3 gb zab vss vss sg13_lv_nmos w=4u l=1u ng=1
*
* ---- CMFB: two source-degenerated NMOS pairs compare vtp and vtn with vcmc. Tails 5.6 uA
* (copies of MNT); R_deg 62 kohm (rppd 0.5u x 119u) = 0.35 V / 5.6 uA keeps each pair
* linear over a line's +-0.35 V (the sensed common mode moves < 10 mV between vd = 0 and
* +-0.7 V). Line-side drains sum in load resistor R_L (la), vcmc-side drains in R_R (lr):
* 20 kohm each (rppd 0.5u x 38u), 0.22 V at balance, 0.74 V of la - lr per V of common mode.
XMT1 sa1 nt vss vss sg13_lv_nmos w=8u l=2u ng=2
XMT2 sa2 nt vss vss sg13_lv_nmos w=8u l=2u ng=2
XMT3 sb1 nt vss vss sg13_lv_nmos w=8u l=2u ng=2
XMT4 sb2 nt vss vss sg13_lv_nmos w=8u l=2u ng=2
XMA1 la vtp sa1 vss sg13_lv_nmos w=4u l=0.5u ng=2
XMA2 lr vcmc sa2 vss sg13_lv_nmos w=4u l=0.5u ng=2
XRDGA sa1 sa2 vss rppd w=0.5u l=119u
XMB1 la vtn sb1 vss sg13_lv_nmos w=4u l=0.5u ng=2
XMB2 lr vcmc sb2 vss sg13_lv_nmos w=4u l=0.5u ng=2
XRDGB sb1 sb2 vss rppd w=0.5u l=119u
XRLL vdd la vss rppd w=0.5u l=38u
XRLR vdd lr vss rppd w=0.5u l=38u
* second stage: an undegenerated NMOS pair (la, lr; tail 2.8 uA from MNT) whose drain
* currents, bounded by the tail, set the injection: gm ~40 uS a side, so ~120 uA/V of
* common mode a dump, within +-1.4 uA (the tail). Common mode up: la down, lr up ->
* qr up, ql down.
XMQT sq nt vss vss sg13_lv_nmos w=4u l=2u ng=1
XMQL ql la sq vss sg13_lv_nmos w=4u l=1u ng=1
XMQR qr lr sq vss sg13_lv_nmos w=4u l=1u ng=1
XMQLD ql ql vdd vdd sg13_lv_pmos w=4u l=2u ng=1
XMQRD qr qr vdd vdd sg13_lv_pmos w=4u l=2u ng=1
* injection into each dump: push = copy of qr (PMOS 4u/2u, weak inversion: it holds its
* current up to a dump at VDD - 0.15 V), pull = copy of ql through NMOS diode lq (1u/8u:
* long, as the NMOS's current rises with Vds). 1.4 uA each at balance, net +-1.4 uA at
* most: +-70 nA a line at the 5 % overlap duty. The push and pull of a dump sit at that
* dump's (its line's) voltage; at ~1.4 uA and L = 2 and 8 um their difference between the
* dumps at vd = 0.7 V is ~0.15 uA, 0.3 % of the UP current, and only during the overlap.
XMIA da qr vdd vdd sg13_lv_pmos w=4u l=2u ng=1
XMIB db qr vdd vdd sg13_lv_pmos w=4u l=2u ng=1
XMLQ lq ql vdd vdd sg13_lv_pmos w=4u l=2u ng=1
XMDQ lq lq vss vss sg13_lv_nmos w=1u l=8u ng=1
XMDA da lq vss vss sg13_lv_nmos w=1u l=8u ng=1
XMDB db lq vss vss sg13_lv_nmos w=1u l=8u ng=1
*
* ---- preset: NMOS 4u/0.13u, Ron ~ 0.3 kohm at vcmc, so the pump's 22 uA moves a preset
* line by < 10 mV.
XPS1 vtp preset vcmc vss sg13_lv_nmos w=4u l=0.13u ng=2
XPS2 vtn preset vcmc vss sg13_lv_nmos w=4u l=0.13u ng=2
* Estimated wire loads: the lines' run inside the pump (~20 um), the dump nodes and the
* gate lines (~30 um each).
Cw_vtp vtp vss 2f
Cw_vtn vtn vss 2f
Cw_da da vss 3f
Cw_db db vss 3f
Cw_ga ga vss 3f
Cw_gb gb vss 3f
.ends cp
