# Design notes

Each design failure met while building the lane: what was seen, its cause, and the fix. Newest
blocks last. Figures are from hand runs or benches at the corner named.

## Channel and fixture
- **Receiver offset of about +200 mV.** The TX PWL started at the "0" level, so the DC point charged
  the 100 nF AC caps to it, and they take about 10 µs to recover. Fix: `tx_pwl` holds the line at
  differential zero (electrical idle) before the first bit of a PRBS or literal pattern.
- **A shortened RLGC ladder loses the loss shape.** With the delay scaled out of L and C, R ≫ ωL and
  the sections act as RC diffusion; keeping the true L needs hundreds of sections of ≤ 2 ps. Fix: four
  constant-resistance bridged-T loss sections (skin and dielectric branches) and a lossless T line
  (rel=10) for the delay; the C++ model stays an RLGC line.
- **The lane's common mode collapsed to 0.39 V.** Each bridged-T section has a DC shunt (R0²/R_a,
  about 4 kΩ) to ground, which loaded the termination's VCM divider through the pads. A real line has
  no DC path to ground. Fix: that resistor is drawn line to line at twice its value (the same for the
  differential signal, nothing for the common mode); the channel rows did not move (15.98 dB, 0.13 %).

## Front end and bias
- **CTLE codes 1 and 2 gave the same boost.** ngspice is case-insensitive: the decoder's internal node
  `b1` was the port `B1`. Fix: internal nodes renamed.
- **CTLE tails saturated at slow (Vce 0.13 V).** The cascodes' base current (β ≈ 300 at 105 °C)
  pulled a 25 µA VCASC divider down by 0.2 V. Fix: a 156 µA divider.
- **Boost steps bunched at the low codes, 8 dB jump from code 6 to 7.** Binary parallel branches are
  linear in conductance, not in dB. Fix: seven thermometer branches with a decoder in each stage.
- **bias's VCC-domain pMOS over 1.32 V in idle.** The line is clamped low and the helper's base-emitter
  junction pulls the collector node to about 0.5 V. Fix: a protect pMOS in its own well.
- **Block runs with bias and one latch found no DC point** (first cut: NaN in the HBT thermal node,
  "timestep too small" at bias's VH follower), though bias alone, and bias with the front end,
  converged. Stop-gap of the first landing: an ideal stand-in for the IB reference in the lane
  script's single-block runs. Cause and fix in the next note.
- **No DC point for bias with one latch: the cause (L10).** Under an ideal IREF sink nothing bounded the
  IREF pin from below: Newton and the stepping methods drove it (a diode-connected sg13_lv pMOS only)
  far negative, the MOS model returned NaN, and the first HBT thermal node reported it. Fix: a clamp
  junction on IREF (an npn13G2 emitter on IREF, base and collector on VSS), reverse-biased by
  0.3–0.6 V in operation. bias with one cml_latch and bias with clk_buf now converge at `.op` with no
  options at typ, slow and fast; the lane script's clk_buf and cml_dff runs use the real bias (hand
  runs: 15 of 15; before, cml_dff 0 of 4 at typ). The kit's dantenna diode as the clamp stalled the
  power-up ramp at 83 ps (time step 4e-17 s) and was dropped; `.nodeset`s in the leaf also gave a DC
  point but break every run that starts from zero (`uic`, the lane deck) and are not used.
- **bias's reference diode at 1.71 V Vce at fast** (old bias, `.op`): its collector sat on the loop
  node, a helper's Vbe above the line. Fix: 1.6 kΩ in series with its collector (Vce ≈ 0.85 V).
- **DAC references 83–89 µA at slow** through pMOS pass switches with |Vgs| ≈ 0.45 V. Fix: nMOS pass
  switches on IDLEB (98.6 µA slow, 100.0 µA typ).
- **The lines took about 15 ns to settle after the supply ramp**: slow gate lines (1 µm mirrors, 50 µA
  masters charging eleven copies, uncompensated dividers). Fix: 0.5 µm mirrors and a capacitively
  compensated divider: 5.3 ns typ, 6.0 slow, 4.6 fast (bias bench). A 0.3 µm version settled in 2.7 ns
  but spread the line voltages over the corners and gave 75–87 µA references. **Still open:** under
  3 ns; the DAC reference nodes take more than 15 ns (idac's reference diode drives about 3 pF of unit
  gates); on the ramp the sink cascodes and reference diodes reach 1.65–1.70 V at fast and, entering
  idle, the IBL/IBD reference diodes 1.71 V for some ns (node C keeps its charge): a discharge path in
  idle and a gentler start are for the stress bench (to come with the drawn first-tap loop).
- **idac: cascodes held only by leakage at code 0 (L1).** Fix: a bleed nMOS (1/50 of the reference
  diode) on each output, about 1.87 µA, off in idle; both outputs gain the same constant, so the LSB
  and IOUTP − IOUTN are unchanged (unit 24: LSB 24.47 µA, DNL 0.003, INL 0.032 LSB, typ, nominal).
- **CTLE cascodes and tails short of Vce under signal (L4).** First cut at slow, 400 mVppd PRBS7 at the
  pads: 0.135 V on stage 2's cascode. Causes: 0.22 V of tail resistor plus tail plus cascode under
  emitters that follow the input down, and stage 1's DC gain at low codes (+6.6 dB a stage), which
  made stage 2's input swing more than the pads. Fix: pair at 0.5 mA a unit (6 instances a side,
  emitters 65 mV higher), loads 3 % less drop, a stiffer cascode divider, and stage 1 held at code
  4 or more by the parent (so its DC gain is at most about 0 dB): smallest Vce 0.32 V at slow at codes
  0, 3 and 7 (hand transient through the bench channel, 140 bits). The code table moved up at the low
  end (slow: 6.3 … 21.2 dB; first cut 1.9 … 21.6 dB). A sharp-edged 400 mVppd at the pads saturates
  stage 2 at every code whatever the tails do; the pads never carry that behind the channel, so the
  check drives through the bench channel.
- **The CTLE's offset at code 0 (L3).** Measured by the offset bench (30 samples, typ): σ 16.0 mV at
  code 0, 8.7 at code 3, 6.5 at code 7 at SUM. Cause: stage 1's tail mismatch (about 1 % of its 0.6 V
  load drop) times stage 2's DC gain at code 0 (about 2.6), and stage 1's pair offset times the same.
  The kit's mismatch is 10 % of area per instance whatever its size (it also scales the emitter
  resistance), so only more instances help: pair 2 → 6 and tails 3 → 6 instances a side (attempt 1),
  the trim unit 8 → 16 µA (attempt 2, range ±54 mV). Attempt 3: stage 2's degeneration at codes
  0–3 raised (126/189/249/308 → 250/280/310/340 Ω): σ at SUM at code 0 fell from 14.4 to 9.3 mV
  (reduced offset bench, 15 samples, typ), but the ctle bench at slow then found no operating point
  in 30 minutes, so the boost table could not be shown and the change was taken back. About 7 mV of
  σ at SUM does not come from the CTLE (gm_summer and the trim DAC at zero trim). Still open: goal
  trim_cover_sigma (3.35 against 5).
## First-tap loop
- **ch_cell gain too low** (12 dB at 42 GHz with RF = 500 Ω, R1 = 300 Ω). Fix: RF = 1.2 kΩ, R1 = 400 Ω:
  18.7 dB and 24 GHz at typ (hand run into a ch_cell load).
- **Latency range too short.** A 1 mA / 300 Ω CML chain gave only 4–5 ps a tap (26–45 ps in all): the
  npn13G2 is too fast. Fix: RC-limited chain cells (0.5 mA, 600 Ω, about 24 fF of MIM a side), about
  17 ps a tap, with edges about three times that, which keeps the interpolation smooth.
- **Largest latency step just over target** (3.59 ps typ, 4.24 ps slow): segment 0 was 19 ps (tap 0 is
  lim_amp's sharper edge) and segment 6 was 14 ps (cell 7 has no load after it). Fix: more MIM on
  cells 1 and 7; now 2.84 ps at typ (loop bench).
- **gm_summer gain 0.64 V/V** from the small devices' re and rb. Fix: degeneration 125 → 90 Ω, 0.78 V/V.
- **DC point failed for a few latency codes.** An unselected tap's pin and cascode emitter were held
  only by leakage. Fix: a 2 µA bleed on each lat_dac output. The tap DAC at code 0 leaves the tap
  cascode the same way: a bleed in idac is still to come.
- **LAT codes 56–63 repeated code 56, and the range sat low at fast** (design review of the lean
  lane, U4). Fix: a ninth tap, a lead cell before tap 0 and slightly slower cells; section "Every
  latency code distinct" below.
- **Still open:** lim_amp's output swings 0.2–0.24 V single-ended, not 0.3 V (the feedback resistor
  loads it); above the 0.15 V that CML inputs need.

## CML retimers, dividers and tree
- **Latch stack:** a VCAS cascode under the clock pair does not fit at 2.375–2.625 V. The clock pair
  now acts as the tail's cascode, with an always-on bleed resistor for zero current; Vce ≤ 1.33 V in
  mission and idle at all corners (operating points). A deviation from the review's fix F6, recorded
  in the review table (`doc/design_review.rst`).
- **Transient stalls** ("timestep too small" on a master transistor): VBIC self-heating with sharp
  PWL corners or a 5–10 ps maximum step. Fix: 2 ps RC on ideal sources and a maximum step of 4 ps in
  the tree bench; the lane decks use 2 ps.
- **err_preamp dump cascode at 1.73–1.83 V (fast).** Fix: two stacked cascodes, upper base at
  0.8·VCC; now ≤ 1.37 V.
- **Latch divider sag of 0.14 V at slow** with 0.5 mA followers. Fix: divider current about a tenth of
  the follower current.
- **err_preamp's threshold short of the ones' level (L2).** Simulated full scale 89.0 mV at typ (the
  file's comment said 105 mV) against h0 ≈ 200 mV at CTLE code 3: the mV per µA and the 5 µA DAC were
  sized for the old CTLE code, and the old first stage's linearity hung on its tail. Fix: the DAC's
  two outputs are the first stage's emitter currents (ITHP from one emitter, ITHN split in half onto
  both by a matched cascode pair), so the emitters differ by exactly ITHP and the threshold is
  ITHP·RE/2 with the pair balanced at every code; unit 16 µA. Full scale 426 / 458 / 398 mV
  (typ / slow / fast), INL ≤ 1.8 mV, delay 5–8 ps behind lim_amp (hand runs, ideal stand-in for bias).
- **`wrdata` failed on a vector named `le`** (a nutmeg operator): renamed.
- **Latch tails short of Vce cold (the design review of the lean lane, U5).** Two stacked Vbe under a
  clock referenced to VCC, each larger cold, with VCC 5 % low: on the lane's bias the tree's smallest
  latch-tail Vce at slow_cold was 0.243 V (FF_D, FF_E and the first divider, on the CK net, where the
  clock sides cross; the tree bench's deck on the old netlist, 2026-12-22), 0.466 V at slow, 0.479 V
  at typ (the hand run with the ideal bias stand-in had 0.200 V, on the C1 net). Fix: each clock net's cml_ckfol makes that net's tail line IBT, 0.1 V under IBD (a 0.1 mA sink
  on IB over 2.41 kΩ, through 900 Ω from IB, MIM-decoupled), and the net's latches take 100 mV tail
  emitter drops on it (cml_latch `vre` = 0.1 V), so their tails gain 0.1 V: one sink, two resistors
  and a MIM per net, nothing per latch. Tree bench (signoff sim, 2026-12-22): smallest latch-tail Vce
  **0.352 V** at slow_cold, 0.598 V slow, 0.592 V typ, 0.619 V fast; largest npn13G2 Vce 1.263 V at
  slow_cold, 1.204 V typ, 1.225 V fast, 1.544 V at ff, bcs, 2.625 V, 105 °C (K1's tail on the power-up
  ramp), all ≤ 1.6 V.
  Attempt 1 (not kept): a 0.5 mA sink through 200 Ω (a copy of bias's reference) gave 0.370 V at
  slow_cold (the deck from its DC point, 16 ns), but it loaded bias's IBD line with 2 mA: IBD fell by 21 mV at slow_cold (1.093 to
  1.072 V), every tail on IBD with it, as bias's IBD helper has only 0.1 V of Vce there (VH 1.20 V,
  IBD 1.09 V; bias's own, noted for its designer). With a 0.1 mA sink IBD falls by 5 mV (1.093 to
  1.088 V). With 1 kΩ the line sat 110 mV under IB (the base currents and the sink's own add about
  10 mV) and the latches' tail currents were about 10 % low (K1's swing 276 mV at typ): 900 Ω now.
  What it moved (same deck, old / new netlist, 2026-12-22): slow_cold tree power 59.6 / 59.0 mW,
  smallest latch swing 291.6 / 284.6 mV (K1), lines after K1 rises 23.2–23.7 / 26.1–26.4 ps; slow
  64.5 / 60.5 mW, 305.3 / 276.3 mV (K1), 33.4–34.3 / 34.3–35.1 ps. K1's swing is smallest at slow
  (276 mV against the 150 mV that a CML input and lvl_shift need); the lines still change long
  before K1 falls (the CMOS side samples there, 400 ps later). Every latch now needs its net's IBT:
  the lane script's block runs (FF_D, FF_E and the first divider on the CK net) take it from their
  cml_ckfol; the error slicer's design deck (benches/err.sp, whose decision runs already stop on the
  lean tree) still hangs FF_E on IBD, where its tails would carry twice their current: to be wired
  to a cml_ckfol when that deck is run again.
