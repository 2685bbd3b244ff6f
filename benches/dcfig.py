"""The DC figures of the front end, read from the lane script's DC deck (front_dc of benches/lane.py).

The deck sweeps the pads' differential voltage VD for each code set (tap, err, ofs) with the loop
closed (CTLE code 0). With the loop decided (|VD| large), at the same |VD| = V in every set:
    SUM(+V) = S(V) + o - T,   SUM(-V) = -S(V) + o + T
(S the front end's transfer, T the tap weight, o the offset), so with D = SUM(+V) - SUM(-V):
    T(c) - T(0) = -(D(c) - D(0)) / 2,   o = (SUM(+V) + SUM(-V)) / 2.
Every set is read at the same pad voltages +-V_READ (interpolated on each set's own sweep), so that
S(V) cancels between sets whatever each sweep's range and step (design review of the training round,
T2: sets read at +-0.225 V and +-0.15 V, and the trim sets taken as tap points, made the tap step
13-23 % too large). The tap line is fitted over the sets whose offset code is the middle code only,
the offset line over every set, the threshold line over the codes whose threshold the sweep reached
(SUM where err_preamp's output crosses zero). Every fit must hold to within MAX_FIT_DEV_MV at each of
its points, else the reading fails: a line that does not fit is not a figure.

Used by benches/lane.py (the model and lane benches) and by the reader's own test
(tests/dc_reader_test.py). No simulation here: tables in, figures out.
"""
import math

V_READ = 0.15          # V: the pad voltage at which every set is read (the smallest sweep's end)
MAX_FIT_DEV_MV = 0.5   # mV: largest deviation of any point from its fitted line
OFS_MID = 64           # the 7-bit trim's middle code (balance between 63 and 64)


class DcFigError(Exception):
    """A DC set or a fit that cannot give a figure."""


