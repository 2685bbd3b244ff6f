#!/usr/bin/env python3
"""Lane bench of the receiver lane: block runs at the corner, the link model that trains the codes
through the Verilated lane_ctrl, and the whole transistor lane with the trained codes.

  python3 benches/lane.py model   bench `model`: (a) block runs, (b) the link model
  python3 benches/lane.py lane    bench `lane`:  (a), (b), then (c) front-end transients at the
                                  tap off and the trained codes, (d) the clock phase, (e) the
                                  LMS gradient runs and (f) the whole transistor lane

Run by signoff as a command bench: it starts in the project's root, works in $SIGNOFF_DIR and
includes $SIGNOFF_HEADER (the corner) and $SIGNOFF_NETLIST (the leaf cells) in every deck.

(a) Block runs into the block-figure directory $SIGNOFF_DIR/blocks (its format is fixed in the
    interface notes of the link model):
    front_ac_c0..7.csv  one ac deck of the front end (rx_front: term, bias, CTLE at code K, DACs,
                        first-tap loop, err_preamp), V(SUM diff)/V(pad diff), tap code 0 (no tap
                        current), lim_amp and the retimers' inputs loading it; the same deck's
                        .noise gives the SUM noise per code;
    latency.csv         the loop bench's deck (benches/loop.sp) at the corner on 16 codes, the others
                        interpolated along segment 1's curve (LOOP_HALVES);
    figures.txt         tap, threshold and offset lines and the SUM compression level from one DC
                        deck of the front end (the loop closed, the pads swept at five code sets);
                        SUM noise (.noise, mission CTLE code); lim_amp delay and the feedback edge
                        (loop deck).
    sum_compress.csv    gm_summer's compression, lin_mv,sum_mv, from the same DC deck's first set
                        (tap 0), both signs (dc_figures, benches/dcfig.py).
    err_path.csv        the error path's block run (T1: err_preamp and FF_E with clk_buf, the retimers
                        and the real bias, driven at SUM): E's switching level after a 0 and after a 1
                        at two ERR codes beside the DC deck's threshold line; figures.txt gets
                        err_sample_offset_ps, where E samples SUM against D (err_phase, err_levels).
(b) build/bin/link_model on that directory: trained codes, margins, reach, h1, and the LMS gradient of
    the model's E at the trained tap and +-4 with E's split hit rates (printed).
(c) lane only: the front end (rx_front) with the channel, transient over more than one PRBS7 period
    of compared bits at the tap off and at the trained codes: h1 before (beside the model's h1 on the
    same bits at the same sampling phase: T2) and the residual after, the SUM eye centre in absolute
    time and lim_amp's delay (clock phase, F1), and the smallest Vce of every CTLE, gm_summer and
    lim_amp HBT over the trained run (L4, T8). The trained run goes on after its PRBS7 bits with a
    stretch of PRBS31 that holds a run of 24 ones and one of 21 zeros (long_tail()): SUM's eye height,
    width and h1 on it, beside the model's on the same bits and window (T4).
(d) lane only: clk_buf's insertion delay and FF_D's aperture (single-block runs), the clock phase.
(e) lane only: T1, the LMS gradient of the transistors' E at the trained tap +-4 codes: the
    front end with clk_buf and the retimers FF_D and FF_E (as the lane has them) at the lane's clock
    phase, started from zero as the lane deck is.
(f) lane only: the whole transistor lane (rx_lane) with the trained codes for 268 bits of PRBS7,
    measured by build/bin/lane_measure (C++); the model's eye height on the same TX bits and window;
    E's hit rate among the ones split by the previous bit and the trained tap's point of the LMS
    gradient, from the lane's own FF_D and FF_E at full rate.
Figures are printed as `name = number`; signoff judges the rows. Any failed simulation, missing
figure or unparsed line ends the script with a non-zero exit.
"""
import concurrent.futures
import math
import os
import re
import resource
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dcfig  # noqa: E402  (benches/dcfig.py: the DC figures' reader)

ROOT = os.getcwd()
DIR = os.environ["SIGNOFF_DIR"]
CORNER = os.environ.get("SIGNOFF_CORNER", "typ")
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD = float(os.environ["SIGNOFF_VDD"])
VCC = float(os.environ["SIGNOFF_VCC"])
MODE = sys.argv[1] if len(sys.argv) > 1 else "lane"   # the lane bench without an argument too
BLOCKS = os.path.join(DIR, "blocks")

UI = 100e-12            # 10 Gb/s
LANE_BITS = 268         # F4, T9: flight + tree and 1:4 fill + lock + >= 150 compared at every corner
SETTLE_UI = 45          # front-end runs: flight (~35 UI) and start-up before the analog figures
FRONT_BITS = SETTLE_UI + 127 + 10   # L7: the SUM fit spans more than one PRBS7 period (127 bits)
T0_PS = 200             # front-end runs: the first TX bit starts 200 ps into the run
RAMP_PS = 200           # lane deck: supplies, references and DC levels ramp up in 200 ps ...
LANE_T0_PS = 3600       # ... the first TX bit starts 3.6 ns into the run, while the bias settles ...
LANE_SETTLE_UI = 100    # ... and the lane's analog figures (eye, energy) start 10 ns later (13.6 ns, the
#                         tree and 1:4 filled), once the supply current has settled: within 0.05 % at
#                         typ from 12 ns (design notes, lane script); 6.4 ns earlier than the first
#                         landing's 10 ns, two word periods (2 x 32 UI), so the words fall on the same bits
FRONT_E_BITS = LANE_SETTLE_UI + 127 + 10   # the retimed front-end runs (T1): the lane's settle + a PRBS7 period
# T4: the trained front-end run's tail, a PRBS31 stretch with long runs of both polarities (long_tail())
LONG_SEED = 1879281208  # tx_pwl's PRBS31 state before bit 214 of the sequence from its default state
LONG_BITS = 110         # bits 214..323: 10 bits, 24 ones (224..247), 7 bits, 21 zeros (255..275), 48 bits
LONG_FLIGHT_UI = 30     # the stretch's window opens 30 UI after its first TX bit (the channel's flight
#                         is about 34.5 UI: the window starts on the last PRBS7 bits, not inside the stretch)
# The long transients (the lane deck and every front-end run) at one setting (T9): a 3 ps maximum
# step and looser absolute tolerances. Measured against the 2 ps deck over whole 300-bit lane runs
# at slow and fast (design notes, the solver settings: the D words bit for bit, SUM, energy); at typ
# only its cost was measured (50 and 100 bits), not its figures.
# A step above 3 ps reaches a NaN born in a CML latch's electro-thermal npn13G2 (design notes). The
# short delay runs (clk_buf, aperture) keep their 0.5-1 ps steps, and the loop deck its 1.5 ps: they
# measure single delays to a tenth of a ps.
TRAN_STEP = "3p"
TRAN_TOL = ".option abstol=1e-10 vntol=1e-5 chgtol=1e-13   ; defaults 1e-12, 1e-6, 1e-14 (T9)"
DC_CTLE = 0             # CTLE code of the DC deck: the highest DC gain, so that SUM swings widest
AC_LAT, AC_OFS = 32, 64 # latency and offset codes of the ac deck (tap 0, feedback held: no effect);
#                         OFS 64 is the 7-bit trim's mid code (balance between 63 and 64)
OFS_BITS = 7            # the offset trim DAC (OFS_CODE0..6); the other code buses are 6 bits
PARENTS = ["ctle", "lim_amp", "dfe_loop", "rx_front", "cml_dff", "div2", "demux12", "cml_tree", "rx_lane"]
BIAS_READY = True       # every run on the real bias (L10); bias_standin() was the single-block runs'
#                         aid while bias had no robust DC point (design notes)

CPU_SPICE = [0.0]       # CPU seconds of every ngspice run of this script


def say(name, value):
    if value is None or not math.isfinite(float(value)):
        fail(f"figure {name} is not a number ({value})")
    print(f"{name} = {float(value):.6g}", flush=True)


def note(text):
    print(f"# {text}", flush=True)


def fail(text):
    print(f"lane.py: {text}", file=sys.stderr, flush=True)
    print(f"# FAILED: {text.splitlines()[0] if text else ''}", flush=True)
    sys.exit(1)


def run(cmd, **kw):
    r = subprocess.run([str(c) for c in cmd], capture_output=True, text=True, **kw)
    if r.returncode != 0:
        fail(f"{' '.join(map(str, cmd))} exited {r.returncode}:\n{r.stdout[-3000:]}\n{r.stderr[-3000:]}")
    return r.stdout


def deck_text(name, body, parents=True, channel=False):
    deck = [f"* {name}: lane bench run at {CORNER}", f".include {HEADER}", f".include {NETLIST}"]
    if parents:
        deck += [f".include {ROOT}/spice/{p}.sp" for p in PARENTS]
    if channel:
        deck += [f".include {ROOT}/tests/cases/channel.sp"]
    deck += [body, ".end"]
    return "\n".join(deck) + "\n"


def ngspice(name, body, parents=True, channel=False):
    """Write DIR/name.sp and run it in DIR; return (log, cpu seconds). Fails on any error."""
    path = os.path.join(DIR, name + ".sp")
    with open(path, "w") as f:
        f.write(deck_text(name, body, parents, channel))
    env = dict(os.environ, PDK="ihp-sg13g2")
    # the CPU time of this run alone (its own child; runs may overlap in threads)
    with open(os.path.join(DIR, name + ".out"), "w") as fo, open(os.path.join(DIR, name + ".err"), "w") as fe:
        p = subprocess.Popen(["ngspice", "-b", name + ".sp", "-o", name + ".log"], cwd=DIR, env=env,
                             stdout=fo, stderr=fe)
        _, st, ru = os.wait4(p.pid, 0)
    p.returncode = status = os.waitstatus_to_exitcode(st)
    err = open(os.path.join(DIR, name + ".err"), errors="replace").read()
    cpu = ru.ru_utime + ru.ru_stime
    CPU_SPICE[0] += cpu
    note(f"ngspice {name}: {cpu:.0f} CPU s")
    log = open(os.path.join(DIR, name + ".log"), errors="replace").read()
    bad = [l for l in log.splitlines() if re.search(r"^\s*error|fatal|timestep too small|could not find"
                                                      r"|unknown subckt|no such vector|unknown parameter", l, re.I)]
    if status != 0 or bad:
        fail(f"ngspice {name} failed (exit {status}): " + " | ".join(bad[:5]) + "\n" + err[-2000:])
    return log, cpu


