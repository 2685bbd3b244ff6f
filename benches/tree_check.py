#!/usr/bin/env python3
"""Post script of the tree bench (benches/tree.sp); Python standard library only.

  python3 benches/tree_check.py [DECK OUT RAW [T0_NS]]

Without arguments (as the bench's post script): DECK = benches/tree.sp, OUT = $SIGNOFF_DIR/tree_out.txt,
RAW = $SIGNOFF_DIR/tree.raw, T0 = 6 ns (the deck starts from zero; bias has settled by then),
cells from spice/.
DECK  the deck that was run (its comment lines "D bits:" and "E bits:" give the patterns);
OUT   its wrdata file (time/value pairs of K1, L0..L7, LE, differential);
RAW   its `write` of every node (ngspice binary raw);
T0_NS the first K1 falling edge judged (ns).
Order: at each K1 falling crossing after T0 the lines and LE are sampled; line k of group m must
equal D[o + 8m + k] for one offset o, and LE must equal E[o + 8m]. Timing: the delay from each K1
rising crossing to every line's and LE's next crossing. From RAW, from T0 on (the power-up ramp
before it is not mission): the swing of every cml_latch output, the smallest Vce of every latch
tail (cml_latch XQ9) and of every npn13G2 of the tree (instance XT of the deck); over the whole
run, the power-up ramp included, the largest Vce of every npn13G2 of the tree.
Prints figures as "name = number": tree_bits_compared, tree_bits_right (the line bits compared, or
0 if any line bit or error sample is wrong), tree_le_compared, vce_tail_min, vce_npn_min,
vce_npn_max, k1_to_lines_min_ps, k1_to_lines_max_ps, latch_swing_min_mv. Exits non-zero only when
it cannot read the run (a missing file, no K1 edge): a wrong bit is a figure, judged by its row."""
import os
import re
import struct
import sys


def read_bits(deck):
    txt = open(deck).read().splitlines()
    bits = {}
    for i, line in enumerate(txt):
        m = re.match(r"^\*\s*([DE]) bits", line)
        if m:
            bits[m.group(1)] = re.sub(r"[^01]", "", txt[i + 1].lstrip("*"))
    return bits["D"], bits["E"]


def read_wrdata(path, names):
    cols = {n: [] for n in names}
    t = []
    for line in open(path):
        v = line.split()
        if len(v) < 2 * len(names):
            continue
        t.append(float(v[0]))
        for j, n in enumerate(names):
            cols[n].append(float(v[2 * j + 1]))
    return t, cols


def crossings(t, y, rising, t_from=0.0):
    out = []
    for i in range(1, len(t)):
        if t[i] < t_from:
            continue
        a, b = y[i - 1], y[i]
        if (rising and a < 0 <= b) or (not rising and a >= 0 > b):
            out.append(t[i - 1] + (t[i] - t[i - 1]) * (0 - a) / (b - a))
    return out


def value_at(t, y, tx):
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= tx:
            lo = mid
        else:
            hi = mid
    return y[lo] + (y[hi] - y[lo]) * (tx - t[lo]) / (t[hi] - t[lo]) if t[hi] > t[lo] else y[lo]


def edge_times(t, y, t_from, lo_frac=0.2, hi_frac=0.8):
    """20-80 % rise and fall times of a differential square wave after t_from."""
    ys = [v for tt, v in zip(t, y) if tt >= t_from]
    vmax, vmin = max(ys), min(ys)
    lo, hi = vmin + lo_frac * (vmax - vmin), vmin + hi_frac * (vmax - vmin)
    rises, falls = [], []
    # walk edges: from crossing lo to hi (rise) and hi to lo (fall)
    state, t_start = None, None
    for i in range(1, len(t)):
        if t[i] < t_from:
            continue
        a, b = y[i - 1], y[i]
        def at(level):
            return t[i - 1] + (t[i] - t[i - 1]) * (level - a) / (b - a)
        if a < lo <= b:
            state, t_start = "r", at(lo)
        elif a >= hi > b:
            state, t_start = "f", at(hi)
        elif state == "r" and a < hi <= b:
            rises.append(at(hi) - t_start); state = None
        elif state == "f" and a >= lo > b:
            falls.append(at(lo) - t_start); state = None
    return vmin, vmax, rises, falls


# ---- flattening of the tree's netlist (for the swing and Vce checks)
KIT = {"npn13g2": 4, "rppd": 3, "cap_cmim": 2, "rhigh": 3, "rsil": 3}