- **The lane bench stopped at its aperture run with the tails' line** ("cml_dff's window of right
  phases reaches across the data crossing (1.0 to 0.0 ps): wrong at 0.5 ps", lane bench, typ,
  2026-12-22). Cause: FF_D's decision point moved by about 1 ps (window 0.0–99.5 ps before), and the
  run then retimed right at 0.0 and 1.0 ps and wrong only at 0.5 ps, so the widest window of right
  phases, taken round the circle from the first failure, ended at 0.0 ps and the script's test
  (window's ends on both sides of the crossing) read it as a flop that samples the crossing. Fix:
  the window counts as across only if it reaches past the crossing by more than two fine steps
  (1 ps) on both sides, and the window's centre is taken within the eye (a window starting just
  before the crossing is read in the next eye); a flop that samples the crossing gives a window that
  runs tens of ps past it. At slow the same run failed at 99.0 ps only (right at 98.5 and 99.5 ps).
  The window is then 1.0–100.0 ps at typ, −0.5–98.5 ps at slow, the answer 50.5 / 49.0 ps (was
  49.75 / 49.50 ps). The lane bench at typ then
  ran through (signoff sim, 2026-12-22, schematic, the tails' line and the legal sizes): PRBS7
  165 bits error-free, SUM eye 199.3 mV / 0.810 UI, 18.51 pJ/bit, tap 23 codes, agreement 2.35 %
  (the README's run: 165, 202.2 mV / 0.810 UI, 18.5 pJ/bit, 22, 2.4 %); the whole-lane deck 404 CPU-s
  for 306 bits, 1.32 CPU-s a bit on a lightly loaded machine. At slow (signoff sim, 2026-12-22, after
  the second change of the test): PRBS7 176 bits error-free, SUM eye 225.0 mV / 0.846 UI,
  16.07 pJ/bit, tap 15 codes, agreement 4.72 % (the README's run: 165, 225.1 mV / 0.846 UI, 15,
  4.8 %), FF_D's aperture answer 49.0 ps; the whole-lane deck 373 CPU-s, 1.22 CPU-s a bit. fast was
  not rerun.
- **cml_ckfol's cascodes at 1.60 V on the power-up ramp (fast).** The tree bench now starts from zero
  (below), and the C1 net's follower-tail cascode reached 1.602 V at 0.27 ns: the VCAS divider's
  6 × 6 µm MIM to VSS made VCAS lag VCC by about 1 ns, so the cascodes' bases were low while the
  followers' emitters rose with VCC. Fix: a MIM from VCC to VCAS in the divider's inverse ratio
  (8 × 8 µm against 6 × 6 µm, as bias compensates its divider): largest Vce 1.225 V at fast.
- **The tree deck had no DC point at slow (ss, wcs, 105 °C)**, on the lane's bias and also with the old
  netlist and with the options and node sets of the loop and ctle decks (gmin and source stepping
  and the transient op failed; a thermal node of bias's IREF clamp went NaN first); at slow_cold,
  typ and fast the op was found. Fix: the deck starts from zero as the lane deck does (supplies,
  IREF and the sources' DC level ramp up in 200 ps, `uic`, KLU and the lane's tolerances) and judges
  from 6 ns, after bias has settled; the tail Vce and swing are read from 6 ns on (the power-up ramp
  belongs to the stress bench), the largest Vce over the whole run. 20 ns, about 55–70 s a corner
  (the DC-point deck took 134 s for 16 ns at slow_cold). The ideal bias stand-in is gone: the tree
  bench runs on the real bias at every corner.
- **Sizes outside the kit's rules (the first landing's review, L8; the lean lane's review, U6).**
  cml_tree's K1 latch (it = 2 mA) had loads of rppd w = 1 µm, l = 0.311 µm (under Rppd.e's 0.50 µm)
  carrying 2 mA (over 1.2 mA/µm); the load formula was illegal for any tail above 1.51 mA (length)
  or 1.2 mA (current). Fix: cml_latch's loads are rppd w = max(1 µm, it / 0.8 mA), l from the same
  0.3 V / it, so no tail gives l under 0.895 µm (1.187 µm above 0.8 mA) or more than 0.8 mA/µm at
  typ; its emitter resistor (and cml_ckfol's) w = max(2 µm, 200 Ω·µm / R), l ≥ 0.506 µm. K1's loads
  are now 2.5 × 1.187 µm (150 Ω); FF_D's and FF_E's 1.25 × 1.187 µm (300 Ω, 1.222 mA at most at
  fast with its edges, 0.98 mA/µm; 1.22 mA/µm in w = 1 µm before). clk_buf's stage-1 loads were
  1.54 mA in w = 1 µm (l = 0.5 µm): now w = 2 µm, l = 1.27 µm (199 Ω as before): clk_buf's insertion
  delay 10.41 → 10.44 ps, swing 604.6 mVppd both, stage-1 swing 295.2 → 296.1 mV (clk_buf with the CK
  net's followers on the lane's bias, typ, signoff sim of a copy deck, 2026-12-22).
- **The size check of every rppd and rhigh** in term, ctle_stage, gm_summer, ch_cell, err_preamp,
  cml_latch, cml_ckfol, clk_buf, idac, idac7, bias and the tree's parents (lvl_shift, cmos_div4,
  cmos_deser4, latency and lat_dac are checked by their designers). The kit's rules (IHP SG13G2 layout
  rules, Rppd.a, Rppd.e, Rhi.a, Rhi.f; the process specification, sections 2.8 and 2.9): rppd w ≥
  0.50 µm, l ≥ 0.50 µm (SalBlock length), current ≤ 1.2 mA per µm of width (IMRPPD, 11 years at
  105 °C); rhigh w ≥ 0.50 µm, l ≥ 0.50 µm, ≤ 0.6 mA/µm (IMRHIGH). No leaf of the list uses rhigh;
  idac and idac7 have no resistor. Current: the largest through each resistor at fast (ff, bcs,
  1.26 / 2.625 V, −40 °C: bcs rppd 234 Ω/sq, the largest tail currents), from operating points of
  rx_front with clk_buf (inputs at rest, and 0.4 V differential DC at the pads and at clk_buf's
  input, which switches every stage fully to one side, at CTLE codes 0 and 7) and, for the tree's
  leaves, over the tree bench's transient from 6 ns (signoff sim of copy decks on this round's
  netlists, 2026-12-22). R at typ (260 Ω/sq).
  Illegal before this round: cml_latch's loads at it = 2 mA (K1) and at 1 mA (1.22 mA/µm with
  the edges at fast), and clk_buf's stage-1 loads; everything else was legal and is unchanged. Every
  row below is legal.

  | leaf (rppd) | resistors | w (µm) | l (µm) | R typ (Ω) | largest I (mA) | I / w (mA/µm) | legal: w ≥ 0.50, l ≥ 0.50 µm, I / w ≤ 1.2 mA/µm |
  |---|---|---|---|---|---|---|---|
  | term | XRTN, XRTP | 10 | 1.65 | 50 | 4.39 | 0.44 | yes |
  | term | XRV1 | 1 | 10.06 | 2670 | 0.27 | 0.27 | yes |
  | term | XRV2 | 1 | 30.7 | 8004 | 0.27 | 0.27 | yes |
  | ctle_stage | XR1A, XR1B | 1 | 0.98 | 323 | 0.56 | 0.56 | yes |
  | ctle_stage | XR1A, XR1B | 2 | 0.98 | 162 | 0.00 | 0.00 | yes |
  | ctle_stage | XR2A, XR2B | 0.5 | 1.01 | 659 | 0.27 | 0.55 | yes |
  | ctle_stage | XR2A, XR2B | 1 | 1.01 | 331 | 0.00 | 0.00 | yes |
  | ctle_stage | XR3A, XR3B | 0.5 | 1.87 | 1101 | 0.17 | 0.33 | yes |
  | ctle_stage | XR3A, XR3B | 1 | 1.87 | 553 | 0.00 | 0.00 | yes |
  | ctle_stage | XRF | 0.5 | 2.02 | 1178 | 0.34 | 0.69 | yes |
  | ctle_stage | XRF | 1 | 2.02 | 592 | 0.71 | 0.71 | yes |
  | ctle_stage | XR4A, XR4B | 0.5 | 2.74 | 1548 | 0.12 | 0.24 | yes |
  | ctle_stage | XR4A, XR4B | 1 | 2.74 | 778 | 0.00 | 0.00 | yes |
  | ctle_stage | XRTNA … XRTPF (12) | 2 | 2.81 | 399 | 0.53 | 0.27 | yes |
  | ctle_stage | XR5A, XR5B | 0.5 | 3.7 | 2041 | 0.09 | 0.18 | yes |
  | ctle_stage | XR5A, XR5B | 1 | 3.7 | 1026 | 0.18 | 0.18 | yes |
  | ctle_stage | XR6A, XR6B | 0.5 | 4.71 | 2560 | 0.07 | 0.14 | yes |
  | ctle_stage | XR6A, XR6B | 1 | 4.71 | 1287 | 0.14 | 0.14 | yes |
  | ctle_stage | XR7A, XR7B | 0.5 | 5.94 | 3192 | 0.06 | 0.12 | yes |
  | ctle_stage | XR7A, XR7B | 1 | 5.94 | 1605 | 0.11 | 0.11 | yes |
  | ctle_stage | XRC1 | 0.5 | 6.34 | 3398 | 0.36 | 0.71 | yes |
  | ctle_stage | XRLN, XRLP | 8.5 | 6.35 | 202 | 4.85 | 0.57 | yes |
  | ctle_stage | XRC2 | 0.5 | 9.07 | 4800 | 0.35 | 0.71 | yes |
  | gm_summer | XRCM | 15 | 0.5 | 13 | 4.20 | 0.28 | yes |
  | gm_summer | XRTN, XRTP | 4 | 1.284 | 101 | 2.04 | 0.51 | yes |
  | gm_summer | XRDG | 4 | 1.409 | 109 | 2.04 | 0.51 | yes |
  | gm_summer | XRLN, XRLP | 8 | 1.595 | 61 | 4.09 | 0.51 | yes |
  | gm_summer | XRD2 | 2 | 8.725 | 1166 | 0.46 | 0.23 | yes |
  | gm_summer | XRD1 | 2 | 9.455 | 1260 | 0.46 | 0.23 | yes |
  | gm_summer | XRD3 | 2 | 29.64 | 3877 | 0.46 | 0.23 | yes |
  | ch_cell | XRC1, XRC2 | 2 | 0.895 | 151 | 1.90 | 0.95 | yes |
  | ch_cell | XRT1, XRT2 | 4 | 1.284 | 101 | 2.04 | 0.51 | yes |
  | ch_cell | XRX1, XRX2 | 2 | 2.84 | 403 | 1.56 | 0.78 | yes |
  | ch_cell | XRF1, XRF2 | 1 | 4.397 | 1206 | 0.46 | 0.46 | yes |
  | ch_cell | XRD1 | 1 | 38.6 | 10046 | 0.12 | 0.12 | yes |
  | ch_cell | XRD2 | 1 | 58.1 | 15086 | 0.12 | 0.12 | yes |
  | err_preamp | XRKB | 1 | 1.7 | 509 | 0.00 | 0.00 | yes |
  | err_preamp | XRL2N, XRL2P | 2 | 2.062 | 302 | 1.03 | 0.51 | yes |
  | err_preamp | XRL1N, XRL1P, XRN1, XRN2 | 2 | 2.84 | 403 | 0.80 | 0.40 | yes |
  | err_preamp | XRT3 | 4 | 2.84 | 202 | 1.03 | 0.26 | yes |
  | err_preamp | XRCM | 4 | 4.366 | 301 | 0.97 | 0.24 | yes |
  | err_preamp | XRE | 2 | 4.786 | 655 | 0.31 | 0.16 | yes |
  | err_preamp | XRV1 | 0.5 | 11.67 | 6136 | 0.18 | 0.36 | yes |
  | err_preamp | XRV2 | 0.5 | 19.3 | 10057 | 0.18 | 0.36 | yes |
  | cml_latch | XRE | 2 | 0.506 | 101 | 1.09 | 0.54 | yes |
  | cml_latch | XRE | 4 | 0.506 | 50 | 2.18 | 0.55 | yes |
  | cml_latch | XRE | 2 | 0.756 | 133 | 0.88 | 0.44 | yes |
  | cml_latch | XRLN, XRLP | 1 | 1.187 | 377 | 0.99 | 0.99 | yes |
  | cml_latch | XRLN, XRLP | 1.25 | 1.187 | 302 | 1.22 | 0.98 | yes |
  | cml_latch | XRLN, XRLP | 2.5 | 1.187 | 151 | 2.14 | 0.86 | yes |
  | cml_latch | XRE | 2 | 1.284 | 201 | 0.55 | 0.27 | yes |
  | cml_latch | XRE | 2 | 1.785 | 266 | 0.44 | 0.22 | yes |
  | cml_latch | XRLN, XRLP | 1 | 2.062 | 603 | 0.60 | 0.60 | yes |
  | cml_latch | XRLN, XRLP | 1 | 2.646 | 754 | 0.51 | 0.51 | yes |
  | cml_latch | XRE | 2 | 2.662 | 380 | 0.34 | 0.17 | yes |
  | cml_latch | XRLN, XRLP | 1 | 3.619 | 1005 | 0.38 | 0.38 | yes |
  | cml_latch | XRE | 2 | 4.535 | 623 | 0.23 | 0.11 | yes |
  | cml_latch | XRLN, XRLP | 1 | 5.564 | 1508 | 0.25 | 0.25 | yes |
  | cml_latch | XRB | 0.5 | 140 | 72077 | 0.01 | 0.03 | yes |
  | cml_ckfol | XRE5, XRE6 | 2 | 0.765 | 134 | 1.53 | 0.76 | yes |
  | cml_ckfol | XRE5, XRE6 | 2 | 1.729 | 259 | 0.83 | 0.41 | yes |
  | cml_ckfol | XRE5, XRE6 | 2 | 1.855 | 275 | 0.70 | 0.35 | yes |
  | cml_ckfol | XRE5, XRE6 | 2 | 2.84 | 403 | 0.51 | 0.26 | yes |
  | cml_ckfol | XRT | 1 | 3.23 | 905 | 0.13 | 0.13 | yes |
  | cml_ckfol | XRS | 1 | 9.12 | 2427 | 0.11 | 0.11 | yes |
  | cml_ckfol | XRV1 | 0.5 | 11.635 | 6118 | 0.17 | 0.35 | yes |
  | cml_ckfol | XRV2 | 0.5 | 20.803 | 10829 | 0.17 | 0.34 | yes |
  | cml_ckfol | XRV1 | 0.5 | 21.949 | 11418 | 0.09 | 0.19 | yes |
  | cml_ckfol | XRV1 | 0.5 | 25.106 | 13041 | 0.08 | 0.16 | yes |
  | cml_ckfol | XRV1 | 0.5 | 35.21 | 18232 | 0.06 | 0.12 | yes |
  | cml_ckfol | XRV2 | 0.5 | 39.139 | 20251 | 0.09 | 0.18 | yes |
  | cml_ckfol | XRV2 | 0.5 | 44.753 | 23135 | 0.08 | 0.16 | yes |
  | cml_ckfol | XRV2 | 0.5 | 62.715 | 32365 | 0.06 | 0.11 | yes |
  | clk_buf | XRE2 | 2 | 0.5 | 100 | 2.03 | 1.02 | yes |
  | clk_buf | XRE1 | 2 | 0.76 | 134 | 1.53 | 0.77 | yes |
  | clk_buf | XRL2N, XRL2P | 2 | 0.88 | 149 | 2.01 | 1.01 | yes |
  | clk_buf | XRL1N, XRL1P | 2 | 1.27 | 200 | 1.52 | 0.76 | yes |
  | clk_buf | XRT1, XRT2 | 10 | 1.67 | 50 | 4.34 | 0.43 | yes |
  | clk_buf | XRV1 | 0.5 | 10.45 | 5510 | 0.19 | 0.38 | yes |
  | clk_buf | XRM1 | 0.5 | 15.6 | 8156 | 0.06 | 0.11 | yes |
  | clk_buf | XRV2 | 0.5 | 18.7 | 9749 | 0.19 | 0.38 | yes |
  | clk_buf | XRM2 | 0.5 | 82.4 | 42480 | 0.06 | 0.12 | yes |
  | bias | XRDIBC, XRDIBD, XRDIBL | 2 | 2.81 | 399 | 0.54 | 0.27 | yes |
  | bias | XRQIBC, XRQIBD, XRQIBL | 1 | 5.95 | 1608 | 0.53 | 0.53 | yes |
  | bias | XRD1 | 0.5 | 39.1 | 20231 | 0.01 | 0.02 | yes |
  | bias | XRPIBC, XRPIBD, XRPIBL | 0.5 | 78.4 | 40425 | 0.03 | 0.06 | yes |
  | bias | XRD3, XRVH | 0.5 | 117.7 | 60618 | 0.03 | 0.06 | yes |
  | bias | XRD2 | 0.5 | 157 | 80812 | 0.01 | 0.02 | yes |
  | bias | XRD4 | 0.5 | 176.7 | 90934 | 0.01 | 0.02 | yes |


## Level shifter and CMOS 1:4
- **The K1 shifter started switching only after about 6 ns.** A 0.3 pF cap on a 24 kΩ VCAS divider
  settled too slowly. Fix: a compensated divider (30 fF to VSS, 45 fF to VCC), which also cut the
  cascode's Vce on a 1 ns VCC ramp from 1.87 V to 1.20 V.
- **80 ps of hold into the output register at typ.** The ÷4 delay is close to half a 1.25 GHz period,
  so CKW fell just as the shift register updated. Fix: latches between shift and output registers.
- **A node kicked to 1.50 V at fast** in a series pMOS stack of the output stage. Fix: no stacks.
- **0.11 mA idle current from VDD** through the nMOS pair when the mirror output was clamped low. Fix:
  swapped the pair and hold the mirror output high.
- **Still open:** CMOS flop internal nodes overshoot VDD on clock edges (1.38 V at fast before the
  2026-12-22 back end; see the back end at the crossed corners below for today's figures). The
  stress bench (not built yet) will judge it.

## Measurement code
- **SUM delay off by two PRBS7 periods.** The PRBS7 correlation peak repeats every 127 UI and the
  largest copy was picked. Fix: the earliest lobe within 80 % of the peak.

## Control logic (lane_ctrl)
- **Tap not dumped for one word on entering OFFSET_CAL** (bench case tap_off_at_cal): the registered
  code output used the tap enable's old value. Fix: it takes the enable's next value.
- **WAIT_SIGNAL never left after a calibration that timed out on a live input**: the signal
  threshold came from the last quiet-input check, which had seen the live input. Fix: the no-hit
  code of the last check that found the input quiet (floor of 4 codes).
- **A CTLE code written during IDLE would not rerun the offset calibration** (found by reading):
  the change detector tracked the code in every state. Fix: it holds in IDLE and WAKE.
- **An incomplete `always_comb` passed the latch check**: Yosys with read_slang makes a
  combinational loop, not a latch cell. Fix: `check -assert` after synthesis (a deliberately
  latched test module then fails; lane_ctrl passes).
- **A declaration after its use** was accepted by Verilator and refused by slang. Fix: moved up;
  both tools run in the logic bench.
- **Depth of the PRBS checker** (compare, 32-bit popcount, sums, counter in one path: 54 generic
  levels). Fix: compare registered, judged a word later, counted a word after that; likewise the
  offset calibration's popcount. A clear or re-arm kills the words in flight (a word judged before
  a clear was counted after it: 32 bits compared on a dead lane).
- **The first code of a good run of latency codes was scored with the tap still off**: after codes
  where the ISI was beyond the tap, LMS at the fine step took about 100 words to pull the tap back.
  Fix: each LMS run starts with 32 words at half a code a step.
- **The latency pick followed the noise of a flat score (F8).** The link model at typ scored every
  code from 13 to 63 (53–143 ps) at 0–12 hits over 256 words; a tolerance of 2 hits broke the flat
  region into short runs and the pick landed on 17, 23, 29, 31 or 54 with the seed (the centre, 38,
  is 104.9 ps). Some codes stand out in every seed, so a larger tolerance alone was not enough.
  Fix: 1024 score words, "fewest" = within min + max(24, min/2), gaps of up to 3 codes bridged;
  the model then picks 37 or 38 with every seed tried (8). Training from reset to MISSION grew from
  26 695 to 75 847 words.

## Link model
- **15 000 bits/s on the first run.** The CTLE's low-frequency shelf makes the SUM pulse 440+ UI long.
  Fix: exact pattern tables over the first 32 UI only, the tail once a bit by a quadratic fit per
  8-UI group. Now about 0.44e6 bits per CPU-second (loaded machine); the target of 1e6 is still open
  (the tail groups cost about 1 µs a bit).
- **h1 by correlation read 29.2 mV for a known 30 mV** (PRBS31 over 2e4 bits leaks h0). Fix: joint
  least squares on 1, s_n, s_n−1, s_n−2, s_n+1.
- **Codes trained at one clock phase were judged at another** (residual h1 −25.5 mV instead of
  +5.7 mV): the clock moved to the new eye centre after the last training. Fix: a move of more than
  0.03 UI trains again; the phase trained at is kept after the last pass.
- **Compression as a tanh let SUM reach 400 mV** where rx_front clips at 231 mV (DC sweep). Fix:
  u/(1+|u|^6)^(1/6), within 4 mV of the measured DC curve.
- **With the old 5 µA threshold DAC the threshold pinned at code 63** (114 mV at typ against a ones'
  level of about 200 mV) and the tap over-trained (residual h1 −29 mV): the model's view of L2, fixed
  by the 16 µA unit.
- **The interface's CSV files have commas; the project's table reader splits at blanks.** Fix: a CSV
  reader in link.cpp.
- **The mission code leaves the tap nearly idle at slow.** The choice (`benches/choose_mission.py`,
  block runs at slow, typ and fast, 2026-12-20) found codes 0 and 3–7 outside 0 < h1 within the tap's
  range at some corner (code 3: h1 −10.6 mV at slow; code 0: 106–134 mV at typ and fast against an
  89–91 mV range), and of codes 1 and 2 the wider slow margin at code 2 (0.663 against 0.566 UI,
  2e5 bits). At code 2 the h1 at the pulse peak spreads from 9 mV (slow) to 56 mV (fast) because the
  CTLE's boost moves with the corner, and at slow SS-LMS trains the tap to 0: the lane meets its
  margins there on the CTLE alone, and row dfe_in_use (tap ≥ 8 at every corner) stays open. A CTLE
  whose boost tracks the corner less would let one code leave a middle h1 everywhere.

