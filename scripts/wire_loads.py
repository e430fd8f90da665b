#!/usr/bin/env python3
"""The wiring capacitance that the top cell adds on each net between leaves.

    python3 scripts/wire_loads.py TOP.spice DRAWN.spice LEAF.spice [LEAF.spice ...] --nets a b g

TOP is Magic's flat extraction of the top cell (build/extracted/lois_clamp.spice, from
`signoff extract signoff/lois_clamp.toml lois_clamp`), whose nets carry the names of the
schematic DRAWN (spice/lois_clamp_drawn.spice: the macro as its leaf instances). Each LEAF is a
leaf's own extraction (build/extracted/lois_<cell>.spice); DRAWN's instance lines map each leaf's
ports onto the top's nets (lois_bigfet's s is vss, its g is g). For each named net the script
sums every capacitor with that net at one end, to ground or to another net (coupling counted
whole, as a load to ground), in the top cell and in the leaves' ports that the net joins, and
prints the difference: what the top's wires and the leaves' new neighbours add. These are the
figures that spice/lois_clamp.spice takes as its wire-load estimates.

Prints one line a net, "wire_<net>_ff = <top> - <leaves> = <difference>", in fF. Exits 1 on a
missing or unreadable file, a capacitor line it cannot read, a file with no .subckt, a leaf that
DRAWN places but no LEAF file holds, or a named net that the top cell's netlist lacks.
"""
import argparse
import re
import sys

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]?)[fF]?$")


class LoadError(Exception):
    pass


def value(text, where):
    m = NUMBER.match(text)
    if not m or m.group(2).lower() not in SCALE:
        raise LoadError(f"{where}: '{text}' is not a capacitance")
    return float(m.group(1)) * SCALE[m.group(2).lower()]


def read(path):
    try:
        with open(path) as f:
            return f.read().splitlines()
    except OSError as e:
        raise LoadError(f"{path}: {e.strerror}")


def net_capacitance(path):
    """(subckt name, its ports, {net: farads} over every C element, each counted at both ends,
    the set of every net named)."""
    lines = read(path)
    name, ports, total, nets = None, None, {}, set()
    for n, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if len(words) < 2:
                raise LoadError(f"{path}:{n}: a .subckt line without a name")
            name, ports = words[1], words[2:]
            nets.update(ports)
        elif words[0][0] in "Cc":
            if len(words) < 4:
                raise LoadError(f"{path}:{n}: a capacitor line without two nodes and a value")
            c = value(words[3], f"{path}:{n}")
            for node in words[1:3]:
                total[node] = total.get(node, 0.0) + c
                nets.add(node)
        elif words[0][0] in "XxMmRr":
            nets.update(w for w in words[1:] if "=" not in w)
    if name is None:
        raise LoadError(f"{path}: no .subckt")
    return name, ports, total, nets


def instances(path):
    """[(leaf name, [nets])] of the X lines inside DRAWN's .subckt."""
    out = []
    for line in read(path):
        words = line.split()
        if words and words[0][0] in "Xx":
            out.append((words[-1], words[1:-1]))
    if not out:
        raise LoadError(f"{path}: no instance lines")
    return out


def wire_loads(top, drawn, leaves, names):
    _, _, c_top, top_nets = net_capacitance(top)
    cells = {}
    for leaf in leaves:
        name, ports, c, _ = net_capacitance(leaf)
        cells[name] = (ports, c)
    c_leaves = {n: 0.0 for n in names}
    for cell, nets in instances(drawn):
        if cell not in cells:
            raise LoadError(f"{drawn} places {cell}, which no leaf file holds")
        ports, c = cells[cell]
        if len(ports) != len(nets):
            raise LoadError(f"{drawn}: {cell} has {len(ports)} ports, its instance {len(nets)} nets")
        for port, net in zip(ports, nets):
            if net in c_leaves:
                c_leaves[net] += c.get(port, 0.0)
    out = {}
    for name in names:
        if name not in top_nets:
            raise LoadError(f"{top}: no net {name}")
        out[name] = (c_top.get(name, 0.0), c_leaves[name])
    return out


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("top")
    ap.add_argument("drawn")
    ap.add_argument("leaves", nargs="+")
    ap.add_argument("--nets", nargs="+", required=True)
    args = ap.parse_args(argv)
    try:
        loads = wire_loads(args.top, args.drawn, args.leaves, args.nets)
    except LoadError as e:
        print(f"wire_loads.py: {e}", file=sys.stderr)
        return 1
    for name, (t, l) in loads.items():
        print(f"wire_{name}_ff = {t * 1e15:.2f} - {l * 1e15:.2f} = {(t - l) * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
