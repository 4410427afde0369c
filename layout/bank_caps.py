#!/usr/bin/env python3
"""bank_caps: the wiring capacitance of the drawn bank's bridge nodes, net to net.

Reads Magic's extracted netlist of the bank ("c" or "rc"; in "rc" a net's pieces are
named NET__piece and are summed back to NET) and prints, for each bridge node (ap, an, bp,
bn_), its capacitance in fF to every other net that holds at least 0.05 fF of it, and the
total; then the two halves side by side, which is what the bridge's cancellation asks to
be equal: a node's capacitance to AC ground (vss, vtp, vtn, vdd, the taps) is in parallel
with its varactors and dilutes that half's share of the tank's change of C, and its
capacitance to the tank is in parallel with its coupling cap; its capacitance across the
axis to its mate (ap-an, bp-bn_) sees the differential swing, so it weighs twice. Only the wiring: the
devices' own capacitances (the varactors' junctions, the cmim) are in their models and
alike in the schematic.

Then every node class that carries wiring on the tank's path (CLASSES: the tank nodes, each
bit's switch nodes, the bridge nodes, the taps), the class's capacitance to vss, between
its own pair across the axis (outp-outn, x_kp-x_kn, ap-an and bp-bn_), to the tank, to the
class's other nets and to every other net, in fF. A capacitor belongs to one class: the
first of OWNER's order among its two nets' classes (a switch node's coupling to the tank is
the switch node's, a bridge node's to the tank or a line the bridge node's), so the
classes' wiring adds up to the tank's path's whole.

Usage: bank_caps.py NETLIST [--tsv OUT.tsv] [--drop CLASS OUT.spice]. The TSV has node,
neighbour, c_ff rows. --drop writes NETLIST less the capacitors that belong to CLASS (one
of OWNER, or "all"), for benches/bank_cm.sh's share of each class in the tank's C.
A table, not a bench deck: the figure wanted is the extractor's own coupling, net by net,
which no simulation gives back apart.
"""
import re
import sys

NODES = ("ap", "an", "bp", "bn_")
MATE = {"ap": "an", "an": "ap", "bp": "bn_", "bn_": "bp"}   # the other tank side's node
CLASSES = {"tank": ("outp", "outn"),
           "switch0": ("x0p", "x0n"), "switch1": ("x1p", "x1n"), "switch2": ("x2p", "x2n"),
           "bridge": ("ap", "an", "bp", "bn_"), "taps": ("vbp", "vbn")}
OWNER = ("switch2", "switch1", "switch0", "bridge", "taps", "tank")
PAIRS = {("outp", "outn"), ("x0p", "x0n"), ("x1p", "x1n"), ("x2p", "x2n"), ("ap", "an"),
         ("bp", "bn_")}
UNIT = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    m = re.fullmatch(r"([-+0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)", text.lower())
    if not m:
        raise ValueError("unreadable value '%s'" % text)
    return float(m.group(1)) * UNIT[m.group(2)]


def net(node):
    """NET__piece (Magic's rc pieces) -> NET; the bn_ net's pieces read bn__..."""
    if node == "0":
        return "vss"
    name = node.split("__", 1)[0] if "__" in node else node
    return "bn_" if name == "bn" else name


def klass(n):
    for k, nets in CLASSES.items():
        if n in nets:
            return k
    return None


def owner(a, b):
    """The class a capacitor between nets a and b belongs to (None: off the tank's path)."""
    ks = (klass(a), klass(b))
    for k in OWNER:
        if k in ks:
            return k
    return None


def drop(src, cls, dst):
    n = 0
    with open(dst, "w") as out:
        for line in open(src):
            f = line.split()
            if len(f) >= 4 and f[0][0] in "Cc" and net(f[1]) != net(f[2]):
                k = owner(net(f[1]), net(f[2]))
                if cls == "all" or k == cls:
                    n += 1
                    continue
            out.write(line)
    print("bank_caps: %d capacitors of %s dropped, %s" % (n, cls, dst))


