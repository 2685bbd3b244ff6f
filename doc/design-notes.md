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
- **Block runs with bias and one latch found no DC point** (NaN in the HBT thermal node, "timestep
  too small" at bias's VH follower), though bias alone, and bias with the front end, converge. Fix for
  now: the single-block runs of the lane script (clk_buf, cml_dff) use an ideal stand-in for the IB
  reference; the front end and the whole lane use the real bias with `itl1=2000 itl2=500`. Still
  open: make bias's DC point robust on its own.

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
- **Still open:** lim_amp's output swings 0.2–0.24 V single-ended, not 0.3 V (the feedback resistor
  loads it); above the 0.15 V that CML inputs need.

## CML retimers, dividers and tree
- **Latch stack:** a VCAS cascode under the clock pair does not fit at 2.375–2.625 V. The clock pair
  now acts as the tail's cascode, with an always-on bleed resistor for zero current; Vce ≤ 1.33 V in
  mission and idle at all corners (operating points). A deviation from the review's fix F6, recorded
  in the review table.
- **Transient stalls** ("timestep too small" on a master transistor): VBIC self-heating with sharp
  PWL corners or a 5–10 ps maximum step. Fix: 2 ps RC on ideal sources and a maximum step of 4 ps in
  the tree bench; the lane decks use 2 ps.
- **err_preamp dump cascode at 1.73–1.83 V (fast).** Fix: two stacked cascodes, upper base at
  0.8·VCC; now ≤ 1.37 V.
- **Latch divider sag of 0.14 V at slow** with 0.5 mA followers. Fix: divider current about a tenth of
  the follower current.
- **`wrdata` failed on a vector named `le`** (a nutmeg operator): renamed.

## Level shifter and CMOS 1:4
- **The K1 shifter started switching only after about 6 ns.** A 0.3 pF cap on a 24 kΩ VCAS divider
  settled too slowly. Fix: a compensated divider (30 fF to VSS, 45 fF to VCC), which also cut the
  cascode's Vce on a 1 ns VCC ramp from 1.87 V to 1.20 V.
- **80 ps of hold into the output register at typ.** The ÷4 delay is close to half a 1.25 GHz period,
  so CKW fell just as the shift register updated. Fix: latches between shift and output registers.
- **A node kicked to 1.50 V at fast** in a series pMOS stack of the output stage. Fix: no stacks.
- **0.11 mA idle current from VDD** through the nMOS pair when the mirror output was clamped low. Fix:
  swapped the pair and hold the mirror output high.
- **Still open:** CMOS flop internal nodes overshoot VDD by about 0.11 V on clock edges (1.38 V at
  fast, 1.33 V typ), and the data shifter's OUT reaches 1.34 V at fast: over the 1.32 V rule. The
  stress bench (not built yet) will judge it.

## Measurement code
- **SUM delay off by two PRBS7 periods.** The PRBS7 correlation peak repeats every 127 UI and the
  largest copy was picked. Fix: the earliest lobe within 80 % of the peak.

## Lane script
- **No DC point for the whole lane.** Gmin stepping ran for over 10 minutes without an answer, with
  `itl1`, `rshunt` or the clock held by `.ic` alike: many latches and dividers sit balanced at DC
  under an AC-coupled clock. Fix: the lane deck starts from zero (`uic`) and ramps the supplies,
  IREF, the codes, and the DC levels of the TX and the clock source in 200 ps, to the common modes
  that the front-end and clk_buf runs measured. The 100 nF caps then hold about 0 V, as they do long
  after power-up; with its DC path at the TX, the pads settle in ns instead of the VCM divider's.
- **The lane takes about 15 ns to settle after the ramp** (supply current 50 mA at 10 ns, 72 mA at
  15 ns, 77 mA from 20 ns at typ): bias's dividers and decoupling start slowly. The first TX bit
  now starts at 10 ns and the eye and energy are measured from 20 ns; an energy averaged from 9.5 ns
  read 7 % low. Bias's start-up time is still open.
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