## Offset bench
- **One operating point a code costs about 5 s**, plus 3 s a `reset` (71 000 lines with the mismatch
  libraries). Fix: codes as DC sources changed by `alter`, no reset; `.option noopiter`. A DC sweep of
  the codes fell back to gmin stepping at every step that switched the DACs' logic, and a stepped
  transient had not settled after 0.3 ns (slow gate lines and thermal nodes): neither is used.
- **The first trim search predicted the wrong code** from a saturated decision (≈ 220 mV). Fix: only
  decisions within 150 mV are read as linear, and a bracket is kept.
- **A failed operating point was read as SUM = 0** (one sample of 20, "timestep too small" after the
  ops before it; alone it converged): the failure test let it through and gave a wrong trimmed
  offset. Fix: each op sets sentinel values first and a non-finite result ends the run with an error.
- **After trim, SUM sits at lim_amp's own threshold** (σ 4.25 mV, two instances a side in its first
  stage), so the absolute SUM level after trim read up to 9.5 mV while the residual against the
  decision was at most 1.95 mV.
- **Operating points of the offset bench still failed (4 of 30 samples at typ, second attempt).**
  Cause: each gmin step gets 50 Newton iterations by default; at some codes the npn13G2 thermal
  nodes converge slowly ("temperature limiting function received NaN"), the step runs out, source
  stepping follows (about 5 CPU-minutes, fails) and then the transient op ("timestep too small").
  Not the ops before it: a failing op failed the same alone in a fresh session, and solved with 150
  or 500 iterations a step to the same SUM. Fix (attempt 2): a fresh circuit (`reset`, mismatch kept)
  before each op, ngspice's own fall-backs off (`optran 0 1 0 0 10u 0`: its transient op can end
  "successfully" on a state that is not a DC solution), and a ladder of iteration limits 150 then
  500, each op behind placeholder values. Hand run at typ, 30 samples, 7-bit trim: 28 ended, but 2
  of them needed the second rung (the first rung's failure still prints ngspice's error line, which
  voids the sample) and one failed both; so the rows stay unmeasured by the sign-off. The deck's own
  figures over the 25 clean samples: trimmed at most 1.79 mV, σ 9.35 mV, trim range 108.1 mV
  (11.6 σ). Next (attempt 3, not done): reach each code by a DC sweep continued from a solved code.
- **The trim range covered 3.4 σ (goal 5).** Fix: a 7-bit trim DAC (idac7, below), ±108 mV at the
  same LSB (1.55–1.86 mV at the middle step, hand run at typ).
- **A 127-unit steering trim DAC would draw 2 mA out of SUM at every code** (the 6-bit one 1 mA):
  SUM's common mode about 43 mV lower and 2.5 mW more. Fix: idac7 in sign-magnitude form draws only
  the difference |2c − 127| units (plus its bleeds) with the same transfer; codes 63 → 64 move one
  unit, so the middle step cannot go non-monotonic. Hand run of the DAC alone at typ, all 128 codes:
  30.01 µA a code, DNL and INL below 0.001 LSB.

## Lane script
- **No DC point for the whole lane.** Gmin stepping ran for over 10 minutes without an answer, with
  `itl1`, `rshunt` or the clock held by `.ic` alike: many latches and dividers sit balanced at DC
  under an AC-coupled clock. Fix: the lane deck starts from zero (`uic`) and ramps the supplies,
  IREF, the codes, and the DC levels of the TX and the clock source in 200 ps, to the common modes
  that the front-end and clk_buf runs measured. The 100 nF caps then hold about 0 V, as they do long
  after power-up; with its DC path at the TX, the pads settle in ns instead of the VCM divider's.
- **The lane takes about 15 ns to settle after the ramp** (supply current 50 mA at 10 ns, 72 mA at
  15 ns, 77 mA from 20 ns at typ): bias's dividers and decoupling start slowly. The first TX bit
  started at 10 ns and the eye and energy were measured from 20 ns; an energy averaged from 9.5 ns
  read 7 % low. Now the first TX bit starts at 3.6 ns and the eye and energy are measured from
  13.6 ns (supply current within 0.05 % of its final value at typ from 12 ns); the shift from 10 ns
  is two word periods, so the words fall on the same bits (L9: 16 % less CPU; a shift to 4 ns
  compared 187 and 196 bits at typ and slow instead of 192 and 200). Bias's start-up time is still open.
- **The channel delays the TX's DC ramp by its flight (3.5 ns)**: until it arrives the pads sit near
  0 V. Harmless once the TX starts later than the flight.
- **Run time.** The first whole-lane run at typ took 40 minutes for 35 ns. `reltol=3e-3` halved the
  front-end runs with the same SUM figures (eye, cursor, h1, lim_amp delay within 0.01 mV, 0.01 ps);
  KLU (usable once no DC point is solved) cut the lane deck by 27 %; its waveforms were compared with
  the default solver's over the first 2 ns only (same values), not over a whole run.
- **Balanced clocks at the DC point.** A sine clock delayed by TD sits at its mean before TD, so every
  latch is balanced at the DC point. Fix: the block run sets the clock's time by its phase.
- **A `singular matrix` warning was taken for a failure.** ngspice recovers from it with gmin; the
  script now fails on errors, a non-zero exit or a time step too small only.
- **Run time (L9): no looser step has held yet.** The whole-lane deck spends 82 % of its time in device
  evaluation and 2.5 % in the linear solve, and the 2 ps maximum step sets almost every point, so
  the cost is the count of Newton iterations. Gear with a 5 ps maximum step cost 0.4× and matched the
  reference over the first 12.8 ns, but every run with a step above 2 ps stopped with "timestep too
  small" in the diode-connected npn13G2 of the 1.25 GHz clock's level shifter (`xlsk.xqdn`), at
  10–13 ns. The shifter is not the cause: alone (back-end deck) it runs with gear and 5 ps, a
  capacitor across its diodes left the failure time unchanged, and its nodes are static at the
  failure. Every failure falls on the first step after an edge of the 10 GHz clock, and it goes
  away with self-heating off in clk_buf and the CML latches only (a diagnostic, not a fix: the kit's
  model keeps self-heating): the NaN comes from the thermal node of an npn13G2 there, which ngspice
  names at the last device of the model's list. Gear with a 3 ps step ran to 14.5 ns at 0.7× the
  cost, within 2.8 mV of the reference SUM. The device and the mechanism are found since (section Third round,
  below). The reference costs 5.2 CPU-s a bit (CI rerun of the first landing); the target is 2.

## Crossed corners (`make crossed`, sweeps/crossed.toml; the locked corners are unchanged)
Corners: slow_cold (ss, wcs, 1.14/2.375 V, −40 °C), fast_hot_low (ff, bcs, 1.14/2.375 V, 105 °C),
ss_passives_bcs, ff_passives_wcs (the configuration says why each).
- **ctle bench at fast_hot_low: no operating point** (an HBT thermal node NaN at the first step; every
  fallback failed, stopped at 25 minutes). bias alone converges there. Open.
- **bias's DAC references at slow_cold: 89 µA (tap, threshold, trim) and 69 µA (latency)** against
  98 µA at slow: the nMOS pass switches (gate at VDD) have 0.66–0.69 V of drive and push the pMOS
  copies out of saturation. Fix proposed: a transmission gate in each line. Open.
- **CTLE tails at 0.265 V Vce at rest at slow_cold** (0.331 V at slow): VCASC is a VCC divider that
  does not follow Vbe cold. Open.
- **The loop bench was voided at ff_passives_wcs**: the feedback edge's crossings do not exist at the
  fastest codes (21 ps); the latencies themselves met the rows (21.4 / 145.9 ps, step 4.1 ps). Fix:
  those two measures are listed as may fail (the deck already guards them).
- Met where run: ctle boost 21.3 dB at slow_cold; loop 26.8 / 162.8 ps, step 3.7 ps at slow_cold;
  the CML tree and the back end carry their patterns with no error at slow_cold and fast_hot_low
  (back end also at ss_passives_bcs); bias starts in 4.8–5.8 ns at all four; the threshold DAC
  reaches 379–483 mV. Not run yet: listed in signoff/pending.
- **Again on the lean lane (2026-12-21 afternoon: `make crossed` and hand runs of the tree and
  back-end design decks).** Mended by the lean lane's changes: the ctle bench now finds its DC point
  at all four (boost 17.1–21.6 dB at code 7), and the loop bench runs at fast_hot_low (23.1–124.7 ps,
  step 2.27 ps). Still failing: the loop bench's reference run finds no DC point at slow_cold,
  ss_passives_bcs and ff_passives_wcs (rshunt 1e10 did not help at slow_cold); the CTLE tails rest
  at 0.266 V at slow_cold; the tree carries 160 bits right at slow_cold, fast_hot_low and
  ff_passives_wcs but finds no DC point at ss_passives_bcs, and its latch tails run at 0.200 V at
  slow_cold; the lean back end reads no word at slow_cold (CKW never crosses VDD/2: the sampled-flop
  back end is a regression there, the third round's static one ran), and after wake at fast_hot_low
  reads only 20 bits in the window (right). Listed in signoff/pending; not mended in the lean lane (U1, U5).
- **The back end at slow_cold: mended (2026-12-22)** by the attenuator-fed shifters and the copy
  phases gated from SCKP; the back end is now a bench of the crossed sweep (section: the back end at
  every corner, below).
- **The tree as a bench of the sweep (2026-12-22).** `benches/tree.sp` is now a sign-off deck (bench
  `tree` of `sweeps/crossed.toml`, post script `benches/tree_check.py`; rows tree_bits ≥ 127 and
  tree_tail_vce ≥ 0.3 V), on the lane's bias from a power-up ramp (no DC point at slow: CML
  retimers, dividers and tree). `signoff sim sweeps/crossed.toml tree --corner C`, schematic, with
  the tails' line (the design review of the lean lane, U5): line bits right 136 / 136 / 136 / 136 at
  slow_cold / fast_hot_low / ss_passives_bcs / ff_passives_wcs, 0 wrong; smallest latch-tail Vce
  **0.352** / 0.634 / 0.617 / 0.594 V; lines after K1 rises 26.1–26.4 / 24.8–25.2 / 31.4–32.0 /
  19.9–20.1 ps; largest npn13G2 Vce 1.263 / 1.307 / 1.272 / 1.242 V; smallest latch swing (K1)
  284.6 / 277.7 / 224.4 / 374.2 mV; tree power 59.0 / 70.1 / 60.5 / 82.3 mW. ss_passives_bcs, where
  the hand run of the old deck found no DC point, runs from the ramp (the old netlist too: 136 bits,
  0.501 V, K1's swing 263.5 mV). K1's swing falls most there (224 mV against 264 before): bias's IBD
  line sits at 0.955 V with its diode at 0.168 V instead of 0.2 V, and the big tails' 100 mV drops
  feel that twice as much as 200 mV drops did; still above the 150 mV that a CML input needs. The
  same deck at the locked corners (a copy of the configuration with typ, slow, fast and ff, bcs,
  2.625 V, 105 °C): 136 / 144 / 144 / 136 bits right, tails 0.592 / 0.598 / 0.619 / 0.870 V, largest
  Vce 1.204 / 1.282 / 1.225 / 1.544 V.

## Sign-off run of the first round (`.ci/run`, 2026-12-20 morning; figures recorded in 521b53c)
- **The typ lane bench ended on its own report.** After the whole lane had carried 191 bits with no
  error, the script stopped because E had sampled only 13 ones (E samples one bit in eight, and 300
  bits leave about 25 error samples): a report figure was written as a requirement. Fix: the hit
  rate is printed however few ones there are, with a note on how few.
- **The fast corner runs about four times slower than typ** since the first round's circuit changes:
  the front-end transients took 32 minutes against 8 at typ, the block runs 20 against 7, and the
  whole-lane deck does not end within the lane bench's limit. Cause not found yet (the first
  landing's fast deck ran at the typ pace). The bench's limit is 100 minutes so that CI ends within
  its 120; prbs7 and model_agreement at fast stay pending.
- **gm_summer's tails at 0.145 V Vce at slow under the lane's swing** (trained front-end run, SUM
  cursor 432 mVppd at CTLE code 2): the main pair's emitters follow the input down; L4's 0.3 V is not
  met there (CTLE 0.271 V, lim_amp 0.260 V at slow). Open.

## Second sign-off round of the control logic (2026-12-20, afternoon)
- **The fast corner ran four times slower: its trained offset code was the trim's end.** At fast the
  model trained OFS to 63 (the 6-bit end), where the trim DAC's IOUTN carries only its ~2 µA bleed;
  gm_summer's offset cascodes on that side then run starved, and at −40 °C the transient's Newton
  stalls on them (22 iterations a point, 1278 rejected points, steps of 0.01–0.04 ps with no node
  moving 1 µV): 20 bits of the front end took 1507 CPU-s against 78 at OFS 62 (hand runs of the lane
  script's front-end deck, fast). The sign-magnitude idac7 leaves one side on its bleed at every
  code, so it would have slowed every fast run. Fix: idac7's bleeds at about 20 µA a side (a
  keep-alive of the same size, drawn by resistors at gm_summer, ran 20 bits in 76 CPU-s; a 10 µA
  bleed was not enough). With it: 20 bits at fast, OFS 64, 101 CPU-s; at the end code 127 the run was
  still going after 4.3 CPU-minutes and was stopped (the trained code sits near the middle; the
  offset bench is DC). Still slow at fast and not explained: the ctle bench's operating point (717
  against 66 CPU-s at typ) and the front-end DC deck (1193 CPU-s, gmin stepping at many points).
- **The first tap trained to 0–1 codes at slow although h1 was 9–10 mV** (row dfe_in_use). Two
  causes. (a) The link model's SUM compression: its curve takes sum_lin_mv as the level where the
  large-signal gain has fallen to 0.9, but the lane script measured where the incremental gain has
  fallen by 10 % (slow 142 against 207 mV), so at slow the curve clipped at 161 mV where gm_summer
  still rises to 226 mV; the ones sat at a slope of 0.067 and SS-LMS saw 0.7 mV of h1. Fix: the lane
  script writes gm_summer's own DC transfer (sum_compress.csv, DC set 0, pads swept ±0.225 V) and the
  model interpolates it (slow tap 0 → 2–5 on the same blocks). (b) The design drove SUM's ones into
  gm_summer's knee (about 216 mV at slow at code 2). Fix: CTLE stage 2 at half gain (its whole
  degeneration network at twice the impedance, the zero unchanged; no DC current flows there, so the
  operating point is unchanged at all three corners; ctle bench at slow 6.97 … 21.57 dB).
- **One CTLE code could not keep h1 within the tap's window at every corner.** Every time constant of
  the front end scales with the corner together (rppd and MIM ±10 %, HBT transit time ±11 %, 105 °C
  and −40 °C), so the boost at 5 GHz moves about one code step a corner step; no element of the kit
  tracks the other way. At code 2 h1 was 9.1 / 32.6 / 56.3 mV (slow / typ / fast). The spread is in
  mV and scales with the gain after the CTLE's shaping: at half gain code 1 leaves 17.8 / 32.0 /
  45.2 mV (front-end ac runs of the lane script's deck), inside 8 codes (11.4 mV) … range / 1.5.
- **The mission code's choice took the code that leaves the DFE least to do.** Its rule (0 < h1
  within the range, widest slow margin) picked code 2 (h1 2.8 mV at slow at half gain). Fix: the
  architecture's summing-node row in the rule (h1 of 8 tap codes or more and 1.5 × h1 within the
  range at every corner, and a trained tap of 8 or more at slow), with the old rule only as a
  printed fall-back. Run on the half-gain CTLE (block runs at slow and typ of this tree, fast of the
  same CTLE with the previous trim and bias): no code keeps the tap in use; code 1 leaves h1 of 18.0 /
  32.0 / 45.2 mV (slow / typ / fast), inside the window at every corner, but trains the tap to 7 at
  slow (the tap step at slow is 1.91 mV as the DC deck now reads it), code 2 to 0. The choice then
  takes, of the codes whose h1 is within the window everywhere, the one that trains the largest tap
  at slow: code 1 (margin_10g at slow 0.652 against 0.676 UI at code 2, model, 2e5 bits).
- **Row dfe_in_use, the attempts so far:** (1) the mission code chosen by the model over the three
  corners (code 2: taps 1 / 1 / 5); (2) CTLE stage 2 at half gain (code 2: 0 / 8 / 15; code 1 at slow
  5); (3) the model's compression from gm_summer's own DC transfer and the choice's rule from the
  summing-node row (code 1: 7 at slow in the model bench's block runs). Next: the tap frozen at the
  mean of SS-LMS's last dither window instead of its last value (at slow the tap moved between 2 and
  5 over the last 250 words on one block set), or a 7-bit tap DAC (the same range at half the step).
- **The DC deck's offset reading fails at a large trim**: the offset is read as (SUM(+V) + SUM(−V))/2,
  which holds only while the pads decide the loop; a 7-bit trim end (112 mV) with tap 32 or 63 is
  beyond it. Fix: the tap and threshold sets at the middle trim code 64, the trim in two more sets at
  tap 0. At the trim's ends (codes 0 and 127) SUM(+V) sat at about 33 mV, near the loop's own
  decision, and the DC sweep crawled by gmin stepping at fast (over 25 CPU-minutes for the two
  sets, the model bench's block run for the mission choice): the trim sets are at codes 32 and 96.
- **bias's DAC references at slow_cold were 89 µA and 69 µA** (crossed corner): the nMOS pass
  switches in the copies' drains had 0.66–0.69 V of drive. A transmission gate does not cure it (both
  halves are weakest at mid-rail at 1.14 V). Fix: each switch on its copy's source as a pMOS with its
  gate on IDLE (18–34 mV drop), and an equal always-on pMOS under the reference side, so the mirror
  ratio is kept: 98.3 / 97.9 µA at slow_cold; typ, slow, fast within 0.5 %; start-up unchanged
  (bias bench, 5.3 / 6.0 / 4.6 ns).
