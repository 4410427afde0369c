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

Usage: bank_caps.py NETLIST [--tsv OUT.tsv]. The TSV has node, neighbour, c_ff rows.
A table, not a bench deck: the figure wanted is the extractor's own coupling, net by net,
which no simulation gives back apart.
"""
import re
import sys

NODES = ("ap", "an", "bp", "bn_")
MATE = {"ap": "an", "an": "ap", "bp": "bn_", "bn_": "bp"}   # the other tank side's node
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


def main(argv):
    if not argv or argv[0].startswith("-"):
        sys.exit(__doc__)
    src = argv[0]
    tsv = argv[argv.index("--tsv") + 1] if "--tsv" in argv else None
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
    if tsv:
        with open(tsv, "w") as out:
            out.write("node\tneighbour\tc_ff\n")
            for n, k, v in rows:
                out.write("%s\t%s\t%.4f\n" % (n, k, v))


if __name__ == "__main__":
    main(sys.argv[1:])
