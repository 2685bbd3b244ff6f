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
| cml_latch | DP DN CSP CSN QP QN IB VCC VSS | the core only: transparent while CSP > CSN; CS is the clock one Vbe down, from the net's cml_ckfol; parameters it (tail A), nt (tail units), np (clock-pair units) |
| cml_ckfol | CKP CKN CSP CSN IB VCC VSS | the clock emitter followers of one clock net, shared by every latch on it (T9), with cascoded tails from their own always-on divider; parameters ief (A a side), nt, nf |
| cml_dff (parent) | DP DN CSP CSN QP QN IB VCC VSS | two cml_latch on one follower output CS; takes D on the rising edge of CS |
| div2 (parent) | CSP CSN QP QN IB VCC VSS | toggles on the rising edge of CS; no reset |
| demux12 (parent) | DP DN CSP CSN Q0P Q0N Q1P Q1N IB VCC VSS | Q0 is the earlier bit of each pair |
| clk_buf | CKINP CKINN CKOUTP CKOUTN IB VCC VSS | 100 Ω rppd to its own VCM; drives the retimers and the first divider |
| cml_tree (parent) | DP DN EP EN CKP CKN L0P L0N … L7P L7N LEP LEN K1P K1N IB VCC VSS | FF_D, FF_E, ÷2 ÷2 ÷2, the 1:8 tree and the pruned error path; L0 … L7 in time order, LE the error sample of L0's bit, K1 the 1.25 GHz clock; lines change just after K1 rises |
| lvl_shift | INP INN OUT IB IDLE VCC VDD VSS | CML to CMOS through a 0.4 resistive attenuator (no Vbe term); OUT held low while IDLE is high (F7); parameter wn sizes its output inverter per use (data lines 0.3u, clock 1u) |
| cmos_deser4 | DINB SCKP SCKN IDLEB PH0 PH0B … PH3 PH3B Q0 Q1 Q2 Q3 VDD VSS | 31 sg13_lv, dynamic storage (no keepers: the codes live in lane_ctrl): samples DINB (the line's complement) in each bit's first half, copies it on PHj, and hands the word to Q in PH3, after CKW falls; Q0 is the earliest bit; in idle every node is driven and Q sits at VDD |
| cmos_div4 | CK1G25 IDLE CKW SCKP SCKN IDLEB PH0 PH0B … PH3 PH3B VDD VSS | the word clock CKW (÷4, a Johnson counter that needs no reset), the clock lines and the four copy phases, made once for the nine cmos_deser4 (CK1G25 here is the 1.25 GHz clock's complement) |
| idac | B0 … B5 IREF IOUTP IOUTN IDLE VDD VSS | binary sg13_lv DAC; `unit` parameter = LSB in µA; a 1.9 µA bleed on each output (off in idle), so no cascode it feeds is held by leakage alone |
| idac7 | B0 … B6 IREF IOUTP IOUTN IDLE VDD VSS | the offset trim: 7 bits in sign-magnitude form (B6 the sign), IOUTP − IOUTN = (2c − 127) × unit, balance between 63 and 64; draws only the difference out of SUM; ~20 µA bleed on each output (off in idle) so neither offset cascode runs starved |
| bias | IREF IBC IBL IBD IRTAP IRLAT IRERR IROFS IDLE VCC VDD VSS | adds VCC for its npn references and beta helpers; an npn13G2 junction clamps IREF from below (its DC point, L10) |
| rx_front (parent) | INP INN CTP CTN SUMP SUMN OUTP OUTN EPP EPN IREF CTLE_CODE0 … 2 TAP_CODE0 … 5 LAT_CODE0 … 5 ERR_CODE0 … 5 OFS_CODE0 … 6 IDLE IBD VCC VDD VSS | term, bias, ctle, the four DACs (tap 24 µA, threshold 16 µA a step, 6 bits; trim 16 µA a step, 7 bits: idac7), dfe_loop, err_preamp: the front end that rx_lane and every front-end deck include |
| rx_lane (top) | INP INN CKP CKN IREF CTLE_CODE0 … 2 TAP_CODE0 … 5 LAT_CODE0 … 5 ERR_CODE0 … 5 OFS_CODE0 … 6 IDLE D0 … D31 E0 … E3 CLKW VCC VDD VSS | |

Word order: D[8j + k] is bit j of line k (cmos_deser4 k, Q[j]); E[j] is the error sample of D[8j].

## lvl_shift
CML logic level (high ≈ VCC, low ≈ VCC − 0.3 V) to 1.2 V CMOS, OUT held low while IDLE is high (F7);
1.25 Gb/s data or the 1.25 GHz clock. OUT is high while INP is above INN. Its receiver's common mode
follows a ratio of like resistors, not VCC − 2 Vbe (the design review of the lean lane, U1 and U2).
1. An npn13G2 pair on INP/INN, tail on IB (0.2 mA) cascoded from VCAS = 0.6 VCC (F6), rppd loads to
   VCC: 0.35 V single-ended at CP/CN. It keeps the attenuator's DC current off the tree's lines.
2. A compensated rhigh attenuator per side, AP = 0.4 CP (144 kΩ over 96 kΩ, ~10 fF across the upper
   leg and ~15 fF under it, gate and wire included): the edge is divided, not filtered. AP/AN sit at
   0.87–0.98 V in mission over the corners run and at most 1.05 V in idle at high VCC (tail off,
   CP at ≈ VCC), under the 1.32 V sg13_lv limit with VDD up or down; 0.14 V swing a side.
3. An sg13_lv nMOS pair on a current-source tail (a long nMOS mirrored ×12 from a diode fed by an
   rhigh from VDD: ~120 µA, saturated down to S ≈ 0.14 V; an nMOS on IDLE pulls the diode's gate
   low in idle), a pMOS mirror, then two inverters: E = not D2 (its nMOS twice its pMOS) and OUT =
   not E, sized per use (parameter wn, pMOS 2 wn, L5): the clock's (wn = 1u) drives one gate of
   cmos_div4, a data shifter's (wn = 0.3u) one deserialiser's sampler. In idle an nMOS on IDLE holds
   D2 low, so OUT is low, static. No series stack (F6). 12 sg13_lv, as before.
Duty: OUT is high for longer than low (0.58–0.59 of the period at every corner run but
ss_passives_bcs, 0.466 there: the backend bench): D2's rise goes through the mirror, whose diode node lags. rx_lane swaps the clock's pair, so
CK1G25's longer high half becomes each bit's first half in cmos_div4 (SCKN high), in which the
counter and the selects settle.
Power: 0.6–0.9 mW a shifter in mission (0.2 mA + ~16 µA a side from VCC, the rest from VDD); in
the first 3 ns of idle 0.30–0.35 mW at slow and typ (82 µA from VCC, 123 µA from VDD at typ): the
mirror's diode node D1 creeps up only through its own subthreshold current, so the mirror output
still sources into D2's idle pull-down (open: an rhigh of ~200 kΩ from VDD to D1 would end it).

## cmos_div4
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
  change within the bit's first half (168–364 ps before the next mid-bit, backend bench; 77 ps at
  ss_passives_bcs, where the clock's duty is 0.466: design notes).
- Copy phases (the design review of the lean lane, U3): Wj = SCKP while SELj, else IDLEP (= IDLE),
  through one transmission gate; PHjB = not Wj and PHj = not PHjB. So PHj is high in the second half
  of bit j of the word and ends two inverters after SCKP falls at the next bit start; the
  deserialisers' next data change is SCKP's next rise, a first half later (copy-phase margin
  222–339 ps at the corners run, 111 ps at ss_passives_bcs). In a first half SCKP and IDLEP are both low, so a select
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

## cmos_deser4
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