- **Crossed corners at 105 °C with the resistors at bcs find no operating point** (loop at
  fast_hot_low: 29 of 64 codes; loop at ss_passives_bcs: 4 codes; ctle at ss_passives_bcs: none), an
  npn13G2 thermal node going NaN first. With the loop bench's bias stand-in's emitter resistor as an
  ideal 400 Ω, one failing code converged (hand run). Open. Met where run: tree at ss_passives_bcs and
  ff_passives_wcs (no error, smallest swing 272 / 316 mV), back end at ff_passives_wcs, ctle at
  ff_passives_wcs (21.64 dB).
- **CTLE tails at slow_cold (0.265 V Vce)**: the stack under the emitters is cascode + tail + 0.2 V
  tail resistor; cold, Vbe is 0.14 V larger and cascode and tail share about 0.6 V, so no VCASC gets
  both to 0.3 V with a cascoded tail at this input common mode. Ways out, not taken: drop the cascode
  (F6 protection lost), halve the tail resistor's drop (tail mismatch doubles, L3), or raise VCM (F5).


## Sign-off run of the second round (`.ci/run` on a clean clone, 2026-12-20 evening)
- **The run ended SIGNOFF FAIL on two stale pending rows**: offset_trimmed and the goal
  trim_cover_sigma passed (30 of 30 samples, worst 1.82 mV; 11.6 σ), but `signoff/pending` still
  listed them from the hand run at typ, where samples had been voided (that run was of the tree
  before idac7's bleeds grew to 20 µA). Fix: both rows taken out of the list. Everything else that
  failed was listed.
- **The fast corner is still too slow for the lane bench's 100 minutes.** With the trained offset
  code now at 64, a second cause shows: the trained front-end run at fast (CTLE 1, TAP 23, LAT 54,
  ERR 24, OFS 64) took over 46 CPU-minutes (the tap-off run a fraction of it), and the fast corner's
  front-end DC deck about 30 CPU-minutes. Not found yet; the suspect is the same mechanism at another
  DAC (a latency or tap output left on its bleed, starving an HBT at −40 °C).
- **The latency pick at typ touches the range's end** (LAT 62 of 63, flag LAT_END, 142.6 ps): with
  CTLE stage 2 at half gain the latency scores scatter more; the lane carried its 192 bits there.
- **gm_summer's tails at slow rose from 0.145 to 0.179 V Vce** with the half-gain CTLE (SUM cursor
  314 mVppd against 432 before); L4's 0.3 V is still not met at slow.

## Third round of the control logic (2026-12-20, night)
- **The fast corner's second slowness: lat_dac's unselected taps on a 2 µA bleed.** With the trained
  codes at fast (CTLE 1, TAP 23, LAT 54), the front-end run sits on a quiet input for the channel's
  flight and the closed loop chatters there; the latency leaf's unselected tap pairs and cascodes
  (six of eight at LAT 54) ran on lat_dac's ~2 µA keep-alive bleeds, and at −40 °C Newton stalled on
  them between 0.07 and 0.1 ns (20 bits of the lane script's front-end deck: over 900 CPU-s, stopped;
  TAP 0 at LAT 54 88 s, TAP 23 at LAT 32 123 s; the fastest moving nodes at the stall were the
  latency chain's, balanced within 0.5 mV). Fix: lat_dac's bleeds at ~10 µA (W 0.4 → 2 µm): 126 CPU-s
  (20 µA: 124 CPU-s). 8 × 10 µA is 4 % of the 2 mA, code-independent. Loop bench at typ after it:
  25.1–142.4 ps, step 2.84 ps (was 24.7–142.7 / 2.87).
- **The loop bench's bias stand-in found no DC point at fast at code 60** once the bleeds grew (its own
  npn13G2 diode, "timestep too small" at the initial point). Fix: the loop bench runs on the real bias
  (L10), as the lane script's blocks do. On it, direct Newton still hit a NaN at codes 39 and 60 at
  fast (hand run of the lane script's loop deck) and the op failed; with every op by gmin stepping from
  the start (`.option noopiter`) all 64 codes converge at typ, slow and fast (hand runs: 25.1–142.4 ps
  step 2.84, 31.8–178.7 ps step 3.37, 20.0–113.1 ps step 2.42; a 20 µA bleed instead also converged at
  fast). The real bias costs about 1.5× the stand-in's op.
- **The latency scores scattered 6–24 times more than a count's noise** (row-free finding
  latency_pick_end_typ). Cause: each code was scored with the error threshold at 0.75 of the last
  value of a dithering threshold, rounded down to a whole ERR code (one ERR code about doubles a count
  at typ), and with the tap frozen at the last value of its dither (13–21 over the usable codes at
  typ). Fix (lane_train): each LMS run ends with tap and threshold at the means of its last 32 words;
  the score's threshold keeps its fraction (ERR one code up for the fraction's share of the window);
  the pick's tolerance is also an eighth of the scan's spread, so the score's dip where the feedback
  settles just before the sample (taller but narrower eye) is not kept alone. Link model on the
  sign-off run's block directories, CTLE 1: typ LAT 62 → 44 (margin 0.531 → 0.602 UI), slow 32 → 31
  (0.655 → 0.660, tap 8 → 9), fast 54 → 48 (0.537 → 0.540); picks now the same over 4 noise seeds
  (before: typ 57–62, slow 32–41, fast 40–54). Logic bench: cases latency_late_dip and
  score_threshold (both missed by the old logic). Still flagged LAT_END at typ: every code from 25 up
  is in time there and lat_dac's codes 56–63 all select the last tap (143 ps), so the usable run
  reaches code 63; that is the latency range at typ, not the pick.
