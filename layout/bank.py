# bank: layout of cells/bank.spice (switched cap_cmim bank, MOS-varactor bridge, bias rppd,
# bit-complement inverters) from the kit's PCells, wires drawn by hand.
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bank.py
# (or $PYTHON_EXE layout/bank.py).
# Writes build/layout/bank.gds. Units are um; the block is mirror-symmetric about x = 0
# (outp and the vtp/vtn halves' p-side nodes on the left, outn and the n-side on the right).
import os
import sys
try:
    import pya                               # inside klayout
except ImportError:                          # $PYTHON_EXE with the klayout module
    import klayout.db as pya

if pya.Library.library_by_name("SG13_dev") is None:
    K = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
    sys.path[:0] = [K, os.path.join(K, "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib                 # noqa: F401  (registers SG13_dev)

OUT = os.environ.get("BANK_GDS", "build/layout/bank.gds")
ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("bank")

L = {n: ly.layer(a, b) for n, (a, b) in {
    "act": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0),
    "tm1": (126, 0), "m1pin": (8, 2), "m2pin": (10, 2), "tm1pin": (126, 2),
    "m1txt": (8, 25), "m2txt": (10, 25), "tm1txt": (126, 25)}.items()}


def um(v):
    return int(round(v * 1000))


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)),
                                        um(max(x1, x2)), um(max(y1, y2))))


def port(name, layer, x1, y1, x2, y2):
    """Port: pin shape and text on the metal's pin/text layers (metal drawn separately)."""
    box(layer + "pin", x1, y1, x2, y2)
    t = pya.Text(name, pya.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2)))
    top.shapes(L[layer + "txt"]).insert(t)


def pcell(name, x, y, rot=0, mirror=False, **params):
    c = ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    t = pya.DCplxTrans(1.0, rot, mirror, x, y)
    top.insert(pya.DCellInstArray(c.cell_index(), t))
    return c


# via: cut size, space, enclosure by lower and upper metal (0.05 all round: endcap rule)
VIA = {"v1": (0.19, 0.29, "m1", "m2"), "v2": (0.19, 0.29, "m2", "m3"),
       "v3": (0.19, 0.29, "m3", "m4"), "v4": (0.19, 0.29, "m4", "m5"),
       "tv1": (0.42, 0.42, "m5", "tm1")}


