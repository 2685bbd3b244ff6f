# Datasheet: SG13G2 10 Gb/s NRZ receiver lane

Each figure names the run that made it: the bench or deck, the corner, whether it is the schematic
(every figure here is schematic: no block is drawn yet) and, for pattern runs, the bits simulated.
"Hand run" means the block's own deck (in `benches/`) or a scratch deck (not kept in the project) run outside sign-off, not a
sign-off bench. Corners: typ (tt, 1.2/2.5 V, 27 °C), slow (ss, 1.14/2.375 V, 105 °C, wcs), fast
(ff, 1.26/2.625 V, −40 °C, bcs).

## Lane (bench `lane`, the sign-off runs of `.ci/run` on clean clones of aedc5ff and c13254f, 2026-12-22; schematic, estimated wire C)
The run: `.ci/run` on a clean clone of commit aedc5ff (2026-12-22, 05:50–06:20, the machine's 8 cores,
two of them also running `make crossed`); every bench of `signoff/lane.toml` at its corners. Codes:
the mission CTLE code 1, the others as lane_ctrl trained them in the link model at the corner
(training by the horizontal opening, T3; the model's E from the error path's block run, T1), with
the nine-tap latency leaf (lead cell, ninth tap; LAT_START 25), the attenuator-fed level shifters,
cmos_div4's copy phases gated from SCKP and the CML tree's tails' line. The whole-lane deck runs 268
PRBS7 bits through the channel (the first at 3.6 ns; 306 bits simulated with the lead-in), 3 ps
maximum step; the front-end runs 182 bits (139 in the fit), the trained one followed by 110 bits of
PRBS31 (T4). The rows marked c13254f are from `.ci/run` on a clean clone of c13254f (2026-12-22,
22:27–23:14, 8 cores, alone), with the level shifters of 63d42bd; in that run the trained codes,
the SUM eye, the model's eye and the agreement came out equal to aedc5ff's to the digits shown.
| figure | typ | slow | fast | run |
|---|---|---|---|---|
| trained codes TAP / LAT (ps) / ERR / OFS; flags | 23 / 26 (108.6) / 30 / 64; 0 | 15 / 18 (112.1) / 28 / 64; 0 | 32 / 35 (105.3) / 32 / 64; 0 | link model at the corner's block figures (Verilated lane_ctrl) |
| PRBS7 bits compared, errors (c13254f) | 197, 0 | 168, 0 | 190, 0 | whole-lane deck, 268 bits sent (aedc5ff: 197 / 176 / 190, 0 errors) |
| SUM eye height / width | 199.1 mV / 0.810 UI | 225.6 mV / 0.846 UI | 170.6 mV / 0.767 UI | whole-lane deck, from bit 100 |
| model's SUM eye height on the same bits, error | 200.8 mV, 0.9 % | 214.9 mV, 4.7 % | 184.0 mV, 7.9 % | link model on the lane deck's bits |
| PRBS31 stretch (runs of 24 and 21): eye height, transistors / model, error | 184.0 / 188.7 mV, 2.6 % | 205.5 / 199.0 mV, 3.2 % | 157.3 / 174.9 mV, 11.1 % | trained front-end run's PRBS31 tail (bits 214-323 of tx_pwl's PRBS31), 82 bits judged; the model on the same bits (84) |
| PRBS31 stretch: eye width, error; h1, error (share of the cursor) | 0.787 / 0.799 UI, 1.5 %; -8.4 / -7.8 mV, 0.20 % | 0.821 / 0.832 UI, 1.4 %; -7.6 / -7.6 mV, 0.01 % | 0.745 / 0.761 UI, 2.1 %; -12.5 / -11.4 mV, 0.39 % | same |
| model_agreement (the worst of the four) | **2.6 %** | **4.7 %** | **11.1 %** | lane bench |
| power, energy per bit (c13254f) | 184.4 mW (180.7 VCC, 3.7 VDD), **18.4 pJ/bit** | 160.0 mW (157.1 VCC, 2.9 VDD), 16.0 pJ/bit | 206.8 mW (202.0 VCC, 4.8 VDD), 20.7 pJ/bit | whole-lane deck, from 13.6 ns |
| FF_D edge from the crossing before / after | 41.8 / 37.3 ps | 41.9 / 40.9 ps | 38.9 / 35.6 ps | whole-lane deck |
| E's hit rate among the ones after a 1 / after a 0 (T1's SS-LMS aim 0.5 ± 0.1); the model's | 0.45 / 0.66; model 0.44 / 0.61 | 0.52 / 0.66; model 0.39 / 0.62 | 0.30 / 0.55; model 0.41 / 0.59 | whole-lane deck, FF_D and FF_E at full rate (44 ones each); the model on 40,000 PRBS31 bits |
| SS-LMS gradient at the trained tap −4 / 0 / +4: transistors; model | +0.014 / -0.205 / -0.304; +0.002 / -0.166 / -0.350 | -0.043 / -0.136 / -0.333; +0.006 / -0.229 / -0.450 | -0.101 / -0.250 / -0.362; -0.038 / -0.181 / -0.348 | front-end runs with the retimers at tap ±4 (237 bits from zero), the whole lane at the tap; the model |
| error path (block run): E's sampling instant after FF_D's; E's level over the DC line after a 0 / after a 1, ERR 24; ERR 32 | 5.03 ps; 2.5 / 2.5 mV; 1.5 / 3.5 mV | 4.02 ps; 3.5 / 2.5 mV; 2.5 / 5.5 mV | 4.52 ps; 2.5 / 2.5 mV; 1.5 / 2.5 mV | lane script's err_phase and err_lvl runs (err_preamp, FF_D, FF_E, clk_buf, real bias; 0.5 ps and 1 mV steps) |
| trained / best margin, gap, trained latency (16 dB, T3) | 0.583 / 0.587 UI, 0.004, 108.6 ps | 0.640 / 0.677 UI, 0.036, 112.1 ps (best at 198.8 ps) | 0.526 / 0.526 UI, 0.000, 105.3 ps | link model --best-sweep (2e5 bits for the trained point and the 3 best) |
| trained / best margin, gap, trained latency (12 dB, T3); flags | 0.758 / 0.779 UI, 0.022, 129.3 ps; 0x20 | 0.778 / 0.801 UI, 0.023, 112.1 ps; 0x30 (tap 0) | 0.744 / 0.750 UI, 0.006, 107.9 ps; 0 | same |
| trained / best margin, gap, trained latency (20 dB, T3) | 0.203 / 0.297 UI, 0.093, 103.6 ps | 0.352 / 0.412 UI, 0.060, 91.6 ps | 0.000 / 0.160 UI, 0.160, 105.3 ps (best at 137.0 ps) | same |
| SUM cursor, h1 (front-end run, tap off) | 306.0 mVppd, 27.4 mV | 313.9 mVppd, 17.0 mV | 293.8 mVppd, 35.7 mV | front-end transient, 182 bits |
| h1 with the tap off at the model's sampling phase: transistors / model (T2) | 28.31 / 28.50 mV | 17.94 / 16.98 mV | 36.74 / 37.86 mV | same run and the model on its bits |
| h1 residual, SUM eye (front-end run, trained, PRBS7 window) | -2.6 mV; 192.4 mV / 0.789 UI | -1.9 mV; 220.2 mV / 0.827 UI | -7.7 mV; 162.7 mV / 0.742 UI | same |
| smallest Vce, PRBS7 window (L4, T8); over the PRBS31 stretch | 0.289 V; gm_summer 0.337 V; stretch 0.273 V | 0.264 V; gm_summer 0.311 V; stretch 0.254 V | 0.310 V; gm_summer 0.393 V; stretch 0.294 V | trained front-end run, 89 HBTs of ctle_stage, gm_summer, ch_cell |
| lim_amp delay; clk_buf delay | 17.6 ps; 10.4 ps | 22.1 ps; 12.8 ps | 14.0 ps; 8.6 ps | front-end run; clk_buf run |
| whole-lane deck's cost (T9, target 2) | 1.22 CPU-s a bit; c13254f 2.24 | 1.17; c13254f 2.06 | 1.63; c13254f 2.91 | lane deck, 306 bits simulated with the lead-in; c13254f's run on a machine about 1.9 times slower (`signoff/pending`, review_t9_lane_deck_cost) |
| the lane bench's CPU (target 40 CPU-minutes) | 877 CPU-s (14.6 min) | 861 CPU-s (14.3 min) | 1175 CPU-s (19.6 min) | the bench's own CPU |