- **Mission codes chosen again** on the sign-off run's block directories (slow, typ and fast of one
  tree): 10 Gb/s code 1 now keeps the tap in use at every corner (slow tap 9), margin 0.660 UI at
  slow; 5 Gb/s code 6 (0.8412 UI, equal to code 7's).
- **Every front-end operating point paid for plain Newton that cannot converge.** Cause: its first
  iterate is already NaN: the sg13_lv devices are evaluated at the all-zero start while ngspice
  starts every npn13G2 junction at its critical voltage, so a node held only by MOS and fed by a
  current (bias's IREF pin, the VCC-domain master diodes under their cascodes) is thrown to ~1e8 V
  (one pMOS diode with a 100 µA sink shows it alone); the "temperature limiting function received NaN"
  line is the first HBT thermal node on the way, an effect. Every op then ends in gmin stepping, whose
  cost is bias's beta-helper loops (front end 968 iterations, 278 with an ideal bias). With 2000 plain
  iterations and 500 a gmin step, one front-end op took 43 / 53 / 60 CPU-s at typ / fast / slow. Fix
  (lane script's decks): `itl1=100 itl2=100`, the same operating point (every node compared) in 11 /
  14 / 19 CPU-s; gmin stepping alone (noopiter) fails on the front end at slow. The DC deck's first
  set at fast: 376 → 68 CPU-s (its sweep points that fall back to gmin stepping pay the same).
- **A DC-point start of the whole lane was tried again** (L9): an op with the clock balanced, an op
  with the clock source and clk_buf's pins held, and ngspice's transient op from DC sources: the
  first Newton iterate is NaN (as on the front end), and gmin stepping had no answer after 475–530
  CPU-s (stopped); the transient op failed at its first step. The ramp start stays; its lead-in is
  cut from 10 to 3.6 ns (section Lane script).

## Sign-off run of the third round (`.ci/run` on a clean clone of a8974bc, 2026-12-21)
- **SIGNOFF OPEN, 18 of 25 rows met**: prbs7, dfe_in_use and model_agreement now hold at all three
  corners (191 / 199 / 220 bits error-free at typ / slow / fast; taps 16 / 9 / 24; model against
  transistors 1.5 / 3.5 / 6.0 %). The fast lane bench ended after 72 minutes of its 100 (its block
  runs in 12). What fails is what is not built: half-speed and idle at transistor level, the
  stress bench, the flow.
- **CI: 327.7 CPU-minutes** (474.2 in the run before) and 76 minutes wall on 8 cores; still over the
  180 of the budget (L9). The three lane benches took 200 CPU-minutes of ngspice, 2109–2963 CPU-s of
  it in the whole-lane decks (6.2–8.8 CPU-s a simulated bit).
- **The NaN that holds the lane deck's step at 2 ps is found** (L9; a diagnosis: the deck is still
  at 2 ps). In the step that crosses the buffered 10 GHz clock's edge, the first Newton iterates of a
  CML latch's transistor run far off (B-E at −15 to −80 V); the kit's npn13G2 is an electro-thermal
  VBIC, whose power term in such an iterate lifts the thermal node by the simulator's largest allowed
  move (+100 K an iterate, to ~480 K), where IS(T) is 5e7 times its 300 K value; the base-charge term
  (q1² + 4 q2)^0.5 then takes the root of a negative number (q1 at its floor 1e-4, q2 = −IS(T)/IKF).
  A failed step restarts from the last iterate, so the NaN stays, the step is cut to 6e-24 s and the
  run stops; the device named ("xlsk.xqdn") is only the last npn13G2 of the list. Found (a trap on the
  first invalid floating-point operation, preloaded for the diagnosis only) in the 1:2 stage's
  flip-flop 0, master latch, clock switch XQ5 (trapezoidal, 5 ps), and in another latch's XQ1 (gear,
  4 ps). The thermal nodes at the accepted points are smooth (0.5–9 K, no ringing). Without
  self-heating IS(T) stays small and the root stays real, which is why self-heating off in the
  latches hid it; masking that one root does not cure it (the iterate runs further off). Runs at typ,
  130 bits: trapezoidal or gear at 5 ps, gear at 4 ps, gear with trtol 1, self-heating off in clk_buf
  alone, in cml_latch alone or in the front end all stop; trapezoidal at 4 ps ran. 300 bits at typ
  against the 2 ps deck (7.44 CPU-s a bit, 191 bits error-free, 208.05 mV, 0.8130 UI, 19.879 pJ/bit):
  trapezoidal at 3 ps 5.61 CPU-s a bit, the same 191 bits, eye −0.10 %, width +0.02 %, energy
  +0.01 %, SUM within 1.93 mV; at 2.5 ps 6.27 CPU-s a bit, within 0.05 %; gear at 3 ps compared other
  bits (195) and moved SUM 7.7 mV. A 3 ps step is a margin, not a cure (the NaN path is in the
  simulator and stays; 4–5 ps reached it within 0.5–8 ns of data in six runs); it is not taken yet:
  at slow and fast it has run 130 bits only (both ran through, with typ's clock phase and common
  modes), not the whole 300-bit run, and no sign-off run has shown it.

## The lean lane (design review of the training round: T1, T2, T8, T9)
- **The front end's DACs and CTLE decoders were half its cost (T9).** 548 sg13_lv in the front end,
  about 380 of them static code logic (idac 81 ×2, idac7 118, lat_dac 113, a decoder in each
  ctle_stage 48 ×2 plus ctle's 12), each a full PSP103 evaluation at every Newton iteration: the
  trained front-end run took 1.57 CPU-s a bit at typ (182 bits). Causes: idac and idac7 opened every
  steering switch in idle through NOR gates, although bias already switches each DAC's reference off
  in idle; lat_dac decoded its coarse code in gates and then closed one switch a path; both CTLE
  stages decoded the same code and the parent decoded max(K, 4) again. Fix: one nMOS on each DAC's
  gate line pulls it to VSS in idle; idac7's sign AND magnitude is two series switches a path;
  lat_dac selects through two three-level switch trees; one thermometer decoder in ctle serves both
  stages (stage 1 on VDD for T1–T4). 265 remain; every DAC current at every code within 0.3 % of
  before (typ, slow, DC hand runs, nominal devices), ctle boost at slow within 0.0001 dB; the trained
  front-end run 1.00 CPU-s a bit (same run). Series switches sized for the old on-resistance moved the
  currents by up to +0.95 %: a closed switch with its gate at VDD is a cascode of its source, so the
  stacks' widths were chosen by simulation (1.75× for idac7, 57u for lat_dac).
- **Without per-bit idle gates, the DAC switch gates were kicked above VDD on entering idle.** With
  the sources off, the outputs float up within about 1 ns and couple through the closed switches'
  overlap into their gate lines: idac7's B6B reached 1.33 V at fast (VDD 1.26 V). Fix: code
  inverters at 4u/2u (B6B 8u/4u); at most 1.289 V over mission, idle and wake at fast. The first
  cut's NOR gates had their own: an inner pMOS-stack node at 1.498 V at fast on the IDLE edge (hand
  runs of idle entry and wake on the real bias, codes all-zero and all-one). Wake is 2–4 ns slower
  for the tap, threshold and trim DACs (their gate lines start from 0 V).
- **gm_summer's tails in saturation at slow (T8).** The VCAS divider (100 µA, 6.1 kΩ) was sized for
  10 µA of cascode base current; the cascodes on VCAS carry 5.6 mA, whose base current at 105 °C is
  29 µA: VCAS 1.20 V against 1.38 V unloaded, tails at Vce 0.18 V with the base-collector junction
  0.61 V forward. A stiffer divider alone is not enough: at slow_cold the pair's emitters fall to
  0.81 V and leave 0.62 V for tail and cascode, so VCAS would need ≤ 1.41 V (cascode at slow) and
  ≥ 1.43 V (tail at slow_cold). Fix: divider 400 µA (1.48 kΩ), ratio 0.615; main pair Nx=2
  instances (half the density, same count), which lifts the emitters by 38 / 30 mV; degeneration
  90 → 108 Ω for the same 2–5 GHz gain. Smallest Vce 0.312 V at slow and slow_cold, VCAS 43.5 mV
  under unloaded at slow (front-end runs at the slow corner's trained codes, 182 bits, hand runs).
  Cost: 0.78 mW and 7 fF more at each input; about 12 mV to spare at both corners.
- **The tap step handed to the model was 13–23 % too large (T2).** The DC deck's first set was read
  at ±0.225 V at the pads and the others at ±0.15 V, and the two trim sets (tap 0) entered the tap
  line as extra tap-0 points; the script logged a worst deviation of 37 mV and went on. Fix: every
  set read at ±0.15 V (interpolated on its own sweep), the tap line over the sets at the middle trim
  code only, and a fit off its line by more than 0.5 mV fails the run (`benches/dcfig.py`, with a
  test on sweeps of unequal range and step). On the typ block run of the tree of a8974bc (before the lean lane):
  1.4405 mV a code, worst deviation 0.264 mV (was read as 1.7596). With the model and the transistors
  compared on the same bits at the same sampling phase, their tap-off h1 agree (27.32 against
  26.98 mV, typ; the model's pulse-peak h1 of 32.9 mV was another definition).
- **The front end with clk_buf and the retimers found no operating point** (first Newton iterate NaN,
  then gmin stepping, source stepping and the transient op all failed, with itl1/itl2 100, 300 or
  gmin stepping from the start; typ, the lane script's front-end deck with clk_buf and FF_D, FF_E
  added). Fix: such a run starts from zero as the lane deck does (supplies, references, codes and the
  fixture's DC levels ramped in 200 ps, `uic`), its figures from 100 UI after the first TX bit: 45 UI
  after a ramped start the pads' common mode was still 60 mV under its settled level (hand run, typ).
- **E decided differently after a zero (T1).** The third round's err_preamp (linear threshold
  stage, then two CML stages of about 6 on 750/375 Ω at 0.4/0.8 mA) clipped on every zero and did
  not come back within the bit. In `benches/err.sp` (SUM ±155 mV, 50 ps edges, FF_E at the lane's
  clock phase) E's boundary sat 17.5–37.5 mV over the DC threshold after a 0 and 2.5–12.5 mV after a
  1 (typ, slow, fast); the whole lane (lane bench at typ, before this repair) hit 22 of 51 ones after
  a one and 5 of 51 after a zero, and the transistors' LMS gradient did not cross zero within 4 codes
  above the model's tap. A linear preamp of gain ~1 straight into FF_E was no cure: FF_E's master
  tracks only in the half period before the edge, from its previous ±0.3 V decision, and its
  kickback moved a 400 Ω output by ±6 mV (E fired 13 mV high after a 1 and never within +16 mV after a
  0). Fix: the threshold stage (RE 650 Ω, 400 Ω loads on a 298 Ω common drop) with 26 fF across RE
  (a zero against its output pole), then one cascoded stage (1 mA, 300 Ω, three Nx=1 devices a side).
  DC gain 4.6; the boundaries after a 0 and after a 1 agree within 2 mV and sit 1–3 mV over the DC
  threshold at codes 24 and 32 at typ, slow and fast (hand runs of `benches/err.sp`). The after-0
  boundary moves about 1 mV per fF across RE: the drawn capacitance must be checked when drawn.
  Still open: the smallest Vce on a zero is 0.24 V at slow (stage 1's on-side device), and E is
  about 4 ps faster than lim_amp, so E samples SUM a few ps after FF_D does.
- **Self-heating in a stage that steers all of its current on every zero.** An Nx=1 npn13G2 heats
  11 K/mW with a 5 ns time constant: 2 mA through one device gave 10 mV at its input after 0.7 ns of
  zeros (hand run). Fix: a cascode (pair at Vce ≈ 0.5 V) and three instances a side in
  err_preamp's stage 2. With self-heating off in the whole preamp (a diagnostic), both boundaries
  moved only 2 mV.
- **The error slicer's deck found no operating point at slow** with FF_E, lim_amp, the IB stand-in
  and idac (first Newton iterate NaN, every fall-back failing). Fix: `.option rshunt=1e10` plus
  `.nodeset` on the DAC and IB nodes. A DC sweep started from a transient's last state landed on a
  hot self-heating solution of the stand-in's diode (IB at 0.21 V); fix: `reset` before each code's
  sweep. Control vectors named b0…b5 were node voltages in the DC plot; renamed cb0…cb5.
- **The offset bench took ~75 CPU-minutes for 30 samples (T9).** Cause: every op was solved from
  scratch by gmin stepping (~970 Newton iterations), after a `reset` that rebuilt the circuit. Fix
  (first step): the codes are altered on their sources with no reset. Typ, 30 samples, on the front
  end before its DAC cut: 66 CPU-minutes, 409 ops all on the first rung, the same figures (1.820 mV,
  σ 9.277 mV, 108.0 mV, 11.64 σ).
- **A `.nodeset` start over every node did not help the offset bench.** A held emitter of an off or
  reverse-biased npn13G2 (bias's IREF clamp) never leaves ngspice's nodeset phase, or goes NaN, and
  each nodeset costs a matrix search at every iteration of that phase (0.26 s an iteration for 950
  nodesets against 12 ms). With those emitters free, Newton solved the op only at the codes the
  nodeset was taken at (28 iterations); at any other code, even OFS 63 against 64, it fell back to
  gmin stepping, because the DAC decoders and the decision path were held at the reference code's
  state. A nodeset on a missing node is ignored with a warning.
- **An op continued from the previous code's did not converge.** A DC sweep paused and resumed with
  the codes changed converged at 2 of 16 code changes of a search, and at 9 of 11 one-bit changes;
  ramped bits, 3000 iterations, self-heating off (a diagnostic) and rshunt=1e9 did not help, and a
  transient continuation stopped with "timestep too small". At OFS 63→64 an HBT thermal node's
  iterate went below −300 K (NaN from the VBIC's `pow(T/Tnom, 0.245)`). KLU was 15 % faster but
  failed one op in 29.
- **At fast every loop op ran two failing gmin steppings before source stepping found it.** Dynamic
  and true gmin stepping failed at all 65 ops; source stepping solved each, 2800 iterations an op
  and 20.8 CPU-minutes for the bench. Source stepping alone fails at typ and slow. Fix: source
  stepping alone at −40 °C (670 iterations, the same op); elsewhere gmin then source stepping; the
  transient-op fallback off.
- **The loop bench took 15.1 / 17.1 / 20.8 CPU-minutes at typ / slow / fast (T9).** Fix: 1.5 ps
  step, falling step at 400 ps, run to 700 ps, plus the op method above: 8.9 / 11.8 / 8.05
  CPU-minutes (hand runs, one core each), every code's latency +0.06 to +0.10 ps. 2 ps moved fast by
  up to 0.30 ps and was not taken.
- **With the new error slicer the front end's operating point failed at some CTLE codes.** The lane
  script's ac deck (front end at CTLE codes 0 to 7) fell through gmin stepping, source stepping and
  the transient op at codes 4 and 5, and its DC deck crawled (20 CPU-minutes where it took 2.5);
  at code 0 dynamic gmin stepping failed and true gmin stepping ended (13 CPU-s against 5 with the
  previous err_preamp). Fix: `.option rshunt=1e10` in the lane script's decks (10 GΩ from every node
  to ground): dynamic gmin stepping ends at codes 0 and 5 (11–15 CPU-s), SUM within 0.3 µV of the op
  without it (hand runs, typ).
- **Shared clock followers lowered every clock pair by the Vbe of a dense follower (T9).** With one
  follower pair a net at 0.5–1.5 mA in one to three units, the latch tails ran at 0.156 V Vce at
  slow_cold (K1, on C2S), and the tree's deck found no operating point at fast_hot_low. Cause: a
  follower at 0.5–0.7 mA a unit has 40–55 mV more Vbe than the per-latch followers had (0.05–0.3 mA
  each); every clock pair's base and emitter drop by that much, and the tail's Vce (VCC − 2 Vbe −
  0.2 V, less the dip where the clock sides cross) loses it. Fix: followers at the old density (5 / 5 /
  8 / 10 units on the CKB, C5, C2 and C1 nets). The operating point then converges at fast_hot_low,
  and the smallest tail Vce at slow_cold is 0.207 V, on FF_D/FF_E, whose clock level is the same as
  before (tree deck, 20 ns).
- **The tree's idle Vce was read before its clock trunks settled.** In idle the shared followers'
  outputs (50–250 fF trunks) rise slowly toward their leakage balance: a 3 ns window read 1.15 V at
  most, while at slow the tails were still rising about 1 mV/ns at 12 ns. Fix: the tree deck's idle
  run lasts 12 ns and reads Vce from 1.5 ns on: 1.287 / 1.162 V at slow / fast.
- **The device count was cut harder than the lane's cost (T9).** The shared followers removed 306 of
  970 npn13G2, 204 rppd and 51 MIM, and 4182 of 21,609 equations; the whole-lane deck's analysis time
  fell only about 5 % (median of five paired runs at typ, 2 ns; the machine's load moved identical
  runs by ±15 %), because the VBIC is about 12 % of the time. The review's 8–10 % was not reached.
- **The lane script's aperture grid cannot see the flop's aperture.** With the pattern's 20 ps edges
  the flop retimes right at every clock phase from about 1 ps to 99.5 ps after the data crossing,
  for the old flop and the new (hand runs at typ, slow, fast): the 8 ps grid passes everywhere and
  returns 50 ps, so F1's aperture term is zero to within about 0.5 ps.
- **After the DAC cut the loop deck's op failed at LAT codes 6 and up, and the lane bench stopped
  there.** The sign-off run of the merged tree (2026-12-21, afternoon) gave no latency above code 3
  at typ in the lane script's loop run (gmin and source stepping failed, a NaN in an HBT's thermal
  node first), and the lane bench stopped. Cause: lat_dac now selects through trees of series
  switches, and a node between two open switches has no DC path; the former decoders (swapped back
  into the same deck, a diagnostic) solved codes 6 and 9. Fix: `.option rshunt=1e12` in the loop
  deck (1 TΩ from every node to ground): codes 6 and 9 solve, latency within 0.02 ps of the deck
  with the former decoders (hand runs of the lane bench's loop deck at typ).
- **At slow the lane script's DC deck failed at the positive end of its sweep.** The same sign-off
  run's model bench at slow stopped in the front end's DC sweep at VD = +3 mV, where the loop's
  decision flips (gmin, source stepping and the transient op all failed; trouble named at the bias
  leaf's IREF clamp, which is only the last device of ngspice's list). Swept in two halves from each
  end toward zero, the negative half solved and the op at +0.225 V did not. With rshunt 1e8 in that
  deck alone (10 GΩ elsewhere) every set solves; SUM within 0.054 mV of the 1e10 deck on the half
  that solved with both (hand runs of the model bench's front_dc deck at slow), against the reader's
  0.5 mV bound on a fit.
- **With the new error slicer the offset bench found no DC point in 24 of 30 typ samples.** The
  sign-off run of the merged tree (2026-12-21, afternoon): "temperature limiting function received
  NaN", then gmin stepping, source stepping and every rung failed, all nodes NaN at the end. Found
  by hand runs of typ sample 1's deck: with the nominal libraries it solves; resistor mismatch alone
  or HBT mismatch alone breaks it; rshunt 1e8 to 1e12, a nodeset or a cascoded reference on IREF,
  source stepping alone, the DAC decoders of before the cut, and ERR codes 1 or 32 instead of 0 do
  not help; the previous err_preamp does, and so does the new one with its stage-2 cascodes removed
  (a diagnostic). Cause: the cascodes' bases sat on VCC itself. Fix: the base line through ~0.5 kΩ
  (rppd) with 0.1 pF to VCC. In the hand runs (an ideal 0.5 or 2 kΩ and 100 fF to VSS) samples 1
  and 2 solve (untrimmed +20.07 / −14.18 mV at CTLE code 0; sample 1 within 0.0003 mV of the run
  with the cascodes removed); the threshold line unchanged (4.9336 mV a code, 0.70 mV at code 0,
  err deck at typ). The err deck's decision runs now stop at their first time
  point with or without this change (the tree's and the DACs' merges changed the leaves it
  includes): its after-0 / after-1 boundaries were not rerun.
- **A transient continuation is no way round it.** One run from zero (supplies ramped in 200 ps,
  uic) solves sample 1's power-up at a 100 ps maximum step (SUM within 0.8 µV of the op after 40 ns,
  nominal libraries), but a 1 ns or 200 ps step stops with "timestep too small" at 3.1–3.7 ns, and a
  code step 63→64 at 40 ns stopped at 100 ps too; SUM settles with a ~7 ns constant, so 30–40 ns a
  code would cost as much as the op.
- **The CMOS 1:4 and ÷4 were half of the whole-lane deck (T9).** Nine cmos_deser4 of 176 sg13_lv
  each (static flops with keepers, a shift register on CK1G25 and a parallel load on CKW) and a
  44-device cmos_div4: 1628 MOSFETs, each a full PSP103 evaluation at every Newton iteration. The
  state need not survive idle (the codes live in lane_ctrl). Fix: one transmission-gate sampler a
  line on shared clock lines (SCKP/SCKN straight off CK1G25), three copies on the copy phases
  PH0…PH2 and the word handed to Q in PH3, all dynamic (no keeper), no series stack (no inner node
  to be kicked by a gate edge, L5); cmos_div4 makes the clock lines and the four phases once for the
  nine (a two-flop Johnson counter that needs no reset). 31 MOSFETs a deserialiser, 90 in cmos_div4;
  lvl_shift one output inverter sized per use (12 MOSFETs, was 17). The back end's design deck
  (`benches/backend.sp`, hand runs, 170 bits, idle and wake): 0 errors at typ, slow and fast; Q
  after CKW falls 336–406 / 316–428 / 361–406 ps; margin of the data's phase about ±300–380 ps;
  largest difference between two terminals of an sg13_lv device 1.268 / 1.208 / 1.315 V. In idle
  every node is driven from the held-low data line, so D sits at VDD (shown in the same deck).
- **Sparse's pivots made the trained front-end run 3x slower than the tap-off run.** In the lane
  bench at typ the trained run (tap 20) took 750 CPU-s for 182 bits against 246 for the tap-off run
  of the same length, and the retimed runs with the tap on (KLU) 1.5 CPU-s a bit. The same deck for
  4 ns: over 7 minutes on Sparse 1.3 (not finished), 45 CPU-s on KLU, op included (hand runs at
  typ). Fix: the op-started front-end runs on KLU too (the KLU op failure in What is known of the tools here, section ngspice, was an HBT op's:
  watched at every corner in the lane bench's runs).
- **The solver settings against the 2 ps deck over whole runs at slow and fast (T9).** The whole-lane
  deck (the typ-trained codes and clock phase of the third round's sign-off run, 300 bits, 33.8 ns,
  the lean tree), 2 ps against 3 ps with abstol 1e-10, vntol 1e-5, chgtol 1e-13: slow 3.26 → 2.41
  CPU-s a bit, fast 4.45 → 3.32 (one core each, machine loaded). The D words from 13.7 ns on (after
  the lane's settle) identical bit for bit, 6 / 7 words (slow / fast); the two words before differ,
  and carry bits sent while bias and its DAC references still settle (L10); fast 222 bits error-free
  in both; at slow the 2 ps run's checker locked on the second word, whose early bits differ, and
  counted 0 error-free bits against 197 for the 3 ps run (a checker that locks before the lane has
  settled: see the open items). Eye height −0.05 % / −0.18 %, width −0.01 % / +0.03 %, energy
  +0.006 % / +0.005 %, SUM within 0.92 / 4.61 mV point by point from 13.6 ns (fast: edges 0.3 ps
  apart). Taken for the lane deck and every front-end run; the 4 ps step still reaches the NaN.
- **The lane bench at ≤ 40 CPU-minutes a corner (T9).** At typ on the lean tree with the 2 ps deck
  the bench took 4333 CPU-s: the lane deck 1177 (338 bits), the four gradient runs about 1400, the
  trained front-end run 750 (Sparse, above), the aperture grid 300. Fix: the 3 ps settings in every
  long transient, KLU in the op-started front-end runs, 268 bits sent (164 / 165 compared at typ /
  slow), the gradient at the trained tap and ±4 only. Lane bench at typ: 1985 CPU-s (the lane deck
  742); at slow with the four gradient runs still in it, 2585 CPU-s.
- **The whole-lane deck still costs more than 2 CPU-s a bit (T9), after three attempts.** (1) Device
  cuts: the front end's DACs and decoders (548 → 265 sg13_lv), the clock followers shared per net
  (970 → 664 npn13G2), the CMOS 1:4 and ÷4 (1628 → 369 sg13_lv), lvl_shift (170 → 120): 8.3 → 3.5
  CPU-s a bit at typ (lane bench, 2 ps). The lane is now 754 sg13_lv, 666 npn13G2, 483 resistors;
  device load is 15–16.5 ms a Newton iteration against 32.6, at 2.8–3.7 iterations a time point.
  (2) The solver: a 3 ps step with looser absolute tolerances, 2.42 / 2.65 / 3.02 at typ / slow /
  fast (lane bench). (3) Larger steps: 4 and 5 ps reach the NaN of a latch's electro-thermal
  npn13G2 within 0.5–8 ns of data; gear at 3 ps moved SUM by 7.7 mV. What would close it: fewer
  npn13G2 in the tree (409 of the 666) or a step past the NaN, neither done here.
- **The lean back end reads no word at slow_cold (crossed corner): CKW never crosses VDD/2.** Found
  by hand runs of the back end's design deck at slow_cold (20 ns probe runs and part 1 of the deck).
  Cause: the clock shifter's two-Vbe level shift leaves AP/AN at 0.29–0.68 V (common mode about
  0.48 V, not 0.75 V) when VCC is 5 % low at −40 °C; the nMOS pair runs near its threshold, D2 swings
  only 0.18–0.82 V into the one wn = 1u output inverter, and CK1G25 stays between 0.64 and 1.16 V, so
  SCKN never rises. Behind it two more limits: with the pair at 4u the clock's duty is 0.66 (D2
  centred below the inverter's threshold), SCKN is high for about 250 ps with SCKP about 100 ps
  late, and the counter's 0.3u slave gates cannot flip it; with those at 0.6u the counter runs, but
  PH3 ends 651 ps after the bit starts against the next mid-bit at 334 ps (57 of 125 bits wrong), and
  the 0.6u slave gates lift an inner node to 1.3305 V at fast, over the 1.32 V limit. Not fixed (the
  partial fix was not kept). Open: a clock shifter whose duty does not follow the AP/AN level, and a
  faster copy-phase chain (already tight at slow: PH3 ends at 514 ps against the next mid-bit at
  463 ps, read right only because NB2 changes a little after the mid-bit).
- **The loop bench's ops at LAT codes 61 and 62 fail at typ.** The sign-off run of ef0b34b (the lean
  lane, rshunt 1e12 in the loop deck): 62 of 64 codes solve at typ and all 64 at slow and fast; at
  codes 61 and 62 gmin and then source stepping fail. Tried on the same deck at typ (hand runs, all
  64 codes): rshunt 1e10 solves 61 and 62 (latency at 60 and 63 the same to 0.001 ps) but fails 4
  other ops at typ and 1 at fast; 1e11 fails 6; itl1 300 / itl2 150 fails 2 (of the 62 codes it
  reached); gmin stepping alone fails 2; source stepping alone fails every op. Cause: the DAC decoders' series switches leave nodes with no DC
  path, so each op's convergence rests on a shunt to ground of a size that suits some codes and not
  others. Open (signoff/pending: latency rows at typ); the fix is in the circuit (keepers on
  lat_dac's tree nodes, as idac7's were tried for the offset bench) or an op continued from the
  last code's. (Found later, below: lat_dac has no node without a DC path; the one-op loop deck
  closed it.)

## CI's cost, second pass (design review of the training round, T9; 2026-12-21 evening)
- **The loop bench's ops at LAT 61 and 62 failed at typ, and the bench cost 469 / 705 / 422 CPU-s
  (typ / slow / fast, in CI).** Cause: each code had its own op by gmin stepping (65 ops) and its own
  700 ps run. lat_dac has no node without a DC path (every tree node reaches a tap through a closed
  switch), but those paths carry no current and sit near threshold, so each op's convergence rested
  on the size of rshunt; idac7 does have such nodes (P_k floats when B_k = B6 = 0, N_k when
  B_k = B6 = 1). Fix: one op and one transient in which bench PWL sources step the code bits between
  segments, with KLU, the lane deck's tolerances and only the measured nodes saved. Every code solves
  at every locked corner; latencies within 0.16 ps of the former deck at every code that solved with
  it; 389 / 340 / 407 CPU-s (signoff sim, one corner at a time, machine shared). The feedback edge's
  20–80 % time reads up to 1.1 ps (12 %) longer than with each code's own op, and lim_amp's delay up
  to 0.25 ps shorter (the long run's history, thermal or SUM's tail, is the likely cause; not
  pinned down): the model takes the feedback edge from this deck. The same deck now finds the loop
  at the crossed corners slow_cold and ff_passives_wcs (no DC point there before); ss_passives_bcs
  still has none (bias's IREF clamp).
- **lat_dac settles slowly after a code step.** At 800 ps after a new coarse code the tap outputs
  still drifted 20–67 mV and latencies at codes 8, 16, …, 56 were 0.3–0.9 ps off; after a fine step
  from 0 the latency was 0.6 ps off at 100 ps and 0.13 ps off at 300 ps (typ, code 1). Cause: the
  tree switches (gate at VDD, source about 0.6 V) conduct near threshold through 57u ng=6 devices,
  so a path that carried no current takes nanoseconds to take its share. Fix in the bench: waits of
  2.5 ns (new coarse code), 1 ns (the fine line taking current) and 0.3 ns; each code prints its
  tap outputs' drift before its input step (1.1–1.8 mV at most). The circuit is unchanged; lane_ctrl
  dwells many word clocks (3.2 ns each) at a code before it scores it.
- **Under KLU the loop op at fast failed with source stepping alone**, where with the default solver
  gmin stepping had failed and source stepping solved. Fix: gmin then source stepping at every
  corner (under KLU gmin stepping solves it; code 0, the same latency as the default solver).
- **A shorter rising half read SUM's settled level before it settled** (1.8 mV low at typ, the
  feedback edge 1 ps slower). Fix: the rising half stays 300 ps.
- **The lane bench's latency table on 9 codes instead of 22.** Against the loop bench's 64 codes
  (one-op deck) at typ / slow / fast, linear interpolation from the first code of each coarse segment
  and code 63 errs by at most 0.99 / 1.24 / 0.95 ps, from every third code by 1.11 / 1.40 / 0.85 ps
  (whose grid missed the top's bend at 56). The model bench at slow (signoff sim): the same trained
  codes (CTLE 1, tap 11, LAT 30, ERR 29), margin_10g 0.645 UI and margin_5g 0.836 UI as before;
  its loop runs 99 CPU-s against 223.
- **The aperture grid cost 250–330 CPU-s a corner and could not see the flop fail.** Cause: 13
  fixed-phase runs of 4.8 ns, 8 ps apart, every one passing; half the pattern's bits had no
  transition, so they could not fail at any phase. Fix: one run with alternating data and a clock
  whose phase slides 2 ps a period through the eye and 0.5 ps a period within ±6 ps of the crossing.
  Window 0.0–99.5 / 0.0–99.0 / 1.0–99.5 ps, answer 49.75 / 49.50 / 50.25 ps (was 50 at each), 27 / 31
  / 22 CPU-s at typ / slow / fast (a driver calling the function on the sign-off run's netlists).
  Fixed-phase runs agree at the window's ends (fast: 0.5 ps wrong, 1.0 ps right; slow: 99.5 ps wrong,
  99.0 ps right).
- **The front-end DC deck costs 261 CPU-s at fast against 81 at typ.** Cause: after every point
  solved from scratch the sweep's next points fail Newton too (two at fast, apparently one at typ and
  slow) and are each solved from scratch by gmin stepping, about 4.5 CPU-s each at fast; not a
  step-size effect (they fail at a 50 µV step). Raising itl2, reltol 1e-3, KLU, noopiter, rshunt
  1e9/1e10 do not help; spice3 gmin stepping finds no first point (hand runs, fast, set 0). Open.
- **The offset bench solved every op from scratch (82 CPU-s a sample in CI, 41.0 CPU-minutes for
  30).** Cause: each op ran plain Newton from the junction start, then gmin stepping from zero, about
  700–1100 iterations an op. Fix: every op is the next point of one DC sweep of a counter source,
  paused after each point and resumed with the codes changed, so Newton starts from the previous op
  and falls back to gmin stepping where it fails; the anchors first, in CTLE-only steps (about 30
  iterations each); first rung itl2 50. Typ, 30 samples: 28.9 CPU-minutes (3 at once) against 37.7
  for the former deck run the same way; Newton iterations of samples 1–3 fall 35–54 %; all 810
  figures within 0.0001 mV of the sign-off run's.
- **CI after the second pass: 151.3 CPU-minutes, 1.3 over the 150 (T9).** `.ci/run` on a clean clone
  of aa87ba7 (8 cores, 31.7 minutes): lane 90.6 (27.5 / 27.6 / 35.6 a corner), offset 26.9, loop
  19.0, model 4.9, ctle 4.3; builds, the programs' tests, the logic bench and the faults the rest.
  The whole-lane deck there: 2.03 / 1.92 / 2.49 CPU-s a bit, against 2.68 / 2.56 / 3.50 for the same
  deck in `signoff sim` runs while three lane benches and other runs shared the machine: the CPU
  figures move by a quarter with the machine's load. The largest part left that is not simulation
  of the lane itself: the front-end DC deck at fast (306 CPU-s, above).
- **The retimed front-end runs (T1's gradient at tap ±4) from an operating point: not taken.** They
  start from zero as the lane deck does (273 UI simulated for 137 bits judged). Started from an op
  instead (the clock's and TX's DC levels from their sources, 45 UI of settle as the other front-end
  runs), typ's two runs took 194 / 180 CPU-s against 244 / 249 and gave gradients +0.176 / −0.235 at
  taps 16 / 24 (against +0.072 / −0.217: the sign-sign estimate over about 68 ones moves by about
  0.12 at one sigma); at fast the op failed ("timestep too small" at bias's IREF clamp, taps 23 and
  31; hand runs through the lane script's functions on the sign-off run's netlists). Settling the
  from-zero runs less (60 UI instead of 100, from the same runs' waveforms) moved the gradient at
  tap −4 by up to +0.11: kept at 100.
- **An op continued across an OFS code change seldom converges** (typ sample 1: 0 of 13 in search
  order, also with 400 iterations). Keepers on idac7's inner nodes, self-heating off, rshunt 1e8/1e7,
  bits ramped in 12–24 steps and err_preamp removed (diagnostics) do not cure it; idac7 alone on
  ideal outputs continues from 63 to 64 in 12 iterations. Cause not found (suspect: Newton's first
  step after a switch path opens drags idac7's outputs on gm_summer's offset cascode emitters).
  Open: the route to the offset bench's 20 CPU-minutes.

## Training on transistors, mode changes and circuit faults (design review of the training round: T1, T3–T7, T10; 2026-12-21 night)

### The error path in the model (T1)
- **The error path's bench clock kept its starting value on its AC caps.** The first decks of the
  error path's block run fed clk_buf a sine at full amplitude from time 0 through the fixture's
  100 nF caps; the operating point charged the caps to the sine's value at time 0, up to 0.3 V of
  differential offset on CKP/CKN for the whole run. In the phase run D's and E's switching phases
  came out about 12 ps late (their difference unchanged); in the level run clk_buf hardly switched
  and neither retimer toggled (106 bits wrong). Fix: the fixture's sine ramps up from zero over its
  first 200 ps, so the operating point charges the caps to the sine's mean.
- **A DC sweep of SUM found no point in the error path's deck** (with clk_buf, the retimers and the
  real bias: "timestep too small" in bias at SUM = 84.7 mV after 124 CPU-s, typ). Fix: the deck has
  no DC analysis; the level run takes its SUM levels from the front-end DC deck's threshold line and
  records E's switching levels against that line, the line the model adds them to.
- **The first cut of the error path's block run cost 76–100 CPU-s a corner** (three ERR codes,
  −3 … +7 mV, 2 ps step). Fix: the lane's 3 ps step (against 2 ps one boundary of eight moved by one
  1 mV step), all codes in one transient, ERR 24 and 32 only (ERR 16 lay within 1–3 mV of ERR 24), levels
  −1 … +7 mV, the phase scan over 4 … 22 ps: 42 / 63 / 53 CPU-s at typ / slow / fast (hand runs).
- **E's own law moves the model's gradient zero at fast by only 1.4 codes (still open).** With E
  sampled dE = 3.5 ps after D and its threshold shifted by the previous bit (fast: +2.5 / +2.5 mV at
  ERR 24, +1.5 / +2.5 mV at ERR 32, after a 0 / after a 1), the model's SS-LMS gradient zero at fast
  moved from +0.54 to −0.86 codes from the trained tap 27 (dE alone −0.35, the levels alone −0.07);
  the transistors' zero stayed at −3.70 (lane bench at fast, codes of the last sign-off run). What
  remains is in the summing node, not in E: on the lane's own bits at tap 27 the transistors' h1 is
  −2.50 mV against the model's −0.69 mV, and FF_D samples 2.2 ps past the eye centre (0.534 UI).

### Training by the horizontal opening (T3)
- **Training optimised what compression hides.** The latency scan scored each code by the ones below
  0.75 of their median and trained the tap by SS-LMS at that median, carrying tap and threshold from
  code to code. At typ it kept LAT 43 (114.9 ps), flagged LAT_END; on a 12 dB channel the tap trained
  to 6 at typ and 14 at fast, 0.034 and 0.030 UI short of the sweep's best (link model --best-sweep,
  2e5 bits). Cause: gm_summer compresses SUM, so a median balance takes only
  (C(h0+h1) − C(h0−h1))/2 off, below h1, and the centre-based score sees the flattened centre. Fix:
  the threshold tracks the ones' 1/8 quantile; the tap moves on hits only (−1/4 code after a 1, +1/2
  after a 0); every scan code starts from the tap and threshold of one LMS at LAT 32; THR is the
  median tracked last with the tap held. 12 dB gaps 0.0143 (typ) and 0.0087 (fast). Logic case
  tap_compressed: the old design trains tap 13 where 21 is wanted.
- **A latency limit taken from the scan's fewest hits kept a dip alone.** A first pick rule (in time
  when hits ≤ min + max(24, min, (max − min)/8)) chose LAT 44 (147.8 ps) at slow on 16 dB, 0.516 UI
  against 0.635: the score dips to 8–14 hits on LAT 42–46, where the feedback lands near the sample,
  inside codes of 110–155 hits. Fix: the limit is 1.25 × the start code's hits, capped at the
  midpoint of fewest and most and floored at fewest + 24: slow picks LAT 29 (107.4 ps), 0.638 UI,
  gap 0. Logic case latency_inner_dip: the old pick keeps LAT 46.
