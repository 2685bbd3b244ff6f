# Block interfaces of the receiver lane

The contract between the lane's blocks: supplies, signal levels, bias, and the ports of every
subcircuit in `spice/`. It follows the Architecture (sections "Supplies, devices, common modes and
stress" and "Blocks") and states where this implementation adds to it. Then each block's design
(section Blocks) and lane_ctrl's modules. Each block's datasheet figures are in `doc/datasheet.md`.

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
  gm_summer, ch_cell, latency, err_preamp), `IBD` (clk_buf, the tree's clock followers, lvl_shift; the tree's latches through each clock
  net's IBT line, 0.1 V under IBD, with 100 mV tail emitter drops: the design review of the lean lane, U5).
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

## Ports (order as written; CML pins are P/N pairs, codes bit 0 first)
| cell | ports | notes |
|---|---|---|
| term | INP INN VCM VCC VSS | 2 × 50 Ω rppd to VCM; makes VCM from VCC, MIM-decoupled |
| ctle_stage | INP INN OUTP OUTN T1 … T7 IB VCC VDD VSS | T1 … T7 the boost code as a thermometer (T_k high for code ≥ k), made once in the parent; input and output CM both VCM; parameter zs scales the whole degeneration network's impedance (same zero, about 1/zs of the gain) |
| ctle (parent) | INP INN OUTP OUTN B0 B1 B2 IB VCC VDD VSS | two ctle_stage on one thermometer decoder (T9); stage 2 takes the code K, stage 1 max(K, 4) (its T1 … T4 tied to VDD), so stage 1's DC gain stays at or below about 0 dB (headroom, L4); stage 2 at zs = 2 (half gain), so SUM's ones stay below gm_summer's knee and one code leaves h1 within the tap's window at every corner |
| gm_summer | INP INN FBP FBN SUMP SUMN ITAPP ITAPN IOFSP IOFSN IB VCC VSS | FBP high steers ITAPP out of SUMP (subtracts h1 of a previous 1); ITAPN is dumped to VCC; IOFSP/IOFSN are drawn out of SUMP/SUMN through cascodes |
| ch_cell | INP INN OUTP OUTN IB VCC VSS | Cherry-Hooper, ≥ 16 dB, ≥ 15 GHz |
| lim_amp (parent) | INP INN OUTP OUTN IB VCC VSS | two ch_cell |
| latency | INP INN OUTP OUTN ITAPS0 … ITAPS8 IB VCC VSS | adds IB for its chain cells; ITAPS are sink currents, total constant; a lead cell, then nine taps (section latency below) |
| lat_dac | L0 … L5 IREF ITAPS0 … ITAPS8 IDLE VDD VSS | LAT_CODE to two adjacent tap currents, split by the low bits; the pair of taps selected through two three-level trees of series switches (T9); eight segments, every code distinct |
| dfe_loop (parent) | INP INN SUMP SUMN OUTP OUTN ITAPP ITAPN IOFSP IOFSN ITAPS0 … ITAPS8 IB VCC VSS | gm_summer + lim_amp + latency; OUT is lim_amp's output |
| err_preamp | INP INN OUTP OUTN ITHP ITHN IB VCC VSS | OUT positive when SUM exceeds the threshold ITHP·RE/2; ITHP and ITHN are its first stage's emitter currents (the DAC's 1.008 mA at unit 16 µA); a linear threshold stage, then one cascoded gain stage of 1 mA into 300 Ω (CML logic level at OUT), so E decides alike after a 0 and after a 1 (T1) |
| cml_latch | DP DN CSP CSN QP QN IB VCC VSS | the core only: transparent while CSP > CSN; CS is the clock one Vbe down and IB the net's tail line IBT (0.1 V under IBD), both from the net's cml_ckfol; parameters it (tail A), nt (tail units), np (clock-pair units), vre (tail emitter drop, 0.1 V) |
| cml_ckfol | CKP CKN CSP CSN IB IBT VCC VSS | the clock emitter followers of one clock net, shared by every latch on it (T9), with cascoded tails from their own always-on divider; IBT the net's tail line for its latches, 0.1 V under IB (U5); parameters ief (A a side), nt, nf |
| cml_dff (parent) | DP DN CSP CSN QP QN IB VCC VSS | two cml_latch on one follower output CS; takes D on the rising edge of CS |
| div2 (parent) | CSP CSN QP QN IB VCC VSS | toggles on the rising edge of CS; no reset |
| demux12 (parent) | DP DN CSP CSN Q0P Q0N Q1P Q1N IB VCC VSS | Q0 is the earlier bit of each pair |
| clk_buf | CKINP CKINN CKOUTP CKOUTN IB VCC VSS | 100 Ω rppd to its own VCM; drives the retimers and the first divider |
| cml_tree (parent) | DP DN EP EN CKP CKN L0P L0N … L7P L7N LEP LEN K1P K1N IB VCC VSS | FF_D, FF_E, ÷2 ÷2 ÷2, the 1:8 tree and the pruned error path; L0 … L7 in time order, LE the error sample of L0's bit, K1 the 1.25 GHz clock; lines change just after K1 rises |
| lvl_shift | INP INN OUT IB IDLE VCC VDD VSS | CML to CMOS: the level by a 0.4 resistive divider (no Vbe term), the edge by a capacitor at ~0.77, a compensating capacitor switched in on a fast supply ramp; OUT held low while IDLE is high (F7); parameter wn sizes its output inverter per use (data lines 0.3u, clock 1u) |
| cmos_deser4 | DINB SCKP SCKN IDLEB PH0 PH0B … PH3 PH3B Q0 Q1 Q2 Q3 VDD VSS | 31 sg13_lv, dynamic storage (no keepers: the codes live in lane_ctrl): samples DINB (the line's complement) in each bit's first half, copies it on PHj, and hands the word to Q in PH3, after CKW falls; Q0 is the earliest bit; in idle every node is driven and Q sits at VDD |
| cmos_div4 | CK1G25 IDLE CKW SCKP SCKN IDLEB PH0 PH0B … PH3 PH3B VDD VSS | the word clock CKW (÷4, a Johnson counter that needs no reset), the clock lines and the four copy phases, made once for the nine cmos_deser4 (CK1G25 here is the 1.25 GHz clock's complement) |
| idac | B0 … B5 IREF IOUTP IOUTN IDLE VDD VSS | binary sg13_lv DAC; `unit` parameter = LSB in µA; a 1.9 µA bleed on each output (off in idle), so no cascode it feeds is held by leakage alone |
| idac7 | B0 … B6 IREF IOUTP IOUTN IDLE VDD VSS | the offset trim: 7 bits in sign-magnitude form (B6 the sign), IOUTP − IOUTN = (2c − 127) × unit, balance between 63 and 64; draws only the difference out of SUM; ~20 µA bleed on each output (off in idle) so neither offset cascode runs starved |
| bias | IREF IBC IBL IBD IRTAP IRLAT IRERR IROFS IDLE VCC VDD VSS | adds VCC for its npn references and beta helpers; an npn13G2 junction clamps IREF from below (its DC point, L10) |
| rx_front (parent) | INP INN CTP CTN SUMP SUMN OUTP OUTN EPP EPN IREF CTLE_CODE0 … 2 TAP_CODE0 … 5 LAT_CODE0 … 5 ERR_CODE0 … 5 OFS_CODE0 … 6 IDLE IBD VCC VDD VSS | term, bias, ctle, the four DACs (tap 24 µA, threshold 16 µA a step, 6 bits; trim 16 µA a step, 7 bits: idac7), dfe_loop, err_preamp: the front end that rx_lane and every front-end deck include |
| rx_lane (top) | INP INN CKP CKN IREF CTLE_CODE0 … 2 TAP_CODE0 … 5 LAT_CODE0 … 5 ERR_CODE0 … 5 OFS_CODE0 … 6 IDLE D0 … D31 E0 … E3 CLKW VCC VDD VSS | |

Word order: D[8j + k] is bit j of line k (cmos_deser4 k, Q[j]); E[j] is the error sample of D[8j].

## Blocks
What each leaf and parent is, and the reasons for its sizes and levels; each device's own reason
sits beside it in its file (`spice/NAME.sp`).

### term
100 ohm differential termination (2 x 50 ohm rppd) to VCM, and VCM itself. VCM = VCC - 0.65 V
(+-0.05 V at every corner, tracking VCC) from a VCC divider of ratio 0.75. The pads are AC-coupled
by the bench (F2), so VCM's only DC load is the first ctle_stage's base current (12 uA typ, ~25 uA
at 105 C, ~8 uA at -40 C) flowing out through the 50 ohm legs: the divider's 2 kohm Thevenin turns
that into a 16-50 mV sag, which the 0.75 ratio (0.74 would be exact unloaded) already includes:
slow 1.73 V (target 1.725), typ 1.85, fast 1.95 (1.975).

### ctle_stage
One emitter-degenerated CTLE stage, npn13G2 at VCC = 2.5 V, 8 boost codes.

Levels: INP/INN at VCM = VCC - 0.65 V (F5); OUTP/OUTN at VCC - 0.61 / 0.60 / 0.58 V at slow / typ /
fast with the lane's bias (0.02-0.05 V above VCM), so one leaf serves both stages. The loads drop 3
mA x 203 ohm = 0.61 V nominal. Emitters at the input CM - Vbe: stage 1 0.94 / 1.01 / 1.08 V, stage 2
0.97 / 1.05 / 1.15 V at slow / typ / fast (ctle bench, real bias; with an ideal 0.5 mA reference in
its place stage 2 reaches about 1.2 V at fast). F5 window 0.8-1.2 V.

Current: two split tails of 3 mA (one per emitter), 6 mA a stage, plus a ~300 uA cascode divider.

Degeneration between the emitters EP/EN: a fixed rppd (top code), seven switched rppd branches and a
MIM. The branches take a thermometer code T1..T7 (T_j high turns branch j off; the code K sets T_j =
(K >= j)), decoded once in the parent (ctle) for both stages: the first cut decoded it in each stage
(48 sg13_lv a stage), and the parent made stage 1's max(K, 4) with 12 more; every one a full PSP103
evaluation at every Newton iteration (design review of the training round, T9).

zs (default 1): impedance scale of the whole degeneration network: every rppd of it at w/zs (R x zs,
same squares), every branch pMOS at w/zs (Ron x zs), the MIM at 1/zs of its area (C / zs), so the
zero and the code table keep their frequencies and the stage's gain falls by about zs at every
frequency (re is small beside R_E/2). The parent sets zs = 2 on stage 2 (see ctle). Values here and in
the file are at zs = 1.

Each branch is R/2 - pMOS - R/2, the switch in the middle, so the switch sits at the differential
virtual ground: its junction and gate capacitance do not load the signal, and its source/drain stay
at the emitter CM (0.94-1.15 V). A high gate (VDD, above the source) turns a branch off: a higher
code turns more branches off, so more degeneration at DC, less DC gain and more peaking. Code 7 =
all branches off = top boost. T1..T7 are static 0 / VDD levels. pMOS in an n-well on VDD, |Vgs| =
emitter CM >= 0.94 V at slow when on, <= 1.15 V at fast (F5).

Tails: npn13G2 at the lane's reference density (0.5 mA per unit, 200 mV across the emitter resistor,
the same 400 ohm unit as bias's reference), base on IB (IBC line), each side cascoded by an npn13G2
from this leaf's own divider VCASC ~ 0.57*VCC (F6): the tails never see more than VCASC - Vbe (~0.6
V) however high EP/EN float (power-up, idle).

Headroom (L4): the stack under EP/EN is 0.22 V (tail resistor at slow) + tail + cascode, and EP/EN
follow the stage's input down by its single-ended swing. The pair at 0.5 mA a unit (six instances)
and a load drop 3 % under VCM's lift EP/EN by ~0.08 V at slow over the first cut, which is about all
the F5 window leaves (stage 2 at 1.15-1.2 V at fast); the rest comes from the parent (ctle), which
keeps stage 1 at code 4 or above (DC gain <= 0 dB) so that stage 2's input swings about as much as
the pads.

Idle (not built yet; C4 of the design review table): with IBC at its keep-alive tenth, stage 1 drops
almost nothing in its loads, so stage 2's emitters rise to ~1.70 V at fast while a held code keeps
switch gates at 0 V (1.70 V across a 1.2 V device, source junction forward-biased to the n-well).

Rule for idle closure: in idle, switch gates to VDD and n-wells returned to VDD through ~10 kohm;
gates released on wake once stage 1's common mode has settled.

### ctle
Two ctle_stage leaves in cascade (F5: each stage's output CM equals its input CM to within a few
tens of mV, VCM = VCC - 0.65 V, so one leaf serves both). Both take the tail reference IB (the IBC
line of bias). Stage 1 is loaded by stage 2's input; stage 2 drives gm_summer's input.

Codes: stage 2 takes the code B2..B0; stage 1 takes max(code, 4). Stage 1's DC gain is then at most
about 0 dB (its code 4) instead of +8 dB (its code 0), so the pads' long runs reach stage 2 at about
their own size, and stage 2's emitters, which follow its input down, leave its cascode and tail >=
0.3 V of Vce at slow with 400 mVppd at the pads (L4; the F5 window keeps stage 2's emitters from
sitting higher). Boost DC->5 GHz at slow is the sum of the two stages' codes (4+0, 4+1, 4+2, 4+3,
4+4, 5+5, 6+6, 7+7); figures per code in the ctle bench.