![SUM eye at typ (lane bench at typ, sign-off run of .ci/run on a clean clone of aedc5ff, 2026-12-22: CTLE code 1, tap 23, LAT 26, bits 100-268 of 268)](eye_sum_typ.png)
![SUM eye at slow (lane bench at slow, the same run: CTLE code 1, tap 15, LAT 18)](eye_sum_slow.png)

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
| lat_dac | keep-alive bleed on each tap output | about 10 µA (9 × 10 µA = 4.5 % of the 2 mA, code-independent) | design figure in `spice/lat_dac.sp`; fast front-end run at TAP 24, LAT 47: 66 CPU-s for 20 bits (hand run) |
| idac (unit 24 µA) | LSB, full scale, DNL, INL; current at code 0 | 24.47 µA, 1543 µA, 0.003 LSB, 0.032 LSB; 1.87 µA (bleed) | hand run, typ, npn cascode load, nominal devices |
| idac7 (unit 16 µA, offset trim) | step, full scale, DNL, INL (the DAC alone) | 30.01 µA a code (2 units), ±1906 µA at the ends, DNL and INL below 0.001 LSB | hand run, typ, all 128 codes, nominal devices |
| gm_summer | R_SUM, main-path gain | 60 Ω, about 0.8 V/V | design figures in `spice/gm_summer.sp` |
| dfe_loop | loop latency, codes 0–63, largest and smallest step, distinct codes | typ 44.39–202.47 ps, 3.41 / 1.71 ps; slow 55.93–254.25 ps, 3.91 / 2.49 ps; fast 35.35–160.87 ps, 3.04 / 1.27 ps; 64 distinct codes at each corner (each more than 0.3 ps after the code before), no step back | `loop` bench (one op and one transient through the 64 codes, the step paced at about 1.45 ps only where an edge is measured), real bias, `signoff sim` one corner each, the latency leaf with its lead cell and ninth tap (2026-12-22 night, the leaf of 4333a59): 85 / 79 / 96 CPU-s |
| dfe_loop | the eight-tap leaf before it (design review of the lean lane, U4) | typ 25.29–142.66 ps, slow 32.24–180.05 ps, fast 20.15–113.02 ps; codes 56–63 all equal to code 56 (57 distinct) | `loop` bench at 662f238 (2026-12-21 night) |
| dfe_loop | lim_amp delay at code 0; SUM amplitude with the tap off | 14.36 / 18.59 / 11.34 ps; 416.5 / 399.0 / 425.3 mVppd (typ / slow / fast); lim_amp now drives the latency leaf's lead cell only (14.80 / 19.11 / 11.67 ps with the tap-0 pair and cell 1 on it) | same runs |
| lat_dac | settling after a code step (the loop deck's waits) | a new coarse code: still 20–67 mV of drift on a tap output and 0.3–0.9 ps of latency error 800 ps after the step, so the deck waits 2.5 ns; 1.1–1.8 mV of drift at the input step with the waits | same runs and hand runs at typ and slow |
| err_preamp (DAC unit 16 µA) | threshold full scale (code 63) | 311 mV typ, 335 mV slow, 292 mV fast | `benches/err.sp`, hand runs of the error slicer's design (T1; DC: SUM where the output crosses zero), ideal stand-in for bias; typ again after the cascode base line: 311.5 mV |
| err_preamp | mV per code | 4.93 / 5.31 / 4.62 mV (typ / slow / fast); typ after the cascode base line 4.9336 mV, INL 0.09 mV; in the lane script's DC deck 5.23 mV at slow (every set read at ±0.15 V) | same; bench model at slow |
| err_preamp | E's decision after a 0 and after a 1 | E's switching level over the DC threshold line after a 0 / after a 1: ERR 24 2.5 / 2.5, 3.5 / 2.5, 2.5 / 2.5 mV; ERR 32 1.5 / 3.5, 2.5 / 5.5, 1.5 / 2.5 mV (typ / slow / fast); E samples SUM 4.5 / 4.0 / 3.5 ps after FF_D | the lane script's error-path block run (err_lvl, err_phase: err_preamp, lim_amp, FF_D, FF_E, clk_buf on the real bias; 1 mV and 0.5 ps steps) in the lane benches of 2026-12-21 night |
| err_preamp | VCC current in idle | 156 µA typ | `benches/err.sp`, typ, after the cascode base line |
| clk_buf | insertion delay | 9.1 ps typ (hand run, 60 fF); 11.8 ps (lane bench's clk_buf run, typ) | hand run; lane bench |
| cml_tree | line bits right (0 if any line bit or error sample is wrong) | 136 / 144 / 144 bits at typ / slow / fast, 0 wrong (and 136 at ff, bcs, 2.625 V, 105 °C) | tree bench (`benches/tree.sp`, post script `benches/tree_check.py`), signoff sim of a copy of the sweep with the locked corners, 2026-12-22, schematic, lane's bias, 20 ns from a power-up ramp, judged from 6 ns |
| cml_tree | smallest latch-tail Vce (from 6 ns) | 0.592 / 0.598 / 0.619 V (typ / slow / fast; before the tails' line 0.479 typ, 0.466 slow) | same runs |
| cml_tree | largest npn13G2 Vce (power-up ramp included) | 1.204 / 1.282 / 1.225 V; 1.544 V at ff, bcs, 2.625 V, 105 °C (K1's tail on the ramp) | same runs |
| cml_tree | lines after K1 rises | 24.7–25.0 / 34.3–35.1 / 17.5–17.7 ps (before the tails' line, same deck: 22.5–22.8 ps typ, 33.4–34.3 ps slow) | same runs |
| cml_tree | smallest latch-output swing (K1) | 299.7 / 276.3 / 300.5 mV (before: 308.4 typ, 305.3 slow) | same runs |
| cml_tree | power (VCC, from 6 ns) | 71.8 / 60.5 / 81.2 mW (before: 72.3 typ, 64.5 slow) | same runs |
| back end (lvl_shift, cmos_div4, cmos_deser4) | bits read right, copy-phase margin, duty, stress | at typ, slow, fast, the four crossings and ff_hot_high: section Crossed corners (the back end's table) | bench `backend` of the crossed sweep (31 MOSFETs a cmos_deser4, 109 in cmos_div4, 14 a lvl_shift); over mismatch: section Mismatch in the back end |

## Link model (bench `model`, slow; C++ link model with the Verilated lane_ctrl)
The model bench at slow in the sign-off run of `.ci/run` on a clean clone of aedc5ff (2026-12-22),
block figures from its own transistor runs at slow (schematic): the loop deck on 16 LAT codes (the
others along segment 1's curve), gm_summer's compression from its DC transfer (sum_compress.csv), E's
law from the error path's block run (err_path.csv); mission CTLE code 1 (lane_ctrl's reset value),
the other codes trained by lane_ctrl in the model (training by the horizontal opening, T3; LAT_START
25). The model benches at typ and fast are the lane benches' model parts (section Lane).
| figure | value | run |
|---|---|---|
| trained codes (CTLE / TAP / LAT / ERR / OFS) | 1 / 15 / 18 / 28 / 64 (LAT 18 = 112.1 ps), flags 0, 69,966 word clocks reset to MISSION | bench model, slow |
| tap step, threshold step, trim step (DC reader, every set at ±0.15 V at the pads) | 1.5042 mV, 5.2326 mV, −1.8782 mV a code | same, the front end's DC deck (LAT 0) |
| error path: E's sampling instant after D's; E's level over the DC threshold line after a 0 / after a 1 at ERR 24 and 32 | 4.02 ps; 3.5 / 2.5 mV and 2.5 / 5.5 mV | same, the error path's block run |
| h1 with the tap off, residual after training | 21.1 mV, −4.2 mV (over-equalised by the training's law, T3) | same |
| horizontal margin at 1e-12, 10 Gb/s (row margin_10g) | **0.637 UI** | bench model, slow, 2e5 bits PRBS31, 0.5 mV input noise + block noise, 1 ps RJ |
| deterministic eye width and height, 10 Gb/s; SUM slope; SUM noise | 0.733 UI, 175.3 mV; 5.0 mV/ps; 1.42 mV rms | same |
| trained against the best of a tap × latency sweep (T3): 16 / 12 / 20 dB | 0.640 / 0.677 UI (gap 0.036, 112.1 ps; the best at 198.8 ps); 0.778 / 0.801 (0.023, 112.1 ps, flags 0x30); 0.352 / 0.412 (0.060, 91.6 ps) | same, `--best-sweep` (2e5 bits for the trained point and the 3 best) |
| E's split hit rates among the ones after a 1 / after a 0; the model's SS-LMS gradient at tap −4 / 0 / +4 | 0.39 / 0.62; +0.006 / −0.229 / −0.450 | same, 40,000 PRBS31 bits a point |
| horizontal margin at 1e-12, 5 Gb/s, tap off, CTLE code 6 from its register (row margin_5g) | **0.836 UI** | bench model, slow, 2e5 bits, 2 ps RJ |
| reach (10 Gb/s margin 0.25 UI, stretch row) | 21 dB at 5 GHz | bench model, slow, 1e5 bits a step |
| the model's speed; the bench's CPU | 0.81 million bits a CPU-second; 182 CPU-s | same |
| choice of the CTLE codes at reset | 10 Gb/s code 1 (h1 19.5 / 32.9 / 45.1 mV at slow / typ / fast, tap range 94.8 mV at slow, trained tap 15 at slow, margin 0.637 UI), 5 Gb/s code 6 (0.837 UI): unchanged, so `rtl/lane_ctrl_mission.svh` stays as generated | `build/bin/link_model --choose` on the three lane benches' block directories of the sign-off run of aedc5ff (2026-12-22), as `benches/choose_mission.py` runs it |

![Link model bathtub at slow](bathtub.png)
![lane_ctrl training in the link model at slow](training.png)

The plots: `bash benches/plots.sh DIR CAPTION` on the block directory of the lane bench at slow in
the sign-off run of aedc5ff (1e6 bits PRBS31: margin 0.639 UI at 10 Gb/s, 0.836 UI at 5 Gb/s; the
training's trace shows the start LMS at LAT 25, the scan of the 64 codes from the same tap and threshold, the final
LMS and the threshold's level; gnuplot-nox installed for them, not used by the tests).

## Offset (bench `offset`, typ, 30 mismatch samples, CTLE codes 0, 3 and 7, 7-bit trim)
The offset bench in the sign-off run of `.ci/run` on a clean clone of aedc5ff (2026-12-22): 30
mismatch samples at typ (the kit's fixed seeds), each op continued from the last along one paused DC
sweep (schematic).
| figure | value | run |
|---|---|---|
| samples that ran | 30 of 30 | bench offset |
| offset at SUM after trim, against the decision (row offset_trimmed) | at most **1.83 mV** (0.995–1.826 mV) | same |
| σ of the untrimmed offset at SUM | 10.19 mV (30 samples, worst code) | same |
| trim range, smaller side | 110.8 mV (idac7, 16 µA a unit) | same |
| trim range / σ (goal ≥ 5) | 10.9 | same |
| the bench's CPU (target 20 CPU-minutes) | 15.4 CPU-minutes (9–20 operating points a sample; 22.4, 19.0 and 26.0 in the sign-off runs of d20e0f9, c78533b and aee980d on a machine loaded by other runs) | same |

## Crossed corners (`make crossed`, `sweeps/crossed.toml`, outside CI)
The crossings that the specification's ranges allow (`sweeps/common.toml` says why each): slow_cold
(ss, wcs, 1.14/2.375 V, −40 °C), fast_hot_low (ff, bcs, 1.14/2.375 V, 105 °C), ss_passives_bcs (ss
MOS, wcs HBT, bcs R and C, 1.14/2.375 V, 105 °C), ff_passives_wcs (ff MOS, bcs HBT, wcs R and C,
1.26/2.625 V, −40 °C); the back end's and the tree's benches also at typ, slow, fast and ff_hot_high
(ff, bcs, 1.26/2.625 V, 105 °C). Every figure below is from `signoff run sweeps/crossed.toml` (the
command of `make crossed`) on the working tree of commit 63d42bd with only comments and documents
changed (2026-12-22, 21:35–21:47, 8 cores; schematic netlists with estimated wire C, the lane's bias);
the ctle, loop, bias and tree figures are equal to those of `make crossed` at aedc5ff:
**SIGNOFF FAIL**, on the loop rows: the loop bench finds no operating point at ss_passives_bcs, so
latency_low, latency_high and latency_step are not measured, and at ff_passives_wcs the largest step
is 5.32 ps against 5. Every other row of the sweep is met (ctle_boost, backend_words,
backend_copy_margin, backend_shifter_idle_stress, tree_bits, tree_tail_vce). Failures are listed in
`signoff/pending` (crossed_loop_op, crossed_loop_step_ff_passives_wcs, crossed_ctle_vce_slow_cold).
A MIM on the latency leaf's output load brought the step at ff_passives_wcs to 3.73–3.82 ps in
loop-bench runs, but the lane bench at fast then lost an operating point in bias's IREF clamp, and
the change was taken back (design notes, the latency step at ff_passives_wcs).
| bench | slow_cold | fast_hot_low | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|
| ctle: boost at code 7 (≥ 12 dB) | 21.45 dB | 17.12 dB | 17.07 dB | 21.64 dB |
| ctle: tail / cascode Vce at rest, stage 1, code 7 | 0.266 / 0.369 V (below 0.3 V) | 0.401 / 0.371 V | 0.373 / 0.399 V | 0.393 / 0.460 V |
| loop: latency range; largest / smallest step; distinct codes (latency_low ≤ 90, latency_high ≥ 110, latency_step ≤ 5 ps) | 50.42–234.55 ps; 4.13 / 1.94 ps; 64 | 39.59–175.93 ps; 2.70 / 1.68 ps; 64 | no operating point (bias's IREF clamp goes NaN): not measured | 42.00–211.47 ps; **5.32** / 1.47 ps (missed); 64 |
| bias: settling after the supply ramp (1 %) | 5.27 ns | 5.52 ns | 5.81 ns | 4.82 ns |
| tree: line bits right (≥ 127); smallest latch-tail Vce (≥ 0.3 V); lines after K1 rises; largest Vce (ramp included); smallest latch swing | 136, 0 wrong; **0.352 V** (0.243 V before the tails' line); 26.1–26.4 ps; 1.263 V; 285 mV | 136, 0 wrong; 0.634 V; 24.8–25.2 ps; 1.307 V; 278 mV | 136, 0 wrong; 0.617 V; 31.4–32.0 ps; 1.272 V; 224 mV | 136, 0 wrong; 0.594 V; 19.9–20.1 ps; 1.242 V; 374 mV |
| back end: bits read right, copy-phase margin, idle stress | 150; 225 ps; 1.141 V | 146; 297 ps; 1.140 V | 142; 114 ps; 1.141 V | 150; 370 ps; 1.261 V |

The tree bench at the other four points of the same run: line bits right 136 / 144 / 144 / 136 at
typ / slow / fast / ff_hot_high (0 wrong), smallest latch-tail Vce 0.592 / 0.598 / 0.619 / 0.870 V,
lines after K1 rises 24.7–25.0 / 34.3–35.1 / 17.5–17.7 / 23.9–24.3 ps, largest npn13G2 Vce 1.204 /
1.282 / 1.225 / 1.544 V (K1's tail on the power-up ramp at ff_hot_high).

**Back end** (lvl_shift, cmos_div4, cmos_deser4; the bench `backend` of the crossed sweep, the same
run; `signoff sim sweeps/crossed.toml backend` at commit 63d42bd gave the same figures): the clock
shifter into cmos_div4 and one data shifter into the cmos_deser4 under test, the other eight as their
gate loads, 190 PRBS7 bits with idle (122–126 ns) and wake, largest step 5 ps. The corners: typ,
slow, fast (the locked ones), the four crossings above, and ff_hot_high (ff, bcs, 1.26/2.625 V,
105 °C: the design review of the lean lane, U2). Rows: backend_words ≥ 127 bits,
backend_copy_margin ≥ 50 ps, backend_shifter_idle_stress ≤ 1.32 V. Over mismatch: section Mismatch
in the back end.
| figure | typ | slow | fast | slow_cold | fast_hot_low | ss_passives_bcs | ff_passives_wcs | ff_hot_high |
|---|---|---|---|---|---|---|---|---|
| bits read right before idle + after wake (≥ 127), none wrong | 150 (133 / 17 compared) | 150 (133 / 17) | 146 (129 / 17) | 150 (133 / 17) | 150 (133 / 17) | 150 (133 / 17) | 146 (129 / 17) | 150 (133 / 17) |
| CK1G25 back after IDLE falls (words after wake read from then + 4 ns) | 1.14 ns | 1.24 ns | 0.48 ns | 1.34 ns | 0.31 ns | 1.26 ns | 0.57 ns | 0.18 ns |
| copy-phase margin, smallest (≥ 50 ps); latest copy end after the bit start | 232 ps; 198 ps | 156 ps; 276 ps | 285 ps; 144 ps | 162 ps; 268 ps | 243 ps; 183 ps | 132 ps; 278 ps | 302 ps; 144 ps | 274 ps; 155 ps |
| selects before the next mid-bit, smallest | 213 ps | 126 ps | 279 ps | 104 ps | 247 ps | 100 ps | 296 ps | 281 ps |
| samplers close after the data line's last edge; before its next, smallest | 178 ps; 586 ps | 255 ps; 506 ps | 125 ps; 639 ps | 245 ps; 522 ps | 162 ps; 604 ps | 236 ps; 516 ps | 123 ps; 623 ps | 135 ps; 627 ps |
| CKW duty; CK1G25 duty (high fraction) | 0.512; 0.522 | 0.513; 0.521 | 0.507; 0.525 | 0.516; 0.516 | 0.506; 0.521 | 0.513; 0.494 | 0.507; 0.547 | 0.505; 0.527 |
| clock shifter's delay after the input's crossing, OUT rising / falling | 156 / 174 ps | 203 / 220 ps | 123 / 144 ps | 204 / 216 ps | 141 / 158 ps | 210 / 205 ps | 128 / 166 ps | 123 / 145 ps |
| shifters' sg13_lv devices in idle, largest two-terminal voltage (≤ 1.32 V); AP in idle, highest | 1.202 V; 1.058 V | 1.143 V; 1.016 V | 1.261 V; 1.098 V | 1.142 V; 1.014 V | 1.140 V; 0.996 V | 1.142 V; 0.995 V | 1.262 V; 1.118 V | 1.260 V; 1.098 V |
| any back-end sg13_lv device, whole run, power-up included (report; every device over 1.32 V is in cmos_div4) | 1.321 V | 1.252 V | 1.386 V | 1.273 V | 1.241 V | 1.252 V | 1.386 V | 1.369 V |
| shifter input common mode (AP) in mission | 0.925 V | 0.871 V | 0.980 V | 0.881 V | 0.875 V | 0.880 V | 0.969 V | 0.971 V |
| Q after CKW falls | 368–495 ps | 353–528 ps | 437–475 ps | 257–519 ps | 440–486 ps | 329–505 ps | 454–493 ps | 440–480 ps |
| power: clock shifter, data shifter, cmos_div4 (mission); a shifter in idle | 0.83, 0.79, 0.68; 0.36 mW | 0.70, 0.66, 0.60; 0.31 mW | 0.98, 0.94, 0.76; 0.44 mW | 0.63, 0.59, 0.60; 0.25 mW | 0.88, 0.84, 0.63; 0.41 mW | 0.78, 0.75, 0.60; 0.35 mW | 0.84, 0.80, 0.76; 0.40 mW | 1.10, 1.05, 0.78; 0.52 mW |
| deck CPU | 282 s | 273 s | 292 s | 286 s | 280 s | 273 s | 297 s | 275 s |

With the first shifter design (commit d048606, 2 ps step; the rows were met at every point):
copy-phase margin 114–370 ps, selects 77–364 ps, CK1G25 high for 0.466–0.625 of the period, the
clock back 0.11–2.92 ns after wake; the clock shifter's delays 264 / 334 ps at slow (a short deck of
the same back end, hand run), against 203 / 220 ps now.

## Mismatch in the back end (`make mismatch`, `sweeps/mismatch.toml`, outside CI)
The bench `backend` (as in Crossed corners) on the kit's mismatch sections (MOS, resistor, capacitor,
HBT), one fixed seed a sample: 20 samples at slow, 10 at typ and at fast, 5 at each crossing and
ff_hot_high (65 runs); schematic netlists with estimated wire C, the lane's bias. Rows: every sample
reads ≥ 127 bits right before idle and after wake, and keeps a copy-phase margin ≥ 50 ps. Run:
`signoff run sweeps/mismatch.toml` at commit 63d42bd (2026-12-22 evening, 7 cores, 46 minutes,
3.8–5.3 CPU-minutes a run): **SIGNOFF FAIL** on one sample (backend_words_mismatch_crossed): at
slow_cold sample 3 the first word read after wake holds one wrong bit (a runt first clock pulse
after wake; `signoff/pending`, backend_wake_clock_restart); every bit before idle is right in all
65 samples, and every copy-phase margin is met.
| corner (samples) | bits read right | CK1G25 high fraction; low half (σ) | copy-phase margin | selects before the mid-bit | samplers close after the data edge; before the next | CK1G25 back after wake |
|---|---|---|---|---|---|---|
| typ (10) | 150 in all | 0.494–0.541; 367–405 ps (13.8 ps) | 212–251 ps | 192–238 ps | 158–186; 577–603 ps | 0.55–1.19 ns |
| slow (20) | 146–150, none wrong | 0.492–0.555; 356–406 ps (13.4 ps) | 133–182 ps | 96–160 ps | 221–275; 486–526 ps | 1.17–1.31 ns |
| fast (10) | 146–150, none wrong | 0.497–0.545; 364–402 ps (13.6 ps) | 264–303 ps | 256–301 ps | 106–135; 630–657 ps | 0.40–1.11 ns |
| slow_cold (5) | 150 in 4; **0** in sample 3 (133 right before idle, 1 of 17 wrong after wake) | 0.499–0.536; 372–400 ps | 146–189 ps | 93–130 ps | 221–254; 511–530 ps | 1.30–1.38 ns |
| fast_hot_low (5) | 150 in all | 0.512–0.539; 369–390 ps | 231–261 ps | 243–268 ps | 146–170; 596–606 ps | 0.25–0.32 ns |
| ss_passives_bcs (5) | 150 in all | 0.474–0.516; 388–421 ps | 112–157 ps | 84–131 ps | 227–254; 507–520 ps | 0.58–1.30 ns |
| ff_passives_wcs (5) | 146–150, none wrong | 0.538–0.561; 351–369 ps | 294–319 ps | 293–313 ps | 99–129; 615–628 ps | 0.41–0.60 ns |
| ff_hot_high (5) | 150 in all | 0.520–0.544; 365–384 ps | 264–290 ps | 277–300 ps | 119–142; 620–629 ps | 0.12–0.21 ns |

The shifters' idle stress over these samples: 1.140–1.262 V (≤ 1.32 V). The same sweep on the
first shifter design (commit ef4d656, the same deck and seeds; 2026-12-22): SIGNOFF FAIL, words
lost in 11 of 20 samples at slow, 3 of 5 at ss_passives_bcs (two with no word clock at all: CKW never rose) and 1
of 5 at slow_cold; CK1G25's high fraction 0.43–0.72 at slow (low half 228–455 ps), 0.48–0.70 at typ
and 0.49–0.70 at fast (design notes, Mismatch in the back end).

## Control logic (lane_ctrl, `rtl/`)
| figure | value | run |
|---|---|---|
| logic bench cases, failures | 37, 0 (34 Verilator, 3 Icarus) | the logic bench in the sign-off run of `.ci/run` on a clean clone of aedc5ff (2026-12-22) |
| synthesis | Yosys (read_slang) 10 088 generic cells, 1 819 flip-flops, no latch | same |
| training from reset to MISSION at the defaults | 70 847 CLKW words (2 267 104 bits) | same, case sequencer |

## Not measured yet
The stress bench, half-speed and idle at transistor level, the logic's flow, and the drawn
first-tap loop: all listed in `signoff/pending`. No figure here is from an extracted layout.