def parallel(jobs):
    """Run up to two jobs (callables) at once (the machine is shared: at most two simulations); the
    results in the jobs' order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as ex:
        futs = [ex.submit(j) for j in jobs]
        return [f.result() for f in futs]


def measure(prog, *args):
    out = run([os.path.join(ROOT, "build/bin", prog)] + [str(a) for a in args])
    return parse_figures(out, prog)


def parse_figures(out, what):
    figs = {}
    for line in out.splitlines():
        m = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", line)
        if m:
            try:
                figs[m.group(1)] = float(m.group(2))
            except ValueError:
                fail(f"{what}: unparsed value: {line}")
        elif line.strip() and not line.lstrip().startswith("#"):
            fail(f"{what}: unparsed line: {line}")
    return figs


def need(figs, key, what):
    if key not in figs or not math.isfinite(figs[key]):
        fail(f"{what}: no figure {key}")
    return figs[key]


def read_table(path, what):
    """A wrdata file written with wr_singlescale and wr_vecnames: {name: [values]}."""
    try:
        lines = open(path).read().split("\n")
    except OSError as e:
        fail(f"{what}: {e}")
    head = lines[0].split()
    cols = {h: [] for h in head}
    for l in lines[1:]:
        if not l.strip():
            continue
        v = l.split()
        if len(v) != len(head):
            fail(f"{what}: unparsed line in {path}: {l}")
        for h, x in zip(head, v):
            cols[h].append(float(x))
    if not cols or not cols[head[0]]:
        fail(f"{what}: {path} holds no data")
    return cols


# ---------------------------------------------------------------- netlist: HBT nodes for Vce (L4)
def subckts():
    """Every .subckt of spice/*.sp: name -> (ports, [instance lines])."""
    defs = {}
    for fn in sorted(os.listdir(os.path.join(ROOT, "spice"))):
        if not fn.endswith(".sp"):
            continue
        lines, cur = [], None
        for raw in open(os.path.join(ROOT, "spice", fn)):
            l = raw.split(";")[0].rstrip()
            if l.startswith("+") and lines:
                lines[-1] += " " + l[1:]
            elif l.strip() and not l.lstrip().startswith("*"):
                lines.append(l.strip())
        for l in lines:
            t = l.split()
            if t[0].lower() == ".subckt":
                cur = t[1].lower()
                defs[cur] = ([p.lower() for p in t[2:] if "=" not in p and p.lower() != "params:"], [])
            elif t[0].lower().startswith(".ends"):
                cur = None
            elif cur and t[0][0] in "xX":
                defs[cur][1].append(t)
    return defs


def hbt_nodes(top_inst, top_cell, conn, wanted):
    """(device, collector node, emitter node) of every npn13G2 in the leaves `wanted` below the
    instance top_inst of top_cell, with the node names ngspice gives them."""
    defs = subckts()
    found = []

    def walk(path, cell, conn):
        ports, insts = defs[cell]
        m = dict(zip(ports, conn))

        def node(n):
            n = n.lower()
            if n in m:
                return m[n]
            if n in ("0", "gnd"):
                return "0"
            return f"{path}.{n}"
        for t in insts:
            # instance: name nodes... cell [params]
            toks = [x for x in t[1:] if "=" not in x]
            sub = toks[-1].lower()
            nodes = toks[:-1]
            name = f"{path}.{t[0].lower()}"
            if sub == "npn13g2" and cell in wanted:
                found.append((name, node(nodes[0]), node(nodes[2])))
            elif sub in defs:
                walk(name, sub, [node(x) for x in nodes])
    walk(top_inst.lower(), top_cell, [c.lower() for c in conn])
    return found


# ---------------------------------------------------------------- fixture pieces
def supplies(rshunt="1e10"):
    """Options, supplies and IREF of every deck; rshunt: the shunt from every node to ground (the DC
    deck takes 1e8: front_dc)."""
    return "\n".join([
        ".option itl1=100 itl2=100    ; plain Newton (100) never converges here but leaves a state from which",
        "*                              gmin stepping at 100 a step ends 3.5-5.5x sooner than at itl1 2000 /",
        "*                              itl2 500, same op (design notes); gmin stepping alone fails at slow",
        ".option reltol=3e-3          ; 1.8x faster than 1e-3; the front end's SUM eye, cursor, h1 and",
        "*                              lim_amp delay agreed to 0.01 mV and 0.01 ps (design notes)",
        f".option rshunt={rshunt:<14}; from every node to ground: with the error slicer of the lean lane",
        "*                              the front end's op failed at CTLE codes 4 and 5 (gmin and source",
        "*                              stepping); with 1e10, dynamic gmin stepping ends, SUM within 0.3 uV",
        "*                              of the op without it (design notes); the DC deck takes 1e8",
        "VVCC VCC 0 {vcc}",
        "VVDD VDD 0 {vdd}",
        "VVSS VSS 0 0",
        "IIREF IREF VSS 100u        ; the lane's reference, drawn out of IREF (bias leaf)",
    ])


def bias_standin():
    """Bench aid for the single-block runs (clk_buf, cml_dff) until the bias has a robust DC point:
    the IBD line from an ideal 0.5 mA into an npn13G2 diode with its 400 ohm rppd, buffered."""
    return "\n".join(["IBR VCC IBR0 0.5m", "XQBR IBR0 IBR0 IBRE VSS npn13G2 Nx=1",
                      "XRBR IBRE VSS VSS rppd w=2u l=2.81u", "CBR IBR0 VSS 1p", "EIBD IBD VSS IBR0 VSS 1"])


def bias_real():
    """The real bias for a single-block run, on the IREF of supplies(): its IBD line (the other
    lines unloaded)."""
    return "\n".join(["VIDLEB IDLEB VSS 0",
                      "Xbias IREF IBCb IBLb IBD IRTAPb IRLATb IRERRb IROFSb IDLEB VCC VDD VSS bias"])


def code_sources(prefix, value, bits):
    return "\n".join(f"V{prefix}{i} {prefix}{i} VSS {VDD if (value >> i) & 1 else 0}" for i in range(bits))


def alter_code(prefix, value, bits):
    return "\n".join(f"alter v{prefix.lower()}{i} dc = {VDD if (value >> i) & 1 else 0}" for i in range(bits))


def codes(ctle, tap, lat, err, ofs):
    return "\n".join([code_sources("CTLE_CODE", ctle, 3), code_sources("TAP_CODE", tap, 6),
                      code_sources("LAT_CODE", lat, 6), code_sources("ERR_CODE", err, 6),
                      code_sources("OFS_CODE", ofs, OFS_BITS), "VIDLE IDLE VSS 0"])


CODE_BUSES = (("TAP_CODE", 6), ("LAT_CODE", 6), ("ERR_CODE", 6), ("OFS_CODE", OFS_BITS))   # port order
FRONT_PORTS = ("INP INN CTP CTN SUMP SUMN OUTP OUTN EPP EPN IREF " +
               " ".join(f"CTLE_CODE{i}" for i in range(3)) + " " +
               " ".join(f"{c}{i}" for c, n in CODE_BUSES for i in range(n)) +
               " IDLE IBD VCC VDD VSS")
LANE_PORTS = ("INP INN CKP CKN IREF " + " ".join(f"CTLE_CODE{i}" for i in range(3)) + " " +
              " ".join(f"{c}{i}" for c, n in CODE_BUSES for i in range(n)) +
              " IDLE " + " ".join(f"D{i}" for i in range(32)) + " " + " ".join(f"E{i}" for i in range(4)) +
              " CLKW VCC VDD VSS")


def front(retimed=False):
    """rx_front on the pads PADP/PADN. Without retimers, the retimers' inputs (FF_D on OUT, FF_E on EP)
    are loads; with them (retimed=True), retimers() adds the real ones."""
    lines = ["Xfront " + FRONT_PORTS.replace("INP INN", "PADP PADN", 1) + " rx_front"]
    if not retimed:
        lines += ["* FF_D and FF_E inputs and their wires (estimates, as in the lane's first landing)",
                  "Cff_op OUTP VSS 40f", "Cff_on OUTN VSS 40f", "Cff_ep EPP VSS 40f", "Cff_en EPN VSS 40f"]
    return "\n".join(lines)


def retimers_on(ck):
    """The bench clock (ck: clock()'s text) into clk_buf and the head of the tree as the lane has it
    (rx_lane, cml_tree): the CKB net's follower pair, FF_D on lim_amp's output and FF_E on err_preamp's,
    and the first divider, on bias's IBD line (the front end's IBD port), with the lane's wire
    estimates. Loads: the next stages on DR and ER (the first 1:2, the pruned error path) and the C5
    net as estimates."""
    return "\n".join([
        ck,
        "Xckb CKP CKN CKBP CKBN IBD VCC VSS clk_buf",
        "Cw_ckbp CKBP VSS 25f", "Cw_ckbn CKBN VSS 25f",
        "XFB CKBP CKBN CBSP CBSN IBD IBB VCC VSS cml_ckfol ief=1.5m nt=3 nf=5",
        "XFFD OUTP OUTN CBSP CBSN DRP DRN IBB VCC VSS cml_dff it=1m nt=2",
        "XFFE EPP EPN CBSP CBSN ERP ERN IBB VCC VSS cml_dff it=1m nt=2",
        "XDV1 CBSN CBSP C5P C5N IBB VCC VSS div2 it=0.8m nt=2",
        "Cw_cbsp CBSP VSS 16f", "Cw_cbsn CBSN VSS 16f",
        "* estimates: lim_amp and err_preamp to the retimers (as rx_lane), the next stages on DR, ER, C5",
        "Cw_outp OUTP VSS 20f", "Cw_outn OUTN VSS 20f", "Cw_epp EPP VSS 20f", "Cw_epn EPN VSS 20f",
        "Cdr_p DRP VSS 25f", "Cdr_n DRN VSS 25f", "Cer_p ERP VSS 15f", "Cer_n ERN VSS 15f",
        "Cc5_p C5P VSS 30f", "Cc5_n C5N VSS 30f",
    ])


def tx(nbits, pattern="prbs7", t0_ps=None, tag=None):
    """TX PWL (build/bin/tx_pwl), 50 ohm per side, 100 nF AC caps per leg (F2), channel, pad+ESD."""
    tag = tag or f"{pattern}_{nbits}"
    inc = os.path.join(DIR, f"tx_{tag}.inc")
    bits = os.path.join(DIR, f"tx_{tag}.bits")
    run([os.path.join(ROOT, "build/bin/tx_pwl"), "--pattern", pattern, "--nbits", nbits, "--ui", "100",
         "--edge", "25", "--vppd", "1.6", "--t0", T0_PS if t0_ps is None else t0_ps, "-o", inc, "--bits", bits])
    return inc, bits, "\n".join([
        f".include {inc}",
        "RTXP TXP TXP1 50",
        "RTXN TXN TXN1 50",
        "CACP TXP1 CHP 100n         ; AC coupling on the line card (F2)",
        "CACN TXN1 CHN 100n",
        "Xchan CHP CHN PADP PADN channel",
        "CPADP PADP VSS 200f        ; pad and ESD, per side",
        "CPADN PADN VSS 200f",
    ])


def clock(phase_ps, freq=10e9):
    """Bench clock: sine, 600 mVppd into the lane's 100 ohm, 50 ohm per side, AC-coupled."""
    # SIN's phase is in degrees: v = VA sin(2 pi f t + phase); rising zero crossings at t = phase_ps + n/f
    deg = (-phase_ps * 1e-12 * freq * 360.0) % 360.0
    return "\n".join([
        f"VCKP CKSP VSS SIN(0 0.3 {freq:g} 0 0 {deg:.3f})",
        f"VCKN CKSN VSS SIN(0 -0.3 {freq:g} 0 0 {deg:.3f})",
        "RCKP CKSP CKSP1 50",
        "RCKN CKSN CKSN1 50",
        "CCKP CKSP1 CKP 100n",
        "CCKN CKSN1 CKN 100n",
    ])


def mission_code():
    path = os.path.join(ROOT, "rtl/lane_ctrl_mission.svh")
    try:
        m = re.search(r"CTLE_MISSION\s*=\s*3'd(\d)", open(path).read())
    except OSError:
        m = None
    if not m:
        note("rtl/lane_ctrl_mission.svh not found or unreadable: the SUM noise at the mission code "
             "is taken at CTLE code 3 (the placeholder)")
        return 3
    return int(m.group(1))


# ---------------------------------------------------------------- (a) block runs
def front_ac(mcode):
    """One ac deck of the front end: V(SUM diff)/V(pad diff) per CTLE code, and the SUM noise (.noise,
    integrated 1 MHz..40 GHz) at the mission code. Tap code 0 (no tap current: the loop does not
    reach SUM). Every analysis solves its own operating point (about 17 CPU-s at typ)."""
    body = [supplies(), codes(0, 0, AC_LAT, 0, AC_OFS), front(),
            "* the loop closed as in the lane: at TAP code 0 no tap current flows, so FB does not reach SUM",
            "* the pads driven through 50 ohm per side (noiseless: the model adds the input noise) and",
            "* the line card's AC caps; pad and ESD 200 fF per side. The transfer is taken from the pads.",
            "VACP TXP VSS dc 0 ac 0.5", "VACN TXN VSS dc 0 ac -0.5",
            "RSP TXP TXP1 50 noisy=0", "RSN TXN TXN1 50 noisy=0",
            "CACP TXP1 PADP 100n", "CACN TXN1 PADN 100n",
            "CPADP PADP VSS 200f", "CPADN PADN VSS 200f",
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for k in range(8):
        body += [alter_code("CTLE_CODE", k, 3),
                 "ac dec 20 1meg 40g",
                 "let hd = (v(sump)-v(sumn))/(v(padp)-v(padn))",
                 "let hre = real(hd)", "let him = imag(hd)",
                 f"wrdata ac_c{k}.dat hre him"]
        if k == mcode:
            body += ["noise v(sump,sumn) vacp dec 20 1meg 40g", "setplot previous", "let ons = onoise_spectrum",
                     f"wrdata noise_c{k}.dat ons"]
    body += [".endc"]
    log, cpu = ngspice("front_ac", "\n".join(body))
    noise = {}
    os.makedirs(BLOCKS, exist_ok=True)
    for k in range(8):
        t = read_table(os.path.join(DIR, f"ac_c{k}.dat"), f"front_ac code {k}")
        f = t.get("frequency")
        if f is None or "hre" not in t or "him" not in t:
            fail(f"front_ac code {k}: columns {list(t)}")
        if len(f) < 20 * 4.6 or f[0] > 1.01e6 or f[-1] < 0.99 * 40e9:
            fail(f"front_ac code {k}: {len(f)} points from {f[0]:g} to {f[-1]:g} Hz")
        with open(os.path.join(BLOCKS, f"front_ac_c{k}.csv"), "w") as out:
            out.write(f"# V(SUM diff)/V(pad diff), front_ac deck of benches/lane.py at {CORNER}, CTLE code {k}, "
                      "TAP code 0, schematic\nf_hz,re,im\n")
            for a, b, c in zip(f, t["hre"], t["him"]):
                out.write(f"{a:.6e},{b:.6e},{c:.6e}\n")
        if k == mcode:
            n = read_table(os.path.join(DIR, f"noise_c{k}.dat"), f"front_ac noise code {k}")
            fn, sn = n.get("frequency"), n.get("ons")
            if fn is None or sn is None or fn[-1] < 0.99 * 40e9:
                fail(f"front_ac noise code {k}: columns {list(n)}")
            v2 = sum((fn[i + 1] - fn[i]) * (sn[i] ** 2 + sn[i + 1] ** 2) / 2 for i in range(len(fn) - 1))
            noise[k] = math.sqrt(v2) * 1e3
        dc = math.hypot(t["hre"][0], t["him"][0])
        i5 = min(range(len(f)), key=lambda i: abs(f[i] - 5e9))
        note(f"front end code {k}: |H| {20 * math.log10(dc):.2f} dB at {f[0]:.3g} Hz, "
             f"{20 * math.log10(math.hypot(t['hre'][i5], t['him'][i5])):.2f} dB at {f[i5] / 1e9:.3g} GHz" +
             (f"; SUM noise {noise[k]:.3f} mV rms" if k in noise else ""))
    return noise, cpu


# (tap, err, ofs): three codes on each line. The threshold codes stay within the SUM that the DC
# deck reaches (gm_summer saturates near +-230 mV; ERR 16 is about 79 mV at typ): err_preamp's threshold is
# linear by construction (ITHP x RE/2), so its line is fitted over codes 0..16 and holds to 63.
# The offset trim (7 bits) at its mid code 64 in the three tap sets, and at codes 32 and 96 (about
# +-56 mV) in two more sets at tap code 0: the offset is read as (SUM(+V) + SUM(-V)) / 2, which holds
# only while the pads decide the loop (|offset| + tap weight well below S(150 mV), about 145 mV at
# typ). The trim's ends (codes 0 and 127, about 110 mV) left SUM(+V) at about 33 mV, so near the
# loop's own decision that the DC sweep crawled by gmin stepping at fast (over 25 CPU-minutes for the
# two sets); the trim is linear by construction (idac7: one unit a half code, DNL below 0.001 LSB
# in its hand run), so its slope is read over codes 32 .. 96, the offset at the mid code from the
# first set.
DC_SETS = [(0, 16, 64), (32, 8, 64), (63, 0, 64),   # the highest threshold where the tap takes least
           (0, 16, 32), (0, 0, 96)]                 # the trim at +-32 codes, tap 0
# The pad sweep of each set (front_dc), end and step in V. Every set is read at the same pad voltages
# (+-0.15 V, benches/dcfig.py: the design review of the training round, T2); the first set reaches
# further because it is also the model's compression table (sum_compress.csv), past gm_summer's knee
# at every corner with the CTLE's stage 2 at half gain (+-0.15 V only just reached it); the trim's
# sets are read at +-0.15 V and where err_preamp crosses, so a coarser step does for them.
DC_VMAX = [0.225, 0.15, 0.15, 0.15, 0.15]
DC_DV = [0.003, 0.002, 0.002, 0.004, 0.004]       # 151, 151, 151, 76, 76 points
DC_LAT = 0                                        # the DC deck's latency code (tap 0: see front_dc)


def front_dc():
    """One DC deck of the front end as the lane has it (the loop closed), CTLE code DC_CTLE, the
    pads driven by one floating source VD (term sets their common mode). For each (tap, err, ofs)
    code set of DC_SETS, VD is swept over +-VDMAX: with the loop decided (|VD| large), SUM(+V) =
    S(V) + o - T and SUM(-V) = -S(V) + o + T (T the tap weight, o the offset), so
    T(c) - T(0) = -(D(c) - D(0))/2 with D = SUM(+V) - SUM(-V), and o = (SUM(+V) + SUM(-V))/2;
    the threshold is SUM where err_preamp's output crosses zero; gm_summer's compression is SUM
    against the CTLE output. (A deck that forced FB to open the loop found no DC point.)"""
    # each set's sweep: DC_VMAX and DC_DV (SUM moves at most about 4-8 mV a point)
    # rshunt 1e8 here (1e10 in the other decks): at slow the op at the positive end of a sweep (the loop
    # decided the other way) failed with 1e10 (gmin, source stepping and the transient op; the sign-off
    # run of 2026-12-21), as the DAC decoders' series switches leave nodes with no DC path; with 1e8 it
    # solves, SUM within 0.054 mV of the 1e10 deck on the half that solved with both (design notes)
    # At fast the deck costs 2-3x typ (261 / 81 CPU-s in the sign-off run): every operating point that
    # the sweep solves from scratch (each set's first point, and each point whose Newton fails: in set 0
    # at fast one, between VD 0 and +42 mV, near where the loop lets go of SUM) is followed by points
    # whose Newton fails too (two at fast; one at typ and slow, as their counts read), each solved
    # from scratch by gmin stepping (about 4.5 CPU-s each at fast): gmin steppings a set 2-3 at typ
    # and slow, 6-8 at fast (34 in all, about 11 of them causes). The failures after such a point
    # come from the state that the gmin-stepped point leaves, not from the step: they fail with a
    # 50 uV step as with 3 mV; itl2 400 or 1000, reltol 1e-3, KLU, noopiter and rshunt 1e9 or 1e10
    # keep them, and spice3 gmin stepping (gminsteps 10) finds no first point (hand runs at fast,
    # set 0; design notes)
    # LAT 0 (DC_LAT): at DC the latency has no effect, and each coarse code puts one more CML cell of
    # the latency leaf into the closed loop; with AC_LAT (32, five cells since the leaf's lead cell) set
    # 2 lost its point at VD +70 mV at fast (bias's IREF clamp went NaN; no DC point by gmin, source
    # stepping or the transient op, with or without a reset before each set: hand runs; design notes)
    body = [supplies(rshunt="1e8"), codes(DC_CTLE, 0, DC_LAT, 0, AC_OFS), front(),
            "* the pads driven by one floating source: term keeps their common mode",
            "VD PADP PADN dc 0",
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for i, (tc, ec, oc) in enumerate(DC_SETS):
        body += [alter_code("TAP_CODE", tc, 6), alter_code("ERR_CODE", ec, 6), alter_code("OFS_CODE", oc, OFS_BITS),
                 f"dc vd {-DC_VMAX[i]} {DC_VMAX[i]} {DC_DV[i]}",
                 "let sumd = v(sump)-v(sumn)", "let ctd = v(ctp)-v(ctn)", "let epd = v(epp)-v(epn)",
                 f"wrdata dc_{i}.dat sumd ctd epd"]
    body += [".endc"]
    _, cpu = ngspice("front_dc", "\n".join(body))
    res = []
    for i in range(len(DC_SETS)):
        n = int(round(2 * DC_VMAX[i] / DC_DV[i])) + 1
        t = read_table(os.path.join(DIR, f"dc_{i}.dat"), f"front_dc set {i}")
        x = t[list(t)[0]]
        if abs(len(x) - n) > 1:
            fail(f"front_dc set {i}: {len(x)} points, {n} expected")
        t["vd"] = x
        res.append(t)
    return res, cpu, n


def dc_figures(res):
    """Tap, threshold and offset lines and the SUM compression level from the DC deck (benches/dcfig.py,
    every set read at the same pad voltages; a fit off its line by more than 0.5 mV fails the run);
    writes the compression table sum_compress.csv into the block directory."""
    try:
        figs, t0, g0 = dcfig.dc_figures(DC_SETS, res, note)
        rows, c0 = dcfig.sum_compress_rows(t0, g0, figs["sum_offset_mv"])
    except dcfig.DcFigError as e:
        fail(f"front_dc: {e}")
    (tc, ec, oc) = DC_SETS[0]
    with open(os.path.join(BLOCKS, "sum_compress.csv"), "w") as f:
        f.write(f"# generated by benches/lane.py at corner {CORNER} from the front_dc deck's DC set 0 (tap {tc}, "
                f"err {ec}, ofs {oc}, CTLE code {DC_CTLE}, dc_0.dat):\n"
                f"# gm_summer's compression, lin_mv = G0 (CTD - c0), sum_mv = SUM - o; G0 = {g0:.5f} V/V, "
                f"c0 = {c0 * 1e3:.4f} mV, o = {figs['sum_offset_mv']:.4f} mV\n"
                "lin_mv,sum_mv\n")
        for x, y in rows:
            f.write(f"{x:.4f},{y:.4f}\n")
    note(f"sum_compress.csv: {len(rows)} points, lin {rows[0][0]:.1f} .. {rows[-1][0]:.1f} mV, "
         f"SUM {rows[0][1]:.1f} .. {rows[-1][1]:.1f} mV")
    return figs


def interp(xs, ys, x):
    try:
        return dcfig.interp(xs, ys, x)
    except dcfig.DcFigError as e:
        fail(str(e))


def loop_half(codes_):
    """benches/loop.sp (the loop bench's deck: drive amplitude, trained-like tap) at the corner, on
    the codes given (its code list: one operating point and one transient that steps through them in
    this order): latency, lim_amp delay and the feedback edge per code."""
    deck = open(os.path.join(ROOT, "benches/loop.sp")).read().replace("$ROOT", ROOT)
    deck = "\n".join(l for l in deck.splitlines()[1:]
                     if not l.lower().startswith(".include") and l.strip().lower() != ".end")
    if not re.search(r"^set codes = \( [\d ]+\)$", deck, re.M):
        fail("benches/loop.sp has no `set codes = ( ... )` line of the codes it runs")
    deck = re.sub(r"^set codes = \( [\d ]+\)$", "set codes = ( " + " ".join(map(str, codes_)) + " )", deck,
                  flags=re.M)
    name = f"loop_{codes_[0]}_{codes_[-1]}"
    log, cpu = ngspice(name, deck)
    per = {}
    for m in re.finditer(r"^code (\d+): latency (\S+) ps, lim_amp delay (\S+) ps, fb rise (\S+) ps", log, re.M):
        per[int(m.group(1))] = (float(m.group(2)), float(m.group(3)), float(m.group(4)))
    m = re.search(r"^sum_cursor_mvppd = (\S+)", log, re.M)
    if not m:
        fail(f"{name}: no sum_cursor_mvppd")
    return per, float(m.group(1)), cpu


# The model's latency table: the loop deck on the first code of each of lat_dac's eight coarse
# segments, on code 63, and on every code of segment 1 (8 to 16): 16 codes. Within a segment the
# latency follows the same curve of the fine code at every segment (the blend of two edges one
# cell apart: its fine steps are larger at f = 1-3 than at 5-7), so the codes between are
# interpolated along segment 1's measured curve, P(f) = (L(8 + f) - L(8)) / (L(16) - L(8)):
# L(8k + f) = L(8k) + (L(8k + 8) - L(8k)) P(f), and in the top segment (56 to 63, taps 7 and 8)
# L(56) + (L(63) - L(56)) P(f) / P(7). Against the loop bench's 64 codes (2026-12-22) this errs
# by at most 0.64 / 0.55 / 0.64 ps at typ / slow / fast; straight lines between the first codes of
# the segments and 63 (the 9 codes used until then) erred by up to 1.34 / 1.63 / 1.26 ps with the
# latency leaf's slower cells. Two decks of about equal length: 0 and segment 1 (fine steps, which
# lat_dac settles quickly), and the other coarse codes (each waits 2.5 ns).
LOOP_HALVES = ([0] + list(range(8, 17)), [24, 32, 40, 48, 56, 63])
LOOP_CODES = LOOP_HALVES[0] + LOOP_HALVES[1]


def latency_table(per):
    """The 64-code latency table from the loop deck's codes (LOOP_CODES), by segment 1's curve."""
    m = {k: per[k][0] for k in LOOP_CODES}
    seg = m[16] - m[8]
    if not seg > 0:
        fail(f"loop deck: segment 1 does not rise ({m[8]:.2f} to {m[16]:.2f} ps)")
    prof = [(m[8 + f] - m[8]) / seg for f in range(9)]
    if prof[7] <= 0:
        fail("loop deck: segment 1's curve does not rise by code 15")
    lat = {}
    for c in range(64):
        k, f = divmod(c, 8)
        if c in m:
            lat[c] = m[c]
        elif k < 7:
            lat[c] = m[8 * k] + (m[8 * k + 8] - m[8 * k]) * prof[f]
        else:
            lat[c] = m[56] + (m[63] - m[56]) * prof[f] / prof[7]
    return lat


def loop_figures(halves):
    """latency.csv and the loop's figures from the two halves of the loop deck (LOOP_HALVES)."""
    per, cur, cpu = {}, None, 0.0
    for p, c, u in halves:
        per.update(p)
        cur = c
        cpu += u
    bad = [k for k in LOOP_CODES if k not in per or not per[k][0] > 0]
    if bad:
        fail(f"loop deck: no latency for codes {bad}")
    lat = latency_table(per)
    with open(os.path.join(BLOCKS, "latency.csv"), "w") as f:
        f.write(f"# latency per LAT code at {CORNER}: loop deck (benches/loop.sp) of benches/lane.py, schematic;\n"
                f"# simulated at codes {' '.join(map(str, LOOP_CODES))}, the others along segment 1's curve\n"
                "code,latency_ps\n")
        for k in range(64):
            f.write(f"{k},{lat[k]:.4f}\n")
    steps = [abs(lat[k + 1] - lat[k]) for k in range(63)]
    nonmono = sum(1 for k in range(63) if lat[k + 1] < lat[k] - 0.2)
    k100 = min(per, key=lambda k: abs(per[k][0] - UI * 1e12))
    if not per[k100][2] > 0:
        fail(f"loop deck: no feedback edge at code {k100}")
    if not per[0][1] > 0:
        fail("loop deck: no lim_amp delay at code 0")
    note(f"loop deck: latency {lat[0]:.2f} .. {lat[63]:.2f} ps, largest step {max(steps):.2f} ps, "
         f"{nonmono} non-monotonic steps; code {k100} nearest one UI ({lat[k100]:.2f} ps)")
    return {"sum_cursor_mvppd": cur, "limamp_delay_ps": per[0][1], "latency_min_ps": min(lat.values()),
            "latency_max_ps": max(lat.values()), "latency_step_max_ps": max(steps),
            "fb_rise_ps": per[k100][2], "fb_rise_code": k100}, cpu


# ---------------------------------------------------------------- (a) the error path's block run (T1)
# The model's E is the transistors' E (the architecture, section Model; the design review of the
# training round, T1): err_preamp on the real idac and bias, FF_E and FF_D on the tree's clock net
# (retimers_on: clk_buf, the CKB net's follower pair, FF_D, FF_E, the first divider, the lane's wire
# estimates), lim_amp on the same SUM, driven at SUM by a bench source through gm_summer's load
# resistance. SUM as the trained front-end runs show it (a sign-off run of .ci/run before commit
# e10bad1 at typ / slow / fast, front_trained): common mode VCC - 0.19 V, the ones and zeros at about +-150 mV
# (cursor 306 / 314 / 294 mVppd), 4.3 / 4.7 / 4.1 mV/ps at the zero crossings (median); here +-150 mV
# with linear 60 ps edges (0-100 %, centred on the bit boundaries: 5 mV/ps), through 60 ohm a side
# (gm_summer's R_SUM) with its collectors (20 fF, estimate) and the SUM wire of dfe_loop and rx_front.
# Two runs (at most about 60 CPU-s a corner, T9):
#  err_phase  one transient, alternating bits, ERR code 0 (E a zero-threshold comparator like D), the
#             clock's phase sliding through the bit as ERR_SLIDE sets (aperture_offset()'s
#             manner): for D (lim_amp + FF_D) and E (err_preamp + FF_E) the phase after the data
#             crossing at which each retimes the new bit instead of the old, on rising and falling
#             bits; their difference is where E samples SUM against D: err_sample_offset_ps =
#             (D's phase) - (E's phase), positive when E samples later (err_preamp is faster than
#             lim_amp).
#  err_lvl    after the DC deck (front_dc) and err_phase: one transient through the codes of
#             ERR_CODES (a segment a code, the code pins switched, ERR_SETTLE bits for the DAC), the
#             clock where FF_D samples the bit centres (D's phase from err_phase + 50 ps, as the lane's
#             clock is set, F1), SUM in groups [0, T, 1, T]: the zeros at -150 mV, the ones at +150 mV,
#             both T at the DC deck's threshold line + d, d rising by ERR_LVL_STEP mV a group over
#             ERR_LVL_RANGE (a sliding-level run: one transient, many trials). E's switching level
#             after a 0 and after a 1 = midway between the last T that E reads 0 and the first that it
#             reads 1 (by count of the misses, so a stray flip moves it by one step and is reported).
#             (A DC sweep of SUM for err_preamp's own threshold in this deck failed at typ, design notes.)
# Output: err_path.csv in the block directory (code, the line's threshold, E's level after a 0 and
# after a 1, mV at SUM) and err_sample_offset_ps in figures.txt; the model adds E's level less the
# line to its threshold line (link.h, E's law). CPU in hand runs through these functions: 42 / 63 /
# 53 CPU-s at typ / slow / fast (err_phase 16 / 25 / 16, err_lvl 26 / 38 / 37).
ERR_CODES = (24, 32)          # 0.75 and 1.05 of the ones' level: training's threshold tracks the ones
#                                (codes 29-33 trained at the three corners), the latency score sits at
#                                0.75 of it; the model interpolates between them and holds the ends (code
#                                16 cost 20 CPU-s more a corner; in hand runs it lay within 1 and 3 mV of
#                                code 24's after a 1 and after a 0)
ERR_H_MV = 150.0              # ones' and zeros' level at SUM (the trained front-end runs' cursor / 2)
ERR_EDGE_PS = 60.0            # linear SUM edges, 0-100 %
ERR_SCM = 0.19                # SUM's common mode below VCC
ERR_SLIDE = (4.0, 22.0, 0.5)  # err_phase: the clock's phase after the data crossing, from, to, ps a period
#                               (rising and falling bits alternate: each on a 1 ps grid, offset by 0.5 ps)
ERR_LVL_RANGE = (-1.0, 7.0)   # err_lvl: d from, to (mV over the threshold line) ...
ERR_LVL_STEP = 1.0            # ... by this step a group
ERR_LEAD = 3                  # bits before the judged ones (the flops start)
ERR_SETTLE = 3                # err_lvl: bits of 0/1 after each code change (the DAC settles)
ERR_STEP = "3p"               # maximum step of both transients, as the lane's long transients (T9); against
#                               2 ps one boundary of eight moved by one step (typ, ERR 32 after a 1: +3.5
#                               against +2.5 mV), D's and E's phases not at all (hand runs)


def err_fixture(code, sum_src, ck):
    """The error path's deck body: bias, the ERR idac at `code` (None: sum_src drives the code pins),
    err_preamp and lim_amp on SUM (the bench source sum_src: SP0/SN0 as ideal sources), the retimers on
    the bench clock ck."""
    return "\n".join([
        supplies(), "VIDLE IDLE VSS 0",
        "Xbias IREF IBCb IBL IBD IRTAPb IRLATb IRERR IROFSb IDLE VCC VDD VSS bias",
        code_sources("ERR_CODE", code, 6) if code is not None else "* the ERR code pins: below",
        "Xerrdac " + " ".join(f"ERR_CODE{i}" for i in range(6)) + " IRERR ITHP ITHN IDLE VDD VSS idac unit=16",
        "* SUM: the bench source (ideal, a fixture) through gm_summer's R_SUM, with its collectors (estimate)",
        sum_src,
        "RSP SP0 SUMP 60", "RSN SN0 SUMN 60", "Cgm_p SUMP VSS 20f", "Cgm_n SUMN VSS 20f",
        "* the SUM wire of dfe_loop (15 fF) and rx_front (10 fF), estimates as there",
        "Cw_sump SUMP VSS 25f", "Cw_sumn SUMN VSS 25f",
        "Xerr SUMP SUMN EPP EPN ITHP ITHN IBL VCC VSS err_preamp",
        "XLIM SUMP SUMN OUTP OUTN IBL VCC VSS lim_amp",
        "* lim_amp's output wire to the latency leaf (dfe_loop, 20 fF) and the latency leaf's input (estimate)",
        "Cw_lat_p OUTP VSS 35f", "Cw_lat_n OUTN VSS 35f",
        retimers_on(ck)])


def sliding_clock(pts):
    """The bench clock of clock() whose rising crossings sit V(PH) ps after each 100 ps mark, V(PH) the
    phase program pts [(time ps, phase ps)] (ideal sources: a fixture). Its amplitude ramps up over the
    first 200 ps from zero: the operating point then charges the AC caps to the sine's mean, not to
    its value at time 0 (a sine started at its full amplitude left up to 0.3 V of differential offset
    on CKP/CKN, the caps holding it for microseconds, and moved the clock's crossings by picoseconds)."""
    php = " ".join(f"{t:.1f}p {p:.3f}" for t, p in pts)
    return "\n".join([
        f"VPH PH VSS PWL({php})",
        "BCKP CKSP VSS V = 0.3 * min(1, time / 200p) * sin(6.2831853 * (time * 1e10 - v(ph) * 0.01))",
        "BCKN CKSN VSS V = -0.3 * min(1, time / 200p) * sin(6.2831853 * (time * 1e10 - v(ph) * 0.01))",
        "RCKP CKSP CKSP1 50", "RCKN CKSN CKSN1 50", "CCKP CKSP1 CKP 100n", "CCKN CKSN1 CKN 100n"])


def err_edges(t, t_from, t_to):
    """Rising crossings of the bench clock source (ck) in [t_from, t_to] (s)."""
    tt, ck = t[list(t)[0]], t["ck"]
    out = []
    for i in range(1, len(tt)):
        if ck[i - 1] < 0 <= ck[i]:
            te = tt[i - 1] + (tt[i] - tt[i - 1]) * (0 - ck[i - 1]) / (ck[i] - ck[i - 1])
            if t_from <= te <= t_to:
                out.append(te)
    return out


def err_phase():
    """err_phase (see above): returns (D's phase, E's phase) in ps after the data crossing, each the
    mean of the rising and falling bits' transitions, and the CPU seconds."""
    a, b, slide = ERR_SLIDE
    lead = ERR_LEAD * 100.0
    pts = [(0.0, a), (lead, a), (lead + (b - a) / slide * 100.0, b)]
    tstop = pts[-1][0] + 200.0
    nbits = int(tstop // 100) + 2
    h, e2 = ERR_H_MV * 1e-3, ERR_EDGE_PS / 2
    lv = [h if k % 2 else -h for k in range(nbits)]        # bit k starts (crosses zero) at k x 100 ps
    pw = [(0.0, lv[0])]
    for k in range(1, nbits):
        pw += [(k * 100 - e2, lv[k - 1]), (k * 100 + e2, lv[k])]
    sp = " ".join(f"{t:.1f}p {{vcc-{ERR_SCM}{v / 2:+.4f}}}" for t, v in pw)
    sn = " ".join(f"{t:.1f}p {{vcc-{ERR_SCM}{-v / 2:+.4f}}}" for t, v in pw)
    body = "\n".join([
        err_fixture(0, f"VSP SP0 VSS PWL({sp})\nVSN SN0 VSS PWL({sn})", sliding_clock(pts)),
        TRAN_TOL, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
        f"tran 0.5p {tstop:.0f}p 0 {ERR_STEP}",
        "let ck = v(cksp)-v(cksn)", "let dr = v(drp)-v(drn)", "let er = v(erp)-v(ern)",
        "wrdata err_phase.dat ck dr er", ".endc"])
    _, cpu = ngspice("err_phase", body)
    t = read_table(os.path.join(DIR, "err_phase.dat"), "err_phase")
    tt = t[list(t)[0]]
    res = {"D": {0: [], 1: []}, "E": {0: [], 1: []}}      # path -> rising (1) / falling (0) -> [(phase, late)]
    for te in err_edges(t, lead * 1e-12, tstop * 1e-12 - 100e-12):
        k = int((te * 1e12 - (a - 20.0)) // 100.0)          # the crossing that the phase is counted from
        ph = te * 1e12 - 100.0 * k
        bit = 1 if lv[k] > 0 else 0
        for path, col in (("D", "dr"), ("E", "er")):
            q = 1 if interp(tt, t[col], te + 75e-12) > 0 else 0
            res[path][bit].append((ph, q == bit))          # late: it retimed the new bit k
    out = {}
    for path in ("D", "E"):
        tr = []
        for bit in (1, 0):
            r = sorted(res[path][bit])
            early = [p for p, late in r if not late]
            late = [p for p, late in r if late]
            if not early or not late:
                fail(f"err_phase: {path} on {'rising' if bit else 'falling'} bits has no transition within "
                     f"{a:g} .. {b:g} ps ({len(early)} early, {len(late)} late)")
            if max(early) > min(late):
                note(f"err_phase: {path} on {'rising' if bit else 'falling'} bits is not monotonic in the phase "
                     f"(early up to {max(early):.2f} ps, late from {min(late):.2f} ps): taken by count")
                p0 = r[0][0] + len(early) * slide * 2 - slide
            else:
                p0 = (max(early) + min(late)) / 2
            tr.append(p0)
        out[path] = tr
        note(f"err_phase: {path} retimes the new bit from {tr[0]:.2f} ps (rising) / {tr[1]:.2f} ps (falling) "
             f"after the data crossing at the bench clock's source")
    return sum(out["D"]) / 2, sum(out["E"]) / 2, cpu


def err_levels(phase_ps, line):
    """err_lvl (see above): one transient through ERR_CODES, one segment a code (the codes switched on
    their pins, ERR_SETTLE bits for the DAC before the segment's trials), each T at the threshold line
    of the DC deck (line = (mV at code 0, mV a code)) + d. Returns [(code, line mV, boundary after a 0,
    after a 1)] in mV at SUM, and the CPU seconds."""
    lo, hi = ERR_LVL_RANGE
    ng = int(round((hi - lo) / ERR_LVL_STEP)) + 1
    h, e2 = ERR_H_MV * 1e-3, ERR_EDGE_PS / 2
    # bit roles: the lead alternates 0/1; each segment ERR_SETTLE bits of 0/1, then groups [0, T, 1, T]
    role, seg, start = [], [], []                 # role of each bit, its segment, each segment's first group bit
    for i in range(ERR_LEAD):
        role.append("1" if i % 2 else "0")
        seg.append(0)
    for si in range(len(ERR_CODES)):
        for i in range(ERR_SETTLE):
            role.append("1" if i % 2 else "0")
            seg.append(si)
        start.append(len(role))
        role += ["0", "T", "1", "T"] * ng
        seg += [si] * (4 * ng)
    role += ["0", "1"]
    seg += [len(ERR_CODES) - 1] * 2
    nb = len(role)
    thr = [line[0] + c_ * line[1] for c_ in ERR_CODES]     # mV
    # q: 1 on the T bits, linear edges centred on the bit boundaries; p: the P bits' level, changing in
    # the middle of T bits (q = 1 there) or, between two P bits, as the SUM edge itself; u: the T level
    # (threshold line + d), changing in the middle of each group's first bit (q = 0 there)
    qv = [1.0 if r == "T" else 0.0 for r in role]
    q = [(0.0, qv[0])]
    for k in range(1, nb):
        if qv[k] != qv[k - 1]:
            q += [(k * 100 - e2, qv[k - 1]), (k * 100 + e2, qv[k])]
    pl = [h if r == "1" else -h for r in role]
    p, prev = [(0.0, pl[0])], 0
    for k in range(1, nb):
        if role[k] == "T":
            continue
        if pl[prev] != pl[k] and role[k - 1] == "T":
            p += [((k - 0.5) * 100 - 5, pl[prev]), ((k - 0.5) * 100 + 5, pl[k])]
        elif pl[prev] != pl[k]:
            p += [(k * 100 - e2, pl[prev]), (k * 100 + e2, pl[k])]
        prev = k
    tl, u = [], [(0.0, (thr[0] + lo) * 1e-3)]
    for si, k0 in enumerate(start):
        for g in range(ng):
            v = (thr[si] + lo + g * ERR_LVL_STEP) * 1e-3
            tm = (k0 + 4 * g) * 100 + 50
            u += [(tm - 5, u[-1][1]), (tm + 5, v)]
            tl.append((k0 + 4 * g, si, lo + g * ERR_LVL_STEP))
    # the code pins: each segment's code from the start of its settle bits (20 ps edges)
    cpts = {i: [(0.0, VDD if (ERR_CODES[0] >> i) & 1 else 0.0)] for i in range(6)}
    for si in range(1, len(ERR_CODES)):
        tsw = (start[si] - ERR_SETTLE) * 100.0
        for i in range(6):
            v0, v1 = [VDD if (ERR_CODES[x] >> i) & 1 else 0.0 for x in (si - 1, si)]
            cpts[i] += [(tsw - 10, v0), (tsw + 10, v1)]
    pwl = lambda pts: " ".join(f"{t:.1f}p {v:.5f}" for t, v in pts)
    src = "\n".join([
        "* sd = (1 - q) p + q u: the P bits' level p, the T level u where q = 1 (ideal sources: a fixture)",
        f"VQ QQ VSS PWL({pwl(q)})", f"VPP PP VSS PWL({pwl(p)})", f"VUU UU VSS PWL({pwl(u)})",
        "BSD SD VSS V = (1 - v(qq)) * v(pp) + v(qq) * v(uu)",
        f"BSP SP0 VSS V = {{vcc-{ERR_SCM}}} + 0.5 * v(sd)", f"BSN SN0 VSS V = {{vcc-{ERR_SCM}}} - 0.5 * v(sd)"])
    codes_pwl = "\n".join(f"VERR_CODE{i} ERR_CODE{i} VSS PWL({pwl(cpts[i])})" for i in range(6))
    tstop = nb * 100.0
    body = "\n".join([
        err_fixture(None, src + "\n" + codes_pwl, sliding_clock([(0.0, phase_ps)])), TRAN_TOL,
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
        f"tran 0.5p {tstop:.0f}p 0 {ERR_STEP}",
        "let ck = v(cksp)-v(cksn)", "let dr = v(drp)-v(drn)", "let er = v(erp)-v(ern)", "let sd = v(sd)",
        "wrdata err_lvl.dat ck dr er sd", ".endc"])
    _, cpu = ngspice("err_lvl", body)
    t = read_table(os.path.join(DIR, "err_lvl.dat"), "err_lvl")
    tt = t[list(t)[0]]
    dec = {}
    wrong = 0
    for te in err_edges(t, (ERR_LEAD - 2) * UI, (tstop - 100) * 1e-12):
        k = int(round((te * 1e12 - phase_ps) / 100.0))
        if k < ERR_LEAD - 2 or k >= nb - 1:
            continue
        dq = interp(tt, t["dr"], te + 75e-12) > 0
        if dq != (role[k] in ("1", "T")):
            wrong += 1
        dec[k] = (interp(tt, t["er"], te + 75e-12) > 0, interp(tt, t["sd"], te - (phase_ps - 50) * 1e-12) * 1e3)
    if wrong:
        fail(f"err_lvl: FF_D retimed {wrong} bits wrong: the clock does not sample the bit centres")
    rows = []
    for si, c_ in enumerate(ERR_CODES):
        bd = {}
        for prev, off in (("0", 1), ("1", 3)):
            r = [(d_, dec.get(k0 + off)) for k0, s_, d_ in tl if s_ == si]
            if any(x is None for _, x in r):
                fail(f"err_lvl: ERR {c_}: a trial after a {prev} has no clock edge")
            miss = sum(1 for _, x in r if not x[0])
            flips = sum(1 for a_, b_ in zip(r, r[1:]) if a_[1][0] != b_[1][0])
            if miss == 0 or miss == ng:
                fail(f"err_lvl: ERR {c_}: E after a {prev} reads {'1' if miss == 0 else '0'} over the whole range "
                     f"{lo:+g} .. {hi:+g} mV from the threshold line")
            if flips != 1:
                note(f"err_lvl: ERR {c_}: E after a {prev} is not monotonic in the level ({flips} changes): taken by count")
            bd[prev] = thr[si] + lo + ERR_LVL_STEP * (miss - 0.5)
            note(f"err_lvl: ERR {c_} after a {prev}: E " + "".join("1" if x[0] else "0" for _, x in r) +
                 f" for T {lo:+g} .. {hi:+g} mV from the line (SUM at the bit centre {r[0][1][1] - thr[si]:+.2f} .. "
                 f"{r[-1][1][1] - thr[si]:+.2f} mV from it)")
        rows.append((c_, thr[si], bd["0"], bd["1"]))
        note(f"err_lvl: ERR {c_}: threshold line {thr[si]:.2f} mV; E switches at {bd['0']:.2f} mV after a 0 "
             f"({bd['0'] - thr[si]:+.2f}), {bd['1']:.2f} mV after a 1 ({bd['1'] - thr[si]:+.2f})")
    return rows, cpu


def err_path(ph, line):
    """The error path's block run (T1) after err_phase (ph: its result) and the DC deck (line: the
    threshold line, mV at code 0 and mV a code): err_lvl; writes err_path.csv into the block directory;
    returns the figures, the rows and err_lvl's CPU seconds."""
    ph_d, ph_e, _ = ph
    rows, cpu = err_levels(ph_d + 50.0, line)
    with open(os.path.join(BLOCKS, "err_path.csv"), "w") as f:
        f.write(f"# generated by benches/lane.py (err_path: decks err_phase and err_lvl) at corner {CORNER}, schematic: "
                f"E's switching level at SUM after a 0 and after a 1 at each ERR code, beside the threshold line of "
                f"the DC deck (front_dc) at that code (mV); the clock {ph_d + 50.0:.2f} ps after the bits' start at the "
                f"bench source (FF_D at the bit centres); {ERR_LVL_STEP:g} mV steps\n"
                "err_code,thr_mv,after0_mv,after1_mv\n")
        for c_, thr, b0, b1 in rows:
            f.write(f"{c_},{thr:.3f},{b0:.3f},{b1:.3f}\n")
    figs = {"err_sample_offset_ps": ph_d - ph_e}
    note(f"err_path: D retimes the new bit {ph_d:.2f} ps after the data crossing, E {ph_e:.2f} ps: E samples SUM "
         f"{ph_d - ph_e:+.2f} ps after D's instant; " + "; ".join(
             f"ERR {c_}: after a 0 {b0 - thr:+.2f}, after a 1 {b1 - thr:+.2f} mV" for c_, thr, b0, b1 in rows))
    return figs, rows, cpu


def block_runs():
    os.makedirs(BLOCKS, exist_ok=True)
    mcode = mission_code()
    (noise, cpu_ac), (dc, cpu_dc, n), h0, h1, eph = parallel([
        lambda: front_ac(mcode), front_dc, lambda: loop_half(LOOP_HALVES[0]),
        lambda: loop_half(LOOP_HALVES[1]), err_phase])
    lfig, cpu_loop = loop_figures([h0, h1])
    figs = dc_figures(dc)
    # the error path's level run needs the threshold line of the DC deck and the clock phase of err_phase
    efig, erows, cpu_err = err_path(eph, (figs["err_mv_code0"], figs["err_mv_per_code"]))
    cpu_err += eph[2]
    figs["sum_noise_mv"] = noise[mcode]
    figs["limamp_delay_ps"] = lfig["limamp_delay_ps"]
    figs["fb_rise_ps"] = lfig["fb_rise_ps"]
    figs["err_sample_offset_ps"] = efig["err_sample_offset_ps"]
    lines = [f"# block figures of the front end at corner {CORNER} (vdd {VDD} V, vcc {VCC} V), written by",
             f"# benches/lane.py: front_dc (DC sweeps of the pads, CTLE code {DC_CTLE}, the loop closed), front_ac",
             f"# (.noise at the mission CTLE code {mcode}), loop (benches/loop.sp: lim_amp delay at code 0, the",
             f"# feedback edge at code {int(lfig['fb_rise_code'])}, the latency code nearest one UI), err_path (where E",
             "# samples SUM against D, ps, positive later: err_phase; E's levels in err_path.csv); schematic netlists",
             "ui_ps = 100"]
    order = ["tap_mv_per_code", "tap_mv_code0", "err_mv_per_code", "err_mv_code0", "ofs_mv_per_code",
             "sum_offset_mv", "sum_noise_mv", "limamp_delay_ps", "fb_rise_ps", "sum_lin_mv", "err_sample_offset_ps"]
    for k in order:
        lines.append(f"{k} = {figs[k]:.6g}")
    with open(os.path.join(BLOCKS, "figures.txt"), "w") as f:
        f.write("\n".join(lines) + "\n")
    for k in order:
        say("block_" + k, figs[k])
    say("block_loop_sum_cursor_mvppd", lfig["sum_cursor_mvppd"])
    for k in ("latency_min_ps", "latency_max_ps", "latency_step_max_ps"):
        say("block_" + k, lfig[k])
    for c_, thr, b0, b1 in erows:
        say(f"block_err{c_}_after0_mv", b0 - thr)
        say(f"block_err{c_}_after1_mv", b1 - thr)
    note(f"block runs: CPU s front_ac {cpu_ac:.0f}, front_dc {cpu_dc:.0f}, loop {cpu_loop:.0f}, err_path {cpu_err:.0f}")


# ---------------------------------------------------------------- (b) the link model
MODEL_FIGS = ["ctle_code", "tap_code", "lat_code", "err_code", "ofs_code", "lat_ps", "h1_tapoff_mv",
              "h1_residual_mv", "sum_cursor_mv", "hmargin_10g_ui", "det_eye_width_10g_ui",
              "slope_10g_mv_per_ps", "sum_noise_mv", "bits_10g", "hmargin_5g_ui", "ctle_code_5g", "bits_5g",
              "reach_db"]


def link_model(extra=()):
    exe = os.path.join(ROOT, "build/bin/link_model")
    if not os.access(exe, os.X_OK):
        fail("build/bin/link_model is not built (make model): the link model is missing")
    cmd = [exe, "--blocks", BLOCKS, "--trace", os.path.join(DIR, "training_trace.csv")] + [str(x) for x in extra]
    r = subprocess.run(cmd, capture_output=True, text=True)
    with open(os.path.join(DIR, "link_model.log"), "w") as f:
        f.write(" ".join(cmd) + "\n" + r.stdout + "\n--- stderr\n" + r.stderr)
    if r.returncode != 0:
        fail(f"link_model exited {r.returncode}:\n{r.stdout[-2000:]}\n{r.stderr[-2000:]}")
    return parse_figures(r.stdout, "link_model")


# ---------------------------------------------------------------- (c) front-end transients
def bits_of(path):
    """The bit column of a tx_pwl bits file, as a string of 0 and 1."""
    return "".join(l.split()[1] for l in open(path) if l.strip() and not l.startswith("#"))


def long_tail():
    """The PRBS31 stretch that the trained front-end run sends after its PRBS7 bits (T4), as a string
    of 0 and 1, from tx_pwl itself (--pattern prbs31 --seed LONG_SEED).

    Why this stretch: the agreement must see the low-frequency gain, so the stretch needs a run of 20
    or more of each polarity, each followed by enough bits for the ISI after the run to show (the
    bit after a long run is the eye's worst). In PRBS31 such runs are about two million bits apart
    on average, except near the sequence's all-ones state: from tx_pwl's default state (all ones)
    bits 214..323 hold 10 ordinary bits, a run of 24 ones, 7 bits, a run of 21 zeros and 48 bits,
    one contiguous stretch of the sequence, so no seam of two stretches enters the eye. The last
    ~34 bits only fill the channel's flight to the end of the window. The stretch is appended to the
    trained run rather than sent in a run of its own, which would repeat the operating point and the
    45-UI settle: the trained run's PRBS7 bits, windows and figures stay as they were (its SUM eye
    centre sets the clock phase), and the 110 bits cost 7-63 CPU-s a corner (hand runs at the
    reference corners' trained codes and the lane bench at slow and fast, against the same run
    without them in the reference sign-off run)."""
    path = os.path.join(DIR, "tx_long_tail.bits")
    run([os.path.join(ROOT, "build/bin/tx_pwl"), "--pattern", "prbs31", "--seed", LONG_SEED, "--nbits", LONG_BITS,
         "--ui", "100", "-o", os.path.join(DIR, "tx_long_tail.inc"), "--bits", path])
    b = bits_of(path)
    judged = b[:LONG_BITS - 34]
    if "1" * 20 not in judged or "0" * 20 not in judged:
        fail("the PRBS31 stretch holds no run of 20 ones and 20 zeros in its judged bits")
    return b


def trained_tx():
    """(pattern, nbits, tag) of the trained front-end run: FRONT_BITS of PRBS7 as tx() sends them,
    then long_tail(); the pattern as a literal string for tx_pwl."""
    _, b7, _ = tx(FRONT_BITS, tag=f"prbs7_{FRONT_BITS}")
    pat = bits_of(b7) + long_tail()
    return pat, len(pat), f"front_trained_{len(pat)}"


def front_tran(name, nbits, c, vce_nodes=None, retimed=None, tail=None):
    """rx_front with the channel and the TX: SUM, lim_amp out, CMs; with vce_nodes the collector and
    emitter nodes of the HBTs named (smallest Vce over the run). With retimed = (phase_ps, vcm_pad,
    vcm_ck), clk_buf and the retimers FF_D and FF_E clocked at that phase, and E's figures (e_stats)
    from their outputs; such a run starts from zero as the lane deck does (ramped(): no DC point was
    found with the retimers on), its first TX bit at LANE_T0_PS, and its figures from LANE_SETTLE_UI
    after that bit, as in the lane deck (the pads' common mode still moved by 60 mV at 45 UI after a
    ramped start, a hand run at typ); the op-started runs' figures are from SETTLE_UI after it.
    With tail = (pattern, nbits, tag) of trained_tx() (op-started runs only), the run sends those
    bits: its figures stay on the first nbits (the window ends where a run of nbits alone ends), the
    Vce figures too, and the tail's SUM figures, from LONG_FLIGHT_UI after the tail's first bit to the
    end, go in figs["_long"] (T4), the smallest Vce over them in figs["_vce_long"]."""
    t0, settle = (T0_PS, SETTLE_UI) if retimed is None else (LANE_T0_PS, LANE_SETTLE_UI)
    if tail is None:
        n_all = nbits
        inc, bits, txt = tx(nbits, t0_ps=t0, tag=f"{name}_{nbits}")
    else:
        if retimed is not None:
            fail("front_tran: a tail is for the op-started runs only")
        pat, n_all, tag = tail
        inc, bits, txt = tx(n_all, pattern=pat, t0_ps=t0, tag=tag)
    save = ["v(sump)", "v(sumn)", "v(outp)", "v(outn)", "v(ctp)", "v(ctn)", "v(padp)", "v(padn)"]
    lets = ["let sump = v(sump)", "let sumn = v(sumn)", "let limp = v(outp)", "let limn = v(outn)",
            "let cm_ctleoutp = v(ctp)", "let cm_ctleoutn = v(ctn)", "let cm_padp = v(padp)", "let cm_padn = v(padn)"]
    cols = "sump sumn limp limn cm_ctleoutp cm_ctleoutn cm_padp cm_padn"
    if retimed is None:
        # KLU: with the tap on, the sparse solver took 5x longer or more on the same run (typ, 4 ns:
        # over 7 minutes against 45 s; design notes)
        fixture = [supplies(), txt, codes(*c), front(), TRAN_TOL, ".option klu"]
        tran = f"tran 1p {(t0 * 1e-12 + (n_all + 2) * UI):g} 0 {TRAN_STEP}"
    else:
        phase_ps, vcm_pad, vcm_ck = retimed
        sup, txt, ck, cod = ramped(txt, phase_ps, c, vcm_pad, vcm_ck)
        fixture = [sup, txt, cod, front(retimed=True), retimers_on(ck), TRAN_TOL,
                   ".option klu   ; no DC point is solved (uic), as in the lane deck"]
        tran = f"tran 1p {(t0 * 1e-12 + (nbits + 2) * UI):g} 0 {TRAN_STEP} uic"
        save += ["v(ckbp)", "v(ckbn)", "v(drp)", "v(drn)", "v(erp)", "v(ern)"]
        lets += ["let ckb = v(ckbp)-v(ckbn)", "let dr = v(drp)-v(drn)", "let er = v(erp)-v(ern)"]
        cols += " ckb dr er"
    vce_nodes = vce_nodes or []
    nodes = sorted({n for _, c_, e in vce_nodes for n in (c_, e) if n != "0"})
    vn = {nd: f"n{i}" for i, nd in enumerate(nodes)}
    body = "\n".join(fixture + [
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
        "save " + " ".join(save + [f"v({nd})" for nd in nodes]), tran] + lets + [
        f"wrdata {name}.dat {cols}",
    ] + ([ "\n".join(f"let {vn[nd]} = v({nd})" for nd in nodes),
           f"wrdata {name}_vce.dat " + " ".join(vn[nd] for nd in nodes)] if nodes else []) + [".endc"])
    _, cpu = ngspice(name, body, channel=True)
    t_from = t0 * 1e-12 + settle * UI
    t_to = t0 * 1e-12 + (nbits + 2) * UI             # where a run of nbits alone ends
    figs = measure("lane_measure", "--wave", os.path.join(DIR, name + ".dat"), "--bits", bits, "--ui", UI,
                   "--vdd", VDD, "--vcc", VCC, "--settle-ui", settle, "--sum-only",
                   *(() if tail is None else ("--to", f"{t_to:.12g}")))
    if tail is not None:
        figs["_long"] = measure("lane_measure", "--wave", os.path.join(DIR, name + ".dat"), "--bits", bits,
                                "--ui", UI, "--vdd", VDD, "--vcc", VCC, "--sum-only",
                                "--from", f"{long_from(nbits, t0):.12g}")
    if retimed is not None:
        figs["_e"] = e_stats(os.path.join(DIR, name + ".dat"), bits, name, t_from)
    if nodes:
        t = read_table(os.path.join(DIR, f"{name}_vce.dat"), f"{name} Vce")
        tt = t[list(t)[0]]
        idx = [i for i, x in enumerate(tt) if t_from <= x <= t_to]
        idl = [i for i, x in enumerate(tt) if x > t_to]
        worst, worst_l = [], []
        for dev, c_, e in vce_nodes:
            vc = t[vn[c_]] if c_ != "0" else [0.0] * len(tt)
            ve = t[vn[e]] if e != "0" else [0.0] * len(tt)
            worst.append((min(vc[i] - ve[i] for i in idx), dev))
            if idl:
                worst_l.append((min(vc[i] - ve[i] for i in idl), dev))
        worst.sort()
        figs["_vce"] = worst
        if worst_l:
            figs["_vce_long"] = min(worst_l)
    return figs, cpu


def long_from(nbits, t0_ps=T0_PS):
    """Start (s, absolute) of the window of the PRBS31 tail sent after nbits (T4)."""
    return t0_ps * 1e-12 + (nbits + LONG_FLIGHT_UI) * UI


def e_stats(path, bits_path, what, t_from):
    """E and D at full rate from a retimed front-end run (front_tran with phase_ps): at each rising
    crossing of the buffered clock after the settle time, D and E are the signs of FF_D's and FF_E's
    outputs 70 ps later (both retimers change just after the edge and hold for the period). D's
    sequence is aligned with the TX bits (PRBS7: one alignment fits); then among the ones (d_k = 1)
    E's hit rate (E = 1: SUM above the threshold) after a one and after a zero, and the sign-sign LMS
    gradient of the tap as lane_ctrl forms it, sum of sign(e_k) * d_(k-1) over the ones (d and e as
    +-1), divided by the ones. Returns a dict; ffd_bit_errors counts the bits that D got wrong at the
    best alignment (the figures then rest on a retimer that erred, and the caller says so)."""
    t = read_table(path, f"{what} retimers")
    tt = t[list(t)[0]]
    ck, dr, er = t["ckb"], t["dr"], t["er"]
    d, e = [], []
    j = 0
    for i in range(1, len(tt)):
        if ck[i - 1] < 0 <= ck[i] and tt[i] >= t_from:
            ts = tt[i] + 0.7 * UI
            while j < len(tt) - 1 and tt[j + 1] < ts:
                j += 1
            if j >= len(tt) - 1:
                break
            f = (ts - tt[j]) / (tt[j + 1] - tt[j])
            d.append(1 if dr[j] + f * (dr[j + 1] - dr[j]) > 0 else 0)
            e.append(1 if er[j] + f * (er[j + 1] - er[j]) > 0 else 0)
    txb = [int(l.split()[1]) for l in open(bits_path) if l.strip() and not l.startswith("#")
           and len(l.split()) >= 2 and l.split()[0].isdigit()]
    if len(d) < 127 + 8:
        fail(f"{what}: only {len(d)} clock edges after the settle time")
    best = None
    for k in range(0, len(txb) - 1):
        n = min(len(d), len(txb) - k)
        if n < 127:
            break
        wrong = sum(1 for i in range(n) if d[i] != txb[k + i])
        if best is None or wrong < best[1]:
            best = (k, wrong, n)
    k, wrong, n = best
    if wrong:
        note(f"{what}: FF_D got {wrong} of {n} bits wrong at the best alignment (TX bit {k} first)")
    r = {"bits": n, "ffd_bit_errors": wrong, "hits_after1": 0, "ones_after1": 0, "hits_after0": 0, "ones_after0": 0, "grad": 0}
    for i in range(1, n):
        if d[i] == 1:
            prev = "1" if d[i - 1] else "0"
            r["ones_after" + prev] += 1
            r["hits_after" + prev] += e[i]
            r["grad"] += (2 * e[i] - 1) * (2 * d[i - 1] - 1)
    ones = r["ones_after1"] + r["ones_after0"]
    r["ones"] = ones
    r["grad_norm"] = r["grad"] / ones if ones else float("nan")
    return r


# ---------------------------------------------------------------- (d) the whole lane
def ramped(txt, phase_ps, c, vcm_pad, vcm_ck):
    """The fixture of a run that starts from zero (uic, no DC point): supplies, IREF and the codes
    ramp up in RAMP_PS, and so do the DC levels of the TX (txt, from tx()) and of the clock source
    (at phase_ps) to the common modes that the tap-off front-end and clk_buf runs measured (vcm_pad,
    vcm_ck). Returns (supplies, TX, clock, codes) as deck text. A DC point of the lane, and of the
    front end with clk_buf and the retimers, was not found (design notes, lane script; first Newton
    iterate NaN, then every fallback failed)."""
    r = f"{RAMP_PS}p"
    txt = txt.replace("RTXP TXP TXP1 50", f"VDCP TXQP TXP PWL(0 0 {r} {vcm_pad:.4f})\nRTXP TXQP TXP1 50")
    txt = txt.replace("RTXN TXN TXN1 50", f"VDCN TXQN TXN PWL(0 0 {r} {vcm_pad:.4f})\nRTXN TXQN TXN1 50")
    ck = clock(phase_ps)
    ck = ck.replace("RCKP CKSP CKSP1 50", f"VCKDP CKSQP CKSP PWL(0 0 {r} {vcm_ck:.4f})\nRCKP CKSQP CKSP1 50")
    ck = ck.replace("RCKN CKSN CKSN1 50", f"VCKDN CKSQN CKSN PWL(0 0 {r} {vcm_ck:.4f})\nRCKN CKSQN CKSN1 50")
    sup = supplies().replace("VVCC VCC 0 {vcc}", f"VVCC VCC 0 PWL(0 0 {r} {{vcc}})")
    sup = sup.replace("VVDD VDD 0 {vdd}", f"VVDD VDD 0 PWL(0 0 {r} {{vdd}})")
    sup = sup.replace("IIREF IREF VSS 100u ", f"IIREF IREF VSS PWL(0 0 {r} 100u)")
    cod = re.sub(r"^(V\S+ \S+ VSS) ([\d.]+)$", lambda m: m.group(1) + (f" PWL(0 0 {r} {m.group(2)})"
                 if float(m.group(2)) > 0 else " 0"), codes(*c), flags=re.M)
    return sup, txt, ck, cod


def lane_deck(nbits, c, phase_ps, tstop, vcm_pad, vcm_ck):
    """The whole lane. Its DC point is found from zero: supplies, IREF and codes ramp up in
    RAMP_PS, and so do the DC levels of the TX and the clock source, to the common modes that the
    front-end and clk_buf runs measured (vcm_pad, vcm_ck) (design notes, lane script)."""
    inc, bits, txt = tx(nbits, t0_ps=LANE_T0_PS, tag=f"lane_{nbits}")
    conn = LANE_PORTS.replace("INP INN", "PADP PADN", 1)
    save = {"sump": "xlane.sump", "sumn": "xlane.sumn", "ffdp": "xlane.outp", "ffdn": "xlane.outn",
            "ckdp": "xlane.ckbp", "ckdn": "xlane.ckbn", "drp": "xlane.xtree.drp", "drn": "xlane.xtree.drn",
            "erp": "xlane.xtree.erp", "ern": "xlane.xtree.ern", "cm_ctleinp": "padp", "cm_ctleinn": "padn",
            "cm_ctleoutp": "xlane.ctp", "cm_ctleoutn": "xlane.ctn", "cm_ckinp": "ckp", "cm_ckinn": "ckn",
            "clkw": "clkw"}
    for i in range(32):
        save[f"d{i}"] = f"d{i}"
    for i in range(4):
        save[f"e{i}"] = f"e{i}"
    lets = "\n".join(f"let {k} = v({v})" for k, v in save.items())
    lets += "\nlet ckb = v(xlane.ckbp)-v(xlane.ckbn)\nlet dr = v(xlane.xtree.drp)-v(xlane.xtree.drn)"
    lets += "\nlet er = v(xlane.xtree.erp)-v(xlane.xtree.ern)"
    sup, txt, ck, cod = ramped(txt, phase_ps, c, vcm_pad, vcm_ck)
    body = "\n".join([
        sup, txt, ck, cod,
        f"Xlane {conn} rx_lane",
        "* the logic's inputs on the outputs (EST-WIRE of the word bus)",
        "\n".join(f"CL{i} D{i} VSS 10f" for i in range(32)),
        "\n".join(f"CLE{i} E{i} VSS 10f" for i in range(4)),
        "CLW CLKW VSS 100f",
        ".option klu   ; no DC point is solved (uic); KLU was 27 % faster on this deck (2 ns compared)",
        TRAN_TOL,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "save " + " ".join(f"v({v})" for v in save.values()) + " vvcc#branch vvdd#branch",
        f"tran 1p {tstop:g} 0 {TRAN_STEP} uic",
        lets,
        "let ivcc = i(vvcc)",
        "let ivdd = i(vvdd)",
        "wrdata lane.dat " + " ".join(save.keys()) + " ckb dr er ivcc ivdd",
        ".endc",
    ])
    return bits, body


def clkbuf_delay():
    """clk_buf alone, fed as in the lane, loaded by the retimers' clock inputs: insertion delay."""
    body = "\n".join([
        supplies(), bias_real() if BIAS_READY else bias_standin(), clock(0.0),
        "Xckb CKP CKN CKBP CKBN IBD VCC VSS clk_buf",
        "* its load in the lane: the wire to the tree (20 fF in rx_lane, 5 fF in cml_tree: estimates) and the",
        "* tree's follower pair of the CKB net, whose outputs carry the clock pairs of FF_D, FF_E and the first",
        "* divider (six) and their trunk (estimate)",
        "Cl_p CKBP VSS 25f", "Cl_n CKBN VSS 25f",
        "XFB CKBP CKBN CBSP CBSN IBD IBB VCC VSS cml_ckfol ief=1.5m nt=3 nf=5",
        "Cs_p CBSP VSS 110f", "Cs_n CBSN VSS 110f",
        ".control", "set num_threads=1", "tran 0.5p 2.2n 0 1p",
        "let vi = v(ckp)-v(ckn)", "let vo = v(ckbp)-v(ckbn)",
        "let tin = 0", "let tout = 0", "let ckcm = 0",
        "meas tran tin when vi=0 rise=15", "meas tran tout when vo=0 rise=1 from=tin",
        "let d = (tout-tin)*1e12", "echo clkbuf_delay_ps = $&d",
        "let vckcm = (v(ckp)+v(ckn))/2", "meas tran ckcm avg vckcm from=1n to=2.2n", "echo clkbuf_cm_v = $&ckcm",
        ".endc"])
    log, _ = ngspice("clkbuf", body)
    m = re.search(r"clkbuf_delay_ps = (\S+)", log)
    n = re.search(r"clkbuf_cm_v = (\S+)", log)
    if not m or not n or not float(m.group(1)) > 0 or not float(n.group(1)) > 0:
        fail("clk_buf run printed no delay or common mode")
    return float(m.group(1)), float(n.group(1))


def aperture_offset():
    """cml_dff alone (as FF_D, on the CKB net with its neighbours), in one transient in which the
    clock's phase slides through the data eye (F1, T9). The data alternate at 10 Gb/s, bit k starting
    (crossing zero) at k x 100 ps: every bit a transition, since a bit equal to its neighbour is
    retimed right at any phase and would leave a hole in the scan. Clock edge k rises V(PH) ps after
    a data crossing, V(PH) a piecewise-linear phase program: held at the eye's middle while the flop
    starts (the first 8 bits are not judged), then through the eye at 2 ps a clock period, across the
    crossing (+-6 ps) at 0.5 ps, and on to the eye's middle again at 2 ps; the clock's period is then
    100.5 or 102 ps, a little off the data rate. Every edge (its rising crossing t_k, read from the
    run) samples the bit under it, floor(t_k / 100 ps), at phase t_k mod 100 ps after that bit's
    crossing; Q 50 ps after the edge must be that bit. Returns the centre of the window of phases
    that retime right (the widest run of them round the circle of phases): where in its own eye a
    clock edge samples best, in ps after the data crossing. It replaced 13 runs of 4.8 ns at fixed
    phases (2 to 98 ps by 8: 250-330 CPU-s a corner), whose grid passed everywhere and could not see
    where the flop fails (design notes)."""
    lead_ps = 800.0                            # the held phase while the flop starts
    fine_ps = 6.0                              # either side of the crossing, scanned at the fine slide
    coarse, fine = 2.0, 0.5                    # ps of phase a clock period (the scan's resolution)
    pts = [(0.0, 50.0), (lead_ps, 50.0)]       # (time ps, phase ps); phase past 100: the next crossing
    for ph, slide in ((100 - fine_ps, coarse), (100 + fine_ps, fine), (150.0, coarse)):
        t, p = pts[-1]
        pts.append((t + (ph - p) / slide * 100.0, ph))   # `slide` ps of phase every 100 ps of time
    tstop = pts[-1][0] + 160.0
    nbits = int(tstop // 100) + 2
    pat = "01" * (nbits // 2 + 1)
    dpts = []
    for k in range(nbits):
        v = 0.15 if pat[k] == "1" else -0.15
        dpts += [(k * 100 + 10, v), (k * 100 + 90, v)]
    dp = " ".join(f"{t}p {{vcc-0.15{v:+.3f}}}" for t, v in dpts)
    dn = " ".join(f"{t}p {{vcc-0.15{-v:+.3f}}}" for t, v in dpts)
    php = " ".join(f"{t:.1f}p {p:.3f}" for t, p in pts)
    body = "\n".join([
        supplies(), bias_real() if BIAS_READY else bias_standin(),
        "* data at CML logic level (CM vcc-0.15 V, 0.15 V a side), alternating, 20 ps edges centred on k x 100 ps",
        f"VDP DP VSS PWL({dp})", f"VDN DN VSS PWL({dn})",
        "* bench clock (ideal): CML-level sine whose rising crossings sit V(PH) ps after the data crossings:",
        "* sin(2 pi (t / 100 ps - V(PH) / 100)), V(PH) the phase program in ps (aperture_offset)",
        f"VPH PH VSS PWL({php})",
        "BCKP CKP VSS V = {vcc-0.15} + 0.15 * sin(6.2831853 * (time * 1e10 - v(ph) * 0.01))",
        "BCKN CKN VSS V = {vcc-0.15} - 0.15 * sin(6.2831853 * (time * 1e10 - v(ph) * 0.01))",
        "* FF_D on the CKB net as the tree has it: the net's follower pair, FF_E and the first divider",
        "XCF CKP CKN CSP CSN IBD IBB VCC VSS cml_ckfol ief=1.5m nt=3 nf=5",
        "XFF DP DN CSP CSN QP QN IBB VCC VSS cml_dff it=1m nt=2",
        "XFE DP DN CSP CSN QEP QEN IBB VCC VSS cml_dff it=1m nt=2",
        "XDV CSN CSP C5P C5N IBB VCC VSS div2 it=0.8m nt=2",
        "CQp QP VSS 20f", "CQn QN VSS 20f", "CEp QEP VSS 5f", "CEn QEN VSS 5f",
        "C5p C5P VSS 10f", "C5n C5N VSS 10f", "CWp CSP VSS 16f", "CWn CSN VSS 16f",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
        f"tran 0.5p {tstop:.0f}p 0 1p",
        "let ck = v(ckp)-v(ckn)", "let q = v(qp)-v(qn)",
        "wrdata aperture.dat ck q", ".endc"])
    ngspice("aperture", body)
    t = read_table(os.path.join(DIR, "aperture.dat"), "aperture run")
    tt, ck, q = t[list(t)[0]], t["ck"], t["q"]
    res = []                                   # (phase ps, retimed right)
    for i in range(1, len(tt)):
        if not (ck[i - 1] < 0 <= ck[i]):
            continue
        te = (tt[i - 1] + (tt[i] - tt[i - 1]) * (0 - ck[i - 1]) / (ck[i] - ck[i - 1])) * 1e12
        if te < lead_ps or te + 50 > tt[-1] * 1e12:
            continue
        k = int(te // 100)
        qv = interp(tt, q, (te + 50) * 1e-12)
        res.append((te - 100 * k, (qv > 0) == (pat[k] == "1")))
    if len(res) < 60:
        fail(f"aperture run: {len(res)} clock edges judged, 60 or more expected")
    res.sort()
    bad = [p for p, ok in res if not ok]
    # the window: the widest run of phases that retime right, taken round the circle of phases from
    # the first failure; one that reached across the data crossing (phases on both sides of 100 ps)
    # would mean a flop that samples the crossing itself
    if bad:
        i0 = next(i for i, (p, ok) in enumerate(res) if not ok)
        seq = res[i0 + 1:] + [(p + 100, ok) for p, ok in res[:i0 + 1]]
    else:
        seq = res
    runs, cur = [], []
    for p, ok in seq + [(None, False)]:
        if ok:
            cur.append(p)
        elif cur:
            runs.append(cur)
            cur = []
    if not runs:
        fail("cml_dff retimed no phase correctly")
    win = max(runs, key=lambda r: r[-1] - r[0])
    a, b = win[0], win[-1]
    # across means past the crossing by more than two fine steps on both sides: a flop whose decision
    # point lies within a step of the crossing may retime the phases next to it either way and fail at
    # one phase only (with the tree's tail lines: typ wrong at 0.5 ps only, slow at 99.0 ps only), and
    # the widest run then ends or starts at the crossing
    if a < 100 - 2 * fine and b > 100 + 2 * fine:
        fail(f"cml_dff's window of right phases reaches across the data crossing ({a:.1f} to {b - 100:.1f} ps): "
             "wrong at " + ", ".join(f"{p:.1f}" for p in bad) + " ps")
    if (a + b) / 2 >= 100:
        a, b = a - 100, b - 100
    note(f"aperture run: {len(res)} clock edges at {res[0][0]:.1f} to {res[-1][0]:.1f} ps, by {coarse:g} ps "
         f"in the eye and {fine:g} ps within {fine_ps:g} ps of the crossing; {len(bad)} retimed wrong"
         + (f" (at {', '.join(f'{p:.1f}' for p in bad)} ps)" if bad else ""))
    note(f"FF_D retimes every bit with its clock {a:.1f} to {b:.1f} ps after the data crossing")
    return (a + b) / 2.0


def hits_among_ones(path, bits_path):
    """E's hits among the ones: at each CLKW rise, E[k] against D[8k] (E[k] is the error sample of
    D[8k]); returns (hits among the ones, ones sampled)."""
    t = read_table(path, "lane E hits")
    tt = t[list(t)[0]]
    clk = t["clkw"]
    th = VDD / 2
    hits = ones = 0
    for i in range(1, len(tt)):
        if clk[i - 1] < th <= clk[i] and tt[i] > LANE_T0_PS * 1e-12 + LANE_SETTLE_UI * UI:
            for k in range(4):
                if t[f"d{8 * k}"][i] > th:
                    ones += 1
                    hits += t[f"e{k}"][i] > th
    return hits, ones


def bench_cpu():
    """This bench's CPU seconds so far: the script and every program it ran (ngspice, the link model,
    the measurement code), for .ci/run's table of CPU-minutes per bench (a report figure)."""
    a, b = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return a.ru_utime + a.ru_stime + b.ru_utime + b.ru_stime


def main():
    if MODE not in ("model", "lane"):
        fail("usage: python3 benches/lane.py model|lane")
    os.makedirs(DIR, exist_ok=True)
    shutil.copy(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit"),
                os.path.join(DIR, ".spiceinit"))
    # the programs are built before the sign-off (make model, by make test); benches run side by side
    # and must not build in one folder at once
    for prog in ("link_model", "lane_measure", "tx_pwl"):
        if not os.access(os.path.join(ROOT, "build/bin", prog), os.X_OK):
            fail(f"build/bin/{prog} is not built: run make model first")
    note(f"corner {CORNER}: vdd {VDD} V, vcc {VCC} V; mode {MODE}")
    if not BIAS_READY:
        note("clk_buf and cml_dff single-block runs use the bias stand-in (bias_standin) until the bias "
             "has a robust DC point; every other run uses the real bias")

    # (a) block runs
    block_runs()

    # (b) the link model
    # The model bench: training, margins at 10 and 5 Gb/s, reach. The lane bench: training, and the
    # SUM eye height on the lane deck's own TX bits and window (model_agreement); it prints the
    # model's figures with the prefix model_ (its own names are the transistor runs').
    tstop = LANE_T0_PS * 1e-12 + (LANE_BITS + 2) * UI
    # Both print, beside the trained 10 Gb/s margin, the best of a sweep of tap and latency on the
    # project's channel and on it scaled to 12 and 20 dB (--best-sweep: the design review of the
    # training round, T3): margin_trained_ui_16db, margin_best_ui_16db, margin_gap_ui_16db,
    # lat_trained_ps_16db and the same for 12db and 20db.
    if MODE == "model":
        m = link_model(["--best-sweep"])
        need_figs = list(MODEL_FIGS)
    else:
        _, lane_bits, _ = tx(LANE_BITS, t0_ps=LANE_T0_PS, tag=f"lane_{LANE_BITS}")
        _, tapoff_bits, _ = tx(FRONT_BITS, tag=f"front_tapoff_{FRONT_BITS}")   # the tap-off front-end run's bits
        tail = trained_tx()                                                   # the trained run's (T4)
        _, trained_bits, _ = tx(tail[1], pattern=tail[0], tag=tail[2])
        m = link_model(["--no-5g", "--no-reach", "--best-sweep", "--tx-bits", lane_bits, "--settle-ui", LANE_SETTLE_UI,
                        "--to", f"{tstop:g}", "--tapoff-bits", tapoff_bits, "--tapoff-settle-ui", SETTLE_UI,
                        "--long-bits", trained_bits, "--long-from", f"{long_from(FRONT_BITS):.12g}"])
        need_figs = [k for k in MODEL_FIGS if "_5g" not in k and k != "reach_db"] + [
            "eye_height_mv", "eye_tapoff_h1_mv", "eye_tapoff_fit_delay_ps", "eye_long_height_mv",
            "eye_long_width_ui", "eye_long_h1_mv", "eye_long_sum_cursor_mv"]
    pre = "" if MODE == "model" else "model_"
    need_figs += [f"{k}_{db}db" for db in (16, 12, 20)
                  for k in ("margin_trained_ui", "margin_best_ui", "margin_gap_ui", "lat_trained_ps")]
    for k in need_figs:
        say(pre + k, need(m, k, "link_model"))
    for k, v in m.items():
        if k not in need_figs:
            say(pre + k, v)
    if need(m, "mission", "link_model") != 1:
        fail("the link model's training did not reach MISSION")
    if MODE == "model":
        say("bench_cpu_s", bench_cpu())
        return
    c = tuple(int(round(m[k])) for k in ("ctle_code", "tap_code", "lat_code", "err_code", "ofs_code"))
    note(f"trained codes (ctle, tap, lat, err, ofs) = {c}")

    # (c) the front end with the tap off and at the trained codes (no retimers): h1 before training and
    # the residual after, the SUM eye centre and lim_amp's delay for the clock phase (F1), the pads'
    # common mode, the smallest Vce of the CTLE, gm_summer and lim_amp HBTs (L4, T8)
    vce = hbt_nodes("xfront", "rx_front", FRONT_PORTS.replace("INP INN", "PADP PADN", 1).split(),
                    {"ctle_stage", "gm_summer", "ch_cell"})
    if len(vce) < 20:
        fail(f"only {len(vce)} HBTs found in ctle_stage, gm_summer and ch_cell")
    c_off = (c[0], 0, c[2], c[3], c[4])
    (f0, _), (f2, _) = parallel([lambda: front_tran("front_tapoff", FRONT_BITS, c_off),
                                 lambda: front_tran("front_trained", FRONT_BITS, c, vce, tail=tail)])
    for f_, what in ((f0, "tap off"), (f2, "trained")):
        if need(f_, "eye_bits", f"front end, {what}") < 127:
            fail(f"front end, {what}: the SUM fit spans {f_['eye_bits']:g} bits, less than one PRBS7 period (L7)")
    say("front_eye_bits", f2["eye_bits"])
    say("h1_tapoff_mv", need(f0, "h1_mv", "front end, tap off"))
    # T2: h1 of the model and of the transistors side by side at the same sampling phase: the model's
    # SUM on the same TX bits with the tap off, fitted at its eye's best phase, and the transistors'
    # SUM fitted at that same delay after each bit's start
    _, bits0, _ = tx(FRONT_BITS, tag=f"front_tapoff_{FRONT_BITS}")
    f0m = measure("lane_measure", "--wave", os.path.join(DIR, "front_tapoff.dat"), "--bits", bits0, "--ui", UI,
                  "--vdd", VDD, "--vcc", VCC, "--settle-ui", SETTLE_UI, "--sum-only",
                  "--h-at-ps", m["eye_tapoff_fit_delay_ps"])
    say("h1_tapoff_at_model_phase_mv", need(f0m, "h1_mv", "front end, tap off, at the model's phase"))
    note(f"h1 with the tap off at the same sampling phase ({m['eye_tapoff_fit_delay_ps']:.1f} ps after each bit's "
         f"start, the model's best): model {m['eye_tapoff_h1_mv']:.2f} mV, transistors {f0m['h1_mv']:.2f} mV "
         f"(the transistors at their own best phase: {f0['h1_mv']:.2f} mV)")
    say("sum_cursor_tapoff_mv", need(f0, "sum_cursor_mv", "front end, tap off"))
    say("h1_residual_mv", need(f2, "h1_mv", "front end, trained"))
    say("front_sum_cursor_mv", need(f2, "sum_cursor_mv", "front end, trained"))
    say("front_eye_height_mv", need(f2, "eye_height_mv", "front end, trained"))
    say("front_eye_width_ui", need(f2, "eye_width_ui", "front end, trained"))
    t_sum = need(f2, "sum_delay_ps", "front end, trained")
    t_lim = need(f2, "limamp_delay_ps", "front end, trained")
    say("limamp_delay_ps", t_lim)
    vcm_pad = need(f2, "cm_pad_v", "front end, trained")
    worst = f2["_vce"]
    say("min_vce_v", worst[0][0])
    note(f"smallest Vce: {worst[0][0]:.3f} V at {worst[0][1]} (of {len(worst)} HBTs in ctle_stage, gm_summer, "
         f"ch_cell); next: " + ", ".join(f"{d} {v:.3f} V" for v, d in worst[1:4]))
    for group, key in (("xfront.xctle", "min_vce_ctle_v"), ("xfront.xloop.xsum", "min_vce_gm_summer_v"),
                       ("xfront.xloop.xlim", "min_vce_lim_amp_v")):
        g = [w for w in worst if w[1].startswith(group + ".")]
        if g:
            say(key, g[0][0])
            note(f"smallest Vce in {group}: {g[0][0]:.3f} V at {g[0][1]}")
    if "_vce_long" in f2:
        note(f"smallest Vce over the PRBS31 tail: {f2['_vce_long'][0]:.3f} V at {f2['_vce_long'][1]}")
    # T4: the PRBS31 tail of the trained run (long runs of both polarities), transistors
    fl = f2["_long"]
    for k in ("eye_height_mv", "eye_width_ui", "h1_mv", "sum_cursor_mv", "eye_bits"):
        say("front_long_" + k, need(fl, k, "front end, trained, PRBS31 tail"))

    # (d) clk_buf, FF_D aperture, clock phase (F1)
    (t_ckb, vcm_ck), t_ap = parallel([clkbuf_delay, aperture_offset])
    say("clkbuf_delay_ps", t_ckb)
    say("clkbuf_cm_v", vcm_ck)
    say("ffd_aperture_ps", t_ap)
    # F1: clock phase = SUM eye centre (abs) + lim_amp delay + aperture offset - clk_buf delay
    t_edge = LANE_T0_PS + t_sum + t_lim + (t_ap - UI * 1e12 / 2) - t_ckb
    phase = t_edge % (UI * 1e12)
    say("clock_phase_ps", phase)

    # (e) T1: the LMS gradient of the transistors' E at the trained tap -4 and +4 codes: the front end
    # with clk_buf and the retimers FF_D and FF_E at the lane's clock phase (the trained tap's own
    # point comes from the whole lane below); the zero between them by linear interpolation. The
    # points at +-2 were dropped for the bench's CPU (T9): in the lane bench at typ and slow they moved
    # the zero by 0.06 code at typ and 0.37 at slow against the three points alone (design notes)
    taps = sorted({min(63, max(0, c[1] + k)) for k in (-4, 4)} - {c[1]})
    runs = parallel([(lambda t_=t_: (t_, front_tran(f"front_e_tap{t_}", FRONT_E_BITS, (c[0], t_, c[2], c[3], c[4]),
                                                     None, (phase, vcm_pad, vcm_ck))))
                     for t_ in taps])
    grads = {t_: f_["_e"] for t_, (f_, _) in runs}

    # (f) the whole lane
    bits, body = lane_deck(LANE_BITS, c, phase, tstop, vcm_pad, vcm_ck)
    if bits != lane_bits:
        fail("the lane deck's TX bits file is not the one the model measured")
    _, cpu_lane = ngspice("lane", body, channel=True)
    figs = measure("lane_measure", "--wave", os.path.join(DIR, "lane.dat"), "--bits", bits, "--ui", UI,
                   "--vdd", VDD, "--vcc", VCC, "--settle-ui", LANE_SETTLE_UI)
    for k in ("error_free_bits", "bits_compared", "eye_height_mv", "eye_width_ui", "energy_pj_per_bit",
              "error_hits", "sum_cursor_mv", "h1_mv"):
        need(figs, k, "lane_measure")
    for k in ("error_free_bits", "bits_compared", "bit_errors", "latency_ui", "eye_height_mv", "eye_width_ui",
              "eye_bits", "sum_cursor_mv", "h1_mv", "energy_pj_per_bit", "power_mw", "power_vcc_mw",
              "power_vdd_mw", "ffd_from_prev_crossing_ps", "ffd_to_next_crossing_ps", "ffd_sample_pos_ui",
              "cm_ctlein_v", "cm_ctleout_v", "cm_ckin_v", "error_hits", "error_samples", "sum_cm_v"):
        if k in figs:
            say(k, figs[k])
    say("tap_code", c[1])
    # E's hit rate among the ones at the trained threshold (L2): on E[3:0] (one bit in eight, so 300
    # bits give only a dozen or two ones: coarse, and said so) ...
    hits, ones = hits_among_ones(os.path.join(DIR, "lane.dat"), bits)
    say("error_hits_ones", hits)
    say("error_ones", ones)
    if ones > 0:
        say("error_hit_rate_ones", hits / ones)
        if ones < 16:
            note(f"E's hit rate rests on {ones} ones only (E samples one bit in eight)")
    else:
        note("E sampled no ones in the window: no hit rate")
    # ... and at full rate on the retimers' outputs FF_D and FF_E of the same run (T1): the hit rate
    # among the ones split by the previous bit (aim 0.5 +- 0.1 each), and the trained tap's point of
    # the LMS gradient
    e = e_stats(os.path.join(DIR, "lane.dat"), bits, "lane", LANE_T0_PS * 1e-12 + LANE_SETTLE_UI * UI)
    grads[c[1]] = e
    say("e_bits", e["bits"])
    say("e_ffd_bit_errors", e["ffd_bit_errors"])
    for prev in ("1", "0"):
        say(f"e_ones_after{prev}", e[f"ones_after{prev}"])
        if e[f"ones_after{prev}"]:
            say(f"e_hit_rate_after{prev}", e[f"hits_after{prev}"] / e[f"ones_after{prev}"])
        else:
            note(f"no one after a {prev} among the retimed bits: no hit rate")
    note(f"E (FF_E) at the trained codes over {e['bits']} retimed bits of the whole lane: hits among the ones "
         f"{e['hits_after1']} of {e['ones_after1']} after a one, {e['hits_after0']} of {e['ones_after0']} after a "
         "zero (aim 0.5 +- 0.1 each)")
    gl = sorted((t_, g_["grad_norm"]) for t_, g_ in grads.items())
    for t_ in sorted(grads):
        if grads[t_]["ffd_bit_errors"]:
            note(f"the gradient at tap {t_} rests on a run whose FF_D erred on {grads[t_]['ffd_bit_errors']} bits")
    for t_, g_ in gl:
        say("lms_gradient_tap" + (f"{t_ - c[1]:+d}".replace("+", "p").replace("-", "m") if t_ != c[1] else "0"), g_)
    note("LMS gradient of the transistors' E (sum of sign(e) d_prev over the ones, per one; the trained tap's "
         "from the whole lane, the others from front-end runs with the retimers): " +
         ", ".join(f"tap {t_} {g_:+.3f}" for t_, g_ in gl))
    zero = None
    for (ta, ga), (tb, gb) in zip(gl, gl[1:]):
        if ga > 0 >= gb or ga >= 0 > gb:
            zero = ta + (tb - ta) * ga / (ga - gb) if ga != gb else (ta + tb) / 2
            break
    if zero is None:
        note(f"the LMS gradient does not cross zero between taps {gl[0][0]} and {gl[-1][0]}")
        say("lms_zero_found", 0)
    else:
        say("lms_zero_found", 1)
        say("lms_zero_tap_code", zero)
        say("lms_zero_from_model_codes", zero - c[1])
    # T1: the model's own gradient at the same taps (its E at full rate, link_model 5a: model_lms_gradient_*,
    # printed with the model's figures above) beside the transistors'
    mg = [(k, m.get(f"lms_gradient_tap{k}")) for k in ("m4", "0", "p4")]
    note("LMS gradient at the trained tap -4 / 0 / +4, model against transistors: " + ", ".join(
        f"tap{k} {v:+.3f} / " + (f"{grads[min(63, max(0, c[1] + o))]['grad_norm']:+.3f}"
                                if min(63, max(0, c[1] + o)) in grads else "-")
        for (k, v), o in zip(mg, (-4, 0, 4)) if v is not None) +
        (f"; zero: model {m['lms_zero_from_trained_codes']:+.2f} codes from the trained tap"
         if "lms_zero_from_trained_codes" in m else "; zero: model none within +-4") +
        (f", transistors {zero - c[1]:+.2f}" if zero is not None else ", transistors none within +-4"))
    sim_bits = tstop / UI
    say("cpu_s_per_bit", cpu_lane / sim_bits)
    note(f"lane deck: {cpu_lane:.0f} CPU s for {sim_bits:.0f} bits simulated (lead-in included)")
    # model_agreement (T4): the worst of the PRBS7 lane run's eye height and the PRBS31 tail's eye height,
    # width and h1, each |model - transistors| over a transistor figure: the height and the width over
    # their own, h1 over the cursor (sum_cursor_mv, the pulse's peak, difference): at the trained tap h1
    # is a residual near zero (a few mV against a cursor of about 300), so an error over h1 itself would
    # be a ratio of small numbers; over the cursor it is the share of the signal by which the model
    # misplaces the first post-cursor, on the same scale as the eye height's error
    eh = figs["eye_height_mv"]
    if not eh > 0 or not fl["eye_height_mv"] > 0:
        fail(f"transistor eye height {eh} mV (PRBS7, lane), {fl['eye_height_mv']} mV (PRBS31 tail): no eye to compare with")
    parts = (("prbs7_eye_height", m["eye_height_mv"], eh, eh, "mV"),
             ("prbs31_eye_height", m["eye_long_height_mv"], fl["eye_height_mv"], fl["eye_height_mv"], "mV"),
             ("prbs31_eye_width", m["eye_long_width_ui"], fl["eye_width_ui"], fl["eye_width_ui"], "UI"),
             ("prbs31_h1", m["eye_long_h1_mv"], fl["h1_mv"], fl["sum_cursor_mv"], "mV"))
    worst_pct = 0.0
    for k, vm, vt, norm, unit in parts:
        pct = 100 * abs(vm - vt) / norm
        worst_pct = max(worst_pct, pct)
        say(f"agreement_{k}_pct", pct)
        note(f"agreement {k}: model {vm:.4g} {unit}, transistors {vt:.4g} {unit}"
             + (f" (over the transistors' cursor {norm:.4g} mV)" if k.endswith("h1") else ""))
    say("eye_height_error_pct", worst_pct)
    note(f"CPU s of every ngspice run of this bench: {CPU_SPICE[0]:.0f}")
    say("bench_cpu_s", bench_cpu())


if __name__ == "__main__":
    main()
