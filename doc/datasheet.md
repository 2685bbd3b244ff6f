# Datasheet: SG13G2 10 Gb/s NRZ receiver lane

Each figure names the run that made it: the bench or deck, the corner, whether it is the schematic
(every figure here is schematic: no block is drawn yet) and, for pattern runs, the bits simulated.
"Hand run" means the block's own deck (in `benches/`) or a scratch deck (not kept in the project) run outside sign-off, not a
sign-off bench. Corners: typ (tt, 1.2/2.5 V, 27 °C), slow (ss, 1.14/2.375 V, 105 °C, wcs), fast
(ff, 1.26/2.625 V, −40 °C, bcs).

## Lane (bench `lane`, the sign-off run of `.ci/run` on a clean clone of a8974bc, 2026-12-21; schematic, estimated wire C)
Codes: the mission CTLE code 1, the others as lane_ctrl trained them in the link model at the corner
(typ: tap 16, LAT 43 (flagged LAT_END), ERR 23, OFS 64; slow: 9, 31, 21, 64; fast: 24, 47, 25, 64).
The whole-lane deck runs 300 PRBS7 bits through the channel (the first at 3.6 ns); the front-end
runs 182 bits (139 in the fit).
| figure | typ | slow | fast | run |
|---|---|---|---|---|
| PRBS7 bits compared, errors | 191, 0 | 199, 0 | 220, 0 | whole-lane deck, 300 bits |
| SUM eye height / width | 207.7 mV / 0.812 UI | 232.0 mV / 0.849 UI | 184.1 mV / 0.767 UI | whole-lane deck, from bit 100 |
| model's SUM eye height on the same bits, error | 210.7 mV, 1.5 % | 223.8 mV, 3.5 % | 195.1 mV, 6.0 % | link model at the corner's block figures |
| power, energy per bit | 198.8 mW (195.3 VCC, 3.5 VDD), 19.9 pJ/bit | 176.5 mW (173.5 VCC, 3.0 VDD), 17.6 pJ/bit | 219.8 mW (215.6 VCC, 4.2 VDD), 22.0 pJ/bit | whole-lane deck, from 13.6 ns |
| FF_D edge from the crossing before / after | 40.2 / 38.8 ps | 42.1 / 40.7 ps | 37.5 / 36.5 ps | whole-lane deck |
| E: hits, error samples (lane_measure) | 3, 40 | 3, 40 | 1, 44 | whole-lane deck |
| SUM cursor, h1 (front-end run, tap off) | 308.0 mVppd, 26.2 mV | 313.4 mVppd, 15.1 mV | 297.7 mVppd, 35.0 mV | front-end transient, 182 bits |
| h1 residual, SUM eye (front-end run, trained) | 2.7 mV; 201.8 mV / 0.793 UI | 1.5 mV; 225.8 mV / 0.832 UI | 1.2 mV; 178.2 mV / 0.744 UI | same |
| smallest Vce over the trained front-end run | 0.289 V (CTLE stage-1 cascode; gm_summer 0.317 V) | 0.179 V (gm_summer tail) | 0.310 V (CTLE stage-1 cascode) | same, 89 HBTs of ctle_stage, gm_summer, ch_cell |
| lim_amp delay; clk_buf delay | 17.8 ps; 11.9 ps | 22.4 ps; 13.9 ps | 14.2 ps; 10.2 ps | front-end run; clk_buf run |
| CTLE input / output CM | 1.824 / 1.896 V | 1.704 / 1.758 V | 1.927 / 2.044 V | whole-lane deck |
| whole-lane deck's cost | 2230 CPU-s for 338 bits (6.6 a bit) | 2109 CPU-s (6.2 a bit) | 2963 CPU-s (8.8 a bit) | same (8 cores shared with the other benches) |
| the whole lane bench's ngspice CPU | 3478 CPU-s | 3732 CPU-s | 4787 CPU-s | same |

![SUM eye at typ (lane bench in the sign-off run: CTLE code 1, tap 16, 300 bits, from bit 100)](eye_sum_typ.png)
![SUM eye at slow (same run, slow: CTLE code 1, tap 9)](eye_sum_slow.png)

## Channel and fixture (bench `channel`, typ)
| figure | value | run |
|---|---|---|
| loss of the SPICE channel at 5 GHz | 15.98 dB (model 16.00 dB) | `channel` bench, ngspice .ac |
| pulse error, SPICE against the model's FFT, absolute time | 0.13 % of the cursor peak | `channel` bench, one 100 ps bit |
| flight, TX edge to the cursor peak | 3.469 ns (34.7 UI) | `channel` bench |
| cursor peak at the 100 Ω termination, h1 / h−1 | 285 mV, 142.7 / 41.5 mV (single pulse, 1.6 V open-circuit) | model pulse |