def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames: {name: [values]}. Lines starting
    with '#' are skipped (a test case says in its first line what generated it)."""
    try:
        lines = [l for l in open(path).read().split("\n") if l.strip() and not l.lstrip().startswith("#")]
    except OSError as e:
        raise DcFigError(str(e))
    if not lines:
        raise DcFigError(f"{path} holds no data")
    head = lines[0].split()
    cols = {h: [] for h in head}
    for l in lines[1:]:
        v = l.split()
        if len(v) != len(head):
            raise DcFigError(f"unparsed line in {path}: {l}")
        for h, x in zip(head, v):
            cols[h].append(float(x))
    if not cols[head[0]]:
        raise DcFigError(f"{path} holds no data")
    cols["vd"] = cols[head[0]]
    return cols


def interp(xs, ys, x):
    for i in range(len(xs) - 1):
        if (xs[i] - x) * (xs[i + 1] - x) <= 0 and xs[i + 1] != xs[i]:
            return ys[i] + (ys[i + 1] - ys[i]) * (x - xs[i]) / (xs[i + 1] - xs[i])
    raise DcFigError(f"interpolation at {x} outside {xs[0]} .. {xs[-1]}")


def fit_line(pts):
    """Least-squares line through (x, y) points: (a, b, worst deviation)."""
    n = len(pts)
    mx = sum(p[0] for p in pts) / n
    my = sum(p[1] for p in pts) / n
    sxx = sum((p[0] - mx) ** 2 for p in pts)
    if sxx == 0:
        raise DcFigError(f"a line through one code only: {pts}")
    b = sum((p[0] - mx) * (p[1] - my) for p in pts) / sxx
    a = my - b * mx
    dev = max(abs(p[1] - (a + b * p[0])) for p in pts)
    return a, b, dev


def checked_line(name, pts, note):
    a, b, dev = fit_line(pts)
    note(f"{name} over codes {[c for c, _ in pts]}: {a:.3f} + {b:.4f} mV x code, worst deviation {dev:.3f} mV")
    if not dev <= MAX_FIT_DEV_MV:
        raise DcFigError(f"{name}: a point lies {dev:.3f} mV from the fitted line (at most {MAX_FIT_DEV_MV} mV): "
                         + ", ".join(f"code {c}: {y:.3f} mV" for c, y in pts))
    return a, b, dev


def dc_figures(sets, tables, note=lambda s: None):
    """Figures of the DC sets. sets: [(tap, err, ofs)], the first with tap 0 and the middle offset
    code (its sweep also gives the bleed and the compression); tables: one read_table() dict a set
    (keys vd, sumd, ctd, epd). Returns (figures, table of set 0 for the compression curve, G0)."""
    if len(sets) != len(tables):
        raise DcFigError(f"{len(sets)} code sets but {len(tables)} tables")
    if sets[0][0] != 0 or sets[0][2] != OFS_MID:
        raise DcFigError(f"the first set must be tap 0 at offset code {OFS_MID}: {sets[0]}")
    figs = {}
    reads = []
    thr = []
    for (tc, ec, oc), t in zip(sets, tables):
        vd, sd, ep = t["vd"], t["sumd"], t["epd"]
        if not (min(vd) <= -V_READ + 1e-9 and max(vd) >= V_READ - 1e-9):
            raise DcFigError(f"DC set tap {tc} err {ec} ofs {oc}: sweep {min(vd):.3f} .. {max(vd):.3f} V "
                             f"does not reach +-{V_READ} V")
        sp, sm = interp(vd, sd, V_READ), interp(vd, sd, -V_READ)
        reads.append((tc, ec, oc, sp, sm))
        th = None
        for i in range(len(vd) - 1):
            if ep[i] < 0 <= ep[i + 1]:
                th = (sd[i] + (sd[i + 1] - sd[i]) * (0 - ep[i]) / (ep[i + 1] - ep[i])) * 1e3
                break
        if th is None:
            note(f"threshold at code {ec}: err_preamp never crossed zero over SUM "
                 f"{min(sd) * 1e3:.1f} .. {max(sd) * 1e3:.1f} mV (out of the DC deck's reach)")
        else:
            thr.append((ec, th))
        note(f"DC set tap {tc} err {ec} ofs {oc}: SUM {sm * 1e3:.2f} mV at VD {-V_READ:.3f} V, "
             f"{sp * 1e3:.2f} mV at VD {V_READ:.3f} V (sweep {min(vd):.3f} .. {max(vd):.3f} V, {len(vd)} points)")
    # the bleed T(0) from set 0: D = 2 G V - 2 T0 at two small V where SUM is 20 and 40 mV (the loop
    # decided, SUM well below its compression), tap code 0
    t0 = tables[0]
    mid = min(range(len(t0["vd"])), key=lambda i: abs(t0["vd"][i]))
    pos = list(range(mid, len(t0["vd"])))
    v1, v2 = (interp([t0["sumd"][i] for i in pos], [t0["vd"][i] for i in pos], lvl) for lvl in (0.02, 0.04))
    dd = [interp(t0["vd"], t0["sumd"], v) - interp(t0["vd"], t0["sumd"], -v) for v in (v1, v2)]
    g = (dd[1] - dd[0]) / (2 * (v2 - v1))
    tap0 = (g * v1 - dd[0] / 2) * 1e3
    note(f"tap code 0: pad-to-SUM DC gain {g:.3f} V/V (VD {v1 * 1e3:.2f} and {v2 * 1e3:.2f} mV); "
         f"bleed T(0) = {tap0:.3f} mV")
    # tap line: the sets at the middle offset code only (a trim set is no tap point)
    d0 = reads[0][3] - reads[0][4]
    tap = [(tc, tap0 - ((sp - sm) - d0) / 2 * 1e3) for tc, ec, oc, sp, sm in reads if oc == OFS_MID]
    for c, w in tap:
        note(f"tap code {c}: {w:.3f} mV at SUM")
    if len({c for c, _ in tap}) < 3:
        raise DcFigError(f"tap line: {len({c for c, _ in tap})} tap codes at offset code {OFS_MID}, 3 needed")
    _, b, _ = checked_line("tap line", tap, note)
    figs["tap_mv_per_code"] = b
    figs["tap_mv_code0"] = tap0
    # offset line: every set (the tap cancels in SUM(+V) + SUM(-V))
    ofs = [(oc, (sp + sm) / 2 * 1e3) for tc, ec, oc, sp, sm in reads]
    for c, o in ofs:
        note(f"offset code {c}: SUM {o:.3f} mV")
    if len({c for c, _ in ofs}) < 3:
        raise DcFigError("offset line: fewer than 3 offset codes")
    _, b, _ = checked_line("offset line", ofs, note)
    figs["ofs_mv_per_code"] = b
    figs["sum_offset_mv"] = ofs[0][1]        # the middle code, tap 0 (the first set)
    thr.sort()
    for c, t in thr:
        note(f"threshold code {c}: {t:.3f} mV at SUM")
    if len({c for c, _ in thr}) < 3 or thr[0][0] != 0:
        raise DcFigError(f"threshold line: only {len(thr)} codes reached ({thr})")
    _, b, _ = checked_line("threshold line", thr, note)
    figs["err_mv_per_code"] = b
    figs["err_mv_code0"] = thr[0][1]
    # gm_summer compression: SUM against CTLE out, set 0; small-signal gain from the points 20-40 mV
    # from the middle on either side (outside the loop's switching region), then the SUM level (from
    # the middle) where the gain has fallen by 10 %
    ct, sd = t0["ctd"], t0["sumd"]
    m = min(range(len(sd)), key=lambda i: abs(t0["vd"][i]))
    s0 = sd[m]
    gl = []
    for i in range(1, len(sd) - 1):
        gl.append((sd[i + 1] - sd[i - 1]) / (ct[i + 1] - ct[i - 1]) if ct[i + 1] != ct[i - 1] else float("nan"))
    ref = [gl[i - 1] for i in range(1, len(sd) - 1) if 0.02 <= abs(sd[i] - s0) <= 0.04]
    if not ref:
        raise DcFigError("SUM compression: no points 20-40 mV from the middle")
    g0 = sum(ref) / len(ref)
    lin = []
    for side in (1, -1):
        pts = [i for i in range(1, len(sd) - 1) if side * (sd[i] - s0) > 0.04]
        pts.sort(key=lambda i: side * (sd[i] - s0))
        hit = next((i for i in pts if gl[i - 1] < 0.9 * g0), None)
        if hit is None:
            raise DcFigError(f"SUM compression: gain never fell by 10 % on the {'+' if side > 0 else '-'} side "
                             f"(SUM reached {max(side * (x - s0) for x in sd) * 1e3:.1f} mV)")
        lin.append(abs(sd[hit] - s0) * 1e3)
    figs["sum_lin_mv"] = min(lin)
    note(f"gm_summer small-signal gain {g0:.3f} V/V; SUM at 10 % compression {lin[0]:.1f} mV (+), "
         f"{lin[1]:.1f} mV (-); SUM swing of the sweep {min(sd) * 1e3:.1f} .. {max(sd) * 1e3:.1f} mV")
    return figs, t0, g0


def sum_compress_rows(t0, g0, o_mv):
    """gm_summer's compression as the link model uses it, SUM against the SUM that the small-signal
    gain would give, both from their offsets, over the whole sweep of DC set 0 (tap 0, both signs):
    lin_mv = G0 (CTD - c0), sum_mv = SUM - o, with G0 the small-signal gain SUM/CTD, c0 = (CTD(+V) +
    CTD(-V)) / 2 and o the set's offset (sum_offset_mv, which the model adds after the compression).
    The model interpolates the table linearly and needs it monotone: a sweep that is not fails here.
    Returns (rows, c0)."""
    ct, sd = t0["ctd"], t0["sumd"]
    c0 = (ct[-1] + ct[0]) / 2
    rows = sorted((g0 * (c - c0) * 1e3, s * 1e3 - o_mv) for c, s in zip(ct, sd))
    for (x1, y1), (x2, y2) in zip(rows, rows[1:]):
        if not (x2 > x1 and y2 >= y1):
            raise DcFigError(f"SUM compression table: not monotone between lin {x1:.4f} mV (SUM {y1:.4f} mV) "
                             f"and lin {x2:.4f} mV (SUM {y2:.4f} mV)")
    return rows, c0


def main(argv):
    """python3 benches/dcfig.py SETS DAT...: the figures of DC tables given on the command line,
    SETS as 'tap,err,ofs;tap,err,ofs;...' (one a table, in order); prints `name = value` lines and
    exits 1 (with the reason) when a set or a fit gives no figure."""
    import sys
    if len(argv) < 3:
        print("usage: dcfig.py 'tap,err,ofs;...' dc_0.dat dc_1.dat ...", file=sys.stderr)
        return 2
    sets = [tuple(int(x) for x in s.split(",")) for s in argv[1].split(";") if s.strip()]
    try:
        figs, _, _ = dc_figures(sets, [read_table(p) for p in argv[2:]], note=lambda s: print(f"# {s}"))
    except DcFigError as e:
        print(f"dcfig: {e}", file=sys.stderr)
        return 1
    for k in sorted(figs):
        print(f"{k} = {figs[k]:.6g}")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main(sys.argv))