Stage 2 at zs = 2 (its degeneration network at twice the impedance, same zero): about half the gain
at every frequency, so that SUM's ones stay below gm_summer's knee at slow. At full gain the mission
code put SUM's ones at about 216 mV at slow, where gm_summer's incremental gain is down to about 0.5
of its small-signal value (its 10 % compression is at 142 mV there): the first tap then sees only
that fraction of h1 and trains to 0-1 codes (row dfe_in_use), and the h1 left by one code spread 47
mV over the corners against a window of 46 mV (12 mV at slow for 8 tap codes .. 58 mV at fast, the
tap range / 1.5). At half gain the ones sit near 140 mV at code 1 and the spread in mV halves (code
1: h1 17.8 / 32.0 / 45.2 mV at slow / typ / fast).

One thermometer decoder serves both stages: T_j = (code >= j), j = 1..7, high turns branch j off.
Stage 1's code max(K, 4) has T1..T4 = 1 at every code and T5..T7 equal to stage 2's, so stage 1
takes VDD on T1..T4 and stage 2's T5..T7. T4 = B2 is the pin itself. The other six lines are single
static CMOS gates on the complemented code (NB = not B; every T_j rises with the code, so one
inverting gate on NB makes it): T1 = NAND3(NB0, NB1, NB2), T2 = NAND2(NB1, NB2), T3 = OAI21(NB1 |
NB0, NB2) = B2 | B1 B0, T5 = AOI21(NB1 NB0, NB2) = B2 (B1 | B0), T6 = NOR2(NB1, NB2), T7 = NOR3(NB0,
NB1, NB2). 38 sg13_lv in all; the first cut had a decoder in each stage (48 each) and a max(K, 4)
decoder here (12): 108, each a full PSP103 evaluation at every Newton iteration of every lane run
(design review of the training round, T9). The gates drive the branch switches' gates only (static 0
/ VDD): nMOS 0.5u, pMOS 1u, series stacks wider (two: 0.75u nMOS / 1u pMOS, three: 0.75u / 1.5u),
l=0.13u; speed irrelevant. Inner nodes are named q.. so that none is a port (ngspice is
case-insensitive: b1 is B1).

