# SG13G2 10 Gb/s NRZ backplane receiver lane

A receiver lane for a line-card ASIC in IHP SG13G2: one differential 10 Gb/s NRZ lane from the pad
to a 32-bit word at 312.5 MHz, and in the control logic (lane_ctrl, SystemVerilog) a 64-bit word at
156.25 MHz.
npn13G2 CML at 2.5 V; sg13_lv bias, switches and CMOS at 1.2 V. It equalises with a two-stage
CTLE and an unclocked analog first-tap decision-feedback equaliser, retimes with a CML flip-flop
on a 10 GHz clock, and deserialises through a CML 1:8 tree and a CMOS 1:4. Every block is a
hand-written transistor-level SPICE subcircuit on the kit under `$PDK_ROOT/ihp-sg13g2`.

```
 TX ─ AC caps ─ channel 20 in, 16 dB @ 5 GHz ─ pad+ESD 200 fF/side ─┐
 ┌──────────────────────────────────────────────────────────────────┘
 └─ term 100 Ω→VCM ─ ctle_stage ─ ctle_stage ─ gm_summer ══ SUM ═╤═ ch_cell ─ ch_cell ═╤═ latency ─┐ FB
                    (CTLE_CODE)               ↑ ITAP, IOFS      │   (lim_amp)          │ (LAT_CODE)│
                                              └─────────────────┼──────────────────────┼───────────┘
                                                                └ err_preamp(ITH) ─ FF_E ─ pruned 1:2 ×3 ─ LS ─ 1:4 ─ E[3:0]
 CK ─ AC caps ─ clk_buf ─┬─ FF_D ←──────────────────────────────────────────────────────┘
                         ├─ FF_E     FF_D ─ 1:2 (5G) ─ 2×1:2 (2.5G) ─ 4×1:2 (1.25G) ─ 8×LS ─ 8×CMOS 1:4 ─ D[31:0]
                         └─ ÷2 ─ ÷2 ─ ÷2 (CML) ─ LS ─ CMOS ÷4 ─ CLKW 312.5 MHz
 IREF 100 µA ─ bias ─ IB lines;  idac: ITAP (TAP_CODE), ITH (ERR_CODE), IOFS (OFS_CODE);  lat_dac: LAT_CODE
 lane_ctrl (rtl/): D[31:0], E[3:0] on CLKW ─ RTL 1:2 ─ data_out[63:0] on word_clk; sequencer, offset
 calibration per CTLE code, tap and threshold trained by the horizontal opening over the latency
 codes, PRBS7/31, registers ─ the five codes above
```
The front end (term, bias, CTLE, the four DACs, the first-tap loop, err_preamp) is one parent,
`spice/rx_front.sp`, that the lane and every front-end deck include.

## Results

Every figure below is from the sign-off run of `.ci/run` on a clean clone of commit c13254f
(2026-12-22, 22:27–23:14, `signoff run signoff/lane.toml`: every bench at its corners), schematic
netlists with estimated wire C (no block is drawn yet), the mission CTLE code 1 and the codes that
lane_ctrl trained in the link model at each corner, unless the row says otherwise. The crossed
corners are from `make crossed` at aedc5ff, the back end's from the crossed sweep at 63d42bd (the
netlists of c13254f); the back end over mismatch from `make mismatch` at 63d42bd.

