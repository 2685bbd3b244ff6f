#!/usr/bin/env python3
"""Lane bench of the receiver lane: block runs at the corner, the choice of codes, the whole
transistor deck, and its measurement.

Run by signoff as a command bench (it starts in the project's root and works in $SIGNOFF_DIR):
  1. clk_buf alone: its insertion delay (F1);
  2. the first-tap loop alone: loop latency per latency code, and the code nearest one UI;
  3. the front end (channel, term, CTLE, loop) with the tap off: SUM cursor and h1 (F11);
  4. the same with a trial tap code: SUM step per tap code, then the tap code that cancels h1;
  5. the same with the chosen codes: the SUM eye centre in absolute time and lim_amp's delay;
  6. cml_dff alone: where in its data eye a clock edge samples best (aperture offset);
  7. the whole transistor lane (rx_lane) for about 300 bits of PRBS7 with the clock phase of F1,
     measured by build/bin/lane_measure (C++).
Until the link model trains the codes, this script chooses them from runs 2 to 4 (the CTLE takes
its top code). It prints figures as `name = number`; signoff judges the rows. Any failed
simulation or unreadable figure ends the script with a non-zero exit.
"""
import os
import re
import shutil
import subprocess
import sys

ROOT = os.getcwd()
DIR = os.environ["SIGNOFF_DIR"]
CORNER = os.environ.get("SIGNOFF_CORNER", "typ")
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD = float(os.environ["SIGNOFF_VDD"])
VCC = float(os.environ["SIGNOFF_VCC"])
MODE = sys.argv[1] if len(sys.argv) > 1 else "lane"

UI = 100e-12            # 10 Gb/s
LANE_BITS = 300         # F4: flight + tree and 1:4 fill + lock + >= 127 compared
FRONT_BITS = 90         # front-end block runs: enough PRBS7 for a 3-tap regression
CTLE_CODE = 7           # top boost until the model trains the CTLE code
TAP_TRIAL = 32          # trial tap code of run 4
TAP_MAX = 63
OFS_MID = 32           # offset trim at its centre until the offset calibration runs
ERR_CODE = 20          # error threshold: a figure for later training; the lane rows do not read E
SETTLE_UI = 45         # flight (~35 UI) and start-up before the analog figures
T0_PS = 200            # block runs: the first TX bit starts 200 ps into the run
RAMP_PS = 200          # lane deck: supplies, references and DC levels ramp up in 200 ps ...
LANE_T0_PS = 10000     # ... the first TX bit starts 10 ns into the run, while the bias settles ...
LANE_SETTLE_UI = 100   # ... and the lane's analog figures (eye, energy) start 10 ns later, once the
#                        supply current has settled (77 mA from VCC at typ; it is within 7 % at 15 ns)
PARENTS = ["ctle", "lim_amp", "dfe_loop", "rx_front", "cml_dff", "div2", "demux12", "cml_tree", "rx_lane"]


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(f"# {text}", flush=True)


def fail(text):
    print(f"lane.py: {text}", file=sys.stderr, flush=True)
    sys.exit(1)


def run(cmd, **kw):
    r = subprocess.run(cmd, capture_output=True, text=True, **kw)
    if r.returncode != 0:
        fail(f"{' '.join(cmd)} exited {r.returncode}:\n{r.stdout[-3000:]}\n{r.stderr[-3000:]}")
    return r.stdout


def ngspice(name, body):
    """Write DIR/name.sp (header, leaf cells, parents, body) and run it; return its log."""
    deck = [f"* {name}: lane bench block run at {CORNER}", f".include {HEADER}", f".include {NETLIST}"]
    deck += [f".include {ROOT}/spice/{p}.sp" for p in PARENTS]
    deck += [f".include {ROOT}/tests/cases/channel.sp", body, ".end"]
    path = os.path.join(DIR, name + ".sp")
    with open(path, "w") as f:
        f.write("\n".join(deck) + "\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    r = subprocess.run(["ngspice", "-b", name + ".sp", "-o", name + ".log"], cwd=DIR, env=env,
                       capture_output=True, text=True)
    log = open(os.path.join(DIR, name + ".log"), errors="replace").read()
    bad = [l for l in log.splitlines() if re.search(r"^\s*error|fatal|timestep too small"
                                                      r"|could not find|unknown subckt", l, re.I)]
    if r.returncode != 0 or bad:
        fail(f"ngspice {name} failed (exit {r.returncode}): " + " | ".join(bad[:5]))
    return log


