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
 calibration, SS-LMS of the tap over the latency codes, PRBS7/31, registers ─ the five codes above
```
The front end (term, bias, CTLE, the four DACs, the first-tap loop, err_preamp) is one parent,
`spice/rx_front.sp`, that the lane and every front-end deck include.

## Results

| requirement (row) | limit | result | run that made it |
|---|---|---|---|
| PRBS7 error-free (prbs7, prbs7_typ) | ≥ 127 bits | **210** bits typ, **194** slow, **198** fast; 0 errors | lane bench, whole transistor lane (schematic, estimated wire C), 300 PRBS7 bits through the channel, each corner |
| SUM eye height (eye_height) | ≥ 25 mV, slow | **159.3 mV** slow (161.5 typ, 153.0 fast) | lane bench, same runs, bits 100–300 |
| SUM eye width (eye_width) | ≥ 0.40 UI, slow | **0.867 UI** slow (0.912 typ, 0.934 fast) | lane bench, same runs |
| energy per bit (energy) | ≤ 40 pJ/bit, typ | **19.6 pJ/bit** typ (196 mW: 193 from VCC, 3.5 from VDD) | lane bench, typ, from 20 ns on |
| loop latency (latency_low, _high, _step) | ≤ 90, ≥ 110, ≤ 5 ps | typ 25.9–144.1 ps, step 2.84; slow 32.5–180.2, 3.39; fast 20.4–114.35, 2.37 | loop bench, dfe_loop (schematic), all 64 codes, each corner |
| CTLE boost (ctle_boost) | ≥ 12 dB, slow | **21.55 dB** slow (19.45 typ) | ctle bench, code 7, ac |
| channel loss (channel_loss) | 15.5–16.5 dB | **15.98 dB** | channel bench, SPICE channel, ac |
| channel pulse (channel_pulse) | ≤ 5 % | **0.13 %** | channel bench, one bit in absolute time |
| offset, margins, model agreement, half-speed, wake, stress, logic, flow | | not built yet | listed in `signoff/pending` |

Codes of these runs, chosen by the lane bench from its block runs at each corner: CTLE code 7 (top),
tap code 0 (the top code over-equalises: h1 with the tap off is −22 mV typ, −51 mV slow, −3.5 mV
fast, and the tap only subtracts), latency code nearest 100 ps (35 typ, 26 slow, 48 fast). FF_D
sampled 46/45 ps (typ), 44/42 ps (slow), 47/46 ps (fast) from the crossings before and after its
clock edge. The link model that trains the codes comes next.

![SUM eye at slow](doc/eye_sum_slow.png)

Every row of the specification and its state is printed by `signoff run signoff/lane.toml`; the rows
not met yet, and the parts not built yet, are listed with their reasons in `signoff/pending`.
Block figures and their runs are in `doc/datasheet.md`; the interfaces in `doc/blocks.md`; design
failures in `doc/design-notes.md`; the review tables in `doc/design-review.md` and
`doc/design_review.rst`.

## Tools the project needs
- `signoff` (the project's sign-off command, on the machine's PATH). Its last line is the verdict:
  only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failing row is listed in
  `signoff/pending`; SIGNOFF FAIL or ERROR fails the tests.
- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` here).
- g++ (C++17) and make; python3 (standard library) for the lane script.
- Verilator 5 (lane_ctrl's bench, and the link model, which links the Verilated lane_ctrl) and Yosys
  with read_slang built in (the logic bench's synthesis check), on the machine's PATH.

## Set up and run the lane
```
make model
make lane CORNER=typ
```
`make lane` runs the lane bench at one corner (`signoff sim signoff/lane.toml lane --corner typ`):
block runs of the front end and the loop at that corner (ac per CTLE code, DC lines of tap,
threshold and trim, SUM noise, loop latency), the link model, in which the Verilated lane_ctrl
trains the codes, then front-end runs at the trained codes and the whole transistor lane for 300
bits of PRBS7 through the channel with those codes. The whole-lane deck takes most of it (about
26 CPU-minutes at typ, more on a loaded machine). Its decks and logs are in
`build/signoff/lane.sim.lane/`. `signoff sim signoff/lane.toml model --corner slow` runs the block runs
and the model alone (margins at 10 and 5 Gb/s, reach).

The link model on its own: `build/bin/link_model --blocks DIR` on a block-figure directory
(`tests/cases/blocks_typ/` holds one at typ), with `--choose SLOW TYP FAST` for the CTLE codes at
reset, which `python3 benches/choose_mission.py` runs over the three corners' block runs and writes
into `rtl/lane_ctrl_mission.svh`. Its speed: 0.44 million bits per CPU-second (the margin run on
`tests/cases/blocks_typ`, 1e6 bits, on a machine loaded by other runs: a benchmark figure, not a
test). The logic alone: `make logic` (lint, synthesis without latches, the Verilator bench).

## Tests
```
make test
```
runs the C++ programs' own tests (channel, measurement code, link model) and then the whole sign-off
(`signoff run signoff/lane.toml`); it passes on SIGNOFF OPEN or PASS. `.ci/run` installs what it
uses, runs it and prints the CPU minutes of the run.

## Layout of the project
| folder | what |
|---|---|
| `spice/` | one block a file: leaves and parents, `rx_lane.sp` the top |
| `benches/` | ngspice decks (`ctle.sp`, `loop.sp`, `offset.sp`, `bias.sp`, `tree.sp`, `backend.sp`), the channel bench, the lane script `lane.py` (benches model and lane), `choose_mission.py`, gnuplot scripts |
| `model/` | C++: the channel (RLGC, S21, FFT pulse, SPICE generator), the TX pattern writer, the measurement code, the link model (`src/link.*`, `src/analysis.*`, `ctrl/` the drive of the Verilated lane_ctrl, `bin/link_model.cpp`) |
| `rtl/` | lane_ctrl, one module a file; `lane_ctrl_mission.svh` is generated by `benches/choose_mission.py` |
| `tb/` | lane_ctrl's Verilator bench and `run.sh` (bench logic: lint, synthesis, cases) |
| `signoff/` | `lane.toml` (benches, cells, faults), `lane.limits.toml` and `dfe_loop.limits.toml` (the locked rows), `crossed.toml` (crossed corners, run by hand), `pending` |
| `tests/` | the programs' tests and planted faults; `tests/cases/channel.sp` is generated by `build/bin/chan_gen`, `tests/cases/blocks_typ/` by the hand decks beside it |
| `doc/` | datasheet, block interfaces, register map, design notes, review tables, plots |