def vias(v, x1, y1, x2, y2, enc=0.05, metals=True):
    """An array of cuts of via v filling the rectangle less enc, with both metals over it."""
    a, s, lo, hi = VIA[v]
    x1, x2 = min(x1, x2), max(x1, x2)
    y1, y2 = min(y1, y2), max(y1, y2)
    nx = max(1, int((x2 - x1 - 2 * enc + s) // (a + s)))
    ny = max(1, int((y2 - y1 - 2 * enc + s) // (a + s)))
    x0 = (x1 + x2) / 2 - (nx * a + (nx - 1) * s) / 2
    y0 = (y1 + y2) / 2 - (ny * a + (ny - 1) * s) / 2
    for i in range(nx):
        for j in range(ny):
            box(v, x0 + i * (a + s), y0 + j * (a + s), x0 + i * (a + s) + a, y0 + j * (a + s) + a)
    if metals:
        box(lo, x1, y1, x2, y2)
        box(hi, x1, y1, x2, y2)


def stack(x1, y1, x2, y2, frm, to):
    """Via stack from metal frm to metal to (names m1..m5) over one rectangle."""
    order = ["m1", "v1", "m2", "v2", "m3", "v3", "m4", "v4", "m5"]
    i, j = order.index(frm), order.index(to)
    for k in range(i + 1, j, 2):
        vias(order[k], x1, y1, x2, y2)


def via1pt(x, y, lo="m1", hi="m2"):
    """One minimum via between adjacent metals lo/hi centred at (x, y), with pads."""
    order = ["m1", "m2", "m3", "m4", "m5"]
    v = "v%d" % (order.index(lo) + 1)
    vias(v, x - 0.15, y - 0.15, x + 0.15, y + 0.15, enc=0.0)


def S(s, x):
    return s * x


# ---------------------------------------------------------------------------------------
# Vertical plan (y, um): inverters 0-6, bias rppd rows 7-20, bank units bit 0, 1, 2,
# the fixed cap, the bridge rppd, the varactor rows under the coupling caps.
XT_IN, XT_W = 30.5, 5.0          # tank TopMetal1 buses: |x| in [30.5, 35.5], 0.6 um
                                 # from the outer coupling caps' MIM (MIM.e) and 1.6 from
                                 # their TopMetal1 (TM1.b); at [32.6, 37.6] the longer
                                 # straps carried 2.2 fF more to vss (TopMetal1's fringe:
                                 # 3 um buses and 2.5 um straps cut 0.3 fF more at code 0
                                 # and 1.0 at code 7, tt, cost 1.0 of the bank's Q at code
                                 # 0, and were not kept)
XVSS = 31.8                      # vss Metal1 rails at |x| in [31.5, 32.1]
TRK0, TRKP = 20.3, 0.7           # bias tracks (Metal3) at |x| = 20.3 + 0.7 t

# ---- bit-complement inverters (y 0-6.5): vss rail, nmos, pmos, vdd rail
YN, YP = 1.5, 4.0
XI = [-3.0, -0.7, 1.6]
pcell("ptap1", -XVSS - 0.3, 0.0, w="%.2fu" % (2 * XVSS + 0.6), l="0.8u")
box("m1", -XVSS - 0.3, 0.1, XVSS + 0.3, 0.7)
box("nwell", -4.0, 3.69, 3.9, 6.44)
pcell("ntap1", -3.76, 5.2, w="7.42u", l="1u")
port("vss", "m1", -1.0, 0.15, 1.0, 0.65)
port("vdd", "m1", -1.0, 5.3, 1.0, 5.9)
# M2 lines over the inverters: bb_k joins the inverter's output to both bias rppd,
# band_k the band pin to the inverter's input and the gate rppd.
YBB = [1.65, 3.65, 4.15]
YBAND = [2.15, 2.65, 3.15]
for k, xi in enumerate(XI):
    pcell("nmos", xi, YN, w="0.3u", l="0.13u", ng=1)
    pcell("pmos", xi, YP, w="0.5u", l="0.13u", ng=1)
    box("poly", xi + 0.34, YN + 0.3, xi + 0.47, YP)              # shared gate
    box("poly", xi + 0.205, 2.55, xi + 0.605, 2.95)              # its contact pad
    box("cont", xi + 0.325, 2.67, xi + 0.485, 2.83)
    box("m1", xi + 0.275, 1.98, xi + 0.535, 3.82)                # input
    box("m1", xi + 0.07, 0.5, xi + 0.23, YN + 0.3)               # nmos source to vss
    box("m1", xi + 0.07, YP, xi + 0.23, 5.4)                     # pmos source to vdd
    box("m1", xi + 0.58, YN, xi + 1.26, YN + 0.3)                # drains to the output
    box("m1", xi + 0.58, YP, xi + 1.26, YP + 0.5)
    box("m1", xi + 1.0, YN, xi + 1.26, YP + 0.5)
    via1pt(xi + 0.405, YBAND[k])
    via1pt(xi + 1.13, YBB[k])
    port("band%d" % k, "m1", xi + 0.275, 3.2, xi + 0.535, 3.8)

# ---- bias rppd rows, horizontal, bodies x in [-19, 19]
YR0, YRP = 7.6, 1.5
ROWS = ["RG0", "RG1", "RG2", "R0P", "R0N", "R1P", "R1N", "R2P", "R2N"]
yrow = {}
for r, name in enumerate(ROWS):
    yr = YR0 + r * YRP
    yrow[name] = yr
    pcell("rppd", 19.0, yr, rot=90, w="0.5u", l="38u", b=0)
# (left net, right net) of each row's ends, and the Metal3 track each end joins
ENDS = {"RG0": ("g0", "band0"), "RG1": ("g1", "band1"), "RG2": ("g2", "band2"),
        "R0P": ("x0p", "bb0"), "R0N": ("bb0", "x0n"), "R1P": ("x1p", "bb1"),
        "R1N": ("bb1", "x1n"), "R2P": ("x2p", "bb2"), "R2N": ("bb2", "x2n")}
TRK_L = {"x0p": 0, "x1p": 1, "x2p": 2, "bb0": 3, "bb1": 4, "bb2": 5, "g0": 6, "g1": 7, "g2": 8}
TRK_R = {"x0n": 0, "x1n": 1, "x2n": 2, "bb0": 3, "bb1": 4, "bb2": 5,
         "band0": 6, "band1": 7, "band2": 8}


def trk(s, t):
    return s * (TRK0 + TRKP * t)


# track spans (y from, y to) are set below; each end: pad -> via1 -> Metal2 stub -> via2
span = {}
for name, (nl, nr) in ENDS.items():
    yc = yrow[name] + 0.25
    for s, net, tbl in ((-1, nl, TRK_L), (1, nr, TRK_R)):
        xp = s * 19.28
        via1pt(xp, yc)
        xt = trk(s, tbl[net])
        box("m2", xp, yc - 0.15, xt, yc + 0.15)
        vias("v2", xt - 0.15, yc - 0.15, xt + 0.15, yc + 0.15, enc=0.0)
        span.setdefault((s, net), []).append(yc)

# bb_k and band_k Metal2 lines across the inverters, joined to their tracks
for k in range(3):
    for s in (-1, 1):
        xt = trk(s, TRK_L["bb%d" % k] if s < 0 else TRK_R["bb%d" % k])
        vias("v2", xt - 0.15, YBB[k] - 0.15, xt + 0.15, YBB[k] + 0.15, enc=0.0)
        span[(s, "bb%d" % k)].append(YBB[k])
    box("m2", trk(-1, TRK_L["bb%d" % k]), YBB[k] - 0.12, trk(1, TRK_R["bb%d" % k]), YBB[k] + 0.12)
    xt = trk(1, TRK_R["band%d" % k])
    vias("v2", xt - 0.15, YBAND[k] - 0.15, xt + 0.15, YBAND[k] + 0.15, enc=0.0)
    span[(1, "band%d" % k)].append(YBAND[k])
    box("m2", XI[k] + 0.2, YBAND[k] - 0.12, xt, YBAND[k] + 0.12)

# ---- bank units. Switch: nmos PCell turned 90 deg, fingers (4 um) horizontal across x = 0;
# even source/drain strips to x_kp (vias over the left half), odd to x_kn (right half).
# Gate: poly bars and Metal1 at both ends, joined under the switch.
UNITS = [  # (bit, cmim side, switch width, fingers, unit base y)
    (0, 6.19, 48, 12, 24.5), (1, 8.78, 96, 24, 34.0), (2, 12.46, 192, 48, 49.0)]
YG = [20.9, 21.5, 22.1]          # Metal4 runs of g_k to their left tracks
XG = [-3.2, -3.8, 3.2]           # g_k Metal3 lines down beside the switches (0.25 um
                                 # from the switch's Metal3 bar)
for bit, a, wsw, ng, y0 in UNITS:
    lx = ng * 0.51 + 0.3
    yc = y0 + lx / 2
    pcell("nmos", 2.0, y0, rot=90, w="%du" % wsw, l="0.13u", ng=ng)
    # substrate tie under the unit
    pcell("ptap1", -XVSS - 0.3, y0 - 1.7, w="%.2fu" % (2 * XVSS + 0.6), l="0.8u")
    box("m1", -XVSS - 0.3, y0 - 1.6, XVSS + 0.3, y0 - 1.0)
    for s in (-1, 1):
        # gate bar
        box("poly", S(s, 2.16), y0 + 0.25, S(s, 2.52), y0 + lx - 0.25)
        for i in range(ng):
            yg = y0 + 0.34 + 0.51 * i + 0.065
            box("cont", S(s, 2.26), yg - 0.08, S(s, 2.42), yg + 0.08)
        box("m1", S(s, 2.21), y0 - 0.55, S(s, 2.47), y0 + lx - 0.25)
        # strips of this side's net: widened under three Via1 towards this side's end, a
        # Metal2 finger on each (none over the other net's strips) into a 0.8 um Metal2
        # bar past the strips' ends, and two columns of Via2-Via4 along the bar up to the
        # Metal5 sheet that runs from the bar out to the cap's bottom plate. The PCell's
        # facing Metal1 strips (0.35 um apart over the switch's whole width: about 19 fF
        # across bit 2's switch in Magic's extraction) are the device's. With four Via1,
        # Metal2 fingers over half of each strip, Via2-Via4 fingers on them and the
        # Metal5 sheet over the switch, x2p-x2n was 27.1 fF; with this 24.4. Two Via1 and
        # a 0.4 um bar with one column gave 23.7 fF but cost 1.9 of the bank's Q at code 7
        # (Via1 is 9 ohm a cut in the extraction)
        for j in range(ng + 1):
            if (j % 2 == 0) != (s < 0):
                continue
            ys = y0 + 0.15 + 0.51 * j
            box("m1", S(s, 1.9), ys - 0.105, S(s, 0.7), ys + 0.105)
            for xv in (0.86, 1.27, 1.68):
                box("v1", S(s, xv) - 0.095, ys - 0.095, S(s, xv) + 0.095, ys + 0.095)
            box("m2", S(s, 0.7), ys - 0.125, S(s, 2.0), ys + 0.125)
        box("m2", S(s, 1.9), y0 + 0.045, S(s, 2.7), y0 + lx - 0.045)
        for v in ("v2", "v3", "v4"):
            vias(v, S(s, 1.9), y0 + 0.045, S(s, 2.7), y0 + lx - 0.045)
        box("m5", S(s, 1.9), y0 + 0.045, S(s, 4.8 + 0.6), y0 + lx - 0.045)
        # the unit's cap: bottom plate (Metal5) = x_k, top plate (TopMetal1) = outp / outn
        xm = S(s, 4.8) if s > 0 else -4.8 - a
        pcell("cmim", xm, yc - a / 2, w="%.2fu" % a, l="%.2fu" % a)
        box("tm1", S(s, 4.8 + a / 2), yc - a / 2 - 0.055, S(s, XT_IN), yc + a / 2 + 0.055)
        # x_k to its bias rppd: Metal4 from the Metal5 sheet (past the bar's Via4) out to
        # the track
        net = "x%d%s" % (bit, "p" if s < 0 else "n")
        xt = trk(s, (TRK_L if s < 0 else TRK_R)[net])
        vias("v4", S(s, 3.0), yc - 0.2, S(s, 3.5), yc + 0.2)
        box("m4", S(s, 3.0), yc - 0.2, xt, yc + 0.2)
        vias("v3", xt - 0.15, yc - 0.15, xt + 0.15, yc + 0.15, enc=0.0)
        span[(s, net)].append(yc)
    # gate strap under the switch, and g_k down beside the switches to its Metal4 run
    xg = XG[bit]
    box("m1", min(-2.47, xg - 0.2), y0 - 0.55, max(2.47, xg + 0.2), y0 - 0.29)
    vias("v1", xg - 0.2, y0 - 0.65, xg + 0.2, y0 - 0.25, enc=0.0)
    vias("v2", xg - 0.2, y0 - 0.65, xg + 0.2, y0 - 0.25, enc=0.0)
    box("m3", xg - 0.15, YG[bit] - 0.2, xg + 0.15, y0 - 0.25)
    vias("v3", xg - 0.15, YG[bit] - 0.15, xg + 0.15, YG[bit] + 0.15, enc=0.0)
    xt = trk(-1, TRK_L["g%d" % bit])
    box("m4", xg, YG[bit] - 0.15, xt, YG[bit] + 0.15)
    vias("v3", xt - 0.15, YG[bit] - 0.15, xt + 0.15, YG[bit] + 0.15, enc=0.0)
    span[(-1, "g%d" % bit)].append(YG[bit])

# Metal3 tracks
for (s, net), ys in span.items():
    xt = trk(s, (TRK_L if s < 0 else TRK_R)[net])
    box("m3", xt - 0.15, min(ys) - 0.15, xt + 0.15, max(ys) + 0.15)

# ---- fixed cap across the tank, centred: top plate outp (left), bottom plate outn (right)
AF = 7.15                        # 78 fF: cells/bank.spice, XCFIX
YF = 75.6
pcell("cmim", -AF / 2, YF, w="%.2fu" % AF, l="%.2fu" % AF)
box("tm1", AF / 2 + 0.055, YF - 0.055, -XT_IN, YF + AF + 0.055)
box("m5", AF / 2 + 0.6, YF - 0.6, 7.6, YF + AF + 0.6)
vias("tv1", 6.12, YF - 0.18, 7.5, YF + AF + 0.18, enc=0.0, metals=False)
box("tm1", 5.7, YF - 0.6, XT_IN, YF + AF + 0.6)

# ---- varactor bridge. The bridge's cancellation asks that its two halves weigh alike on
# the tank, so the vtp half's nodes (ap/an) and the vtn half's (bp/bn_) are drawn as mirror
# images of each other about the rows' middle line YM, the vtp half's buses standing where
# the vtn half's stand mirrored, and vtp where vtn: the same layers, widths, lengths and
# neighbours.
# Rows: two a side of 20 single fingers (1 um x 0.25 um), the vtp half's (A: gate = ap/an,
# source/drain = vtp) and the vtn half's (B: gate = vtn, source/drain = bp/bn_)
# alternating, the upper row starting with the other kind (checkerboard). Both rows are
# drawn alike (gates up), each with four buses of its own, 0.6 um Metal2 (BW, BG below):
# below the row its source/drain buses (vtp near, bp/bn_ far), above it its gate buses
# (vtn near, ap/an far), each pair the mirror of the other about the row's activ. Stack
# from the bottom: bp0 vtp0 |row 0| vtn0 ap0  bp1 vtp1 |row 1| vtn1 ap1, which mirrors
# about YM with ap<->bp and vtp<->vtn. A finger's net reaches its bus by Metal1 stubs,
# the gate's from the Metal1 over its contact, the source/drain's from a bar joining its
# two strips, so ap's gate stubs cross vtn as bp's source/drain stubs cross vtp. A gate
# has one stub, a source/drain two: the vtp half weighs about 6 % more on the tank per fF
# on its nodes, and the axis (ap-an) and ap-bp couplings count against it too, so bp
# carries about 4 fF more than ap for the two halves to weigh alike (two gate stubs:
# equal fF, 43.8 each, and a common-mode ratio 0.032 off the devices'; design failures,
# Drawn bank). The first bridge shared the ap and vtn buses between flipped rows: 37.7 fF
# of wiring on bp against 28.5 on ap. The gate's Metal1 is a pad over its contact, not a
# bar across the finger (the bar mirrored the source/drain's and put 1.2 fF more on ap
# and on vtn for nothing).
# The bridge nodes' buses carry Metal3 over the Metal2 and, under their own coupling
# cap's plate only, Metal4 (13.0 um each) with Via4 into the plate.
P, XIN, NF = 1.3, 3.6, 20
AC = 12.8                        # coupling cmim side
XA = 1.5                         # |x| of the inner pair's MIM edge: ap's and an's plates
                                 # 1.8 um apart across the axis (0.6 coupled them by 1.6 fF)
XB = XA + AC + 1.8               # |x| of the outer pair's inner MIM edge (plates 0.6 apart)
XO = XIN + NF * P                # |x| of the rows' outer end
YB0 = 97.1                       # stack bottom (bp0), 0.27 over the ap rppd's head pads
# buses: BW wide, the near pair's inner edge on the activ's edge, BG between near and far.
# 1.2 um buses 0.6 apart (0.2 off the activ) carried 16.1 fF of bp-vtp and 10.5 of ap-vtn;
# 0.6 um buses 1.2 apart 9.7 and 5.6: the far net's stubs cross the near bus on half the
# width, and the buses face at twice the space (Magic's "c" extraction, tt). The narrower
# buses and one Via1 a stub cost about 2.2 of the bank's Q at code 0 (tt, "rc"); 0.7 um
# buses with two Via1 a stub gave 0.5 of it back for 0.3 fF less span, not kept
BW, BG = 0.6, 1.2
RP = 1 + 4 * BW + 2 * BG + 0.6  # row pitch: 5.8 um of row and buses, 0.6 to the next
                                 # (the stack, 12.2 um, lies under the 12.8 um plates)
YR = [YB0 + 2 * BW + BG, YB0 + 2 * BW + BG + RP]           # activ bottoms
YM = YR[0] + 0.5 + RP / 2                  # the stack's mirror line
XBN = 1.3                        # bridge buses' inner end |x| (vtp/vtn cross the axis)
XM4 = {"ap": (XBN, XA + AC + 0.6), "bp": (XB - 0.6, XB - 0.6 + XA + AC + 0.6 - XBN)}
# buses relative to a row's activ bottom: the near pair mirrors about the activ's centre
REL = {"bp": (-2 * BW - BG, -BW - BG), "vtp": (-BW, 0.0),
       "vtn": (1.0, 1 + BW), "ap": (1 + BW + BG, 1 + 2 * BW + BG)}
BUS = {"%s%d" % (n, r): (YR[r] + lo, YR[r] + hi) for r in (0, 1) for n, (lo, hi) in REL.items()}
GSTUBS = (0.465,)               # a gate's one stub, at its centre (x0 + 0.465)
TARGET = {("A", "g"): "ap", ("A", "d"): "vtp", ("B", "g"): "vtn", ("B", "d"): "bp"}


def stubs(s, x0, y_bar, net, row, up):
    """The Metal1 stubs of one finger's gate (up: one, GSTUBS) or source/drain (two), from
    its bar to the far edge of its bus, with one Via1 on each at the bus's centre."""
    b1, b2 = BUS[net + str(row)]
    yend = b2 if up else b1
    yc = (b1 + b2) / 2
    for xs in (GSTUBS if up else (0.15, 0.78)):
        xs += x0
        box("m1", S(s, xs - 0.13), y_bar, S(s, xs + 0.13), yend)
        box("v1", S(s, xs) - 0.095, yc - 0.095, S(s, xs) + 0.095, yc + 0.095)


for row in (0, 1):
    yv = YR[row]
    for s in (-1, 1):
        for i in range(NF):
            kind = "A" if (i + row) % 2 == 0 else "B"
            x0 = XIN + P * i + (P - 0.93) / 2
            if s < 0:
                pcell("nmos", -x0, yv, mirror=True, rot=180, w="1u", l="0.25u", ng=1)
            else:
                pcell("nmos", x0, yv, w="1u", l="0.25u", ng=1)
            # right-hand frame: activ [x0, x0 + 0.93], gate centre x0 + 0.465
            xg = x0 + 0.465
            box("poly", S(s, xg - 0.2), yv + 1.10, S(s, xg + 0.2), yv + 1.50)
            box("cont", S(s, xg - 0.08), yv + 1.24, S(s, xg + 0.08), yv + 1.40)
            # the gate's Metal1 over its contact (its stub's foot), and the source/drain bar
            # joining the two strips under the activ
            box("m1", S(s, xg - 0.17), yv + 1.19, S(s, xg + 0.17), yv + 1.45)
            box("m1", S(s, x0 + 0.02), yv - 0.45, S(s, x0 + 0.91), yv - 0.19)
            stubs(s, x0, yv + 1.19, TARGET[(kind, "g")], row, True)
            stubs(s, x0, yv + 0.3, TARGET[(kind, "d")], row, False)
for name, (b1, b2) in BUS.items():
    net = name[:-1]
    if net.startswith("vt"):
        box("m2", -XO - 2.3, b1, XO + 2.3, b2)
        continue
    for s in (-1, 1):
        box("m2", S(s, XBN), b1, S(s, XO + 0.75), b2)
        vias("v2", S(s, XBN), b1, S(s, XO + 0.75), b2)
        # Metal4 only under the node's own coupling cap (none under the other's plate)
        vias("v3", S(s, XM4[net][0]), b1, S(s, XM4[net][1]), b2)
port("vtp", "m2", -0.3, BUS["vtp0"][0], 0.3, BUS["vtp0"][1])
port("vtn", "m2", -0.3, BUS["vtn1"][0], 0.3, BUS["vtn1"][1])
# each line's two buses tied at both outer ends (Metal4), vtp's from vtp0 across vtn0,
# vtn's from vtn1 across vtp1: the mirror of each other
for s in (-1, 1):
    for net, xt in (("vtp", XO + 1.3), ("vtn", XO + 2.0)):
        b0, b1 = BUS[net + "0"], BUS[net + "1"]
        box("m4", S(s, xt) - 0.15, b0[0], S(s, xt) + 0.15, b1[1])
        for b in (b0, b1):
            stack(S(s, xt) - 0.15, b[0], S(s, xt) + 0.15, b[1], "m2", "m4")

# ---- bridge rppd (5 kohm), side by side on the axis under the stack: bp/bn_ inner,
# ap/an outer; top ends on the bridge nodes (bp/bn_ by Metal1 into bp0, ap/an by Metal4 up
# to ap0 across bp0, vtp0 and vtn0, 4.2 um apart), bottom ends on the taps
YPB = 85.0                       # substrate tie under them
pcell("ptap1", -XVSS - 0.3, YPB, w="%.2fu" % (2 * XVSS + 0.6), l="0.8u")
box("m1", -XVSS - 0.3, YPB + 0.1, XVSS + 0.3, YPB + 0.7)
YRB = 86.9
RX = {"ap": -2.1, "bp": -0.7, "bn_": 0.7, "an": 2.1}
for net, xr in RX.items():
    pcell("rppd", xr - 0.25, YRB, w="0.5u", l="9.5u", b=0)
    if net in ("bp", "bn_"):
        # Metal1 up the rppd's end and over to Via1 under bp0's inner end
        via1pt(xr, YRB - 0.28)
        b1, b2 = BUS["bp0"]
        sx = 1 if xr > 0 else -1
        yb = (b1 + b2) / 2
        box("m1", xr - 0.13, YRB + 9.63, xr + 0.13, yb + 0.15)
        box("m1", xr - 0.13, yb - 0.15, S(sx, XBN + 0.4), yb + 0.15)
        vias("v1", S(sx, XBN + 0.05), yb - 0.15, S(sx, XBN + 0.35), yb + 0.15, enc=0.0,
             metals=False)
    else:
        stack(xr - 0.225, YRB + 9.53, xr + 0.225, YRB + 9.93, "m1", "m4")
        box("m4", xr - 0.225, YRB + 9.53, xr + 0.225, BUS["ap0"][1])
# taps: vbn on Metal2 over the inner pair's ends, vbp on Metal1 under them from the outer's
box("m2", -0.93, YRB - 0.43, 0.93, YRB - 0.13)
port("vbn", "m2", -0.3, YRB - 0.43, 0.3, YRB - 0.13)
for xr in (-2.1, 2.1):
    box("m1", xr - 0.23, YRB - 0.95, xr + 0.23, YRB - 0.13)
box("m1", -2.33, YRB - 0.95, 2.33, YRB - 0.65)
port("vbp", "m1", -0.3, YRB - 0.95, 0.3, YRB - 0.65)

# substrate tie over the rows and, its mirror under them, a vss Metal1 line beside the
# bridge rppd; vss rails up to the tie
YPT = BUS["ap1"][1] + 1.2
pcell("ptap1", -XVSS - 0.3, YPT, w="%.2fu" % (2 * XVSS + 0.6), l="0.8u")
box("m1", -XVSS - 0.3, YPT + 0.1, XVSS + 0.3, YPT + 0.7)
for s in (-1, 1):
    box("m1", S(s, 2.8), BUS["bp0"][0] - 1.9, S(s, XVSS + 0.3), BUS["bp0"][0] - 1.3)
    box("m1", S(s, XVSS - 0.3), 0.1, S(s, XVSS + 0.3), YPT + 0.7)

# coupling caps (12.8 um) right over the rows, centred on YM: inner pair ap/an, outer pair
# bp/bn_, top plates on the tank. Via4 from each bridge node's Metal4 into its own plate
# only; the whole stack lies under the plates (with 1.2 um buses it stood 1.3 um past
# them and each plate's Metal5 ran on over its own outer bus)
YCM = YM - AC / 2                # MIM bottom
for s in (-1, 1):
    xa = S(s, XA) if s > 0 else -XA - AC
    xb = S(s, XB) if s > 0 else -XB - AC
    pcell("cmim", xa, YCM, w="%.2fu" % AC, l="%.2fu" % AC)
    pcell("cmim", xb, YCM, w="%.2fu" % AC, l="%.2fu" % AC)
    box("tm1", S(s, XA + AC / 2), YM - 2.0, S(s, XT_IN), YM + 2.0)
    assert YCM <= BUS["bp0"][0] and BUS["ap1"][1] <= YCM + AC, "the stack outgrew the plates"
    for net, mim in (("ap", XA), ("bp", XB)):
        xv = (max(mim, XM4[net][0]), min(mim + AC, XM4[net][1]))
        for b in (net + "0", net + "1"):
            vias("v4", S(s, xv[0]), BUS[b][0], S(s, xv[1]), BUS[b][1], metals=False)

# ---- tank buses (TopMetal1) and their ports
for s, name in ((-1, "outp"), (1, "outn")):
    box("tm1", S(s, XT_IN), 24.0, S(s, XT_IN + XT_W), YM + 2.0)
    port(name, "tm1", S(s, XT_IN + 0.5), 60.0, S(s, XT_IN + XT_W - 0.5), 64.0)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
print("bank: %s, %.2f x %.2f um" % (OUT, top.dbbox().width(), top.dbbox().height()))