def measure(prog, *args):
    out = run([os.path.join(ROOT, "build/bin", prog)] + [str(a) for a in args])
    figs = {}
    for line in out.splitlines():
        m = re.match(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$", line)
        if m:
            figs[m.group(1)] = float(m.group(2))
        elif line.strip() and not line.startswith("#"):
            fail(f"{prog}: unparsed line: {line}")
    return figs


def need(figs, key, what):
    if key not in figs:
        fail(f"{what}: no figure {key}")
    return figs[key]


# ---------------------------------------------------------------- fixture pieces
def supplies():
    return "\n".join([
        ".option itl1=2000 itl2=500   ; the bias's beta helpers need more Newton steps to a DC point",
        ".option reltol=3e-3          ; 1.8x faster than 1e-3; the front end's SUM eye, cursor, h1 and",
        "*                              lim_amp delay agreed to 0.01 mV and 0.01 ps (design notes)",
        "VVCC VCC 0 {vcc}",
        "VVDD VDD 0 {vdd}",
        "VVSS VSS 0 0",
        "IIREF IREF VSS 100u        ; the lane's reference, drawn out of IREF (bias leaf)",
    ])


def bias_standin():
    """Bench aid for the single-block runs (clk_buf, cml_dff): the IBD line from an ideal 0.5 mA
    into an npn13G2 diode with its 400 ohm rppd, buffered; the same reference as bias's, without
    bias's own DC-convergence burden (the whole lane and the front end use the real bias)."""
    return "\n".join(["IBR VCC IBR0 0.5m", "XQBR IBR0 IBR0 IBRE VSS npn13G2 Nx=1",
                      "XRBR IBRE VSS VSS rppd w=2u l=2.81u", "CBR IBR0 VSS 1p", "EIBD IBD VSS IBR0 VSS 1"])


def code_sources(prefix, value, bits):
    return "\n".join(f"V{prefix}{i} {prefix}{i} VSS {VDD if (value >> i) & 1 else 0}" for i in range(bits))


def tx(nbits, pattern="prbs7", t0_ps=None):
    """TX PWL (build/bin/tx_pwl), 50 ohm per side, 100 nF AC caps per leg (F2), channel, pad+ESD."""
    inc = os.path.join(DIR, f"tx_{pattern}_{nbits}.inc")
    bits = os.path.join(DIR, f"tx_{pattern}_{nbits}.bits")
    run([os.path.join(ROOT, "build/bin/tx_pwl")] + TX_ARGS(pattern, nbits, inc, bits, T0_PS if t0_ps is None else t0_ps))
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


def TX_ARGS(pattern, nbits, inc, bits, t0_ps):
    return ["--pattern", pattern, "--nbits", str(nbits), "--ui", "100", "--edge", "25",
            "--vppd", "1.6", "--t0", str(t0_ps), "-o", inc, "--bits", bits]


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


def codes(ctle, tap, lat, err, ofs):
    return "\n".join([code_sources("CTLE_CODE", ctle, 3), code_sources("TAP_CODE", tap, 6),
                      code_sources("LAT_CODE", lat, 6), code_sources("ERR_CODE", err, 6),
                      code_sources("OFS_CODE", ofs, 6), "VIDLE IDLE VSS 0"])


LANE_PORTS = ("INP INN CKP CKN IREF " + " ".join(f"CTLE_CODE{i}" for i in range(3)) + " " +
              " ".join(f"{c}{i}" for c in ("TAP_CODE", "LAT_CODE", "ERR_CODE", "OFS_CODE") for i in range(6)) +
              " IDLE " + " ".join(f"D{i}" for i in range(32)) + " " + " ".join(f"E{i}" for i in range(4)) +
              " CLKW VCC VDD VSS")


def lane_deck(nbits, c, phase_ps, tstop, vcm_pad, vcm_ck):
    """The whole lane. Its DC point is found from zero: supplies, IREF and codes ramp up in
    RAMP_PS, and so do the DC levels of the TX and the clock source, to the common modes that the
    front-end and clk_buf runs measured (vcm_pad, vcm_ck). The AC caps thus start and stay in their
    steady state (about 0 V across them: the TX's DC equals the pads' common mode), as on a line
    card long after power-up; a DC point of the whole lane from full supplies did not converge
    (design notes, lane script)."""
    inc, bits, txt = tx(nbits, t0_ps=LANE_T0_PS)
    conn = LANE_PORTS.replace("INP INN", "PADP PADN", 1)
    save = {"sump": "xlane.sump", "sumn": "xlane.sumn", "ffdp": "xlane.outp", "ffdn": "xlane.outn",
            "ckdp": "xlane.ckbp", "ckdn": "xlane.ckbn", "cm_ctleinp": "padp", "cm_ctleinn": "padn",
            "cm_ctleoutp": "xlane.ctp", "cm_ctleoutn": "xlane.ctn", "cm_ckinp": "ckp", "cm_ckinn": "ckn",
            "clkw": "clkw"}
    for i in range(32):
        save[f"d{i}"] = f"d{i}"
    for i in range(4):
        save[f"e{i}"] = f"e{i}"
    lets = "\n".join(f"let {k} = v({v})" for k, v in save.items())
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
    body = "\n".join([
        sup, txt, ck, cod,
        f"Xlane {conn} rx_lane",
        "* the logic's inputs on the outputs (EST-WIRE of the word bus)",
        "\n".join(f"CL{i} D{i} VSS 10f" for i in range(32)),
        "\n".join(f"CLE{i} E{i} VSS 10f" for i in range(4)),
        "CLW CLKW VSS 100f",
        ".option klu   ; no DC point is solved (uic); KLU was 27 % faster on this deck (2 ns compared)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "save " + " ".join(f"v({v})" for v in save.values()) + " vvcc#branch vvdd#branch",
        f"tran 1p {tstop:g} 0 2p uic",
        lets,
        "let ivcc = i(vvcc)",
        "let ivdd = i(vvdd)",
        "wrdata lane.dat " + " ".join(save.keys()) + " ivcc ivdd",
        ".endc",
    ])
    return bits, body


def front_deck(nbits, c):
    """Front end alone: fixture, term, bias, CTLE, DACs, the first-tap loop and err_preamp, with
    the tree's input loads as capacitors. For cursor, h1, tap step, SUM eye and lim_amp delay."""
    inc, bits, txt = tx(nbits)
    ctle, tap, lat, err, ofs = c
    body = "\n".join([
        supplies(), txt, codes(*c),
        "Xterm PADP PADN VCM VCC VSS term",
        "Xbias IREF IBC IBL IBD IRTAP IRLAT IRERR IROFS IDLE VCC VDD VSS bias",
        "Xctle PADP PADN CTP CTN CTLE_CODE0 CTLE_CODE1 CTLE_CODE2 IBC VCC VDD VSS ctle",
        "Xtapdac " + " ".join(f"TAP_CODE{i}" for i in range(6)) + " IRTAP ITAPP ITAPN IDLE VDD VSS idac unit=24",
        "Xofsdac " + " ".join(f"OFS_CODE{i}" for i in range(6)) + " IROFS IOFSP IOFSN IDLE VDD VSS idac unit=8",
        "Xerrdac " + " ".join(f"ERR_CODE{i}" for i in range(6)) + " IRERR ITHP ITHN IDLE VDD VSS idac unit=5",
        "Xlatdac " + " ".join(f"LAT_CODE{i}" for i in range(6)) + " IRLAT " +
        " ".join(f"ITAPS{i}" for i in range(8)) + " IDLE VDD VSS lat_dac",
        "Xloop CTP CTN SUMP SUMN OUTP OUTN ITAPP ITAPN IOFSP IOFSN " + " ".join(f"ITAPS{i}" for i in range(8)) +
        " IBL VCC VSS dfe_loop",
        "Xerr SUMP SUMN EPP EPN ITHP ITHN IBL VCC VSS err_preamp",
        "* the lane's estimated wires and the retimers' inputs as loads",
        "Cw_ctp CTP VSS 15f", "Cw_ctn CTN VSS 15f", "Cw_sp SUMP VSS 10f", "Cw_sn SUMN VSS 10f",
        "Cw_op OUTP VSS 40f", "Cw_on OUTN VSS 40f", "Cw_ep EPP VSS 40f", "Cw_en EPN VSS 40f",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "save v(sump) v(sumn) v(outp) v(outn) v(ctp) v(ctn) v(padp) v(padn)",
        f"tran 1p {(T0_PS * 1e-12 + (nbits + 2) * UI):g} 0 2p",
        "let sump = v(sump)", "let sumn = v(sumn)", "let limp = v(outp)", "let limn = v(outn)",
        "let cm_ctleoutp = v(ctp)", "let cm_ctleoutn = v(ctn)", "let cm_padp = v(padp)", "let cm_padn = v(padn)",
        "wrdata front.dat sump sumn limp limn cm_ctleoutp cm_ctleoutn cm_padp cm_padn",
        ".endc",
    ])
    return bits, body


def front_run(name, nbits, c):
    bits, body = front_deck(nbits, c)
    ngspice(name, body)
    os.replace(os.path.join(DIR, "front.dat"), os.path.join(DIR, name + ".dat"))
    return measure("lane_measure", "--wave", os.path.join(DIR, name + ".dat"), "--bits", bits, "--ui", UI,
                   "--vdd", VDD, "--vcc", VCC, "--settle-ui", SETTLE_UI, "--sum-only")


def clkbuf_delay():
    """clk_buf alone, fed as in the lane, loaded by the retimers' clock inputs: insertion delay."""
    body = "\n".join([
        supplies(), bias_standin(), clock(0.0),
        "Xckb CKP CKN CKBP CKBN IBD VCC VSS clk_buf",
        "* FF_D, FF_E and the first divider: six latch clock inputs and the wire (estimate)",
        "Cl_p CKBP VSS 60f", "Cl_n CKBN VSS 60f",
        ".control", "set num_threads=1", "tran 0.5p 2.2n 0 1p",
        "let vi = v(ckp)-v(ckn)", "let vo = v(ckbp)-v(ckbn)",
        "meas tran tin when vi=0 rise=15", "meas tran tout when vo=0 rise=1 from=tin",
        "let d = (tout-tin)*1e12", "echo clkbuf_delay_ps = $&d",
        "let vckcm = (v(ckp)+v(ckn))/2", "meas tran ckcm avg vckcm from=1n to=2.2n", "echo clkbuf_cm_v = $&ckcm",
        ".endc"])
    log = ngspice("clkbuf", body)
    m = re.search(r"clkbuf_delay_ps = (\S+)", log)
    n = re.search(r"clkbuf_cm_v = (\S+)", log)
    if not m or not n:
        fail("clk_buf run printed no delay or common mode")
    return float(m.group(1)), float(n.group(1))


def latency_sweep():
    """The loop bench's deck (latency per code), rerun here at the corner on a coarse set of
    codes and then on every code of the bracket around one UI (the latency rises with the code)."""
    deck = open(os.path.join(ROOT, "benches/loop.sp")).read().replace("$ROOT", ROOT)
    deck = "\n".join(l for l in deck.splitlines()[1:]
                     if not l.lower().startswith(".include") and l.strip().lower() != ".end")
    if not re.search(r"^foreach cc [\d ]+$", deck, re.M):
        fail("benches/loop.sp has no `foreach cc` line over the codes")
    lat = {}

    def sweep(name, code_list):
        log = ngspice(name, re.sub(r"^foreach cc [\d ]+$", "foreach cc " + " ".join(map(str, code_list)), deck,
                                   flags=re.M))
        for m in re.finditer(r"code (\d+): latency (\S+) ps", log):
            v = float(m.group(2))
            if v > 0:
                lat[int(m.group(1))] = v

    coarse = list(range(0, 64, 8)) + [63]
    sweep("loop_coarse", coarse)
    if len(lat) < len(coarse):
        fail(f"loop sweep: {len(coarse) - len(lat)} coarse codes gave no latency")
    target = UI * 1e12
    below = [k for k in coarse if lat[k] <= target]
    lo = max(below) if below else 0
    hi = min([k for k in coarse if k > lo] or [63])
    sweep("loop_fine", [k for k in range(lo + 1, hi) if k not in lat])
    return lat


def aperture_offset():
    """cml_dff alone (as FF_D): a 10 Gb/s pattern whose bit k starts (crosses zero) at k x 100 ps,
    and a 10 GHz clock whose rising crossings sit `ph` ps after the data crossings, 2 to 98 ps by 4.
    Returns the centre of the phases at which every bit is retimed right: where in its own eye a
    clock edge samples best, in ps after the data crossing."""
    pat = "0110100110010110" * 3
    ok = []
    for ph in range(2, 100, 4):
        pts = []
        for k, b in enumerate(pat):
            v = 0.15 if b == "1" else -0.15
            pts.append((k * 100 + 10, v))
            pts.append((k * 100 + 90, v))
        dp = " ".join(f"{t}p {{vcc-0.15{v:+.3f}}}" for t, v in pts)
        dn = " ".join(f"{t}p {{vcc-0.15{-v:+.3f}}}" for t, v in pts)
        meas = []
        checks = []
        for n in range(8, len(pat) - 1):
            tck = n * 100 + ph
            meas.append(f"meas tran q{n} find q at={tck + 50}p")
            checks.append((n, pat[n]))
        body = "\n".join([
            supplies(), bias_standin(),
            "* data at CML logic level (CM vcc-0.15 V, 0.15 V a side), 20 ps edges centred on k x 100 ps",
            f"VDP DP VSS PWL({dp})", f"VDN DN VSS PWL({dn})",
            "* clock: CML-level sine, rising zero crossings at ph + n x 100 ps (by its phase, so that the",
            "* latches are not balanced at the DC point)",
            f"VCKP CKP VSS SIN({{vcc-0.15}} 0.15 10G 0 0 {-ph * 3.6:.1f})",
            f"VCKN CKN VSS SIN({{vcc-0.15}} -0.15 10G 0 0 {-ph * 3.6:.1f})",
            "XFF DP DN CKP CKN QP QN IBD VCC VSS cml_dff",
            "CQp QP VSS 20f", "CQn QN VSS 20f",
            ".control", "set num_threads=1", f"tran 0.5p {len(pat) * 100}p 0 1p",
            "let q = v(qp)-v(qn)"] + meas + [".endc"])
        log = ngspice(f"aperture_{ph}", body)
        good = True
        for n, bit in checks:
            m = re.search(rf"^q{n}\s*=\s*(\S+)", log, re.M)
            if not m:
                fail(f"aperture run {ph}: no q{n}")
            if (float(m.group(1)) > 0) != (bit == "1"):
                good = False
        if good:
            ok.append(ph)
    if not ok:
        fail("cml_dff retimed no phase correctly")
    note(f"FF_D retimes every bit with its clock {min(ok)} to {max(ok)} ps after the data crossing")
    return (min(ok) + max(ok)) / 2.0


def main():
    os.makedirs(DIR, exist_ok=True)
    shutil.copy(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit"),
                os.path.join(DIR, ".spiceinit"))
    run(["make", "-s", "-C", ROOT, "model"])
    note(f"corner {CORNER}: vdd {VDD} V, vcc {VCC} V")

    # 1. clk_buf's insertion delay
    t_ckb, vcm_ck = clkbuf_delay()
    say("clkbuf_delay_ps", t_ckb)
    say("clkbuf_cm_v", vcm_ck)
    # 2. loop latency per code; the code nearest one UI
    lat = latency_sweep()
    lat_code = min(lat, key=lambda k: abs(lat[k] - UI * 1e12))
    say("lat_code", lat_code)
    say("loop_latency_ps", lat[lat_code])
    # 3. the front end with the tap off: cursor and h1 at SUM (F11)
    f0 = front_run("front_tap0", FRONT_BITS, (CTLE_CODE, 0, lat_code, 0, OFS_MID))
    h1 = need(f0, "h1_mv", "front end, tap off")
    say("sum_cursor_tapoff_mv", need(f0, "sum_cursor_mv", "front end, tap off"))
    say("h1_tapoff_mv", h1)
    vcm_pad = need(f0, "cm_pad_v", "front end, tap off")
    say("pad_cm_v", vcm_pad)
    # 4. a trial tap code: SUM step per code, then the code that cancels h1 (none if h1 <= 0: the
    #    CTLE at its top code has over-equalised and the tap, which only subtracts, stays at 0)
    if h1 > 0:
        f1 = front_run("front_tap_trial", FRONT_BITS, (CTLE_CODE, TAP_TRIAL, lat_code, 0, OFS_MID))
        per_code = (h1 - need(f1, "h1_mv", "front end, trial tap")) / TAP_TRIAL
        if per_code <= 0:
            fail(f"the tap does not reduce h1 ({per_code:.3g} mV a code)")
        tap_code = max(0, min(TAP_MAX, round(h1 / per_code)))
        say("tap_mv_per_code", per_code)
    else:
        tap_code = 0
        note("h1 <= 0 with the tap off: the tap stays at code 0")
    say("tap_code", tap_code)
    # 5. the chosen codes: SUM eye centre in absolute time, lim_amp delay
    f2 = f0 if tap_code == 0 else front_run("front_trained", FRONT_BITS, (CTLE_CODE, tap_code, lat_code, 0, OFS_MID))
    say("front_sum_cursor_mv", need(f2, "sum_cursor_mv", "front end, trained"))
    say("h1_residual_mv", need(f2, "h1_mv", "front end, trained"))
    say("front_eye_height_mv", need(f2, "eye_height_mv", "front end, trained"))
    say("front_eye_width_ui", need(f2, "eye_width_ui", "front end, trained"))
    t_sum = need(f2, "sum_delay_ps", "front end, trained")
    t_lim = need(f2, "limamp_delay_ps", "front end, trained")
    say("limamp_delay_ps", t_lim)
    # 6. FF_D's best sampling point after its data crossing
    t_ap = aperture_offset()
    say("ffd_aperture_ps", t_ap)
    # F1: clock phase = SUM eye centre (abs) + lim_amp delay + aperture offset - clk_buf delay,
    # the clock's rising zero crossing placed there (a sine's rising crossing is at its phase 0)
    t_edge = LANE_T0_PS + t_sum + t_lim + (t_ap - UI * 1e12 / 2) - t_ckb
    phase = t_edge % (UI * 1e12)
    say("clock_phase_ps", phase)
    if MODE == "blocks":
        return
    # 7. the whole lane
    c = (CTLE_CODE, tap_code, lat_code, ERR_CODE, OFS_MID)
    tstop = LANE_T0_PS * 1e-12 + (LANE_BITS + 2) * UI
    bits, body = lane_deck(LANE_BITS, c, phase, tstop, vcm_pad, vcm_ck)
    ngspice("lane", body)
    figs = measure("lane_measure", "--wave", os.path.join(DIR, "lane.dat"), "--bits", bits, "--ui", UI,
                   "--vdd", VDD, "--vcc", VCC, "--settle-ui", LANE_SETTLE_UI)
    for k in ("error_free_bits", "bits_compared", "bit_errors", "latency_ui", "eye_height_mv", "eye_width_ui",
              "sum_cursor_mv", "h1_mv", "energy_pj_per_bit", "power_mw", "power_vcc_mw", "power_vdd_mw",
              "ffd_from_prev_crossing_ps", "ffd_to_next_crossing_ps", "ffd_sample_pos_ui",
              "cm_ctlein_v", "cm_ctleout_v", "cm_ckin_v", "error_hits", "sum_cm_v"):
        if k in figs:
            say(k, figs[k])
    for k in ("error_free_bits", "bits_compared", "eye_height_mv", "eye_width_ui", "energy_pj_per_bit"):
        need(figs, k, "lane")


if __name__ == "__main__":
    main()