| requirement (row) | limit | result | run that made it |
|---|---|---|---|
| PRBS7 error-free (prbs7, prbs7_typ) | ≥ 127 bits | **197** bits typ, **168** slow, **190** fast, 0 errors | lane bench, whole transistor lane, 268 PRBS7 bits through the channel |
| SUM eye height (eye_height) | ≥ 25 mV, slow | **225.6 mV** slow (199.1 mV typ, 170.6 mV fast) | lane bench, same runs, from bit 100 on |
| SUM eye width (eye_width) | ≥ 0.40 UI, slow | **0.846 UI** slow (0.810 UI typ, 0.767 UI fast) | lane bench, same runs |
| energy per bit (energy) | ≤ 40 pJ/bit, typ | **18.4 pJ/bit** typ (184.4 mW: 180.7 from VCC, 3.7 from VDD) | lane bench, typ, from 13.6 ns on |
| first-tap DFE in use (dfe_in_use) | tap ≥ 8 codes, every corner | tap **23** typ, **15** slow, **32** fast; training flags 0 at each (no LAT_END) | link model's training at each corner (lane bench) |
| model agreement (model_agreement) | ≤ 20 % | **2.6 %** typ, **4.7 %** slow, **11.1 %** fast: the worst of the PRBS7 lane eye height (0.9 / 4.7 / 7.9 %) and, on a PRBS31 stretch with runs of 24 ones and 21 zeros, eye height (2.6 / 3.2 / 11.1 %), width (1.5 / 1.4 / 2.1 %) and h1 over the cursor (0.20 / 0.01 / 0.39 %) | lane bench: the model on the lane deck's bits and on the trained front-end run's PRBS31 tail, against the transistors |
| margin at 10 Gb/s (margin_10g) | ≥ 0.25 UI at 1e-12, slow | **0.637 UI** (an estimate) | model bench, slow, 2e5 bits PRBS31, 0.5 mV input noise + block noise, 1 ps RJ |
| margin at 5 Gb/s, tap off (margin_5g) | ≥ 0.35 UI at 1e-12, slow | **0.836 UI** (an estimate; CTLE code 6 from its register) | model bench, slow, 2e5 bits, 2 ps RJ |
| reach (stretch) | ≥ 20 dB | **21 dB** | model bench, slow, 1e5 bits a step |
| offset after trim (offset_trimmed) | ≤ 3 mV | at most **1.83 mV** against the decision, 30 of 30 samples | offset bench, typ, CTLE codes 0, 3, 7, 7-bit trim |
| trim / σ (goal trim_cover_sigma) | ≥ 5 | **10.9** (±110.8 mV against σ 10.19 mV) | offset bench, typ |
| loop latency (latency_low, _high, _step) | ≤ 90, ≥ 110, ≤ 5 ps | typ **44.4–202.5 ps**, step **3.41**; slow **55.9–254.3 ps**, **3.91**; fast **35.3–160.9 ps**, **3.04**; 64 distinct codes at each corner | loop bench, all 64 codes in one paced transient, real bias, about 400 mVppd at SUM; at the crossed corners (`make crossed`) 64 distinct codes, but a step of **5.32 ps at ff_passives_wcs (missed; two attempts in the design notes)** and no operating point at ss_passives_bcs |
| CTLE boost (ctle_boost) | ≥ 12 dB, slow | **21.56 dB** slow | ctle bench, code 7, ac, on the real bias; 17.07–21.64 dB at the four crossed corners (`make crossed`) |
| logic (logic_failures, logic_cases) | 0, ≥ 12 | **0** failures, **37** cases (34 Verilator, 3 Icarus: reset, runts, capture) | logic bench |
| channel loss, pulse (channel_loss, channel_pulse) | 15.5–16.5 dB; ≤ 5 % | **15.98 dB**; **0.13 %** | channel bench |
| back end over the whole range: words read, copy-phase margin, shifters' idle stress | ≥ 127 bits, ≥ 50 ps, ≤ 1.32 V | 146–150 bits right, 132–302 ps, at most 1.262 V at typ, slow, fast, the four crossed corners and ff / 105 °C / high supplies; CK1G25 high for 0.49–0.55 of the period | bench backend of the crossed sweep (`make crossed`, commit 63d42bd) |
| back end over mismatch: words read, copy-phase margin, in every sample | ≥ 127 bits, ≥ 50 ps | every bit before idle right in 65 of 65 samples; copy-phase margin **112–319 ps**; CK1G25 high for 0.47–0.56 of the period (first design: 0.43–0.72 at slow, words lost in 15 of 65); **one wrong bit after wake in 1 sample** (slow_cold: a runt first clock pulse, in `signoff/pending`) | bench backend on the kit's mismatch sections, 20 samples at slow, 10 at typ and fast, 5 at each crossing and ff / 105 °C / high supplies (`make mismatch`, commit 63d42bd) |
| CML tree over the whole range: line bits, latch-tail Vce | ≥ 127 bits, ≥ 0.3 V | 136–144 bits right, smallest tail Vce **0.352 V** (slow_cold) | bench tree of the crossed sweep (`make crossed`) |
| training against the best of a tap × latency sweep (T3): gap, trained latency | ≤ 0.02 UI; 90–110 ps | 16 dB: gap 0.004 / **0.036** / 0.000 UI, 108.6 / **112.1** / 105.3 ps; 12 dB: **0.022 / 0.023** / 0.006 UI, **129.3 / 112.1** / 107.9 ps (LAT_END at typ and slow); 20 dB: **0.093 / 0.060 / 0.160 UI**, 103.6 / 91.6 / 105.3 ps (typ / slow / fast; bold: missed) | link model `--best-sweep` in the lane bench at each corner |
| error slicer (T1): E's hit rate among the ones after a 1 / a 0 | 0.5 ± 0.1 each (the SS-LMS balance) | typ 0.45 / 0.66, slow 0.52 / 0.66, fast 0.30 / 0.55 (**missed**: the tap is trained by T3's law, over-equalised on purpose; the model's E carries the error path's block run) | lane bench (whole lane's FF_D and FF_E) |
| whole-lane deck's cost (T9) | ≤ 2 CPU-s a bit | **2.24** typ, **2.06** slow, **2.91** fast (**missed** on this machine, about 1.9 times slower than the one that gave 1.17–1.63 for the same deck at aedc5ff: `signoff/pending`, review_t9_lane_deck_cost) | lane bench, 3 ps step, 306 bits simulated |
| half-speed, wake, stress, flow | | not built yet | listed in `signoff/pending` |

![SUM eye at slow: lane bench at slow (sign-off run of .ci/run on a clean clone of aedc5ff, 2026-12-22), schematic, CTLE code 1, tap 15, LAT 18, bits 100-268 of 268](doc/eye_sum_slow.png)

Every row of the specification and its state is printed by `signoff run signoff/lane.toml`; the rows
not met yet, and the parts not built yet, are listed with their reasons in `signoff/pending`.
Block figures and their runs are in `doc/datasheet.md`; the interfaces and each block's design in
`doc/blocks.md`; design failures in `doc/design-notes.md`; the review table (every finding of the
design reviews, its severity, its fix and the test or run that covers it) in `doc/design_review.rst`.

## Tools the project needs
- `signoff` (the project's sign-off command, on the machine's PATH). Its last line is the verdict:
  only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failing row is listed in
  `signoff/pending`; SIGNOFF FAIL or ERROR fails the tests.
- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` here).
- g++ (C++17) and make; python3 (standard library) for the lane script.
- Verilator 5 (lane_ctrl's bench, and the link model, which links the Verilated lane_ctrl) and Yosys
  with read_slang built in (the logic bench's synthesis check), on the machine's PATH.
- Icarus Verilog (`iverilog`, `vvp`; the logic bench's reset, runt and capture cases run lane_ctrl's
  RTL in an event-driven simulator); `.ci/run` installs the Debian package.
- gnuplot (Debian `gnuplot-nox`) for the plots in `doc/` only (`benches/plots.sh`, `benches/plot_*.gp`);
  the tests do not use it.

## Set up and run the lane
```
make model
make lane CORNER=typ
```
`make lane` runs the lane bench at one corner (`signoff sim signoff/lane.toml lane --corner typ`):
block runs of the front end and the loop at that corner (ac per CTLE code, DC lines of tap,
threshold and trim, SUM noise, loop latency), the link model, in which the Verilated lane_ctrl
trains the codes, then front-end runs at the trained codes (among them the error slicer's runs at
the trained tap ±4) and the whole transistor lane for 268 bits of PRBS7 through the channel with
those codes. At typ the bench takes 14.6 CPU-minutes, the whole-lane deck 6.2 of them (306 bits
simulated with the lead-in, 1.22 CPU-s a bit; the sign-off run of aedc5ff). Its decks and logs are in
`build/signoff/lane.sim.lane/`. `signoff sim signoff/lane.toml model --corner slow` runs the block runs
and the model alone (margins at 10 and 5 Gb/s, reach).

The link model on its own: `build/bin/link_model --blocks DIR` on a block-figure directory
(`tests/cases/blocks_typ/` holds one at typ), with `--choose SLOW TYP FAST` for the CTLE codes at
reset, which `python3 benches/choose_mission.py` runs over the three corners' block runs and writes
into `rtl/lane_ctrl_mission.svh`. Its speed: 0.81 million bits per CPU-second (the model bench's margin run at slow, 2e5 bits, in the
sign-off run of aedc5ff: a benchmark figure, not a test). The logic alone: `make logic` (lint, synthesis without latches, the Verilator bench).

## Tests
```
make test
```
runs the C++ programs' own tests (channel, measurement code, link model) and then the whole sign-off
(`signoff run signoff/lane.toml`); it passes on SIGNOFF OPEN or PASS. `.ci/run` installs what it
uses, runs it and prints the CPU-minutes of each bench of the sign-off and of each fault's reruns
(from each run's log) and of the whole run, against a budget of 150 CPU-minutes for what is built
before layout and 180 in all (the architecture, Budgets; the training round's review, T9). On a
clean clone of aedc5ff (2026-12-22, the machine's 8 cores, two of them also running `make crossed`;
22.4 minutes of wall-clock, with an empty HOME): SIGNOFF OPEN (18 of 25 rows met; the 7 that
fail are the parts not built yet, in `signoff/pending`; faults 5 of 5 caught), **82.1 CPU-minutes**
in all: lane 48.5 (14.6 / 14.3 / 19.6 at typ / slow / fast), offset 15.4, loop 4.3, model 3.0,
logic 0.6, ctle 0.2, the faults' reruns 8.1. The runs before it, on a machine loaded by other runs,
took 135.0–156.1 CPU-minutes (lane 85.1–93.8): the CPU figures move with the machine's load.
On a clean clone of cc87335 (the same netlists, decks and programs, after the latency leaf's
output-MIM attempt was taken back; 21.1 minutes): the same verdict and lane figures, 77.5
CPU-minutes in all (lane 46.0, offset 13.8).
On a clean clone of c13254f (the level shifters of 63d42bd; 2026-12-22, 22:27–23:14, 8 cores, no
other run on the machine, an empty HOME): SIGNOFF OPEN, the same 18 of 25 rows met and faults 5 of
5, **161.1 CPU-minutes** in all: lane 94.1, offset 29.7, loop 10.8, model 6.0, logic 0.9, ctle 0.5,
the faults' reruns 16.4. That is over the 150 before layout (`signoff/pending`,
ci_cpu_before_layout) on this machine, which runs about 1.9 times slower than the one of the runs
above: the offset and loop benches, unchanged, took 1.9 and 2.5 times as long, and the link model
(no SPICE) ran 0.34–0.46 million bits a CPU-second against 0.81.
`make crossed` runs the crossed corners' sweep (`sweeps/crossed.toml`, outside CI; results and
failures in the datasheet): at aedc5ff it ends SIGNOFF FAIL on the loop rows (no operating point at
ss_passives_bcs; a 5.32 ps step at ff_passives_wcs), every other row met.
`make mismatch` runs the back end over the kit's mismatch (`sweeps/mismatch.toml`, outside CI, 65
runs of about 4.5 CPU-minutes; results and failures in the datasheet): at 63d42bd it ends SIGNOFF
FAIL on one sample's first word after wake, every other sample and row met.

## Layout of the project
| folder | what |
|---|---|
| `spice/` | one block a file: leaves and parents, `rx_lane.sp` the top |
| `benches/` | ngspice decks (`ctle.sp`, `loop.sp`, `offset.sp`, `bias.sp`; `backend.sp` and `tree.sp` with its post script `tree_check.py`, benches of the crossed sweep (`backend.sp` also of the mismatch sweep); the error slicer's design deck `err.sp`), the channel bench, the lane script `lane.py` (benches model and lane) with its DC reader `dcfig.py`, `choose_mission.py`, `cpu.sh` and `cpu_report.py` (CPU a bench), gnuplot scripts |
| `model/` | C++: the channel (RLGC, S21, FFT pulse, SPICE generator), the TX pattern writer, the measurement code, the link model (`src/link.*`, `src/analysis.*`, `ctrl/` the drive of the Verilated lane_ctrl, `bin/link_model.cpp`) |
| `rtl/` | lane_ctrl, one module a file; `lane_ctrl_mission.svh` is generated by `benches/choose_mission.py` |
| `tb/` | lane_ctrl's Verilator bench, its Icarus bench `tb_reset.sv` (reset, runts, capture) and `run.sh` (bench logic: lint, synthesis, cases of both) |
| `signoff/` | `lane.toml` (benches, cells, faults), `lane.limits.toml` and `dfe_loop.limits.toml` (the locked rows), `pending`: every configuration here is run by CI |
| `sweeps/` | sweeps that CI does not run, their results, failures too, in the datasheet: `crossed.toml`, the crossed corners (`make crossed`); `mismatch.toml`, the back end over the kit's mismatch (`make mismatch`); `common.toml`, the corners and the back end's bench that both include |
| `tests/` | the programs' tests and planted faults; `tests/cases/channel.sp` is generated by `build/bin/chan_gen`, `tests/cases/blocks_typ/` by the hand decks beside it |
| `doc/` | datasheet, block interfaces, register map, design notes, review table, plots |