### gm_summer
The DFE summing node. Main npn13G2 pair (input at VCM = VCC-0.65 V from the CTLE) into R_SUM = 60
ohm loads; the tap pair steers ITAPP out of SUMP while FBP is high (subtracts h1 of a previous 1);
ITAPN is dumped to VCC (F6: tap off dumps, never stops); IOFSP/IOFSN drawn out of SUMP/SUMN through
stacked npn cascodes (offset trim).

Main path: 2 mA per side, split tails, 108 ohm emitter degeneration: IN->SUM 0.78 V/V at 2 GHz, typ
(0.75 at 1 MHz; gm_summer alone on the real bias), linear to about +-150 mV per side (CTLE cursor
150-250 mVppd).

SUM CM = VCC - (60 ohm * side current + 13 ohm * total) ~ VCC-0.2 V (window -0.15 ... -0.35 V).

Tails as in the section Bias above: npn on IB at the 0.5 mA/unit density with a 200 mV emitter
resistor, cascoded by an npn on the local VCAS divider (IBL falls to VSS in idle).

Headroom of the main tails (design review of the training round, T8): the stack under the pair's
emitters is the tail resistor (0.19-0.20 V) + tail + cascode, and the emitters follow the input down
by ~60 mV under the lane's swing. At slow_cold (-40 C, Vbe ~0.11 V above slow) the first cut's
emitters sat at 0.81 V at their lowest (front-end run, trained codes): 0.62 V for two Vce of >= 0.3
V, and a cascode base on a VCC divider cannot serve both that and slow (VCAS at most 1.41 V for the
cascode at slow, at least 1.43 V for the tail at slow_cold). So the pair runs at half the current
density (Nx=2 instances, same count: same mismatch), which lifts the emitters by 38 mV (slow) and 30
mV (slow_cold), and the degeneration takes back the halved extrinsic emitter resistance, so the gain
at 2-5 GHz is unchanged. Cost: ~7 fF more at each input (18.9 against 11.6 fF at 5 GHz, typ).

### ch_cell
Cherry-Hooper limiting cell. Stage 1 (transconductor, 2 mA) drives the low-impedance input of stage
2 (2 mA), whose collectors feed back to its bases through RF: gain ~ gm1*RF-ish, node X held low by
the feedback, OUT pole at RC||RF. Output at CML logic level: 2 mA * RC = 0.3 V single-ended when
limiting (high ~VCC, low ~VCC-0.3 V). Input CM: SUM/CML range (VCC-0.1...-0.35). Non-inverting (two
inverting stages).

### lim_amp
The loop's limiting amplifier, two Cherry-Hooper cells (parent, leaves only). Decides without a
clock; OUT at CML logic level; non-inverting.

### dfe_loop
The unclocked first-tap DFE loop (parent; leaves only, plus estimated wire loads). gm_summer -> SUM
-> lim_amp -> OUT (to the retimer FF_D and the latency leaf) -> latency -> FB -> gm_summer's tap
pair. Non-inverting all round: a 1 at SUM raises FBP, which pulls ITAPP out of SUMP (subtracts h1 of
the previous bit). Loop latency is set by ITAPS0..8 from lat_dac.

### latency
The first-tap loop's tunable delay (F3), from lim_amp's output (IN) to the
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

### lat_dac
LAT_CODE (L0 … L5, 1.2 V CMOS, bit 0 first) to the latency leaf's tap sink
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

### err_preamp
Preamplifier of the error comparator, SUM level in, CML logic out (to FF_E).

OUT is positive when (INP - INN) > VTH = ITHP x RE / 2. With the threshold DAC at 16 uA a step
(idac, 63 x 16 uA = 1.008 mA) and RE = 650 ohm: 4.9 mV a code, full scale 311 mV (typ).

What it must do (the design review of the training round, T1): FF_E, clocked with FF_D at the SUM
eye centre plus lim_amp's delay, must decide at 10 mV of overdrive at SUM whatever the previous bit.
The third round's preamp (a linear stage, then two CML stages of about 6 with 750 / 375 ohm loads)
limited on every zero, about 300 mV below the threshold, and did not come back within the bit. What
the design deck (benches/err.sp) showed on the way here (hand runs at typ on earlier sizings,
scratch variants of the same deck), and what this preamp does:

- A linear preamp of gain ~1 straight into FF_E is not enough: FF_E's master latch tracks only in
  the half period before the edge and starts from its previous decision (+-0.3 V), so its input
  needs tens of mV, not 10, to cross in time, and its kickback moved a 400 ohm output by +-6 mV
  (stage 1 alone on 400 ohm loads: E fired 13 mV over the DC threshold after a 1 and not within +16
  mV after a 0). So this preamp has a DC gain of 4.6 at the threshold (stage 1 1.0, stage 2 4.6; DC
  sweep, typ, code 32), a 300 ohm output, and reaches its +-0.3 V swing about +-150 mV of SUM away
  from the threshold.

- Stage 1's output pole (400 ohm x some 30 fF) is too slow for a 10 mV decision after a zero:
  without CE the boundary after a 0 lay beyond +12 mV. CE across RE puts a zero at RE x CE (~17 ps)
  on it: the stage answers a large step with a small, short overshoot that hands stage 2 a fast
  edge. The boundary after a 0 moved by about 1 mV a fF of CE (20 / 24 / 28 fF: +4.8 / +0.9 / -3.0
  mV, the boundary after a 1 at +2.8 to +4.8 mV; stage 2 at 1.2 mA); 26 fF puts the two boundaries
  within 2 mV of each other at every corner (table below).

- Self-heating: an npn13G2 Nx=1 is 11 K/mW with a 5 ns time constant, so a stage after the threshold
  that steers all of its current on every zero grows an offset over a few ns (2 mA through one Nx=1
  pair device a side: 10 mV at its input after 0.7 ns of zeros). Stage 2 is therefore cascoded (its
  pair at Vce ~0.5 V) and split into three Nx=1 instances a side (~0.15 mW an instance when
  steered); with self-heating off in the whole preamp (a diagnostic) both boundaries moved by 2 mV,
  one step of the grid (stage 2 at 1.2 mA, code 32).