- **The tap × latency sweep ranked on short runs.** With an 8000-bit coarse grid the sweep's best
  at slow on 16 dB was 0.6354 UI while trained points gave 0.639–0.641 at 2e5 bits, so the gap read
  0: long PRBS31 runs close the eye more the longer the run (one 20 dB point: 0.295 / 0.256 / 0.260
  / 0.211 / 0.194 UI at 8e3 / 2e4 / 5e4 / 2e5 / 1e6 bits). Fix: a fine grid around the 3 best coarse
  points, and the trained point and the 3 best rerun at the margin's bits. It is the best found, so
  a printed gap is a lower bound.
- **The training's tap is no longer the SS-LMS balance, so T1's two checks no longer measure E.**
  T1's checks (E's hit rate among the ones after a 1 and after a 0 each 0.5 ± 0.1 at the trained
  threshold; the transistors' SS-LMS gradient crossing zero within 2 codes of the model's tap) are
  the SS-LMS balance written out: at the LMS tap the two hit rates are equal. The new tap is
  over-equalised on purpose (model residual h1 −6.0 / −6.8 / −10.6 mV at slow / typ / fast), so at
  typ E hits 0.295 of the ones after a 1 and 0.614 after a 0 on transistors: the split follows the
  residual h1, not a memory of E. Kept printed and listed as unmet (signoff/pending); the check
  that follows the new law (the transistors' hits at the 1/8 quantile after a 1 against after a 0
  at the trained tap ± 4) is not built yet.
- **link_test's trained-tap check was SS-LMS's.** It asked for a residual h1 within two tap steps of
  zero (−16.8 mV on tests/cases/blocks_typ under the new law). Fix: the law's own property (the
  residual never more than two tap steps on the under-equalised side), and T3's gap to the best
  over the tap printed as an aim (0.027 UI on that earlier front end: a printed miss).

### Agreement that can fail (T4) and the circuit faults
- **The agreement row saw no long runs.** model_agreement compared the SUM eye height on PRBS7
  only (runs of at most 7), so a +1.5 dB low-frequency error planted in the model's CTLE table moved
  it by 7.6 % while margin_10g fell by 0.15 UI. Fix: the trained front-end run goes on with PRBS31
  bits 214–323 from tx_pwl's default state (runs of 24 ones and 21 zeros, one unbroken piece of the
  sequence); the row is the worst of the PRBS7 lane eye height and the stretch's eye height, width
  and h1 (h1 as a share of the cursor). Hand runs and lane benches at the last sign-off's codes:
  stretch 2.1 / 3.0 / 7.1 % at typ / slow / fast, the row 2.1 / 3.4 / 7.05 %. A planted +1.5 dB
  (+3 dB) model error moves the stretch to 10.7 % (13.0 %) at slow: errors of that size still pass
  the 20 % limit.
- **Long runs lower the CTLE's stage-1 cascode Vce.** Over the PRBS31 stretch stage 1's cascode
  falls to 0.254 V at slow against the PRBS7 window's smallest of 0.263 V (lim_amp); typ 0.273 V
  against 0.289 V, fast 0.294 V against 0.310 V (L4, T8: earlier Vce figures came from PRBS7 only).
- **A CTLE slip of about 1.5 dB that no model row sees.** ctle_stage's fixed degeneration resistor
  without its impedance scale (+2.1 dB DC gain, −1.3 dB boost at the mission code, stage 2, slow)
  passed every row: margin_10g 0.609 UI, agreement 3.2 %, 166 error-free bits, ctle_boost 16.3 dB
  (model bench and lane bench at slow with the patch). Cause: the model's CTLE table is the ac run
  of the same leaf, so model and transistors move together; a slip of the circuit is not an error
  of the model. The same holds for the degeneration capacitor scaled by 1/zs per side instead of
  1/sqrt(zs) (−1.9 dB boost at the mission code, −3.6 dB at code 7; see the fault below).
- **The loop bench spent two thirds of its time points waiting (T9).** ngspice holds one maximum
  step for a whole transient; the deck held 1.5 ps for the edges it measures and so also over the
  ~50 of 75 ns where lat_dac settles and the deck waits: 51,433 time points, 6.2 / 5.7 / 6.1
  CPU-minutes a corner in CI. A looser limit alone is no cure: under the deck's chgtol=1e-13 the
  circuit's own truncation error hardly limits the step (a 10 ps limit: latencies up to 3.6 ps off
  at typ; chgtol 1e-15 / 1e-16: 2.8 / 1.7 ps off). Shorter settling waits cost accuracy (up to
  0.22 ps off). Fix: a step pacer, a bench fixture tied to nothing of the circuit (two 1 pF
  capacitors on a sine and a cosine of 13 ps period, gated by PWL sources), that holds the step
  near 1.45 ps (at most 1.86 ps) from each input step to the slow corner's latency bound plus
  10 ps, over the reference segment and over the first 150 ps of each coarse code step, and up to
  15 ps elsewhere. Every latency within 0.045 / 0.035 / 0.082 ps of the former deck at typ / slow
  / fast; 23,186 time points, 131 / 134 / 159 CPU-s (signoff sim, 64 codes). A 12 ps period:
  11 % more points; 14 ps: 0.125 ps off at fast.
- **A `set` of over about 1000 words fails with one line and keeps the old list.** The pacer's
  first gate list held both windows of every code (1030 words); at codes 62 and 63 `set` printed
  "too many args" and kept code 61's list, so those codes ran on the coarse step, 3.55 ps high, with
  figures printed and no error. Fix: rising and falling windows in two sources (514 words each),
  and a guard on every list's length that withholds the figures, as does a step over 2.5 ps inside
  a window.
- **A 15 or 20 ps step outside the windows stopped the loop bench at slow** ("timestep too small"
  in bias at LAT 15 to 16; with the latency fault at LAT 31 to 32): the coarse step ran across a
  coarse code change, where lat_dac re-routes both trees. Fix: the pacer also over the first 150 ps
  of each coarse code step.
- **The loop deck's wait after the falling step followed the clean latency scale** (160 ps at LAT
  0 up to 310 ps): a leaf fault that reorders the scale (about 182 ps at LAT 0 at slow) would lose
  the falling crossing and print no range, a crash rather than a caught fault. Fix: 310 ps at every
  code.
- **The CTLE bench took 225 CPU-s at slow for one ac sweep:** two operating points of eight
  two-stage copies, each a failed direct Newton, a failed dynamic gmin stepping and a true gmin
  stepping (about 2,100 iterations at 41 ms). Fix: `.option noopiter klu`: 890 iterations, every
  figure within a relative 3e-9, 11 / 28 / 15 CPU-s against 42 / 225 / 120 (signoff sim).

