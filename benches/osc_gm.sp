Oscillator start-up margin: the pair's negative conductance against the tank's loss
* Parameter: band=B (benches/run_deck -p), the band nearest 7.5 GHz (default 3).
* The vco with its real loads and bias is driven differentially at its tank
* nodes (dc vdd, ac +/-0.5 V) at 7.5 GHz.  With the core's en low (bias, loads on)
* Re(Y) is the loss of everything but the pair: G_rest, Rp = 1/G_rest.  With en
* high Re(Y) falls by the pair's negative conductance G_pair.  Start-up needs
* gm/2 > 1/Rp; the figures are gm*Rp/2 (gm of one pair device at the balanced
* operating point) and -G_pair/G_rest; the plan asks >= 3 at ss_hot.
* Prints: gm_ms, id_pair_ma, tail_ma, ibn_vco_ua, tail_vds_v, tail_vdsat_v,
*         p_vco_mw, rp_ohm, gm_margin, g_margin.
.param band=3
.csparam cs_vdd={vdd}
Xosc vtp vtn b0 b1 b2 vbp vbn ibn_vco envco outp outn vdd 0 vco
Vp outp 0 dc {vdd} ac 0.5
Vn outn 0 dc {vdd} ac -0.5
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Venv envco 0 {vdd}
Xbias en ibn_vco ibn_cml ibn_buf ibn_ob ibp_cp ibn_cp vbp vbn vcmc vdd 0 bias
Vb0 b0 0 {vdd*(band-2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2 0 {vdd*floor(band/4)}
Vvtp vtp 0 {vdd/2}
Vvtn vtn 0 {vdd/2}
* Loads of the tank as in osc_tune.sp: the /2 and obuf with their own loads.
Xdiv2 outp outn ibn_cml i_p i_n q_p q_n vdd 0 div2_cml
Cl_ip i_p 0 12f
Cl_in i_n 0 12f
Cl_qp q_p 0 12f
Cl_qn q_n 0 12f
Xobuf outp outn ibn_ob ck_p ck_n vdd 0 obuf
Cl_ckp ck_p 0 40f
Cl_ckn ck_n 0 40f
* estimated wire load: pll_top's tank run to the /2 and obuf (8 fF a side there)
Cw_outp outp 0 8f
Cw_outn outn 0 8f
.control
set num_threads=1
let w = 2*pi*7.5e9
let gm = 0
let grest = 0
op
let gm = @n.xosc.xcore.xm1.nsg13_lv_nmos[gm]
let idp = @n.xosc.xcore.xm1.nsg13_lv_nmos[ids]
let it = @n.xosc.xcore.xmt.nsg13_lv_nmos[ids]
let ir = @n.xosc.xcore.xmr.nsg13_lv_nmos[ids]
let vdst = @n.xosc.xcore.xmt.nsg13_lv_nmos[vds]
let vdsat = @n.xosc.xcore.xmt.nsg13_lv_nmos[vdss]
let gm_ms = gm*1e3
let idp_ma = idp*1e3
let it_ma = it*1e3
let ir_ua = ir*1e6
let pv = cs_vdd*(it + ir)*1e3
echo "gm_ms = $&gm_ms"
echo "id_pair_ma = $&idp_ma"
echo "tail_ma = $&it_ma"
echo "ibn_vco_ua = $&ir_ua"
echo "tail_vds_v = $&vdst"
echo "tail_vdsat_v = $&vdsat"
echo "p_vco_mw = $&pv"
let const.gm = gm
destroy op1
ac lin 1 7.5e9 7.5e9
let gon = real(-i(vp))
let const.grest = gon
destroy ac1
alter venv dc = 0
ac lin 1 7.5e9 7.5e9
let goff = real(-i(vp))
let gpair = const.grest - goff
let rp = 1/goff
let gmm = const.gm*rp/2
let gcm = -gpair/goff
echo "rp_ohm = $&rp"
echo "gm_margin = $&gmm"
echo "g_margin = $&gcm"
quit
.endc
.end
