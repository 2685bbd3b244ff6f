# Block interfaces of the receiver lane

The contract between the lane's blocks: supplies, signal levels, bias, and the ports of every
subcircuit in `spice/`. It follows the Architecture (sections "Supplies, devices, common modes and
stress" and "Blocks") and states where this implementation adds to it. Each block's datasheet
figures are in `doc/datasheet.md`.

## Supplies and kit devices
- `VCC` 2.5 V ±5% (npn13G2 CML), `VDD` 1.2 V ±5% (sg13_lv), `VSS` 0 V. Decks set them from the
  corner parameters `{vcc}` and `{vdd}`.
- Devices, with the substrate/bulk on `VSS` unless said:
  `XQ c b e VSS npn13G2 Nx=1` (Nx = 1…10 emitter units of 0.07 × 0.9 µm², Ic < 3 mA per unit;
  fT peaks near 1.5–3 mA a unit), `XR a b VSS rppd w=1u l=2u` (about 260 Ω/sq),
  `XC a b cap_cmim w=10u l=10u`, `rhigh` for high-value bleeders, `XM d g s b sg13_lv_nmos w=1u l=0.13u ng=1`, `sg13_lv_pmos` alike.
- A matched HBT pair is several instances each (the kit's mismatch is per instance, whatever its
  size).
- Stress rules of every state (F6): any npn13G2 Vce ≤ 1.6 V; any two terminals of an sg13_lv
  device, bulk included, ≤ 1.32 V apart.
- Estimated wire capacitance sits in each schematic as `Cw<name> node VSS <value> ; EST-WIRE`,
  until the block is drawn.

## Signal levels
| name | where | common mode | swing |
|---|---|---|---|
| input level | pads, term, both CTLE stages, gm_summer IN | VCM = VCC − 0.65 V (± 0.05 V, tracks VCC) | up to 800 mVppd at the pad |
| SUM level | gm_summer SUM, err_preamp IN, ch_cell 1 IN | VCC − 0.15 … VCC − 0.35 V | cursor ≥ 130 mVppd typ |
| CML logic | lim_amp OUT, latency IN/OUT, gm_summer FB, latches, dividers, tree, clk_buf out, lvl_shift IN | high ≈ VCC, low ≈ VCC − 0.3 V (CM ≈ VCC − 0.15 V) | 0.3 V single-ended (0.6 Vppd); every CML input works from 0.15 V single-ended and a CM of VCC − 0.1 … VCC − 0.35 V |
| CMOS | codes, IDLE, lvl_shift OUT, CMOS 1:4, D, E, CLKW | — | 0 / VDD |

A block that needs another level inside (a latch's clock pair, a level shifter) makes it inside,
with emitter followers, and keeps its ports at the levels above.

## Bias
- `IREF`: the lane's one reference, 100 µA drawn out of the `IREF` pin by the bench (an ideal sink
  to VSS). Only `bias` sees it.
- `IB` ports of CML leaves are **tail-reference voltages**, not currents: `bias` makes each one from
  an npn13G2 diode (Nx = 1, one instance) carrying 0.5 mA through a 400 Ω rppd emitter resistor
  (200 mV), with a beta helper so that many tails can hang on one line. A leaf's tail for a current
  I is an npn13G2 at the same density (I / 0.5 mA instances of Nx = 1, or Nx = I / 0.5 mA) with its
  base on `IB` and an emitter resistor of 200 mV / I. `IB` sits at 1.04 V at typ (0.99 V slow,
  1.07 V fast; bias by hand), and falls to VSS in idle for gated lines.
- Lines out of `bias`: `IBC` (CTLE; keeps about a tenth of its current in idle), `IBL` (loop:
  gm_summer, ch_cell, latency, err_preamp), `IBD` (clk_buf, latches, dividers, tree, lvl_shift).
- Every tail that can carry zero current (any gated by idle, any DAC branch) is cascoded by an
  npn13G2 whose base sits on the leaf's own always-on divider from VCC, `VCAS` ≈ 0.6·VCC (1.5 V typ),
  MIM-decoupled (F6). gm_summer uses 0.58·VCC and a second level, 0.8·VCC, for its stacked
  cascodes. One deviation: the CML latch's main tail is cascoded by its own clock pair, with an
  always-on bleed resistor for zero current, since a VCAS cascode does not fit its stack.
- DAC references: `bias` sources 100 µA into each DAC's `IREF` pin from VDD (sg13_lv pMOS).
- DAC outputs are **pairs of sink currents** `xP`/`xN` (nMOS drains in the DAC, total constant):
  `xP` carries code·LSB, `xN` the rest. A CML leaf takes them on the emitters of npn13G2 cascodes
  or steering pairs (base on its VCAS), so the DAC drains sit at ≈ 0.6–0.7 V; never a bare sink on a
  CML node (F6).

## Loop latency: latency and lat_dac
**latency** (leaf): the first-tap loop's tunable delay (F3), from lim_amp's output (IN) to the
feedback pair of gm_summer (OUT). A lead CML buffer without a tap on its input (IN → D0), then a
tapped slow path of eight CML buffers (D0 → D1 → … → D8), about 20 ps a cell at typ (16 fast, 25
slow). Tap k (node Dk) drives an output pair whose tail is the sink current ITAPSk (through an
npn13G2 cascode, so the DAC drain sits at VCAS − Vbe ≈ 0.6 V); the nine pairs' collectors share one
output load. lat_dac powers two adjacent taps and splits a constant 2 mA between them: the output
is the current-weighted sum of two edges one cell apart, so the crossing moves smoothly from tap k
to tap k + 1. OUT: 2 mA · 150 Ω = 0.3 V single-ended, CML level. Every cell: 0.5 mA on IB (Nx = 1,
400 Ω), cascoded (IB falls to VSS in idle), 600 Ω loads, RC-limited on purpose by a MIM on each
side (its delay about 0.69 · 600 Ω · 45 fF and its edges about three times that, as interpolation
needs). Everything is non-inverting.
- Range (design review of the lean lane, U4): code 0 must lie under the latencies that the
  training's latency scan finds in time (from about 61 ps at slow, 64 at typ, 73 at fast; link
  model) and code 63 past them (to about 166 ps at slow, 152 at typ, 150 at fast), at every corner,
  while the leaf's delays move by 1.6 from fast to slow. Hence the lead cell (tap 0 about 19 ps
  after IN at typ; until then tap 0 was IN itself) and cells a little slower than the first cut's.