Figures (design deck benches/err.sp, schematic with estimated wire C, the design decks' ideal IB
stand-in, the real idac; SUM +-155 mV at VCC - 0.2 V, 50 ps edges; FF_E a cml_dff clocked at the SUM
bit centre + lim_amp's delay in the lane; boundaries on a 2 mV grid):

| figure | typ | slow | fast |
|---|---|---|---|
| threshold line; INL | 0.70 + 4.934 mV/code; 0.09 mV | 0.84 + 5.305; 0.21 mV | 0.66 + 4.617; 0.03 mV |
| full scale (code 63) | 311.5 mV | 334.9 mV (2.1 h0) | 291.5 mV |
| code 32: DC threshold; boundary after a 0 / a 1 | 158.6 mV; 159.6 / 161.6 mV | 170.7 mV; 171.7 / 173.7 mV | 148.4 mV; 149.4 / 151.4 mV |
| code 24: DC threshold; boundary after a 0 / a 1 | 119.2 mV; 120.2 / 120.2 mV | 128.3 mV; 129.3 / 129.3 mV | 111.5 mV; 112.5 / 114.5 mV |
| delay, SUM at VTH -> OUT 0 | 11.3 ps | 15.3 ps | 8.6 ps |
| lim_amp on the same SUM | 15.0 ps | 19.5 ps | 11.7 ps |
| current from VCC (DAC's 1.008 mA included) | 2.09 mA | 2.04 mA | 2.16 mA |
| Vce, decision run | 0.29 ... 0.84 V | 0.24 ... 0.82 V | 0.27 ... 0.88 V |
| Vce, codes 0 / 63 at SUM -+200 mV | 0.27 ... 0.89 V | 0.18 ... 0.87 V | 0.26 ... 0.92 V |
| Vce, idle (IB, DAC off) | <= 1.10 V | <= 1.19 V | <= 1.04 V |

(the third round's preamp in the same deck: boundary after a 0 / a 1 at its code 23 +27.5 / +7.5,
+37.5 / +12.5, +17.5 / +7.5 mV over its DC threshold at typ / slow / fast; delay 25.0 / 30.8 / 20.3
ps.) The smallest Vce falls on stage 1's on-side device on a zero at slow (its collector down 0.15
V, its emitter up with SUM) and on stage 2's on-side device at fast; the boundaries above include it
(at slow with the zeros and ones at +-230 mV: 0.19 V, boundaries -1 / +1 mV at code 32 and +1 / +1
mV at code 24).

Stage 1 (the threshold): a pair with RE between its emitters, whose two emitter currents ARE the
DAC's outputs: ITHP (code x unit) out of the INN side's emitter E2; ITHN ((63 - code) x unit) split
in half onto E1 and E2 by two cascodes with 400 ohm emitter resistors. E2 then carries ITHP + ITHN/2
and E1 ITHN/2, a difference of ITHP. The output crosses zero where both pair devices run at the same
current (63 x unit / 2 at every code), so their Vbe are equal and the whole input sits across RE,
which carries ITHP/2: VTH = ITHP x RE / 2, linear by construction over every code, and the pair's
current, gain and common mode at the crossing do not move with the code. The pair is linear within a
few % over about +-300 mV of SUM around the threshold, so a zero at -h0 leaves it in range. The
split's emitter resistors (0.1 V at code 32) make the halves follow the resistors' match rather than
two single HBTs' Vbe (a lesser finding of the design review of the training round: about 20 mV of
threshold sigma at ERR 23 from the bare split). Each DAC output enters through an npn13G2 cascode on
VCAS, so the DAC drains sit at VCAS - Vbe (ITHN: 0.2 V lower at code 0); the stage needs no tail of
its own (F6).

Stage 2 (gain, clip): a cascoded pair, 1.0 mA from IB, 300 ohm loads: 0.3 V single-ended at CML
logic level (high VCC, low VCC - 0.3 V), the level FF_E's latch input takes. The cascode bases sit
on VCC through 0.51 kohm (their Vbc is at most the 0.3 V swing, as in the CML latches); stage 1's
loads hang from RCM, which carries the DAC's constant 1.008 mA, so stage 1's output sits 0.5 V below
VCC and stage 2's pair gets ~0.5 V of Vce. Tail on IB (200 mV emitter resistor), cascoded from VCAS
(F6: IB falls to VSS in idle).

### clk_buf
10 GHz clock receiver and CML clock driver.

In: the bench's AC-coupled sine (600 mVppd into 100 ohm), terminated by 2 x 50 ohm rppd to the
block's own VCM = 0.84 VCC (~VCC-0.4 V, MIM-decoupled), so the first pair's emitters sit high enough
for a VCAS cascode under it. Out: CML logic level (0.3 V single-ended), square, for FF_D, FF_E and
the first divider (about six latch clock inputs plus wire, ~60 fF a side).

Two CML stages: stage 1 squares the sine (a pair switches in ~ +-60 mV, the sine crosses at ~19
mV/ps differential), stage 2 drives the load. Every tail is on IB (200 mV emitter resistor, 0.5 mA a
unit) and cascoded from the leaf's own always-on VCAS ~ 0.62 VCC (F6).

### idac
6-bit binary current DAC, sg13_lv, on VDD = 1.2 V. Parameter unit = LSB current in uA.

IREF: 100 uA sourced into the pin (bias's IRxx line) feeds an nMOS diode; each bit i has 2^i unit
nMOS sources (one instance each, m = 2^i, so the kit's per-instance mismatch averages like a real
array) and an nMOS steering pair: B_i high sends its 2^i units to IOUTP, low to IOUTN, so IOUTP
sinks code*unit and IOUTN (63 - code)*unit, total constant (63*unit), each plus a ~2 uA bleed
(the bleeds: datasheet, idac). The pair's gates are the code pin B_i itself and its complement
(one inverter a bit).

Idle: bias switches this DAC's reference off (a pMOS in its copy's source, gate on IDLE), and XMI
pulls the gate line to VSS, so every unit source and both bleeds stop together: both outputs off. No
idle gate a bit is needed: a steering switch left closed in idle leads to a source that carries
nothing. (The first cut also opened both switches of every bit in idle, through two NOR gates a bit:
48 of its 81 sg13_lv devices, each a full PSP103 evaluation at every Newton iteration of every lane
run; design review of the training round, T9.) Wake: the gate line recharges from VSS on the
reference's 100 uA; after 100 ns of idle the outputs are within 1 % 17.0 ns (unit 24) / 11.9 ns
(unit 16) after IDLE falls, against 14.2 / 10.1 ns for the first cut, whose line had decayed only to
0.13-0.15 V (typ, hand run of idle entry and wake, real bias).

Sizes scale with unit: the reference diode is fixed (W=20u L=1u at 100 uA, Vov ~0.2 V); a unit
source is the same device at W = 20u*unit/100, so it runs at the same current density and Vgs (ratio
= unit/100 exactly). L = 1u for matching and output resistance. Switches: W = 1u*unit/24 (>= 0.3u)
at l=0.13u, Vgs ~0.8 V with its source near 0.35 V. The complement inverters at 4u / 2u: on entering
idle the outputs float up within ~1 ns and kick the closed switches' gates through their overlap; a
1u pMOS let BB5 reach 1.31 V at fast (VDD 1.26 V, hand run of idle entry).

Compliance: IOUTP/IOUTN sit at 0.5-0.8 V on the emitters of npn13G2 cascodes in the CML leaf; the
sources need ~0.25 V, the switches ~0.15 V more. In idle the outputs float up to at most VCAS -
Vbe(0) ~ 1.0 V, and a closed switch takes its source's drain up with them (Vds ~1.0 V at Vgs ~0):
every sg13_lv terminal stays within 1.32 V of every other (F6).

### idac7
7-bit offset-trim current DAC in sign-magnitude form, sg13_lv, on VDD = 1.2 V. Parameter unit = LSB
current in uA. Code c = B6..B0 (binary, 0..127); the difference it makes is IOUTP - IOUTN = (2c -
127) x unit, the same transfer as a 127-unit steering DAC (IOUTP c units, IOUTN 127 - c), balance
between codes 63 and 64, one code = 2 units of difference.

