# SG13G2 10 Gb/s NRZ backplane receiver lane

A receiver lane for a line-card ASIC in IHP SG13G2: one differential 10 Gb/s NRZ lane from the pad
to a 32-bit word at 312.5 MHz (the 64-bit word at 156.25 MHz of the logic is still to come).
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
```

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

## Set up and run the lane
```
make model
make lane CORNER=typ
```
`make lane` runs the lane bench at one corner (`signoff sim signoff/lane.toml lane --corner typ`):
block runs that choose the codes, then the whole transistor lane for 300 bits of PRBS7 through the
channel. It takes 30 to 40 minutes on one core, most of it in the whole-lane deck; `make test` runs the three corners side by side (about 35 minutes on 8 cores). Its decks and logs are in
`build/signoff/lane.sim.lane/`.

## Tests
```
make test
```
runs the C++ programs' own tests and then the whole sign-off (`signoff run signoff/lane.toml`); it
passes on SIGNOFF OPEN or PASS. `.ci/run` installs what it uses and runs it.

## Layout of the project
| folder | what |
|---|---|
| `spice/` | one block a file: leaves and parents, `rx_lane.sp` the top |
| `benches/` | ngspice decks (`ctle.sp`, `loop.sp`, `tree.sp`, `backend.sp`), the channel bench, the lane script `lane.py` |
| `model/` | C++: the channel (RLGC, S21, FFT pulse, SPICE generator), the TX pattern writer, the measurement code |
| `signoff/` | `lane.toml` (benches, cells), `lane.limits.toml` (the locked rows), `pending` |
| `tests/` | the programs' tests; `tests/cases/channel.sp` is generated by `build/bin/chan_gen` |
| `doc/` | datasheet, block interfaces, design notes, review tables, plots |