- The ninth tap: lat_dac's top segment (codes 56–63) blends taps 7 and 8. With eight taps it stayed
  on the last one, and codes 56–63 all repeated code 56.
- Cell MIMs a side: 4 µm × 4 µm in the lead cell (a little faster, so that code 0 keeps its margin
  at slow), 4.55 µm in cells 1–7 (each of their nodes carries one cell and one tap pair), 4.95 µm in
  cell 8 (no next cell on D8).
- Ranges (loop bench, `signoff sim`, 2026-12-22): typ 44.4–202.5 ps, slow 55.9–254.3 ps, fast
  35.3–160.9 ps; every code more than 0.3 ps after the one before (64 distinct at each corner);
  largest step 3.41 / 3.91 / 3.04 ps.

**lat_dac** (leaf): LAT_CODE (L0 … L5, 1.2 V CMOS, bit 0 first) to the latency leaf's tap sink
currents ITAPS0 … ITAPS8. sg13_lv, VDD domain; IREF = 100 µA sourced into the pin (from bias).
- Mapping, 64 codes onto 9 taps, 8 segments × 8 fine steps: k = L5 … L3 (coarse), f = L2 … L0
  (fine), u = 250 µA, 8u = 2 mA at every code; ITAPS[k] = (8 − f) · u, ITAPS[k + 1] = f · u, every
  other tap 0 (plus its bleed). Code 8k + 8 (tap k + 1 alone) is the next step after 8k + 7 (tap k
  : tap k + 1 = 1 : 7), so the coarse segments join by one fine step, and the latency is monotonic
  in the code by construction; code 63 is tap 7 : tap 8 = 1 : 7.