Why not a 127-unit steering array: a steering DAC draws its whole full scale out of SUMP + SUMN at
every code, and the part min(c, 127 - c) x unit of it on both sides only adds common mode. At unit =
16 uA that would be 2.03 mA (the 6-bit trim: 1.01 mA): SUM's common mode ~43 mV lower again (60 ohm
x 0.5 mA a side + 13 ohm x 1 mA), inside a window of VCC-0.15 ... -0.35 V, and 2.5 mW more from VCC.
Here only the difference is drawn: the side that the sign B6 picks sinks (2m + 1) x unit, m the
magnitude (m = c - 64 for B6 = 1, 63 - c for B6 = 0), the other side only its bleed; the sources
that the magnitude leaves out have no path (both of their paths open), so SUM's common mode current
is |2c - 127| x unit plus the two bleeds (16 + 40 uA at balance, 2.03 mA + 40 uA at codes 0 and
127).

Array: a half-step source of 1 unit (always on, to the side of the sign) and magnitude bits i = 0..5
of 2^(i+1) units, 127 unit sources in all (one instance each, m = weight, so the kit's per-instance
mismatch averages like a real array). Magnitude bit i is B_i for B6 = 1 and not B_i for B6 = 0, so
bit i's units go to IOUTP when B6 = B_i = 1, to IOUTN when B6 = B_i = 0, and nowhere when B_i
differs from B6. Each bit has two paths of two series nMOS switches, so the AND is in the switches
themselves: source -[B_i]-[B6]- IOUTP and source -[!B_i]-[!B6]- IOUTN. Codes 63 -> 64 move only the
half-step unit from IOUTN to IOUTP: the middle carry cannot be non-monotonic; each half is a binary
6-bit DAC of 2-unit steps (carries as the 6-bit idac's).

Idle: bias switches this DAC's reference off (a pMOS in its copy's source, gate on IDLE), and XMI
pulls the gate line to VSS, so every unit source and both bleeds stop together: both outputs off. No
idle gate a bit is needed: a path left closed in idle leads to a source that carries nothing. (The
first cut gated every path with IDLE in NOR gates: 80 of its 118 sg13_lv devices, each a full PSP103
evaluation at every Newton iteration; design review of the training round, T9.) Wake: the gate line
recharges from VSS on the reference's 100 uA; after 100 ns of idle the outputs are within 1 % 22.5
ns after IDLE falls (first cut: 18.6 ns, its line had decayed only to 0.16 V; typ, hand run of idle
entry and wake on the real bias).