def read_subckts(folder):
    import glob
    import os
    subs = {}
    for path in sorted(glob.glob(os.path.join(folder, "*.sp"))):
        cur = None
        lines = []
        for raw in open(path):
            raw = raw.rstrip("\n")
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        for line in lines:
            s = line.split(";")[0].strip()
            if not s or s.startswith("*"):
                continue
            tok = s.split()
            if tok[0].lower() == ".subckt":
                ports = [x.lower() for x in tok[2:] if "=" not in x]
                cur = subs.setdefault(tok[1].lower(), {"ports": ports, "inst": []})
            elif tok[0].lower() == ".ends":
                cur = None
            elif cur is not None and tok[0][0] in "xX":
                cur["inst"].append([x.lower() for x in tok if "=" not in x])
    return subs


def flatten(subs, cell, path, portmap, out):
    """Collects (instance path, kind, nodes, cell) of kit devices; nodes in ngspice's flat names."""
    sub = subs[cell]
    def node(n):
        if n in portmap:
            return portmap[n]
        if n in ("0", "gnd"):
            return "0"
        return f"{path}.{n}"
    for tok in sub["inst"]:
        name = tok[0]
        kind = next(x for x in tok[1:] if x in subs or x in KIT)
        nodes = tok[1:tok.index(kind)]
        here = f"{path}.{name}"
        if kind in KIT:
            out.append((here, kind, [node(n) for n in nodes], cell))
        else:
            flatten(subs, kind, here, {p: node(n) for p, n in zip(subs[kind]["ports"], nodes)}, out)
            if kind == "cml_latch":
                out.append((here, "latch_out", [node(n) for n in nodes[4:6]], kind))


def read_raw(path):
    """ngspice binary raw file (real): {name: list of values}."""
    data = open(path, "rb").read()
    head_end = data.index(b"Binary:\n") + len(b"Binary:\n")
    head = data[:head_end].decode("latin-1").splitlines()
    nvar = int(next(x for x in head if x.startswith("No. Variables:")).split(":")[1])
    npts = int(next(x for x in head if x.startswith("No. Points:")).split(":")[1])
    i0 = head.index("Variables:") + 1
    names = [head[i0 + k].split()[1].lower() for k in range(nvar)]
    vals = struct.unpack(f"<{nvar * npts}d", data[head_end:head_end + 8 * nvar * npts])
    return {n: vals[k::nvar] for k, n in enumerate(names)}


def volt(raw, n):
    if n == "0":
        return None
    for key in (n, f"v({n})"):
        if key in raw:
            return raw[key]
    raise KeyError(n)


def fig(name, value):
    print(f"{name} = {value:.6g}")