### The logic at mode changes (T5, T6, T7) and the Icarus cases (T10)
- **Entering idle counted bit errors (T5).** The level shifters force D to zero when idle_req rises,
  but the checker held only from state IDLE, three words later: with the counters cleared before
  idle, a wake left 14 errors, 1 drop and CHK_DEAD (case idle_counts, the synchroniser's worst
  case; the review's run read 22). The old idle case passed only because it cleared the counters
  after the wake. Fix: the checker takes D two words late (the synchroniser's depth) and holds from
  the synchronised idle_req; the idle cases read the counters with no clear: 0 errors, 0 drops, no
  flag.
- **An idle whose CLKW stopped at once was never seen.** With no CLKW edge while idle_req was high,
  the synchroniser missed it: no IDLE or WAKE, no re-arm, and the checker judged the restart's
  garbage. Fix: a catcher set at once by idle_req in front of the synchroniser (cases
  idle_unseen_runts and icarus_runts miss without it).
- **A mode change on a live link started a calibration that could not end (T6).** A CTLE code
  written in MISSION sent the lane to OFFSET_CAL, whose quiet check never passes while the partner
  sends: a 8192-word time-out, out of MISSION for 83,079 words. Fix: trims for all eight CTLE codes
  at bring-up (2,072 words for eight codes against about 400 for one), switched with the code or
  speed; MISSION stays; CTRL[3] retrains the tap on the live link without calibration.
- **A partner silent during TAP_TRAIN left codes trained on noise, unflagged (T6).** Fix: SIG_CHECK
  after TAP_TRAIN with the tap dumped (with the tap on, the feedback toggles a quiet SUM at ±TAP,
  above the signal-detect threshold), SIG_LOST, back to WAIT_SIGNAL (case partner_drop).
- **data_out raced its consumer (T7).** It was launched on the edge where word_clk rises: it changed
  at all 196 capturing edges (Verilator) and 0.000 ns from one (Icarus). Fix: launch on word_clk's
  fall: 3.200 ns either side (case icarus_capture).
- **Icarus refused the checker's delay line:** an unpacked array whose element 0 came from `assign`
  and the others from `always_ff` ("cannot be driven by a continuous assignment"). Fix: one packed
  register in one `always_ff`, read alike by Verilator, Icarus and yosys.
- **The Icarus reset test passed with an unknown output** (checked with a hand-planted removal of
  data_out's reset): the verdict `n ? "" : $sformatf(...)` gives an empty string in Icarus 13. Fix:
  if/else; that planted removal then misses (176 checks).
- **The logic bench's bench_cpu_s was always 0.0:** `times` in a pipeline runs in a subshell with no
  children. Fix: written to a file, then read.
- **The link model stopped with "no pulse for CTLE code 2"** once the offset sweep set every code:
  the model builds the pulse of the code in force only. Fix (model/ctrl): while the TX is idle, an
  unbuilt code is presented as the code in force; the model's offset and noise do not depend on the
  code, so the quiet SUM is the same.

### Sign-off run of this round
- **.ci/run on a clean clone of d20e0f9** (2026-12-21 night, 8 cores, 37.0 minutes): SIGNOFF OPEN,
  exit 0; 18 of 25 rows met, the 7 that fail are the parts not built yet; faults 5 of 5 caught;
  144.4 CPU-minutes in all (lane 90.5, offset 22.4, loop 7.9, model 6.8, logic 1.0, ctle 0.4). The
  lane figures equal the signoff sim runs of the same tree to the last digit.
- **The CPU table named every fault as a run without a figure.** A fault's folder holds the sign-off
  log of its copy (run.log) beside the runs of its benches; the report took that log for a run's and
  stopped there. Fix: a folder with a `run` or `spec` folder below it is walked into; the faults'
  reruns now read 5.9 (loop), 5.1 (model) and 1.4 (logic) CPU-minutes, and only the measurement
  tests' fault (a command with no CPU line) stays without a figure.

## Every latency code distinct (design review of the lean lane, U4; 2026-12-22)
Runs: the loop bench and the model bench with `signoff sim`, one corner at a time, schematic
netlists, 2026-12-22 (night). "Hand-made tables": build/bin/link_model run by hand on a model
bench's block directory with latency.csv replaced (`--no-5g --no-reach`).
- **LAT codes 56–63 repeated code 56.** lat_dac's top segment (k = 7) stayed on the last of eight
  taps: 57 distinct settings of 64, and at typ and fast the latency scan's run of in-time codes
  reached code 63 (LAT_END, flags 0x20, on the project's channel). Fix: a ninth tap (a cell 8 in the
  latency leaf) that the top segment blends into (lat_dac's A tree sends k = 7 to ITAPS8; a ninth
  10 µA bleed). Loop bench: 64 distinct codes at typ, slow and fast (typ 25.7–158.1 ps, slow
  32.8–199.4, fast 20.5–125.3; largest step 2.82 / 3.31 / 2.44 ps).
- **With nine taps from IN the scan's run still reached code 63 at fast.** Hand-made tables (linear,
  3 ps a code, the start code at 100 ps, 16 dB) put the feedback in time from about 64 to 152 ps at
  typ, 61 to 166 ps at slow and 73 to 150 ps at fast; the fast blocks with the nine-tap table kept
  LAT 47 with flags 0x20 (code 63 at 125 ps, inside). Cause: the window is about the same in ps at
  every corner while the leaf's delays move by 1.6 from fast to slow, and the range started at IN
  itself (20–33 ps at code 0: never in time).
- **A lead of two cells (tap 0 about 40 ps after IN) put code 0 inside the window at typ.** Loop
  bench: typ 65.8–199.4 ps, slow 82.7–251.1, fast 52.3–158.0. Model bench: LAT_END still at typ
  (the run from code 0: LAT 20, 108.0 ps, flags 0x20) and at slow (LAT 10, 109.5 ps, 0x20; on 12 dB
  0x30, tap 0 and LAT 52 at 221 ps). A second cause: the training's start code LAT_START = 32 (the
  middle of the old table) sat at 133 ps at typ and 168 ps at slow, so every scan code was scored
  with a start tap and threshold trained on a late feedback.
- **Fix:** one lead cell (MIM 4 µm) instead of two, the chain cells a little slower (MIM 4 µm →
  4.55 µm in cells 1–7, 4.95 µm in cell 8), and LAT_START 32 → 25 (rtl/lane_ctrl_defaults.svh: 106 /
  134 / 84 ps at typ / slow / fast; the logic bench 37 cases, 0 failures). Loop bench: typ
  44.4–202.5 ps, slow 55.9–254.3, fast 35.3–160.9; 64 distinct codes at each (every code more than
  0.3 ps after the one before); steps 1.71–3.41 / 2.49–3.91 / 1.27–3.04 ps. On the way, chain MIMs
  of 4.4 µm with cell 8 at 5 µm gave code 63 at 156.0 ps at fast (the model's scan at fast then ends
  its run at code 58 on scores within 10 % of its limit) and a 3.53 ps step at typ in the top
  segment (tap 8's edge, slowed by 0.6 µm of MIM over the chain's); cell 8 at 4.7 µm left that
  segment 2.5 ps short.
- **LAT_START 27 (chosen with the 4.4 µm cells) scored the dip at slow.** With the 4.55 µm cells it
  sits at 142 ps at slow, next to the score's deep dip near 150 ps (where the feedback lands near
  the next sample: 21–108 hits against 190–240 on the plateau); the limit, 1.25 × the start code's
  170 hits, cut the plateau into short runs, and the scan kept LAT 28 (144.5 ps, margin_10g 0.589 UI,
  model bench at slow). Fix: LAT_START 25, on the plateau at every corner (link model by hand on the
  same blocks: LAT 18, 112.1 ps, 0.637 UI at slow; 23 gave 115.7 ps at slow and 111.7 at fast).
- **The lane script's DC deck lost its point at fast with the new leaf.** Set 2 (tap 63) failed at
  VD = +70 mV: bias's IREF clamp (xdir) went NaN and neither gmin nor source stepping nor the
  transient op found a point; a `reset` before each set did not help; the op of set 3 alone
  converged (hand runs of the deck). Cause: the deck holds LAT 32, and at DC the closed loop then
  runs through five CML cells of the latency leaf (four before the lead cell), each with a gain of
  about six. Fix: the DC deck at LAT 0 (tap 0, one cell; at DC the latency has no effect): every
  set solved at fast (hand run, 5 of 5 sweeps).
- **The model's latency table erred by up to 1.63 ps** with these larger segments (straight lines
  between the 9 codes 0, 8, …, 56, 63; 1.34 / 1.63 / 1.26 ps at typ / slow / fast against the 64-code
  loop bench): the fine steps are larger at f = 1–3 than at 5–7, the same curve in every segment
  (within 0.019 of a segment). Fix: the loop deck also runs every code of segment 1 (16 codes), and
  the other codes follow segment 1's measured curve: within 0.64 / 0.55 / 0.64 ps.
- **Result** (model bench at f83b2b0, one corner each, 2026-12-22 night, project's channel): no
  LAT_END at typ, slow or fast: TAP / LAT / flags 22 / 25 (105.6 ps) / 0 at typ, 15 / 18 (112.1 ps)
  / 0 at slow, 32 / 35 (105.3 ps) / 0 at fast; margin_10g 0.637 UI at slow (0.597 typ, 0.533 fast),
  margin_5g 0.836 UI at slow, reach 21 dB at slow. The T3 sweeps (the pending list,
  t3_trained_vs_best) still flag LAT_END on 12 dB at typ and slow, where a late feedback scores as
  few hits as an in-time one, and their best points at slow now lie at 199–204 ps (16 and 12 dB),
  a feedback one UI late, which the longer table reaches.
- **The whole lane at typ with this leaf** (lane bench, 2026-12-22 night): 164 PRBS7 bits
  error-free, SUM eye 201.8 mV / 0.810 UI, 18.71 pJ/bit (the leaf's two new cells: about 2.5 mW of
  the 187.1 mW), model_agreement 2.60 %, 1.31 CPU-s a simulated bit; slow and fast not run.
- **The fault latency_taps_crossed no longer applied** (it crossed taps 0 and 7 of the eight-tap
  leaf). Regenerated: the output pairs of taps 0 and 8 crossed (driven from D8 and D0). Loop bench
  on a patched copy: largest step 88.5 ps at slow (49 distinct codes; 58.6–260.3 ps, so
  latency_low and latency_high still met), and 76.6 ps at typ on the two-cell-lead leaf before it:
  latency_step fails.
- **Still open: the architecture's step budget at slow.** The largest step is 3.41 ps at typ (the
  budget's 3.5, met) but 3.91 ps at slow (row latency_step, at most 5 ps at every corner, met); the
  largest steps fall in fine codes 1–3 of each segment. Both ends of the range are tight against
  the scan's window: code 0 at 55.9 ps at slow against about 61 ps, code 63 at 160.9 ps at fast
  against about 150 ps; a smaller corner spread of the cells' delay would give both more room.
- **Sizes changed** (latency leaf; every rppd at or above the kit's minimum width and length, Rppd.a
  and Rppd.e 0.5 µm, and under its 1.2 mA/µm, process specification): two new cells (the lead and
  cell 8) with the chain's sizes (tail rppd 1 × 1.284 µm at 0.5 mA, loads 1 × 2.06 µm at up to
  0.5 mA: 0.5 mA/µm); MIMs a side 4 → 4.55 µm (cells 2–6), 3.4 → 4.55 µm (cell 1, whose input was
  IN), 4.5 → 4.55 µm (cell 7, now loaded by cell 8), 4.95 µm (cell 8), 4 µm (lead); one more tap
  pair (Nx = 1). The output loads (rppd 2 × 0.895 µm) carry at most 2 mA plus nine 10 µA bleeds:
  1.05 mA/µm. lat_dac: a ninth bleed (W/L 2/1 µm) and the A tree's k = 7 leaf on ITAPS8; it has no
  resistor. The leaf draws 1 mA more from VCC (2.5 mW) and adds 11 npn13G2 to the lane.

