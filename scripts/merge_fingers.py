#!/usr/bin/env python3
"""Merge the per-finger MOS devices of a Magic-extracted netlist into multi-finger devices.

Magic extracts one device a finger, with explicit ad, as, pd and ps that split each shared
diffusion between its two fingers. The kit's model wrapper takes explicit areas as given and
makes no ng adjustment, and it gives every instance its own body network, so the number of
instances both slows a run and moves the HBM peak. This keeps every line of the netlist but the
MOS fingers, and writes each run of parallel fingers (same gate, body, model, length and finger
width, and the same pair of source/drain nets in either orientation) as devices of at most
--max-fingers fingers each: w is the sum, ng the count, ad/as and pd/ps the sums (swapped for a
finger drawn the other way round), in file order. Every capacitor stays, so all of Magic's
capacitance is kept.

    python3 scripts/merge_fingers.py IN.spice OUT.spice --max-fingers 50

Exits 1 on an unreadable file, a MOS line without w, l or a geometry value, or no .subckt.
"""
import argparse
import re
import sys

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MergeError(Exception):
    pass


def number(text):
    m = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([fpnum]?)", text)
    if not m:
        raise MergeError("not a number: %r" % text)
    return float(m.group(1)) * SCALE.get(m.group(2), 1.0)


def parse_mos(line, lineno):
    f = line.split()
    if len(f) < 6 or f[5] not in MOS_MODELS:
        return None
    name, d, g, s, b, model = f[:6]
    params = {}
    for item in f[6:]:
        if "=" not in item:
            raise MergeError("line %d: %r is no name=value" % (lineno, item))
        k, v = item.split("=", 1)
        params[k.lower()] = v
    for k in ("w", "l", "ad", "as", "pd", "ps"):
        if k not in params:
            raise MergeError("line %d: MOS %s has no %s" % (lineno, name, k))
    if params.get("ng", "1") not in ("1", "1.0") or params.get("m", "1") not in ("1", "1.0"):
        raise MergeError("line %d: MOS %s is already multi-finger" % (lineno, name))
    geo = {k: number(params[k]) for k in ("w", "l", "ad", "as", "pd", "ps")}
    a, c = sorted((d, s))
    if d != a:  # drawn the other way round: its drain is the pair's second net
        geo["ad"], geo["as"] = geo["as"], geo["ad"]
        geo["pd"], geo["ps"] = geo["ps"], geo["pd"]
    rest = {k: v for k, v in params.items() if k not in ("w", "l", "ad", "as", "pd", "ps", "ng", "m")}
    key = (a, g, c, b, model, geo["l"], geo["w"], tuple(sorted(rest.items())))
    return name, key, geo


def merge(lines, max_fingers):
    out, groups, order = [], {}, []
    seen_subckt = False
    for n, line in enumerate(lines, start=1):
        if line.lower().startswith(".subckt"):
            seen_subckt = True
        mos = parse_mos(line, n) if line[:1] in "Xx" else None
        if mos is None:
            if line.lower().startswith(".ends"):
                out.extend(emit(groups, order, max_fingers))
                groups, order = {}, []
            out.append(line)
            continue
        name, key, geo = mos
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((name, geo))
    if not seen_subckt:
        raise MergeError("no .subckt in the netlist")
    if groups:
        raise MergeError("MOS devices after the last .ends")
    return out


def emit(groups, order, max_fingers):
    lines = []
    for key in order:
        a, g, c, b, model, l, w, rest = key
        fingers = groups[key]
        for i in range(0, len(fingers), max_fingers):
            chunk = fingers[i:i + max_fingers]
            k = len(chunk)
            tot = {p: sum(geo[p] for _, geo in chunk) for p in ("ad", "as", "pd", "ps")}
            extra = "".join(" %s=%s" % kv for kv in rest)
            lines.append("%s %s %s %s %s %s w=%.6gu l=%.6gu ng=%d ad=%.6gp as=%.6gp pd=%.6gu "
                         "ps=%.6gu%s" % (chunk[0][0], a, g, c, b, model, w * k * 1e6, l * 1e6, k,
                                         tot["ad"] * 1e12, tot["as"] * 1e12, tot["pd"] * 1e6,
                                         tot["ps"] * 1e6, extra))
    return lines


def main(argv=None):
    p = argparse.ArgumentParser(description="Merge per-finger MOS devices.")
    p.add_argument("inp")
    p.add_argument("out")
    p.add_argument("--max-fingers", type=int, default=50)
    args = p.parse_args(argv)
    if args.max_fingers < 1:
        p.error("--max-fingers must be at least 1")
    try:
        try:
            with open(args.inp) as f:
                lines = f.read().splitlines()
        except OSError as e:
            raise MergeError("cannot read %s: %s" % (args.inp, e.strerror))
        out = merge(lines, args.max_fingers)
    except MergeError as e:
        print("merge_fingers.py: %s" % e, file=sys.stderr)
        return 1
    with open(args.out, "w") as f:
        f.write("\n".join(out) + "\n")
    before = sum(1 for ln in lines if ln[:1] in "Xx" and len(ln.split()) > 5 and ln.split()[5] in MOS_MODELS)
    after = sum(1 for ln in out if ln[:1] in "Xx" and len(ln.split()) > 5 and ln.split()[5] in MOS_MODELS)
    print("merge_fingers.py: %s: %d MOS fingers -> %d devices" % (args.out, before, after))
    return 0


if __name__ == "__main__":
    sys.exit(main())