def main():
    args = sys.argv[1:]
    run = os.environ.get("SIGNOFF_DIR", ".")
    deck = args[0] if len(args) > 0 else "benches/tree.sp"
    out = args[1] if len(args) > 1 else os.path.join(run, "tree_out.txt")
    raw_path = args[2] if len(args) > 2 else os.path.join(run, "tree.raw")
    t0 = float(args[3]) * 1e-9 if len(args) > 3 else 6e-9
    d_bits, e_bits = read_bits(deck)
    names = ["k1"] + [f"l{k}" for k in range(8)] + ["le"]
    t, c = read_wrdata(out, names)
    if not t:
        print(f"tree_check: no data in {out}"); sys.exit(1)
    falls = crossings(t, c["k1"], False, t0)
    if len(falls) < 3:
        print(f"tree_check: K1 falls {len(falls)} times after {t0 * 1e9:g} ns"); sys.exit(1)
    groups = [([int(value_at(t, c[f"l{k}"], tf) > 0) for k in range(8)],
               int(value_at(t, c["le"], tf) > 0)) for tf in falls]
    best = None
    for o in range(-8 * len(groups), len(d_bits)):
        ok = n = ne = 0
        wrong = []
        for m, (ls, le) in enumerate(groups):
            for k in range(8):
                i = o + 8 * m + k
                if 0 <= i < len(d_bits):
                    n += 1
                    if ls[k] == int(d_bits[i]):
                        ok += 1
                    else:
                        wrong.append(f"L{k}@{m}")
            i = o + 8 * m
            if 0 <= i < len(e_bits):
                ne += 1
                if le == int(e_bits[i]):
                    ok += 1
                else:
                    wrong.append(f"LE@{m}")
        if n >= 8 * (len(groups) - 2) and (best is None or ok - (n + ne) > best[0]):
            best = (ok - (n + ne), o, n, ne, wrong)
    if best is None:
        n = ne = 0
        wrong = ["no offset compares enough groups"]
        o = 0
    else:
        _, o, n, ne, wrong = best
    print(f"order: {len(groups)} K1 falling edges from {t0 * 1e9:g} ns; offset o = {o}; "
          f"{n} line bits and {ne} error samples compared, {len(wrong)} wrong"
          + (f": {' '.join(wrong[:20])}" if wrong else ""))
    fig("tree_bits_compared", n)
    fig("tree_le_compared", ne)
    fig("tree_bits_right", 0 if wrong else n)
    rises = crossings(t, c["k1"], True, t0)
    delays = {x: [] for x in names[1:]}
    for tr in rises[:-1]:
        for x in names[1:]:
            cr = crossings(t, c[x], True, tr) + crossings(t, c[x], False, tr)
            cr = [v for v in cr if v < tr + 400e-12]
            if cr:
                delays[x].append(min(cr) - tr)
    alld = [v for x in names[1:] for v in delays[x]]
    for x in names[1:]:
        if delays[x]:
            print(f"  {x.upper():3s} after K1 rises: {1e12 * min(delays[x]):6.1f} .. "
                  f"{1e12 * max(delays[x]):6.1f} ps ({len(delays[x])} edges)")
    if not alld:
        print("tree_check: no line changes after K1 rises"); sys.exit(1)
    fig("k1_to_lines_min_ps", 1e12 * min(alld))
    fig("k1_to_lines_max_ps", 1e12 * max(alld))
    vmin, vmax, kr, kf = edge_times(t, c["k1"], t0)
    if kr and kf:
        print(f"K1 (diff) {vmin:.3f} .. {vmax:.3f} V; 20-80 % rise {1e12 * min(kr):.1f}-"
              f"{1e12 * max(kr):.1f} ps, fall {1e12 * min(kf):.1f}-{1e12 * max(kf):.1f} ps")
    subs = read_subckts("spice")
    top = subs["cml_tree"]["ports"]
    dev = []
    flatten(subs, "cml_tree", "xt", {p: p if p not in ("vss",) else "0" for p in top}, dev)
    raw = read_raw(raw_path)
    time = raw["time"]
    k0 = next((i for i, v in enumerate(time) if v >= t0), 0)
    sw = []
    for path, kind, nodes, cell in dev:
        if kind != "latch_out":
            continue
        for nd in nodes:
            v = volt(raw, nd)[k0:]
            sw.append((max(v) - min(v), path, nd))
    sw.sort()
    print(f"latch outputs: {len(sw)}; smallest swing {1000 * sw[0][0]:.1f} mV ({sw[0][2]}), "
          f"next {1000 * sw[1][0]:.1f} mV ({sw[1][2]}), largest {1000 * sw[-1][0]:.1f} mV")
    fig("latch_swing_min_mv", 1000 * sw[0][0])
    vce, tails = [], []
    for path, kind, nodes, cell in dev:
        if kind != "npn13g2":
            continue
        vc, ve = (volt(raw, nd) for nd in (nodes[0], nodes[2]))
        vc = vc if vc is not None else [0.0] * len(time)
        dall = [a - b for a, b in zip(vc, ve)] if ve is not None else list(vc)
        d = dall[k0:]
        k = min(range(len(d)), key=d.__getitem__)
        vce.append((min(d), max(dall), path))
        if cell == "cml_latch" and path.endswith(".xq9"):
            tails.append((d[k], path, time[k0 + k]))
    lo = min(vce)
    hi = max(vce, key=lambda x: x[1])
    tails.sort()
    print(f"npn13G2 of the tree: {len(vce)}; smallest Vce {lo[0]:.3f} V ({lo[2]}), "
          f"from {1e9 * time[k0]:.2f} ns on; largest Vce {hi[1]:.3f} V ({hi[2]}) over the whole run, "
          f"power-up ramp included")
    print("  largest five: " + ", ".join(f"{p} {v:.3f}" for _, v, p in sorted(vce, key=lambda x: -x[1])[:5]))
    print(f"latch tails: {len(tails)}; smallest five: " +
          ", ".join(f"{p} {v:.3f} V at {1e9 * tt:.3f} ns" for v, p, tt in tails[:5]))
    fig("vce_tail_min", tails[0][0])
    fig("vce_npn_min", lo[0])
    fig("vce_npn_max", hi[1])


if __name__ == "__main__":
    main()