- Structure: a mirror of IREF makes four sources (fixed 1u, bit 0 1u, bit 1 2u, bit 2 4u); each
  bit's source is steered by its bit onto line A (next tap) or line B (this tap); the fixed unit is
  on B. Two binary trees of switches (three levels: L5, L4, L3) take B to ITAPS[k] and A to
  ITAPS[k + 1]; the tree is its own decoder. (The first cut decoded k in eight NAND3 and inverter
  gates, 64 sg13_lv, each a full PSP103 evaluation at every Newton iteration of every lane run, and
  closed one switch a path; design review of the training round, T9.)
- A keep-alive bleed of about 10 µA on every output: 9 × 10 µA is 4.5 % of the 2 mA, code-independent.
- The outputs sit at about 0.6 V (the latency leaf's cascode emitters); an open output floats to
  at most VCAS − Vbe(leak) ≈ 1.1 V, and a closed tree path takes its inner nodes with it: every
  device stays within 1.32 V. IDLE high pulls the mirror gate low (bias also switches IREF off in
  idle).

## Ports (order as written; CML pins are P/N pairs, codes bit 0 first)
| cell | ports | notes |
|---|---|---|
| term | INP INN VCM VCC VSS | 2 × 50 Ω rppd to VCM; makes VCM from VCC, MIM-decoupled |
| ctle_stage | INP INN OUTP OUTN T1 … T7 IB VCC VDD VSS | T1 … T7 the boost code as a thermometer (T_k high for code ≥ k), made once in the parent; input and output CM both VCM; parameter zs scales the whole degeneration network's impedance (same zero, about 1/zs of the gain) |
| ctle (parent) | INP INN OUTP OUTN B0 B1 B2 IB VCC VDD VSS | two ctle_stage on one thermometer decoder (T9); stage 2 takes the code K, stage 1 max(K, 4) (its T1 … T4 tied to VDD), so stage 1's DC gain stays at or below about 0 dB (headroom, L4); stage 2 at zs = 2 (half gain), so SUM's ones stay below gm_summer's knee and one code leaves h1 within the tap's window at every corner |
| gm_summer | INP INN FBP FBN SUMP SUMN ITAPP ITAPN IOFSP IOFSN IB VCC VSS | FBP high steers ITAPP out of SUMP (subtracts h1 of a previous 1); ITAPN is dumped to VCC; IOFSP/IOFSN are drawn out of SUMP/SUMN through cascodes |
| ch_cell | INP INN OUTP OUTN IB VCC VSS | Cherry-Hooper, ≥ 16 dB, ≥ 15 GHz |
| lim_amp (parent) | INP INN OUTP OUTN IB VCC VSS | two ch_cell |
| latency | INP INN OUTP OUTN ITAPS0 … ITAPS8 IB VCC VSS | adds IB for its chain cells; ITAPS are sink currents, total constant; a lead cell, then nine taps (section Loop latency) |
| lat_dac | L0 … L5 IREF ITAPS0 … ITAPS8 IDLE VDD VSS | LAT_CODE to two adjacent tap currents, split by the low bits; the pair of taps selected through two three-level trees of series switches (T9); eight segments, every code distinct |
| dfe_loop (parent) | INP INN SUMP SUMN OUTP OUTN ITAPP ITAPN IOFSP IOFSN ITAPS0 … ITAPS8 IB VCC VSS | gm_summer + lim_amp + latency; OUT is lim_amp's output |
| err_preamp | INP INN OUTP OUTN ITHP ITHN IB VCC VSS | OUT positive when SUM exceeds the threshold ITHP·RE/2; ITHP and ITHN are its first stage's emitter currents (the DAC's 1.008 mA at unit 16 µA); a linear threshold stage, then one cascoded gain stage of 1 mA into 300 Ω (CML logic level at OUT), so E decides alike after a 0 and after a 1 (T1) |
| cml_latch | DP DN CSP CSN QP QN IB VCC VSS | the core only: transparent while CSP > CSN; CS is the clock one Vbe down, from the net's cml_ckfol; parameters it (tail A), nt (tail units), np (clock-pair units) |
| cml_ckfol | CKP CKN CSP CSN IB VCC VSS | the clock emitter followers of one clock net, shared by every latch on it (T9), with cascoded tails from their own always-on divider; parameters ief (A a side), nt, nf |
| cml_dff (parent) | DP DN CSP CSN QP QN IB VCC VSS | two cml_latch on one follower output CS; takes D on the rising edge of CS |
| div2 (parent) | CSP CSN QP QN IB VCC VSS | toggles on the rising edge of CS; no reset |
| demux12 (parent) | DP DN CSP CSN Q0P Q0N Q1P Q1N IB VCC VSS | Q0 is the earlier bit of each pair |
| clk_buf | CKINP CKINN CKOUTP CKOUTN IB VCC VSS | 100 Ω rppd to its own VCM; drives the retimers and the first divider |
| cml_tree (parent) | DP DN EP EN CKP CKN L0P L0N … L7P L7N LEP LEN K1P K1N IB VCC VSS | FF_D, FF_E, ÷2 ÷2 ÷2, the 1:8 tree and the pruned error path; L0 … L7 in time order, LE the error sample of L0's bit, K1 the 1.25 GHz clock; lines change just after K1 rises |
| lvl_shift | INP INN OUT IB IDLE VCC VDD VSS | CML to CMOS; OUT held low while IDLE is high (F7); parameter wn sizes its one output inverter per use (data lines, clock) |
| cmos_deser4 | DINB SCKP SCKN IDLEB PH0 PH0B … PH3 PH3B Q0 Q1 Q2 Q3 VDD VSS | 31 sg13_lv, dynamic storage (no keepers: the codes live in lane_ctrl): samples DINB (the line's complement) in each bit's first half, copies it on PHj, and hands the word to Q in PH3, after CKW falls; Q0 is the earliest bit; in idle every node is driven and Q sits at VDD |
| cmos_div4 | CK1G25 IDLE CKW SCKP SCKN IDLEB PH0 PH0B … PH3 PH3B VDD VSS | the word clock CKW (÷4, a Johnson counter that needs no reset), the clock lines and the four copy phases, made once for the nine cmos_deser4 (CK1G25 here is the 1.25 GHz clock's complement) |
| idac | B0 … B5 IREF IOUTP IOUTN IDLE VDD VSS | binary sg13_lv DAC; `unit` parameter = LSB in µA; a 1.9 µA bleed on each output (off in idle), so no cascode it feeds is held by leakage alone |
| idac7 | B0 … B6 IREF IOUTP IOUTN IDLE VDD VSS | the offset trim: 7 bits in sign-magnitude form (B6 the sign), IOUTP − IOUTN = (2c − 127) × unit, balance between 63 and 64; draws only the difference out of SUM; ~20 µA bleed on each output (off in idle) so neither offset cascode runs starved |
| bias | IREF IBC IBL IBD IRTAP IRLAT IRERR IROFS IDLE VCC VDD VSS | adds VCC for its npn references and beta helpers; an npn13G2 junction clamps IREF from below (its DC point, L10) |
| rx_front (parent) | INP INN CTP CTN SUMP SUMN OUTP OUTN EPP EPN IREF CTLE_CODE0 … 2 TAP_CODE0 … 5 LAT_CODE0 … 5 ERR_CODE0 … 5 OFS_CODE0 … 6 IDLE IBD VCC VDD VSS | term, bias, ctle, the four DACs (tap 24 µA, threshold 16 µA a step, 6 bits; trim 16 µA a step, 7 bits: idac7), dfe_loop, err_preamp: the front end that rx_lane and every front-end deck include |
| rx_lane (top) | INP INN CKP CKN IREF CTLE_CODE0 … 2 TAP_CODE0 … 5 LAT_CODE0 … 5 ERR_CODE0 … 5 OFS_CODE0 … 6 IDLE D0 … D31 E0 … E3 CLKW VCC VDD VSS | |

Word order: D[8j + k] is bit j of line k (cmos_deser4 k, Q[j]); E[j] is the error sample of D[8j].