Sizes as the 6-bit idac: reference diode W=20u L=1u at 100 uA (Vov ~0.2 V); a unit source is the
same device at W = 20u*unit/100 (same current density and Vgs, ratio = unit/100 exactly), L = 1u for
matching and output resistance. Switches at l=0.13u: the one switch of the 6-bit idac (and of the
half step here) has W = 1u*unit/24 (>= 0.3u); a magnitude path has two in series, each at 1.75 times
that width. The closed switches work as cascodes of the unit sources (their gates at VDD set the
sources' drains), and at 1.75 times the stack holds the drains where the single switch did: every
output current at every code within 0.43 uA (0.02 %) of the first cut's at typ, 0.75 uA at slow
(twice the width: +0.5 %, and the half step out of step by 0.005 LSB). A source with no path has its
drain at VSS; it recharges in well under a calibration window when its bit is turned on again (the
code changes only during offset calibration).

Compliance: IOUTP/IOUTN sit at 0.5-0.8 V on the emitters of npn13G2 cascodes in gm_summer; the
sources need ~0.25 V, the switches ~0.15 V more. An output carrying only its bleed (one side at
every code) or nothing (both in idle) floats up to at most VCAS - Vbe(0) ~ 1.0 V, as the 6-bit
idac's at code 0, and takes a closed path's inner nodes with it: every sg13_lv terminal stays within
1.32 V of every other (F6).

### bias
The lane's tail-reference lines IBC, IBL, IBD and the DAC reference currents, from IREF.

IREF: 100 uA drawn out of the pin by the bench; MP0 (diode-connected sg13_lv pMOS on VDD) sources
it, and its gate line mirrors it: 4 x 100 uA into the DACs' IREF pins (IRTAP IRLAT IRERR IROFS) and
100 uA into an nMOS diode NG that sets the lines' 50 uA sinks.

DAC reference switches sit on the copies' sources, as sg13_lv pMOS with the gate on IDLE: in mission
Vsg = VDD at every corner, so each drops 18-34 mV. MP0 and MP1 draw through an always-on pMOS of the
same size per copy (gate on VSS), so every copy sees the same source drop and the mirror ratio is
kept. (A switch in the drain path sees the pin's 0.43-0.48 V, where an nMOS with its gate at VDD has
0.66-0.69 V of drive at ss and 1.14 V, and a pMOS with its gate at 0 V less: at ss, -40 C the nMOS
pass switches took 0.3 V and pushed the copies out of saturation, 89 uA into idac and 69 uA into
lat_dac.)

Each IB line: an npn13G2 diode Qd (Nx=1) at 0.5 mA with a 400 ohm rppd emitter resistor (200 mV),
its 0.5 mA from a VCC-domain sg13_lv pMOS mirror (n-well on VCC, every terminal within 1.32 V of
VCC) fed by the sink through an npn13G2 cascode (base VCB = 0.6*VCC). A beta helper Qh (collector on
VH, base on the loop node C, emitter = the line) supplies all the tails' base current. Qd's
collector reaches C through 1.6 kohm (0.8 V at 0.5 mA, about Qh's Vbe), so Qd sits near Vcb = 0: Vce
~0.85 V instead of 1.7 V at fast (over the 1.6 V limit), and its self-heating (0.4 mW, ~5 K in ~5
ns) stays within the 1 % settling band.

DC point: the IREF pin carries a clamp to VSS, an npn13G2 base-emitter junction (base and collector
on VSS: a pin's ESD diode does the same; the kit's dantenna diode stalled the ramp). Without it
nothing bounds the pin from below while Newton, gmin or source stepping looks for the DC point under
an ideal IREF sink: the pin ran to absurd negative voltages, the MOS model returned NaN, and the
first HBT thermal node on the way reported it. The diode is reverse-biased at 0.3-0.6 V in operation
(reverse Vbe < BVEBO 1.0 V, leakage << 1 nA).

Start-up path: nothing here is self-biased. IREF is forced from outside; every current in the block
is a mirror of it (VDD pMOS, NG, the VCC pMOS masters) and each line loop (Qd, Qh) is fed by that
mirrored current, so no loop has a zero-current state. The always-on divider is capacitively
compensated (C across each resistor in inverse ratio), so VHB, VCB and VGK follow VCC on a supply
ramp instead of charging through 250 kohm. Mirror gates are short (L = 0.5u) so that their gate
lines settle in a fraction of a ns; their ratios are trimmed to the same reference currents as
before (0.5 mA typ into Qd).

VH: helpers' collector supply, an npn follower from 0.92*VCC (1.5 V typ): low enough that a helper
whose line is clamped to VSS in idle sees Vce = VH <= 1.6 V, high enough to leave it ~0.4 V in
mission.

MPK (own n-well on its source, gate at VGK = 0.36*VCC) sits between each mirror copy and C: in idle
C falls to ~0.5 V and MPK takes the difference (the copy keeps <= 1.32 V).

IDLE (1.2 V CMOS, high = idle): IBL and IBD sinks open and their lines are clamped to VSS by nMOS;
IBC's sink drops from 55 to 5 uA (its master copies x10, the others x11), so IBC keeps about a tenth
of its tails' current; the four DAC references are switched off.

### rx_front
The lane's front end (parent only): termination, bias, the two-stage CTLE, the four DACs (three
6-bit idac, the 7-bit offset trim idac7), the first-tap loop and the error comparator's preamp.
rx_lane and every front-end deck include this one subcircuit, so no deck writes the front end again.
No device of its own but the estimated wire capacitance of the nets between its blocks (EST-WIRE).

Ports: pads INP/INN; CTLE out CTP/CTN; SUMP/SUMN; lim_amp out OUTP/OUTN (to FF_D); err_preamp out
EPP/EPN (to FF_E); codes bit 0 first; IDLE; the IBD line of bias for the back end.

### rx_lane
The 10 Gb/s NRZ receiver lane, pad to 32-bit word at 312.5 MHz (top level).

Parent only: instantiates the leaves and parents of this page; no device of its own but the
estimated wire capacitance of the long nets between blocks (EST-WIRE, until the lane is drawn).
Codes are 1.2 V CMOS, bit 0 first. D[8j+k] is bit j of line k; E[j] is the error sample of D[8j].

### lvl_shift
CML logic level (high ≈ VCC, low ≈ VCC − 0.3 V) to 1.2 V CMOS, OUT held low while IDLE is high (F7);
1.25 Gb/s data or the 1.25 GHz clock. OUT is high while INP is above INN. Its receiver's common mode
follows a ratio of like resistors, not VCC − 2 Vbe (the design review of the lean lane, U1 and U2).
1. An npn13G2 pair on INP/INN, tail on IB (0.2 mA) cascoded from VCAS = 0.6 VCC (F6), rppd loads to
   VCC: 0.35 V single-ended at CP/CN. It keeps the attenuator's DC current off the tree's lines.
2. An rhigh divider per side sets the level, AP = 0.4 CP (144 kΩ over 96 kΩ): AP/AN's common mode
   is 0.87–0.98 V in mission over the eight corners run and at most 1.12 V in the first 3 ns of idle
   (tail off, CP rising to ≈ VCC), under the 1.32 V sg13_lv limit. A ~30 fF MIM across the upper
   leg, with nothing but AP's own ~9 fF under it, passes the edge at ~0.77 of CP's swing: AP/AN swing
   ~0.3 V a side (0.74–1.03 V at slow), where the resistive ratio alone gives 0.14 V, which leaves a
   quarter of the receiver's tail on the off side. The level returns from the one ratio to the
   other over ~2 ns, so a run of like bits on a data line ends at no less than the resistive swing.
3. Power-up: while PUB (VDD through ~50 kΩ onto ~30 fF, ~1.5 ns behind VDD) is low, a pMOS switch
   hangs a ~37 fF MIM under AP and under AN. The divider is then compensated, and a supply ramp of a
   few hundred ps (the benches' 0.2 ns) leaves AP at 0.4 CP, at most 1.11 V, where the edge's
   capacitor alone would carry it to 1.93 V at fast. In mission the switch is off and its MIM holds
   AP's level.
4. An sg13_lv nMOS pair (2u) on a current-source tail (a long nMOS mirrored ×18 from a diode fed by
   an rhigh from VDD: ~140 µA at slow; an nMOS on IDLE pulls the diode's gate low in idle), a pMOS
   mirror (2u), then two inverters: E = not D2 (1.5u pMOS, 2u nMOS) and OUT = not E, sized per use
   (parameter wn, pMOS 2 wn, L5): the clock's (wn = 1u) drives one gate of cmos_div4, a data
   shifter's (wn = 0.3u) one deserialiser's sampler. In idle an nMOS on IDLE holds D2 low, so OUT is
   low, static. No series stack (F6). 14 sg13_lv.
Timing: D2 swings from ~0.1 V to within ~0.1 V of VDD each half; OUT follows the input's crossing
203 / 220 ps later (rise / fall) at slow, 156 / 174 ps at typ, 123 / 144 ps at fast (the clock
shifter, bench backend). Duty: CK1G25 is high for 0.49–0.55 of the period at the eight corners run
(rx_lane swaps the clock's pair, so its high half is each bit's first half in cmos_div4). An offset
between AP and AN moves an edge by the offset over the input's slope, a few ps for the ±30 mV that
the legs' mismatch gives. Over the kit's mismatch (`make mismatch`: 20 samples at slow, 10 at typ
and fast, 5 at each crossing and ff_hot_high) CK1G25's high fraction stays within 0.47–0.56 and its
low half, the copy phases' width, within 351–421 ps (σ 8–16 ps at a corner); the first design
spread 0.43–0.72 at slow and lost the words in 15 of 65 samples (design notes).
Power: 0.59–1.10 mW a shifter in mission (0.2 mA + ~16 µA a side from VCC, ~0.15 mA and the
inverters from VDD); in the first 3 ns of idle 0.25–0.52 mW (0.36 mW at typ): the mirror's diode
node D1 creeps up only through its own subthreshold current, so the mirror output still sources
into D2's idle pull-down (open: an rhigh of ~200 kΩ from VDD to D1 would end it).

### cmos_div4
The back end's word clock, the clock lines and the four copy phases that the nine cmos_deser4 share.
sg13_lv CMOS, 109 MOSFETs, no series stack (no inner node floats to be kicked by a gate edge, L5).
- CK1G25 is the clock shifter's OUT (the clock's complement: rx_lane swaps its pair), high in each
  bit's first half; it drives one small inverter (CKI), whose pMOS is sourced from IDLEB and which
  an nMOS holds low in idle. Two more inverters (CK2, CK3) delay every line by ~0.1–0.15 ns at slow,
  so that the samplers close ~0.3 ns after the data line's edge (it had not settled on MID at 0.28
  ns: design notes); CKI (as SCKP) and CK2 (as SCKN) clock the counter, three and two stages ahead
  of the lines (CKI low, CK2 high in idle).
- Clock lines (each: nine deserialisers, ~20 fF of wire): SCKN = not CK3 (high in each bit's first
  half), SCKP = not SCKN: the deserialisers' sampler (open in each bit's first half) and second
  latch (open in each second half). IDLEB: low in idle.
- Counter: a two-flop Johnson counter (F1 ← not F2, F2 ← F1) on CK2's rising edges (bit start),
  transmission-gate master-slave flops (dynamic master, static slave whose feedback gate equals its
  input gate on the opposite clock). Its four states form one cycle, so it needs no reset and cannot
  lock up; it may start or resume after idle in any state: only the word boundary moves, which
  lane_ctrl re-locks. States, a bit each: F1F2 = 10 → 11 → 01 → 00.
- Selects: SELj high in state j in mission (SEL0 = F1·F2B, SEL1 = F1·F2, SEL2 = F1B·F2, SEL3 =
  F1B·F2B), all low in idle: transmission gates with pull-downs (F2B and F2 passed while IDLEB is
  high, then by F1 or F1B) into a node Xj, buffered by two inverters into SELBj and SELj. They
  change within the bit's first half (100–296 ps before the next mid-bit at the eight corners,
  bench backend; 84 ps at the least over mismatch, at ss_passives_bcs: `make mismatch`).