def classes(c):
    """Each class's wiring, split by where it goes (fF; each capacitor counted once, in the
    class that owns it)."""
    print("class    total    vss  across  tank   own   other  (fF, each capacitor once)")
    seen = set()
    for k in OWNER:
        tot = {"vss": 0.0, "across": 0.0, "tank": 0.0, "own": 0.0, "other": 0.0}
        for n in CLASSES[k]:
            for m, v in c.get(n, {}).items():
                if (m, n) in seen or owner(n, m) != k:
                    continue
                seen.add((n, m))
                if m == "vss":
                    tot["vss"] += v
                elif (n, m) in PAIRS or (m, n) in PAIRS:
                    tot["across"] += v
                elif k != "tank" and m in CLASSES["tank"]:
                    tot["tank"] += v
                elif m in CLASSES[k]:
                    tot["own"] += v
                else:
                    tot["other"] += v
        print("%-8s %6.2f %6.2f %6.2f %6.2f %6.2f %6.2f" % (
            k, sum(tot.values()), tot["vss"], tot["across"], tot["tank"], tot["own"],
            tot["other"]))
    rest = sum(v for n, nb in c.items() for m, v in nb.items() if n < m and owner(n, m) is None)
    print("off the tank's path (gates, complements, band pins, lines, supplies): %.2f fF" % rest)


def main(argv):
    if not argv or argv[0].startswith("-"):
        sys.exit(__doc__)
    src = argv[0]
    tsv = argv[argv.index("--tsv") + 1] if "--tsv" in argv else None
    if "--drop" in argv:
        i = argv.index("--drop")
        cls, dst = argv[i + 1], argv[i + 2]
        if cls != "all" and cls not in OWNER:
            sys.exit("bank_caps: no class '%s' (%s, all)" % (cls, ", ".join(OWNER)))
        drop(src, cls, dst)
        return
    c = {}
    for line in open(src):
        f = line.split()
        if len(f) < 4 or f[0][0] not in "Cc":
            continue
        a, b = net(f[1]), net(f[2])
        if a == b:
            continue
        v = value(f[3]) * 1e15
        for x, y in ((a, b), (b, a)):
            c.setdefault(x, {})
            c[x][y] = c[x].get(y, 0.0) + v
    rows = []
    for n in NODES:
        nb = c.get(n, {})
        print("%-4s total %6.2f fF: %s" % (n, sum(nb.values()), ", ".join(
            "%s %.2f" % (k, v) for k, v in sorted(nb.items(), key=lambda kv: -kv[1])
            if v >= 0.05)))
        rows += [(n, k, v) for k, v in sorted(nb.items())]
    # the halves, per tank side: ap against bp (outp), an against bn_ (outn)
    print("halves (fF)           ap      bp   |    an     bn_")
    for label, keys in (("to vss", ("vss",)), ("to vtp", ("vtp",)), ("to vtn", ("vtn",)),
                        ("to the tank", ("outp", "outn")), ("to the other half", None),
                        ("across the axis", "axis"), ("total", "all")):
        vals = []
        for n, other in (("ap", "bp"), ("bp", "ap"), ("an", "bn_"), ("bn_", "an")):
            nb = c.get(n, {})
            if keys is None:
                vals.append(nb.get(other, 0.0))
            elif keys == "axis":
                vals.append(nb.get(MATE[n], 0.0))
            elif keys == "all":
                vals.append(sum(nb.values()))
            else:
                vals.append(sum(nb.get(k, 0.0) for k in keys))
        print("%-18s %7.2f %7.2f   | %7.2f %7.2f" % (label, *vals))
    classes(c)
    if tsv:
        with open(tsv, "w") as out:
            out.write("node\tneighbour\tc_ff\n")
            for n, k, v in rows:
                out.write("%s\t%s\t%.4f\n" % (n, k, v))


if __name__ == "__main__":
    main(sys.argv[1:])