![channel loss](channel_loss.png)

## Blocks
| block | figure | value | run |
|---|---|---|---|
| term | VCM | 1.851 / 1.729 / 1.952 V (typ / slow / fast) | hand run, first stage's base current as load |
| ctle (two stages, stage 2 at half gain) | boost DC→5 GHz, codes 0–7, slow | 6.97, 9.01, 10.85, 12.44, 13.90, 16.56, 19.12, 21.56 dB (row ctle_boost: code 7) | `ctle` bench, slow, on the real bias |
| ctle | boost, codes 0–7, typ / fast | 5.79 … 19.37 dB / 4.66 … 17.04 dB | `ctle` bench, typ and fast, hand runs of the half-gain CTLE |
| ctle | DC gain, code 0 / 7, slow | 2.88 / −13.03 dB | `ctle` bench, slow, hand run of the half-gain CTLE |
| ctle | output CM | 1.898 V typ, 1.762 V slow, 2.045 V fast | `ctle` bench (fast: hand run) |
| ctle | power (two stages, VCC) | 31.4 mW typ, 27.3 mW slow, 35.4 mW fast | same |
| ctle | smallest Vce under 400 mVppd at the pads | 0.323 / 0.323 / 0.320 V at codes 0 / 3 / 7, slow; 0.341 V typ; 0.360 V fast | hand transient through the bench channel, 140 bits PRBS7, real bias |
| bias | IB lines IBC / IBL / IBD | 1.047 / 1.044 / 1.043 V typ; 0.994 / 0.993 / 0.992 V slow; 1.087 / 1.081 / 1.081 V fast | `bias` bench (`.op`), lane's tails as loads |
| bias | settling after a 200 ps supply ramp (1 %) | 5.28 ns typ, 6.04 ns slow, 4.57 ns fast | `bias` bench (ramp), hand run of the pMOS reference switches |
| bias | power (VCC and VDD, base currents and DAC references included) | 5.37 mW typ, 5.14 slow, 5.78 fast | `bias` bench |
| bias | DAC reference currents (tap, threshold, trim / latency) | 99.9 / 99.6 µA typ, 98.3 / 98.0 µA slow, 101.2 / 100.9 µA fast, 98.3 / 97.9 µA at the crossed corner slow_cold | hand run (`.op`), DACs at code 0, pins at 0.6 V |
| lat_dac | keep-alive bleed on each tap output | about 10 µA (8 × 10 µA = 4 % of the 2 mA, code-independent) | design figure in `spice/lat_dac.sp`; fast front-end run at TAP 24, LAT 47: 66 CPU-s for 20 bits (hand run) |
| idac (unit 24 µA) | LSB, full scale, DNL, INL; current at code 0 | 24.47 µA, 1543 µA, 0.003 LSB, 0.032 LSB; 1.87 µA (bleed) | hand run, typ, npn cascode load, nominal devices |
| idac7 (unit 16 µA, offset trim) | step, full scale, DNL, INL (the DAC alone) | 30.01 µA a code (2 units), ±1906 µA at the ends, DNL and INL below 0.001 LSB | hand run, typ, all 128 codes, nominal devices |
| gm_summer | R_SUM, main-path gain | 60 Ω, about 0.8 V/V | design figures in `spice/gm_summer.sp` |
| dfe_loop | loop latency, codes 0–63, largest step | typ 25.1–142.4 ps, 2.84 ps; slow 31.9–179.7 ps, 3.34 ps; fast 19.9–112.7 ps, 2.45 ps | `loop` bench in the sign-off run (2026-12-21), real bias, all 64 codes |
| err_preamp (DAC unit 16 µA) | threshold full scale (code 63 − code 0) | 425.8 mV typ, 458.3 mV slow, 397.5 mV fast | hand runs, DC (SUM where the output crosses zero), ideal stand-in for bias |
| err_preamp | mV per code; INL (best-fit line); DNL | 6.76 / 7.28 / 6.32 mV (typ / slow / fast); ≤ 1.16 mV; ≤ 0.16 mV | same |
| err_preamp | delay, 200 mV SUM step | 21.6–24.0 ps typ, 27.5–29.9 ps slow, 17.0–19.1 ps fast | hand transient |
| err_preamp | VCC current (DAC's 1.008 mA included), mission / idle | 2.26 / 0.16 mA typ | hand run (`.op`) |
| clk_buf | insertion delay | 9.1 ps typ (hand run, 60 fF); 11.8 ps (lane bench's clk_buf run, typ) | hand run; lane bench |
| cml_tree | PRBS7 bits through L0…L7 | 160 bits, 0 errors at typ, slow, fast | `benches/tree.sp`, hand run |
| cml_tree | lines after K1 rises, skew | 14.2 ps, 0.2 ps (typ) | `benches/tree.sp` |
| cml_tree | power | 85.9 mW typ | `benches/tree.sp` |
| lvl_shift | delay rise/fall, duty (clock) | 209/202 ps, 49.2 % (typ) | `benches/backend.sp` |
| lvl_shift | power | about 1.2 mW each (typ) | `benches/backend.sp` |
| cmos_deser4 | Q after CKW falls | 177–241 ps typ, 250–339 ps slow, 128–172 ps fast | `benches/backend.sp` |
| cmos_div4 | CKW duty | 50.0–50.1 % | `benches/backend.sp` |

## Link model (bench `model`, slow; C++ link model with the Verilated lane_ctrl)
The model bench's run in the sign-off of `.ci/run` (2026-12-21), block figures from its own
transistor runs at slow (schematic), gm_summer's compression from its DC transfer (sum_compress.csv):
mission CTLE code 1 (lane_ctrl's reset value), the other codes trained by lane_ctrl in the model.
| figure | value | run |
|---|---|---|
| trained codes (CTLE / TAP / LAT / ERR / OFS) | 1 / 9 / 31 / 21 / 64 (LAT 31 = 113.1 ps) | bench model, slow |
| h1 with the tap off, residual after training | 18.2 mV, −0.45 mV | same |
| horizontal margin at 1e-12, 10 Gb/s (row margin_10g) | 0.661 UI | bench model, slow, 2e5 bits PRBS31, noise and 1 ps RJ |
| deterministic eye width, 10 Gb/s | 0.755 UI | same |
| horizontal margin at 1e-12, 5 Gb/s, tap off, CTLE code 6 from its register (row margin_5g) | 0.841 UI | bench model, slow, 2e5 bits, 2 ps RJ |
| reach (10 Gb/s margin 0.25 UI, stretch row) | 21.25 dB at 5 GHz | bench model, slow, 1e5 bits a step |
| speed | 0.42 million bits per CPU-second | bench model, slow, in the sign-off run (machine shared with the other benches) |
| choice of the CTLE codes at reset | 10 Gb/s code 1 (keeps the tap in use at every corner: h1 18.0 / 32.0 / 45.2 mV at slow / typ / fast, trained tap 9 at slow; margin 0.660 UI at slow); 5 Gb/s code 6 (0.8412 UI, equal to code 7's) | `benches/choose_mission.py --skip-blocks` on the block directories of the lane bench in the sign-off run of 2026-12-20 evening (slow, typ and fast of one tree; 2e5 bits a margin run); each code's figures in `rtl/lane_ctrl_mission.svh` |

![Link model bathtub at slow](bathtub.png)
![lane_ctrl training in the link model at slow](training.png)

The plots: `bash benches/plots.sh DIR slow` on the block directory of a model bench run at slow
(1e6 bits PRBS31).

## Offset (bench `offset`, typ, 30 mismatch samples, CTLE codes 0, 3 and 7, 7-bit trim)
| figure | value | run |
|---|---|---|
| samples that ran | 30 of 30 | bench offset in the sign-off run (2026-12-21; the same figures as on 2026-12-20) |
| offset at SUM after trim, against the decision (row offset_trimmed) | at most 1.82 mV | same |
| absolute SUM after trim (sits at lim_amp's own threshold) | up to 9.4 mV | same |
| σ of the untrimmed offset at SUM | 9.3 mV (30 samples, worst code) | same |
| trim range, smaller side | 108.0 mV (idac7, 16 µA a unit, 1.85 mV a step at code 64) | same |
| trim range / σ (goal ≥ 5) | 11.6 | same |

## Control logic (lane_ctrl, `rtl/`)
| figure | value | run |
|---|---|---|
| logic bench cases, failures | 28, 0 | `bash tb/run.sh` (Verilator 5.046), and the logic bench in the sign-off run |
| lint, synthesis | `verilator --lint-only -Wall` clean; Yosys (read_slang) 9 228 generic cells, 1 652 flip-flops, no latch | same |
| training from reset to MISSION at the defaults | 75 807 word clocks (2 425 824 bits) | logic bench, case sequencer |

## Not measured yet
The stress bench, half-speed and idle at transistor level, the logic's flow, and the drawn
first-tap loop: all listed in `signoff/pending`.