- Copy phases (the design review of the lean lane, U3): Wj = SCKP while SELj, else IDLEP (= IDLE),
  through one transmission gate; PHjB = not Wj and PHj = not PHjB. So PHj is high in the second half
  of bit j of the word and ends two inverters after SCKP falls at the next bit start; the
  deserialisers' next data change is SCKP's next rise, a first half later (copy-phase margin
  132–302 ps at the eight corners, 112 ps at the least over mismatch, at ss_passives_bcs). In a first half SCKP and IDLEP are both low, so a select
  changes under equal sources and makes no glitch. (The first cut passed SCKN through a two-level
  demultiplexer, an idle gate and three buffers: PH3 ended 514 ps after the bit start at slow and
  712 ps at slow_cold, against the next mid-bit at 463 ps: design notes.)
- CKW = F2 through two inverters (fan-out ~8 into ~100 fF): high in states 11 and 01, ~50 % duty;
  it falls on entering state 00, half a bit before PH3 rises: D changes after CKW falls and the
  logic takes it on CKW's rising edge, 1.6 ns later (the second review, case 5).
- Idle (IDLE high): CK1G25 is held low and CKI held low, so SCKN is high and SCKP low; every SELj is
  low, so every Wj is high, PHj high and PHjB low: every deserialiser node is driven from the
  shifters' held-low outputs. The counter stops with its static slaves holding the state, so CKW
  stays at its last level.

### cmos_deser4
sg13_lv CMOS 1:4 of one 1.25 Gb/s line, 4 bits a word at 312.5 MHz, 31 MOSFETs: dynamic
(keeper-less) storage in transmission gates and inverters only, no series stack. The clocking is
made once in cmos_div4 and shared by the nine.
- DINB is the line's complement (rx_lane swaps the data shifter's CML pair) and changes just after
  each bit starts. SCKN high and SCKP low in each bit's first half, both switching mid-bit.
- Sampler flop: a transmission gate open in the bit's first half takes DINB onto MID and closes
  mid-bit; a second gate, open in the bit's second half, passes NB = not MID onto MID2, which holds
  it until the next mid-bit. So NB2 = not MID2 carries each bit (inverted) from just after its
  mid-bit to just after the next one.
- Copies: PHj (PHjB its complement) is high in the second half of the word's bit j and ends a few
  gate delays after the next bit starts, inside NB2's bit j: S0, S1, S2 take NB2 (0.3u / 0.4u gates:
  settled within the ~0.27 ns copy at slow) and hold it on an inverter's gate until PHj comes again.
- Outputs: during PH3 Q0..Q2 take not S0..S2 through 0.5u transmission gates, and S3 takes NB2, so
  that Q3 = not S3 changes with them; Q0..Q2 (10 fF of logic input) then hold for a whole word, Q3
  is driven. Q0 is bit 0, the earliest of the four, each the bit's true polarity. Q changes in PH3,
  after CKW falls, and the logic takes it on CKW's rising edge.
- Idle: SCKN is high and SCKP low (sampler open, second gate shut); a pMOS on IDLEB opens MID2 to NB,
  and every PH is high (PHB low), so every node is driven from DINB, which lvl_shift holds low:
  Q0..Q3 sit at VDD, driven and static. Power-up from zero needs nothing.
- Stress (L5): no series stack; the gates that close on a held node are small next to it.

## CML retimers, dividers and tree
The leaves cml_latch and cml_ckfol and the parents cml_dff, div2, demux12 and cml_tree (`spice/`).
Every latch of the tree hangs on the tail line of its clock net (IBT of that net's cml_ckfol,
0.1 V under bias's IBD line), so its tail takes a 100 mV emitter drop and keeps 0.1 V more Vce
than a tail on IBD would (the design review of the lean lane, U5).

### cml_latch
npn13G2 CML D-latch core, transparent while CSP > CSN. D and Q are at CML logic level (high ≈ VCC,
low ≈ VCC − 0.3 V). CS is the clock at the clock followers' level (CML logic level one Vbe down),
from the cml_ckfol of its clock net: the followers, their cascoded tails, their always-on divider
and the net's tail line are shared by every latch of a net (the design review of the training
round, T9), not repeated here.
- Parameters: `it` the tail current (A), so the load is 0.3 V / it and the swing 0.3 V single-ended;
  `nt` the tail's emitter units (it / 0.5 mA, at least 1); `np` the emitter units of each data,
  latch and clock transistor (1; 2 above about 1.5 mA, where one unit's internal rb and rc drops
  would forward its base-collector junction at slow); `vre` the tail's emitter drop (0.1 V on a
  net's IBT line).
- Structure: data pair Q1/Q2 and cross-coupled latch pair Q3/Q4 on the loads; clock pair Q5/Q6
  below them on the shifted clock; tail Q9 on IB with an emitter resistor of (vre + Vt ln(nt ·
  0.5 mA / it)) / it. There is no room for a VCAS cascode under the clock pair (data emitters
  ≈ VCC − 0.9 V, clock emitters ≈ VCC − 1.75 V, tail collector ≈ 0.75 V at typ), so the clock pair
  is the tail's cascode in mission; for zero current (IB at VSS in idle, power-up) the bleed RB
  keeps the tail's collector below the clock bases (F6).
- Sizes by formula, legal for any tail: loads in rppd w = max(1 µm, it / 1 mA) (at most 1 mA/µm
  against the kit's 1.2 mA/µm, l ≥ 0.895 µm against 0.50 µm); emitter resistor in w = max(2 µm,
  200 Ω·µm / R) (at most 0.5 mA/µm at vre = 0.1 V, l ≥ 0.506 µm).

### cml_ckfol
The clock emitter followers of one clock net of the tree, shared by every latch clocked by that net
(T9), and the net's tail line. In: CK at CML logic level, from clk_buf or a divider's output. Out:
CS = CK one Vbe down (high ≈ VCC − 0.9 V at typ, 0.3 V single-ended), the level that the latches'
clock pairs need under their data and latch pairs; IBT = IB − 0.1 V, the tail line of the net's
latches.
- Parameters: `ief` the current of each follower (A), sized for the net's load (the clock-pair
  bases of every latch on the net and the trunk's wire; the falling edge is the follower's: it
  slews at ief / C_net, and must keep up with the driver's own edge); `nt` the emitter units of
  each follower tail (ief / 0.5 mA, at least 1); `nf` the emitter units of each follower: its Vbe
  sets the clock pairs' base level, and so the latches' tail headroom; a low density (0.05–0.3 mA
  a unit) keeps the bases high.
- Structure: followers Q1/Q2 from VCC; tails Q5/Q6 on IB at bias's density (0.5 mA a unit,
  emitter R = (200 mV + Vt ln(nt · 0.5 mA / ief)) / ief), each cascoded (Q3/Q4) from the leaf's own
  always-on divider VCAS ≈ 0.62 VCC (F6): in idle IB falls to VSS, the tails carry nothing and the
  cascodes keep the tails' Vce at VCAS − Vbe while the followers' emitters float up.