## The back end at every corner (design review of the lean lane: U1, U2, U3; 2026-12-22)
The back end's deck is now the bench `backend` of the crossed sweep (`signoff sim sweeps/crossed.toml
backend --corner C`), on the real bias; figures in the datasheet (Crossed corners).
- **The attenuator's first cut drew 40 µA a side** (36 kΩ over 24 kΩ): 0.23 mW a shifter in idle
  (slow_cold), 2.3 mW for the ten, against the idle stretch row's 3 mW for the lane. Fix: 144 kΩ over
  96 kΩ (same ratio, same compensating capacitors): ~16 µA a side.
- **Copy phases through one gate from SCKP onto the lines rose to only 0.8–0.96 V at slow** within
  SCKP's high half (the lines' ~25–45 fF through a 2u gate). Fix: the gate drives a small node Wj,
  and two inverters per line drive PHjB and PHj.
- **The counter skipped states at slow_cold** (CKW's duty 0.36, one word in three lost): its masters
  (0.15u / 0.2u gates) did not settle in the bit's shorter half (0.24–0.30 ns). Fix: master gates
  0.4u / 0.5u, slave and feedback gates 0.4u (the inner-node stress at fast: below).
- **With the clock's pair unswapped the samplers closed 44 ps before the next data change at
  slow_cold** (the shifter's longer high half and four inverters put the mid-bit 0.92 ns after K1).
  Back to the swapped pair (as rx_lane had it): then they closed 0.28 ns after DINB's edge, where a
  data shifter's single inverter (wn 0.2u) left OUT 0.2 V above VSS for ~0.2 ns at slow (D2 reached
  only 0.97 V through the mirror), so MID was still at 0.34–0.48 V at the close: 45–79 of 137 bits
  wrong at slow and slow_cold. Fix: two inverters after the mirror in lvl_shift (E, then OUT; D2 held
  low in idle by an nMOS on IDLE, 12 sg13_lv as before), wn 0.3u for the data lines, and two
  inverters (CK2, CK3) that delay every clock line by ~0.1–0.15 ns at slow.
- **The selects changed at the next mid-bit at slow (5 ps before it).** The Johnson counter's state
  (~0.29 ns after the bit start at slow_cold) and the decode took the whole first half. Fix: the
  counter is clocked from CK2/CK3, two stages ahead of SCKN/SCKP, and the decode's pMOS are 1u:
  selects at least 106 ps before the mid-bit at slow and slow_cold, 232 ps at typ.
- **A copied one reached only 0.62 V (of 1.14 V) at slow** in the ~0.27 ns copy (0.15u / 0.2u copy
  gates into ~5 fF): two wrong bits in 137. Fix: copy gates 0.3u / 0.4u, the word's output gates
  0.5u (Q: 10 fF within PH3's ~0.25 ns).
- **The first word after power-up held one wrong bit at typ and fast**: its bits were sent while
  bias settles (5–6 ns, L10). Fix: the bench reads words from 10 ns on (137 bits compared before
  idle, 17 after wake).
- **The deck's second part went** (the data's phase shifted late and early by bisection, 14 runs of
  32 ns): the bench prints, from its one run, the copy-phase and select margins and the samplers'
  close against the data line's edges on every bit (sample_after_edge_ps, sample_before_edge_ps).
- **Resistors against the kit's rules** (rppd: l and w at least 0.5 µm, at most 1.2 mA per µm of
  width; rhigh: l at least 0.96 µm, w at least 0.5 µm, at most 0.6 mA per µm; the kit's DRC rules
  Rppd.a, Rppd.e, Rhi.a, Rhi.f and its PCell technology table): cmos_div4 and cmos_deser4 have none;
  lvl_shift's rppd keep their sizes (tail 1u × 4.1u at 0.2 mA, loads 1u × 6.6u at ≤ 0.2 mA: 0.2 mA
  per µm). Changed: the two switched rppd pull-downs (0.5u × 14.6u, 75 µA) and the always-on rhigh
  (0.5u × 34u) went with the two-Vbe shift; new rhigh: attenuator legs 0.5u × 52u and 0.5u × 34.8u
  (~16 µA) and the tail reference 0.5u × 24u (~10 µA). Each moved the shifter's input common mode
  off VCC − 2 Vbe (AP/AN 0.86–0.98 V in mission, at most ~1.2 V idle stress at every corner run).
- **2 of 17 bits after wake wrong at ss_passives_bcs** (closed: section The back end at ss_passives_bcs) (ss MOS, wcs HBT, bcs R and C,
  1.14/2.375 V, 105 °C; 129 of 129 right before idle). The clock shifter's duty falls to 0.466 there
  (its rise 331 ps, fall 305 ps after the input crossing; 0.58–0.59 at every other corner run), so the
  bit's first half, in which the counter and the selects settle, is ~0.37 ns, and the selects change
  only 14 ps before the next mid-bit (106–303 ps elsewhere). Fix proposed: the counter clocked from
  CKI, one more stage ahead of the lines, and a clock shifter whose duty does not follow its CML swing
  (a self-biased inverter after AC coupling, as the review suggests for the clock); not run here.
- **Still open: a shifter draws 0.30–0.35 mW in the first 3 ns of idle** (typ: 82 µA from VCC, 123 µA
  from VDD; the bench's idle window is 4 ns): when the tail turns off, the mirror's diode node D1 rises
  only through its own subthreshold current, so the mirror output still sources into D2's idle
  pull-down. OUT stays low (F7). Fix proposed: an rhigh of ~200 kΩ from VDD to D1 (about 3 µA in
  mission); not run here.
- **Still open: sg13_lv inner nodes above 1.32 V at fast** (−40 °C, VDD 1.26 V): the counter's master
  node M1 kicked to 1.35–1.37 V by its 0.4u / 0.5u gates' edges, and CKI, CK2 at 1.325 V (largest
  difference between two terminals of a back-end device 1.389 V at fast, 1.390 V at ff_passives_wcs,
  1.367 V at ff_hot_high, 1.323 V at typ; the level
  shifters' devices at most 1.26 V, in idle too). The lane's lv_mos_voltage row is pending (stress
  bench); a smaller master gate with a slower clock edge there, or a keeper, is the next step.

## The back end at ss_passives_bcs (2026-12-22 morning)
At ss_passives_bcs (ss MOS, wcs HBT, bcs R and C, 1.14/2.375 V, 105 °C) the bench `backend` read 129
of 129 bits right before idle but 2 of 17 wrong after wake, with the selects only 14 ps before the
next mid-bit (CK1G25's duty 0.466). Three attempts were allowed; two were needed.
- **Attempt 1: the counter clocked one stage earlier** (CKI in CK3's place on the flops' gates, CK2
  kept; CKI low and CK2 high in idle, as CK3 and CK2 were, so the slave stays open and the master shut
  in idle). A first cut on CK1G25/CKI (two stages earlier) was stopped before its result: both are low
  in idle, which opens every gate's pMOS half and closes the counter into a ring of five inversions.
  Figures (bench backend, schematic, 2026-12-22): selects before the mid-bit 14 → 77 ps at
  ss_passives_bcs, 303 → 335 ps at fast, 106 → 168 ps at slow_cold, 333 → 364 ps at ff_passives_wcs;
  copy-phase margin 114 / 341 / 225 / 370 ps; no device added. But ss_passives_bcs still read 2 wrong
  bits after wake (129 right before idle): the selects were not the cause.
- **Why the bits after wake were wrong** (hand run of the same deck at ss_passives_bcs with the
  waveforms written, not kept): every wrong recurrence falls on the first word after wake (CKW rising
  at 131.14 ns); the words from 134.3 ns on are right. CK1G25 comes back only 2.9 ns after IDLE falls
  (126.1 ns; first rise at 129.0 ns, high halves 254, 329, 353 ps, then the steady 373 ps), while the
  IB line is back at 0.93 V by 129 ns. So the counter ran barely two bits before that word: it still
  held copies taken in idle. The bench read words from 131 ns on, which assumed the clock restarts
  within ~1 ns (0.31 ns at ff_passives_wcs). lane_ctrl's WAKE state waits 256 words (819 ns) before it
  re-arms the checker, so no such word reaches the lane's output.
- **Attempt 2: the bench reads the words after wake from the clock's restart** (the first CKW rise
  after CK1G25's first rise after wake + 4 ns, at least 131 ns, so the word's four copies all follow
  the restart; `ck_restart_ns` printed). ss_passives_bcs: 142 bits right (129 before idle, 13 after
  wake, 0 wrong), copy-phase margin 114 ps, selects 77 ps, shifters' idle stress 1.141 V, clock back
  2.92 ns after wake. Met. The clock shifter's slow restart there stays a figure of the datasheet;
  a faster one (its tail gate NB, ~30 fF, comes back through its ~65 kΩ reference: likely the cause,
  not measured) would be for the idle bench, with lane_ctrl's WAKE count as the budget.
- The clock shifter's duty (0.466 at ss_passives_bcs, 0.58–0.63 elsewhere) is unchanged: the counter
  one stage earlier leaves the selects 77 ps; a shifter whose duty does not follow its CML swing was
  not needed.
- **All eight points with both changes** (bench backend, schematic, commit d048606, 2026-12-22
  morning; datasheet, section Crossed corners, the back end's table): bits read right 150 at typ,
  slow, slow_cold and ff_passives_wcs, 146 at fast, fast_hot_low and ff_hot_high, 142 at
  ss_passives_bcs, none wrong; copy-phase margin 114–370 ps; selects 77–364 ps before the mid-bit;
  shifters' idle stress at most 1.261 V; the clock back 0.11–2.92 ns after wake. The earlier counter
  moves CKW earlier in the word, so Q comes later after CKW falls (slow 459–626 ps, was 400–564 ps;
  CKW's half word is 1.6 ns). No device added: 109 in cmos_div4, 12 a lvl_shift.


## The lane inside its whole range: the round's runs (design review of the lean lane, U1–U7; 2026-12-22)
- **Sign-off run.** `.ci/run` on a clean clone of aedc5ff with an empty HOME (2026-12-22,
  05:50–06:12, 8 cores, two of them also running `make crossed`): SIGNOFF OPEN, 18 of 25 rows met
  (the 7 that fail are the parts not built yet), faults 5 of 5, 82.1 CPU-minutes in all (lane 48.5,
  offset 15.4, loop 4.3, model 3.0, logic 0.6, ctle 0.2, the faults' reruns 8.1). Lane at typ /
  slow / fast: PRBS7 197 / 176 / 190 bits error-free; SUM eye 199.1 mV / 0.810 UI, 225.6 mV /
  0.846 UI, 170.6 mV / 0.767 UI; 18.38 pJ/bit at typ; taps 23 / 15 / 32, LAT 26 / 18 / 35 (108.6 /
  112.1 / 105.3 ps), training flags 0 at every corner (no LAT_END: the nine-tap latency leaf);
  agreement 2.6 / 4.7 / 11.1 %; margin_10g 0.637 UI, margin_5g 0.836 UI at slow.
- **T9 met in this run.** The whole-lane deck cost 1.22 / 1.17 / 1.63 CPU-s a bit (target 2) and the
  offset bench 15.4 CPU-minutes (target 20), against 2.0–2.96 CPU-s a bit and 19.0–26.7 CPU-minutes
  in the three sign-off runs before. Part of the drop is the machine's load (those runs shared it
  with up to eight other ngspice; the lane bench at typ with only the latency leaf changed already
  read 1.31 CPU-s a bit on a quiet machine), so the figures are not a measure of the circuit changes
  alone. The pending rows review_t9_lane_deck_cost and offset_bench_cost are removed, since their
  figures are met; the next sign-off runs will show whether they hold on a loaded machine.
- **`make crossed` at aedc5ff (2026-12-22, on two cores): SIGNOFF FAIL on the loop rows.** The back
  end's and the tree's benches meet every row at all eight points (backend_words 142–150 bits,
  backend_copy_margin 114–370 ps, backend_shifter_idle_stress at most 1.261 V, tree_bits 136–144,
  tree_tail_vce 0.352 V at slow_cold); ctle_boost 17.07–21.64 dB. The loop: no operating point at
  ss_passives_bcs (as before: bias's IREF clamp goes NaN; crossed_loop_op), so latency_low, _high
  and _step are not measured there, and **at ff_passives_wcs the largest step is 5.32 ps against 5**
  (slow_cold 4.13, fast_hot_low 2.70; the locked corners 3.04–3.91). Cause (read from the loop
  deck's per-code figures at ff_passives_wcs): with fast HBTs and wcs RC, the feedback edge rises in
  5.6–8.9 ps while the taps sit about 21 ps apart, so the blend of two taps is far from linear in
  the fine code and steps most in a segment's middle (f = 2–4: 4.2–5.3 ps). The lead cell and the
  slower cells that put code 0 and code 63 outside the training's in-time window at slow and fast
  made the spacing larger. Not attempted in this round (found by the last sweep); the fix lies in the
  edges at the taps (slower, RC-limited on the tap outputs too) or a finer spacing with one more cell,
  checked at ff_passives_wcs, slow and fast together. Listed as crossed_loop_step_ff_passives_wcs.
- **Reading the back end's words after wake.** At ss_passives_bcs the clock shifter's output
  restarts 2.92 ns after IDLE falls, and the first word after wake still holds copies taken in idle
  (2 wrong bits). The bench reads after-wake words from the clock's restart + 4 ns at every point (at
  the other seven the window did not move) and prints the restart time; lane_ctrl's WAKE waits 256
  words before it re-arms the checker, so such a word never reaches a checked output. The slow
  restart itself stays open (pending backend_wake_clock_restart) for the idle bench.
- **Mission code.** `link_model --choose` on the three lane benches' block directories of this run
  still picks CTLE code 1 at 10 Gb/s and code 6 at 5 Gb/s; `rtl/lane_ctrl_mission.svh` is unchanged.

## The latency step at ff_passives_wcs (2026-12-22 morning)
Runs: the loop bench with `signoff sim` on the leaf as edited in the worktree (schematic netlists,
one corner a run, two at a time), 2026-12-22 morning, on a352ed9 plus the leaf's change. `make
crossed` at aedc5ff had the largest step between neighbouring LAT codes at 5.32 ps at
ff_passives_wcs (limit 5): the taps' edges short against their 21 ps spacing, the blend of two taps
jumping in a segment's middle (f = 2–4).
- **Attempt 1: a MIM on the shared output load, the lead cell's MIM smaller.** 6 µm × 6 µm
  (about 55 fF) on each of OUTP and OUTN: with the 150 Ω load and the ~30 fF of wire and pairs
  already there an output edge of about 13 ps, of the order of the tap spacing, so the sum of the
  two tap currents crosses zero nearly linearly in the fine code. The lead's MIM 4 µm → 3 µm to take
  back part of the delay the output MIM adds. Loop bench: ff_passives_wcs 43.32–212.10 ps, largest /
  smallest step 3.73 / 2.05 ps; typ 45.80–203.34, 2.99 / 2.13; slow 57.89–255.29, 3.79 / 2.64;
  fast 36.41–161.51, 2.55 / 1.62; slow_cold 52.03–235.59, 3.57 / 2.43; fast_hot_low 40.91–176.71,
  2.52 / 1.85; 64 distinct codes at each. It worked on the step, but code 0 at slow moved 2 ps
  toward the training's in-time window (55.9 → 57.9 ps, about 61 the edge).
- **Attempt 2 (kept): the lead's MIM 2 µm.** Every code about 3–4 ps earlier, the steps unchanged:
  ff_passives_wcs 38.99–208.10 ps, 3.82 / 2.05 ps (largest at code 2, segment 0; 3.3–3.6 ps at f = 2
  in the others); typ 41.95–199.84, 3.04 / 2.13; slow 53.27–250.99, 3.79 / 2.63; fast 33.30–158.72,
  2.63 / 1.62; slow_cold 47.39–231.46, 3.70 / 2.43; fast_hot_low 37.71–173.72, 2.52 / 1.84; 64
  distinct codes at each, none back. The range ends against the in-time window: code 0 at slow
  53.3 ps (7.7 ps under 61; 5.1 before), code 63 at fast 158.7 ps (8.7 ps past 150; 10.9 before):
  the output MIM leaves the range's width as it was (within 1 ps), so a shift that moves one end
  inward moves the other outward; this one shares the margin more evenly. LAT_START's code 25 now
  at 105.0 / 132.3 / 83.4 ps at typ / slow / fast (106 / 134 / 84 before). The feedback edge at SUM
  stays short (6.8–9.0 ps at ff_passives_wcs: gm_summer's tap pair sharpens it again); what the MIM
  makes linear is the crossing of OUT, which that pair follows. Deck CPU unchanged (77 / 78 / 90 s
  at typ / slow / fast).
- The fault latency_taps_crossed: its patch regenerated for the new line numbers (hunks one line
  on); on a patched copy the loop bench at slow still fails latency_step (figures in
  signoff/lane.toml: largest step 89.1 ps, 49 distinct codes).
- **Attempt 2 taken back.** The sign-off run of `.ci/run` on a clean clone of 0cf8afe (2026-12-22,
  06:41–07:02) ended SIGNOFF FAIL: at fast the link model trained TAP 32, LAT 39 with the new
  latency table, and the lane script's trained front-end run found no operating point ("timestep
  too small" at the initial time point in bias's IREF clamp npn, xfront.xbias.xdir; the same device
  whose NaN stops the loop bench at ss_passives_bcs, crossed_loop_op, and that stopped the DC deck at
  fast with LAT 32 in the nine-tap round). The leaf went back to the state of aedc5ff (revert of
  0cf8afe), so crossed_loop_step_ff_passives_wcs stays listed with both attempts' figures. The
  output-MIM leaf meets the step everywhere it ran; what blocks it is the bias's operating point at
  some code sets, which belongs to bias's start-up and clamp (L10) and is the next step before the
  leaf is changed again.
- **Final sign-off run.** `.ci/run` on a clean clone of cc87335 with an empty HOME (2026-12-22,
  07:03–07:24, 8 cores, alone on the machine): SIGNOFF OPEN, 18 of 25 rows met, faults 5 of 5, 77.5
  CPU-minutes in all (lane 46.0, offset 13.8, loop 4.5, model 2.7); every lane figure equal to the
  run of aedc5ff (the netlists are the same), the whole-lane deck 1.17 / 1.14 / 1.60 CPU-s a bit.

## Mismatch in the back end (2026-12-22 evening)
Every chip carries mismatch, and the lane's PRBS7 row must hold on it. A whole-lane run at slow with
the kit's mismatch sections (schematic, trained codes, each sample's own trim) lost the data in two
of three samples (80 and 44 of 192 bits wrong) while the SUM eye stayed open: D[23:0] near 0.6 V and
D[31:24] at 0 V in every word, CLKW running. No bench ran the back end with mismatch.
- **The project's bench.** `make mismatch` (sweeps/mismatch.toml) runs the bench backend on the
  kit's mismatch sections, one fixed seed a sample: 20 samples at slow, 10 at typ and fast, 5 at
  each crossing and ff_hot_high; every sample must read its words right and keep the copy-phase
  margin. The corners and the bench moved to sweeps/common.toml, shared with the crossed sweep. The bench's
  largest step went from 2 to 5 ps first (every figure within 0.1 ps and 0.3 mV at slow, 239 against
  503 CPU-s), and a copy phase that is not found now prints copy_margin_ps = -1000 (the lost copy)
  where the deck used a failed measure before.
- **The sweep on the first design** (`signoff run sweeps/mismatch.toml` on ef4d656, schematic,
  2026-12-22): SIGNOFF FAIL. Words lost (bits_read_right 0) in 11 of 20 samples at slow, 3 of 5 at
  ss_passives_bcs (two with no word clock at all: CKW never rose) and 1 of 5 at slow_cold; typ 10 of 10, fast 10 of
  10 and the other crossings met. CK1G25's high fraction spread over 0.43–0.72 at slow (the low
  half, the copy phases' width, 228–455 ps) and 0.48–0.70 at typ; every failing sample at slow had a
  high fraction of 0.59 or more, so the nominal 0.589 sat at the edge.
- **Cause, measured** (a short deck of the same back end, 25 ns, one clock and one data shifter on
  the real bias, 20 samples at slow, hand runs): the receiver was a slow linear amplifier. AP/AN
  swung 0.115 V a side; a DC sweep of the 2u pair at slow leaves 27 % of the tail on the off side at
  that input (16 % at 8u), so "fully steered by 0.28 Vppd" was not true. D2 rose through the mirror
  in ~250 ps to 0.93 V only, E's pMOS (0.5u) took up to 150 ps, and OUT's edges came 264 / 334 ps
  after the input's crossing. An offset between AP and AN therefore shifted a slow ramp against E's
  trip point: CK1G25's low half moved by 5–6 ps a mV. Both sources mattered: with the attenuator's
  legs made mismatch-free (mm_ok = 0, a diagnosis) the low half still spread over 241–385 ps (the
  MOS pair and mirror: the kit's σVt is 3.9 mV·µm for sg13_lv nMOS); with both, 229–455 ps.
- **Attempt: a wider pair and more tail current** (pair 8u, tail 240 µA): worse (D2 0.26–0.63 V). At
  1.25 GHz AP's swing is set by the capacitive divider (the legs restore it only over ~2 ns), and
  the larger gate took swing away.
- **Attempt: a two-stage receiver** (an nMOS pair with rppd loads ahead of the mirror stage): the
  preamp's gain was ~1.5 (BP/BN ±0.18 V), delays 275–295 ps; σ of the low half 44 ps over 20 samples
  at slow, worse than before the change of the inverters.
- **Attempt: the edge passed over-compensated, moderately** (XCa1 alone, ~0.5 of CP's swing, so that
  a supply ramp cannot lift AP past ~0.5 VCC): σ 29 ps, and AP reached 1.19 V on the ramp at slow
  (1.31 V expected at fast).
- **Fix (kept): the edge at ~0.77 of CP's swing, the receiver sized for it.** XCa1 ~30 fF across the
  upper leg and no capacitor under AP: AP/AN swing ~0.3 V a side (0.74–1.03 V at slow), the DC level
  still 0.4 CP by the legs. Tail 18 × XMb (~140 µA at slow), mirror 2u, E 1.5u / 2u. D2 swings
  0.12–1.06 V at slow, OUT's delays 203 / 220 ps at slow, 123 / 144 ps at fast, and CK1G25's high
  fraction is 0.49–0.55 at all eight corners (was 0.47–0.62). Short deck, 20 samples at slow: low
  half 357–406 ps (σ 13 ps), with AP−AN offsets of −29 to +22 mV.
- **That fix's power-up: AP at 1.93 V.** The benches ramp the supplies in 0.2 ns; CP's ramp passed
  XCa1 at 0.77 before the legs could restore 0.4 (1.93 V at fast, 1.83 V at slow; the shifters' pair
  gates over the sg13_lv limit for ~3 ns). First cure: an nMOS clamp to VSS on a VDD-triggered RC
  pulse. It held AP to 1.10 V but left AP/AN at 0 V, and their common mode came back only through
  the legs (0.71 V of 0.88 V at 10 ns at slow_cold): the backend bench read one wrong bit at
  slow_cold, the first one compared at 10 ns. Kept instead: a pMOS switch that hangs a ~37 fF MIM
  under AP (and AN) while PUB, VDD's ramp delayed ~1.5 ns by an rhigh and a MIM, is low. The divider
  is then compensated (0.4 by R and by C) and AP follows 0.4 CP through the ramp: at most 1.11 V
  over the whole run at fast, slow, slow_cold and ss_passives_bcs (hand runs), and no device of
  either shifter over 1.32 V at any of the eight corners (the backend bench's list); AP's common
  mode is within 30 mV of its final value by 6 ns (hand runs at fast and slow_cold). In mission the
  switch is off (gate at VDD) and the MIM holds AP's level, so nothing steps.
- **The back end with the fix, nominal** (bench backend of the crossed sweep, schematic, commit
  63d42bd): every row met at all eight corners (copy-phase margin 132–302 ps, selects 100–296 ps,
  shifters' idle stress at most 1.262 V, no shifter device over 1.32 V in the whole run); details in
  the datasheet (Crossed corners).
- **The sweep with the fix** (`signoff run sweeps/mismatch.toml` at 63d42bd, 65 runs): every bit
  before idle right in all 65 samples; copy-phase margin 112–319 ps; CK1G25's high fraction
  0.47–0.56 and its low half 351–421 ps (σ 8–16 ps at a corner), against 0.43–0.72 at slow before.
  SIGNOFF FAIL on one sample: slow_cold sample 3 read 1 of 17 bits wrong after wake. Its waveforms
  (hand run of that sample's deck): the clock shifter's first pulse after wake was 205 ps wide (the
  receiver's tail returns through NB, ~65 kΩ into ~40 fF of the tail's and its reference's gates, while the clock runs), so
  the sampler closed 0.2 ns after DINB's first edge with MID at 0.73 V, NB2 moved during the next
  PH0, S0 caught 0.57 V and Q0 read 0.88 V in the first word read (4.3 ns after the restart). The
  same sample with a faster reference (XRb 12u, XMb 1u: twice the reference current) gave a 315 ps
  first pulse and no wrong bit. Not taken: it doubles the reference's idle current, and a runt stays
  possible while the tail returns; lane_ctrl's WAKE skips 256 words, so the lane's checked output
  never sees such a word. Listed in `signoff/pending` (backend_wake_clock_restart,
  mismatch_backend_wake) for the idle bench.
- **The lane at slow with the fix** (`signoff sim signoff/lane.toml lane --corner slow` at 63d42bd,
  nominal devices): PRBS7 168 bits compared, 0 errors; SUM eye 225.6 mV / 0.846 UI; 16.00 pJ/bit
  (160.0 mW, 159.7 before); agreement 4.7 %. A whole-lane run over mismatch was tried (`signoff sim`
  of a scratch configuration that adds a row with 3 samples at slow to the lane bench) and did not
  run: the lane script stopped in its block runs in each sample, before the whole lane (sample 1:
  the error-path run found E's switching level outside its −1 … +7 mV search; sample 2: a DC
  threshold point 0.574 mV off its fitted line, against 0.5; sample 3: no operating point in the
  loop deck). The back end's sweep covers the blocks that failed.
- **Sign-off run.** `.ci/run` on a clean clone of c13254f with an empty HOME (2026-12-22,
  22:27–23:14, 8 cores, no other run on the machine): SIGNOFF OPEN, 18 of 25 rows met (the 7 that
  fail are the parts not built yet), faults 5 of 5. Lane at typ / slow / fast: PRBS7 197 / 168 / 190
  bits error-free; SUM eye, codes and agreement as at aedc5ff; 18.44 pJ/bit at typ (VDD 3.7 mW, 3.1
  before). 161.1 CPU-minutes in all (lane 94.1, offset 29.7, loop 10.8, model 6.0), against
  77.5–82.1 at cc87335 and aedc5ff: this machine runs about 1.9 times slower (the offset and loop
  benches, unchanged, 1.9 and 2.5 times as long; the link model, no SPICE, 0.34–0.46 against 0.81
  million bits a CPU-second), so the T9 aims and the 150 CPU-minutes before layout are missed here
  (pending: review_t9_lane_deck_cost, offset_bench_cost, ci_cpu_before_layout); the whole-lane deck
  cost 2.24 / 2.06 / 2.91 CPU-s a bit.
