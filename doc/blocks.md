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
| latency | INP INN OUTP OUTN ITAPS0 … ITAPS7 IB VCC VSS | adds IB for its chain cells; ITAPS are sink currents, total constant |
| lat_dac | L0 … L5 IREF ITAPS0 … ITAPS7 IDLE VDD VSS | LAT_CODE to two adjacent tap currents, split by the low bits; the pair of taps selected through two three-level trees of series switches (T9) |
| dfe_loop (parent) | INP INN SUMP SUMN OUTP OUTN ITAPP ITAPN IOFSP IOFSN ITAPS0 … ITAPS7 IB VCC VSS | gm_summer + lim_amp + latency; OUT is lim_amp's output |
| err_preamp | INP INN OUTP OUTN ITHP ITHN IB VCC VSS | OUT positive when SUM exceeds the threshold ITHP·RE/2; ITHP and ITHN are its first stage's emitter currents (the DAC's 1.008 mA at unit 16 µA); a linear threshold stage, then one cascoded gain stage of 1 mA into 300 Ω (CML logic level at OUT), so E decides alike after a 0 and after a 1 (T1) |
| cml_latch | DP DN CSP CSN QP QN IB VCC VSS | the core only: transparent while CSP > CSN; CS is the clock one Vbe down and IB the net's tail line IBT (0.1 V under IBD), both from the net's cml_ckfol; parameters it (tail A), nt (tail units), np (clock-pair units), vre (tail emitter drop, 0.1 V) |
| cml_ckfol | CKP CKN CSP CSN IB IBT VCC VSS | the clock emitter followers of one clock net, shared by every latch on it (T9), with cascoded tails from their own always-on divider; IBT the net's tail line for its latches, 0.1 V under IB (U5); parameters ief (A a side), nt, nf |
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