- Tail line IBT: a 0.1 mA sink (Nx = 1 on IB over 2.41 kΩ, tracking bias's diode and its rppd)
  draws through 900 Ω from IB, so IBT sits 90 mV under IB, about 100 mV with the latches' base
  currents; MIM-decoupled. It follows IB to VSS in idle. The sink is kept small: it loads bias's
  IBD line, whose beta helper has about 0.1 V of Vce at slow_cold.

### cml_dff
Master-slave CML flip-flop from two cml_latch; takes D on the rising edge of CS. The master is
transparent while CS is low (its clock pins swapped), the slave while CS is high, so Q changes just
after CS rises. Parameters pass the latch size through.

### div2
CML divide-by-two: a master-slave flip-flop of two cml_latch with inverted feedback (the master
takes QN on D+). CS is the input clock at the followers' level; Q is at CML logic level and drives
the next net's cml_ckfol (and its own master). Q toggles just after each rising edge of CS; no
reset (the start phase is arbitrary; the tree's alignment does not depend on it).

### demux12
CML 1:2 demultiplexer at half rate (D at 2f, CS at f), five latches. Q0, the earlier bit of each
pair: a flip-flop on the falling edge of CS (cml_dff with CS swapped) followed by a latch
transparent while CS is high (it retimes the bit to the rising edge). Q1, the later bit: a
flip-flop on the rising edge of CS. Both outputs change together just after CS rises (one latch
clock-to-Q after the edge). D is sampled by both CS edges, so CS's edges should sit mid-bit of D:
the tree clocks each divider on the inverted edge of its input for that.

### cml_tree
FF_D and FF_E, the three dividers, the 1:8 tree and the pruned error path. D (lim_amp's output) and
E (err_preamp's output) at 10 Gb/s, CK (clk_buf's output) at 10 GHz, all at CML logic level.
- FF_D and FF_E take D and E on the rising edge of CK (CBS: CK through its followers).
- Dividers: each div2 is clocked on the inverted edge of its input (CK pins swapped), so its
  output's edges fall mid-bit of the data that the next stage samples: C5 = CK/2 toggles after CK
  falls, C2 = C5/2 after C5 falls, C1 = C2/2 after C2 falls.
- Tree (demux12: Q0 the earlier bit, Q1 the later, both change after its CS rises): stage 1 (C5)
  DR → A0, A1; stage 2 (C2) A0 → B0, B2 and A1 → B1, B3; stage 3 (C1) Bj → Lj (Q0), Lj+4 (Q1). Line
  k carries bit k of each group of 8 in time order (bit 0 of k from stage 1, bit 1 from stage 2,
  bit 2 from stage 3); the group boundary follows the dividers' start phase, the order does not.
- Error path: line 0 pruned. At each stage only the Q0 half of a demux12 (falling-edge cml_dff and a
  latch transparent while CS is high), with L0's sizes and clocks, so LE is the error sample of
  L0's bit with L0's timing whatever the dividers' start phase.
- K1 = C1 through a big latch (2 mA into 150 Ω, rppd w = 2.5 µm, l = 1.187 µm) kept transparent while
  C2 is low (C1 only moves then): it drives the ten level shifters (about 250 fF a side with its
  wire); the lines change just after K1 rises (the stage-3 latches: 1.5 kΩ × about 30 fF), so the
  CMOS side samples on K1's falling edge.
- Clock nets: each net (CKB, the tree's CK input from clk_buf; C5, C2, C1 from the dividers) has one
  cml_ckfol, whose outputs (CBS, C5S, C2S, C1S) clock every latch of that net and whose IBT line
  (IBB, IB5, IB2, IB1) feeds their tails; K1's latch is on the C2 net. Follower currents (ief a
  side) keep each follower's falling edge, ief / C_net, within about 0.3 of the net's half period
  at typ and 0.4 at slow: CBS drives 6 clock pairs (FF_D, FF_E at 1 mA, ÷2 at 0.8 mA) and its
  trunk, about 110 fF a side; C5S 10 (0.5 / 0.4 mA), about 110 fF; C2S 16 (0.4 / 0.3 mA and K1's
  2 mA pair), about 250 fF; C1S 23 (0.2 mA), about 220 fF. The followers' densities (0.3 mA a unit
  on CBS, 0.16 on C5S, 0.09 on C2S, 0.05 on C1S) keep the clock pairs' bases high, so the tails
  keep their Vce: at slow_cold a tail's headroom is VCC − 2 Vbe − the emitter drop, less the dip
  where the clock sides cross.
- Sizes (latch tail it): the rate halves at each stage, so the currents fall: retimers 1 mA (0.3 V
  on 300 Ω, τ ≈ 300 Ω × 25 fF ≈ 8 ps), dividers 0.8 / 0.5 / 0.4 mA, stages 0.4 / 0.3 / 0.2 mA,
  error path as L0's path.

## lane_ctrl (rtl/): one module a file
The lane's control logic on the word clock CLKW (312.5 MHz; 156.25 MHz at half speed). Register map,
states, flags and training: `doc/registers.md`. Every module takes its parameters' defaults from
`rtl/lane_ctrl_defaults.svh` (the one set used everywhere, the link model included; "words" are
CLKW cycles of 32 bits; every count below 65536); `rtl/lane_ctrl_mission.svh` is generated by
`benches/choose_mission.py`.

| module | what it is |
|---|---|
| lane_ctrl | the top: RTL 1:2 into the 64-bit word on word_clk = CLKW/2; register block; bring-up sequencer with offset calibration, signal detect and tap training over the latency codes; PRBS7/PRBS31 generator and checker. idle_req is a primary input (also wired straight to the analog IDLE, F7): it reaches the logic only through a catcher and a synchroniser. Reset: asynchronous assert, synchronous release. The PRBS checker takes D CHK_DELAY_WORDS words late and holds from the synchronised idle_req, so the words that the level shifters force to zero at idle_req's assertion never reach it (T5) |
| lane_rst_sync | reset synchroniser: asynchronous assert (no clock needed), release two CLKW rises after arst_n rises |
| lane_sync2 | two-flop synchroniser for an asynchronous level (idle_req) into CLKW |
| lane_regs | register block on CLKW: writes take effect at the CLKW rise with reg_we high; reg_rdata is combinational from reg_addr; the code registers (TAP, LAT, ERR, OFS) read the code in force and are written only in manual mode, and entering manual mode copies the codes in force into them; flags are sticky and cleared by writing ones |
| lane_seq | bring-up sequencer; owns the code outputs (registered, so the DACs see clean codes) |
| lane_ofscal | offset calibration (OFFSET_CAL) |
| lane_sigdet | signal detect (WAIT_SIGNAL) and the live-signal check after TAP_TRAIN (SIG_CHECK) |
| lane_train | tap, threshold and latency training (TAP_TRAIN) |
| lane_prbs_gen | PRBS7 / PRBS31 generator, 32 bits a CLKW word (bit 0 first) |
| lane_prbs_chk | PRBS7 / PRBS31 checker, 32 received bits a CLKW word (bit 0 earliest); the compared word registered, judged one word later and counted one word after that |
| lane_prbs_step | the next 32 bits of PRBS7 or PRBS31 from the last 31: hist[30] is the latest bit, hist[0] the oldest; nxt[0] is the earliest new bit; the next history is nxt[31:1] |
| lane_word12 | RTL 1:2: two 32-bit CLKW words into one 64-bit word on word_clk = CLKW/2; data_out[31:0] is the earlier CLKW word (bit 0 earliest); data_out is launched on the CLKW edge at which word_clk falls, so the 64-bit word's consumer, capturing on word_clk's rise, sees it stable for a whole CLKW period before and after its capturing edge (T7: launching on the rising edge raced that capture with zero hold margin) |

The engines' algorithms, in the names of their parameters, are in `doc/registers.md` (section The
engines, by their parameters); the logic bench in the same page (section Logic bench).
