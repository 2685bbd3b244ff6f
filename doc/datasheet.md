# Datasheet: SG13G2 10 Gb/s NRZ receiver lane

Each figure names the run that made it: the bench or deck, the corner, whether it is the schematic
(every figure here is schematic: no block is drawn yet) and, for pattern runs, the bits simulated.
"Hand run" means the block's own deck (in `benches/`) or a scratch deck (not kept in the project) run outside sign-off, not a
sign-off bench. Corners: typ (tt, 1.2/2.5 V, 27 °C), slow (ss, 1.14/2.375 V, 105 °C, wcs), fast
(ff, 1.26/2.625 V, −40 °C, bcs).

## Lane (bench `lane`, `signoff sim signoff/lane.toml lane` one corner each, 2026-12-21 night; schematic, estimated wire C)
Runs: slow and fast at 3f6bbf4, typ at cf2e2fc (the same netlists, decks and programs: the commits
between them are faults, docs and the logic bench's cases), each alone on two cores of the shared
machine. Codes: the mission CTLE code 1, the others as lane_ctrl trained them in the link model at
the corner (training by the horizontal opening, T3; the model's E from the error path's block run,
T1). The whole-lane deck runs 268 PRBS7 bits through the channel (the first at 3.6 ns), 3 ps
maximum step; the front-end runs 182 bits (139 in the fit), the trained one followed by 110 bits of
PRBS31 (T4).
| figure | typ | slow | fast | run |
|---|---|---|---|---|
| trained codes TAP / LAT (ps) / ERR / OFS | 22 / 41 (110.7) / 31 / 64; flags 32 | 15 / 31 (112.6) / 28 / 64; flags 0 | 32 / 47 (97.7) / 32 / 64; flags 32 | link model at the corner's block figures (Verilated lane_ctrl) |
| PRBS7 bits compared, errors | 165, 0 | 165, 0 | 190, 0 | whole-lane deck, 268 bits |
| SUM eye height / width | 202.2 mV / 0.810 UI | 225.1 mV / 0.846 UI | 170.1 mV / 0.768 UI | whole-lane deck, from bit 100 |
| model's SUM eye height on the same bits, error | 203.5 mV, 0.6 % | 214.4 mV, 4.8 % | 183.9 mV, 8.1 % | link model on the lane deck's bits |
| PRBS31 stretch (runs of 24 and 21): eye height, transistors / model, error | 186.8 / 191.3 mV, 2.4 % | 205.7 / 198.4 mV, 3.5 % | 157.0 / 174.5 mV, 11.2 % | trained front-end run's PRBS31 tail (bits 214-323 of tx_pwl's PRBS31), 82-84 bits judged; the model on the same bits |
| PRBS31 stretch: eye width, error; h1, error (share of the cursor) | 0.786 / 0.795 UI, 1.2 %; -6.8 / -6.4 mV, 0.16 % | 0.821 / 0.832 UI, 1.4 %; -7.5 / -7.9 mV, 0.11 % | 0.745 / 0.740 UI, 0.7 %; -12.5 / -11.2 mV, 0.47 % | same |
| model_agreement (the worst of the four) | **2.4 %** | **4.8 %** | **11.2 %** | lane bench |
| power, energy per bit | 184.7 mW (182.4 VCC, 2.3 VDD), 18.5 pJ/bit | 164.0 mW (162.1 VCC, 1.9 VDD), 16.4 pJ/bit | 204.8 mW (201.9 VCC, 2.9 VDD), 20.5 pJ/bit | whole-lane deck, from 13.6 ns |
| FF_D edge from the crossing before / after | 41.1 / 38.1 ps | 42.5 / 40.4 ps | 38.9 / 35.5 ps | whole-lane deck |
| E's hit rate among the ones after a 1 / after a 0 (T1's SS-LMS aim 0.5 ± 0.1); the model's | 0.36 / 0.55; model 0.38 / 0.52 | 0.57 / 0.66; model 0.39 / 0.63 | 0.30 / 0.55; model 0.41 / 0.58 | whole-lane deck, FF_D and FF_E at full rate (44 ones each); the model on 40,000 PRBS31 bits |
| SS-LMS gradient at the trained tap −4 / 0 / +4: transistors; model | +0.014 / -0.182 / -0.304; +0.032 / -0.136 / -0.325 | -0.043 / -0.091 / -0.333; -0.005 / -0.240 / -0.456 | -0.101 / -0.250 / -0.362; -0.026 / -0.170 / -0.337 | front-end runs with the retimers at tap ±4 (237 bits from zero), the whole lane at the tap; the model |
| error path (block run): E's sampling instant after FF_D's; E's level over the DC line after a 0 / after a 1, ERR 24; ERR 32 | 4.52 ps; 2.5 / 2.5 mV; 1.5 / 3.5 mV | 4.02 ps; 3.5 / 2.5 mV; 2.5 / 5.5 mV | 3.52 ps; 2.5 / 2.5 mV; 1.5 / 2.5 mV | lane script's err_phase and err_lvl runs (err_preamp, FF_D, FF_E, clk_buf, real bias; 0.5 ps and 1 mV steps) |
| trained / best margin, gap, trained latency (16 dB, T3) | 0.583 / 0.588 UI, 0.005, 110.7 ps | 0.640 / 0.640 UI, 0.000, 112.6 ps | 0.527 / 0.527 UI, 0.000, 97.7 ps | link model --best-sweep (2e5 bits for the trained point and the 3 best) |
| trained / best margin, gap, trained latency (12 dB, T3) | 0.757 / 0.771 UI, 0.014, 106.4 ps | 0.778 / 0.782 UI, 0.005, 78.4 ps | 0.738 / 0.750 UI, 0.012, 91.0 ps | link model --best-sweep (2e5 bits for the trained point and the 3 best) |
| trained / best margin, gap, trained latency (20 dB, T3) | 0.203 / 0.297 UI, 0.094, 106.4 ps | 0.353 / 0.412 UI, 0.059, 107.4 ps | 0.000 / 0.059 UI, 0.059, 102.7 ps | link model --best-sweep (2e5 bits for the trained point and the 3 best) |
| SUM cursor, h1 (front-end run, tap off) | 306.1 mVppd, 27.4 mV | 313.9 mVppd, 17.0 mV | 293.8 mVppd, 35.7 mV | front-end transient, 182 bits |
| h1 with the tap off at the model's sampling phase: transistors / model (T2) | 28.34 / 28.46 mV | 17.94 / 16.68 mV | 36.72 / 37.99 mV | same run and the model on its bits |
| h1 residual, SUM eye (front-end run, trained, PRBS7 window) | -2.4 mV; 195.3 mV / 0.788 UI | -1.4 mV; 219.6 mV / 0.827 UI | -7.8 mV; 162.2 mV / 0.742 UI | same |
| smallest Vce, PRBS7 window (L4, T8); over the PRBS31 stretch | 0.289 V; gm_summer 0.337 V; stretch 0.273 V | 0.263 V; gm_summer 0.311 V; stretch 0.254 V | 0.310 V; gm_summer 0.393 V; stretch 0.294 V | trained front-end run, 89 HBTs of ctle_stage, gm_summer, ch_cell |
| lim_amp delay; clk_buf delay | 17.9 ps; 10.4 ps | 22.5 ps; 12.7 ps | 14.4 ps; 8.6 ps | front-end run; clk_buf run |
| whole-lane deck's cost (T9, target 2) | 2.00 CPU-s a bit | 2.06 CPU-s a bit | 2.96 CPU-s a bit | lane deck, 306 bits simulated with the lead-in |
| the lane bench's CPU (target 40 CPU-minutes) | 1410 CPU-s (23.5 min) | 1556 CPU-s (25.9 min) | 2080 CPU-s (34.7 min) | the bench's own CPU |


![SUM eye at typ (lane bench at typ, 2026-12-21 night: CTLE code 1, tap 22, bits 100-268 of 268)](eye_sum_typ.png)
![SUM eye at slow (lane bench at slow, same night: CTLE code 1, tap 15)](eye_sum_slow.png)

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
| back end (lvl_shift, cmos_div4, cmos_deser4) | bits read right, copy-phase margin, duty, stress | at typ, slow, fast, the four crossings and ff_hot_high: section Crossed corners (the back end's table) | bench `backend` of the crossed sweep (31 MOSFETs a cmos_deser4, 109 in cmos_div4, 12 a lvl_shift) |

## Training with the nine-tap latency leaf (bench `model`, one corner each, 2026-12-22 night; schematic)
The model bench (`signoff sim signoff/lane.toml model --corner C`) at f83b2b0: the latency leaf
with its lead cell and ninth tap, lat_dac's eight segments, LAT_START 25, the model's latency table
from the loop deck on 16 codes (the others along segment 1's curve), the DC deck at LAT 0. The lane
bench (whole transistor lane) ran again at typ only (`signoff sim signoff/lane.toml lane --corner
typ`, 2026-12-22 night, alone on the machine's two cores, at f83b2b0 with later comment edits):
PRBS7 164 bits error-free (0 errors), SUM eye 201.8 mV / 0.810 UI, 18.71 pJ/bit (187.1 mW: 184.9
from VCC, 2.3 from VDD), model_agreement 2.60 %, TAP 22, LAT 25, flags 0, E's hit rate after a 1 /
after a 0 0.36 / 0.52, the whole-lane deck 1.31 CPU-s a bit (bench 890 CPU-s, a less loaded
machine than the runs above). The Lane table above is the eight-tap leaf's.
| figure | typ | slow | fast | run |
|---|---|---|---|---|
| trained codes TAP / LAT (ps) / ERR / OFS; flags | 22 / 25 (105.6) / 31 / 64; 0 | 15 / 18 (112.1) / 28 / 64; 0 | 32 / 35 (105.3) / 32 / 64; 0 | link model at the corner's block figures (Verilated lane_ctrl), project's channel (16 dB) |
| horizontal margin at 1e-12, 10 Gb/s (row margin_10g at slow); 5 Gb/s (margin_5g at slow); reach | 0.597 UI; 0.834 UI; 19.75 dB | **0.637 UI**; **0.836 UI**; 21 dB | 0.533 UI; 0.824 UI; 18.75 dB | 2e5 bits PRBS31 a margin, 1e5 a reach step |
| h1 with the tap off, residual after training | 34.2 mV, −2.9 mV | 21.1 mV, −4.2 mV | 46.9 mV, −6.6 mV | same |
| trained / best margin, gap, trained latency (16 dB, T3) | 0.583 / 0.587 UI, 0.004, 105.6 ps | 0.640 / 0.677 UI, 0.036, 112.1 ps (best at 198.8 ps) | 0.526 / 0.526 UI, 0.000, 105.3 ps | `--best-sweep` (2e5 bits for the trained point and the 3 best) |
| trained / best margin, gap, trained latency (12 dB, T3); flags | 0.758 / 0.779 UI, 0.022, 129.3 ps; 0x20 | 0.778 / 0.801 UI, 0.023, 112.1 ps; 0x30 (tap 0) | 0.744 / 0.750 UI, 0.006, 105.3 ps; 0x00 | same |
| trained / best margin, gap, trained latency (20 dB, T3) | 0.203 / 0.297 UI, 0.094, 103.6 ps | 0.352 / 0.412 UI, 0.060, 91.6 ps | 0.000 / 0.160 UI, 0.160, 105.3 ps (best at 137.0 ps) | same |
| model's latency table: range, largest step | 44.4–202.5 ps, 3.47 ps | 55.9–254.2 ps, 4.30 ps (interpolated; the loop bench 3.91) | 35.3–160.9 ps, 2.83 ps | the lane script's loop deck at the corner |
| the bench's CPU | 154 CPU-s | 171 CPU-s | 249 CPU-s | same |

## Link model (bench `model`, slow; C++ link model with the Verilated lane_ctrl)
The model bench at slow (`signoff sim signoff/lane.toml model --corner slow` at commit cf2e2fc,
2026-12-21 night), block figures from its own transistor runs at slow (schematic), gm_summer's
compression from its DC transfer (sum_compress.csv), E's law from the error path's block run
(err_path.csv): mission CTLE code 1 (lane_ctrl's reset value), the other codes trained by lane_ctrl
in the model (training by the horizontal opening, T3).
| figure | value | run |
|---|---|---|
| trained codes (CTLE / TAP / LAT / ERR / OFS) | 1 / 15 / 31 / 28 / 64 (LAT 31 = 112.6 ps), flags 0, 69,966 word clocks reset to MISSION | bench model, slow |
| tap step, threshold step, trim step (DC reader, every set at ±0.15 V at the pads) | 1.5045 mV, 5.2326 mV, −1.8782 mV a code | same, the front end's DC deck |
| error path: E's sampling instant after D's; E's level over the DC threshold line after a 0 / after a 1 at ERR 24 and 32 | 4.02 ps; 3.5 / 2.5 mV and 2.5 / 5.5 mV | same, the error path's block run |
| h1 with the tap off, residual after training | 20.8 mV, −4.5 mV (over-equalised by the training's law, T3) | same |
| horizontal margin at 1e-12, 10 Gb/s (row margin_10g) | 0.637 UI | bench model, slow, 2e5 bits PRBS31, noise and 1 ps RJ |
| deterministic eye width, 10 Gb/s | 0.734 UI | same |
| trained against the best of a tap × latency sweep (T3): 16 / 12 / 20 dB | 0.640 / 0.640 UI (gap 0, 112.6 ps); 0.778 / 0.782 (0.005, 78.4 ps); 0.353 / 0.412 (0.059, 107.4 ps) | same, `--best-sweep` (2e5 bits for the trained point and the 3 best) |
| E's split hit rates among the ones after a 1 / after a 0; the model's SS-LMS gradient at tap −4 / 0 / +4 | 0.39 / 0.63; −0.005 / −0.240 / −0.456 | same, 40,000 PRBS31 bits a point |
| horizontal margin at 1e-12, 5 Gb/s, tap off, CTLE code 6 from its register (row margin_5g) | 0.836 UI | bench model, slow, 2e5 bits, 2 ps RJ |
| reach (10 Gb/s margin 0.25 UI, stretch row) | 21 dB at 5 GHz | bench model, slow, 1e5 bits a step |
| the bench's CPU | 353 CPU-s | same |
| choice of the CTLE codes at reset | 10 Gb/s code 1 (keeps the tap in use at every corner: h1 19.1 / 33.1 / 45.2 mV at slow / typ / fast, tap range 94.8 mV at slow, trained tap 15 at slow; margin 0.637 UI at slow); 5 Gb/s code 6 (0.837 UI): unchanged under the new training and E's law | `build/bin/link_model --choose` on the block directories of the lane benches at slow and fast and the error path's hand run at typ (2026-12-21 night); `rtl/lane_ctrl_mission.svh` keeps the afternoon's run of `benches/choose_mission.py`, which chose the same codes |

![Link model bathtub at slow](bathtub.png)
![lane_ctrl training in the link model at slow](training.png)

The plots: `bash benches/plots.sh DIR CAPTION` on the block directory of the lane bench at slow of
this round (1e6 bits PRBS31: margin 0.638 UI at 10 Gb/s, 0.836 UI at 5 Gb/s; the training's trace
shows the start LMS at LAT 32, the scan of the 64 codes from the same tap and threshold, the final
LMS and the threshold's level; gnuplot-nox installed for them, not used by the tests).

## Offset (bench `offset`, typ, 30 mismatch samples, CTLE codes 0, 3 and 7, 7-bit trim)
`signoff sim signoff/lane.toml offset --corner typ --samples 30 -j 3` at commit b5d6356 (2026-12-21
evening: each op continued from the last along one paused DC sweep); every figure of the 30 samples
within 0.0001 mV of the sign-off run of 6f8d58b.
| figure | value | run |
|---|---|---|
| samples that ran | 30 of 30 | bench offset |
| offset at SUM after trim, against the decision (row offset_trimmed) | at most 1.81 mV | same |
| absolute SUM after trim (sits at lim_amp's own threshold) | up to 10.3 mV | same |
| σ of the untrimmed offset at SUM | 10.8 mV (30 samples, worst code) | same |
| trim range, smaller side | 111.1 mV (idac7, 16 µA a unit, 1.81 mV a step at code 64) | same |
| trim range / σ (goal ≥ 5) | 10.3 | same |
| the bench's CPU (target 20 CPU-minutes) | 28.9 CPU-minutes (9–20 operating points a sample; three samples at once on a shared machine; the former deck run the same way: 37.7, and 41.0 in the sign-off run of 6f8d58b) | same |

## Crossed corners (`make crossed`, `sweeps/crossed.toml`, outside CI; and the design decks by hand)
The crossings that the specification's ranges allow (`sweeps/crossed.toml` says why each): slow_cold
(ss, wcs, 1.14/2.375 V, −40 °C), fast_hot_low (ff, bcs, 1.14/2.375 V, 105 °C), ss_passives_bcs (ss
MOS, wcs HBT, bcs R and C, 1.14/2.375 V, 105 °C), ff_passives_wcs (ff MOS, bcs HBT, wcs R and C,
1.26/2.625 V, −40 °C). `make crossed` at commit 5ec3cdf (2026-12-21 afternoon; SIGNOFF FAIL, on the
loop rows); the tree's and the back end's figures are the benches `tree` and `backend` of the
sweep (below). The loop rows at slow_cold, ss_passives_bcs and
ff_passives_wcs are from `signoff sim sweeps/crossed.toml loop --corner C` on the one-op loop deck
(2026-12-21 evening; 415 / 5 / 407 CPU-s). Failures are listed in `signoff/pending`.
| bench | slow_cold | fast_hot_low | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|
| ctle: boost at code 7 (≥ 12 dB) | 21.45 dB | 17.12 dB | 17.07 dB | 21.64 dB |
| ctle: tail / cascode Vce at rest, code 7 | 0.266 / 0.369 V (below 0.3 V) | 0.393 / 0.409 V | 0.402 / 0.371 V | 0.373 / 0.399 V |
| loop: latency range, largest step | 27.95–164.58 ps, 3.42 ps (one-op deck) | 23.1–124.7 ps, 2.27 ps | no DC point (the one op: bias's IREF clamp goes NaN) | 21.79–145.32 ps, 4.30 ps (one-op deck) |
| bias: settling after the supply ramp (1 %) | 5.27 ns | 5.52 ns | 5.81 ns | 4.82 ns |
| tree: line bits right; smallest latch-tail Vce (≥ 0.3 V); lines after K1 rises; largest Vce (bench tree of the sweep, `signoff sim sweeps/crossed.toml tree --corner C`, 2026-12-22, schematic, lane's bias) | 136, 0 wrong; **0.352 V** (0.243 V before the tails' line); 26.1–26.4 ps; 1.263 V | 136, 0 wrong; 0.634 V; 24.8–25.2 ps; 1.307 V | 136, 0 wrong; 0.617 V; 31.4–32.0 ps; 1.272 V (latch swing 224 mV, K1) | 136, 0 wrong; 0.594 V; 19.9–20.1 ps; 1.242 V |
| back end: bits read right, copy-phase margin | see the back end's table below (bench backend) | same | same | same |

**Back end** (lvl_shift, cmos_div4, cmos_deser4; the bench `backend` of the crossed sweep,
`signoff sim sweeps/crossed.toml backend --corner C`, one corner a run, schematic netlists with
estimated wire C, real bias with IREF 100 µA, 2026-12-22 morning, commit d048606: the counter clocked from CKI/CK2, words after wake read from the clock's restart): the clock
shifter into cmos_div4 and one data shifter into the cmos_deser4 under test, the other eight as their
gate loads, 190 PRBS7 bits with idle (122–126 ns) and wake. The corners: typ, slow, fast (the locked
ones), the four crossings above, and ff_hot_high (ff, bcs, 1.26/2.625 V, 105 °C: the design review of
the lean lane, U2). Rows: backend_words ≥ 127 bits, backend_copy_margin ≥ 50 ps,
backend_shifter_idle_stress ≤ 1.32 V.
| figure | typ | slow | fast | slow_cold | fast_hot_low | ss_passives_bcs | ff_passives_wcs | ff_hot_high |
|---|---|---|---|---|---|---|---|---|
| bits read right before idle + after wake (≥ 127) | 150 (133 / 17 compared, 0 / 0 wrong) | 150 (133 / 17 compared, 0 / 0 wrong) | 146 (129 / 17 compared, 0 / 0 wrong) | 150 (133 / 17 compared, 0 / 0 wrong) | 146 (129 / 17 compared, 0 / 0 wrong) | 142 (129 / 13 compared, 0 / 0 wrong) | 150 (133 / 17 compared, 0 / 0 wrong) | 146 (129 / 17 compared, 0 / 0 wrong) |
| CK1G25 back after IDLE falls (words after wake read from then + 4 ns) | 0.52 ns | 1.40 ns | 0.29 ns | 2.07 ns | 0.20 ns | 2.92 ns | 0.31 ns | 0.11 ns |
| copy-phase margin, smallest (≥ 50 ps); latest copy end after the bit start | 294 ps; 197 ps | 226 ps; 269 ps | 341 ps; 144 ps | 225 ps; 263 ps | 297 ps; 183 ps | 114 ps; 278 ps | 370 ps; 144 ps | 340 ps; 155 ps |
| selects before the next mid-bit, smallest | 274 ps | 192 ps | 335 ps | 168 ps | 301 ps | 77 ps | 364 ps | 347 ps |
| samplers close after the data line's last edge; before its next, smallest | 214 ps; 514 ps | 307 ps; 429 ps | 139 ps; 574 ps | 284 ps; 446 ps | 182 ps; 541 ps | 154 ps; 444 ps | 156 ps; 552 ps | 149 ps; 557 ps |
| CKW duty; CK1G25 duty (high fraction) | 0.512; 0.590 | 0.513; 0.589 | 0.507; 0.589 | 0.516; 0.578 | 0.506; 0.582 | 0.513; 0.466 | 0.507; 0.625 | 0.505; 0.602 |
| shifters' sg13_lv devices in idle, largest two-terminal voltage (≤ 1.32 V); AP in idle | 1.201 V; 0.998 V | 1.141 V; 0.949 V | 1.261 V; 1.048 V | 1.141 V; 0.952 V | 1.140 V; 0.946 V | 1.141 V; 0.947 V | 1.261 V; 1.047 V | 1.260 V; 1.045 V |
| any back-end sg13_lv device, whole run (report) | 1.321 V | 1.251 V | 1.386 V | 1.273 V | 1.240 V | 1.251 V | 1.387 V | 1.368 V |
| shifter input common mode (AP) in mission | 0.925 V | 0.871 V | 0.980 V | 0.881 V | 0.875 V | 0.880 V | 0.969 V | 0.971 V |
| Q after CKW falls | 352–556 ps | 459–626 ps | 493–531 ps | 432–601 ps | 493–539 ps | 349–490 ps | 522–561 ps | 505–545 ps |
| power: clock shifter, data shifter, cmos_div4 (mission); a shifter in idle | 0.76, 0.73, 0.68; 0.35 mW | 0.66, 0.62, 0.60; 0.30 mW | 0.88, 0.84, 0.76; 0.43 mW | 0.59, 0.56, 0.60; 0.24 mW | 0.82, 0.78, 0.63; 0.40 mW | 0.74, 0.71, 0.60; 0.35 mW | 0.77, 0.73, 0.76; 0.39 mW | 1.00, 0.95, 0.78; 0.50 mW |
| deck CPU | 290 s | 292 s | 293 s | 271 s | 261 s | 286 s | 288 s | 260 s |

The whole transistor lane with these leaves (`signoff sim signoff/lane.toml lane --corner slow`,
2026-12-22, commit c5e11d3): PRBS7 173 bits compared, 0 errors, eye height 225.1 mV, eye width 0.846 UI, energy 16.07 pJ/bit (160.7 mW) at slow,
model agreement 4.77 %; the whole-lane deck 1.12 CPU-s a simulated bit (342 CPU-s for 306 bits).

## Control logic (lane_ctrl, `rtl/`)
| figure | value | run |
|---|---|---|
| logic bench cases, failures | 28, 0 | `bash tb/run.sh` (Verilator 5.046), and the logic bench in the sign-off run |
| lint, synthesis | `verilator --lint-only -Wall` clean; Yosys (read_slang) 9 228 generic cells, 1 652 flip-flops, no latch | same |
| training from reset to MISSION at the defaults | 75 807 word clocks (2 425 824 bits) | logic bench, case sequencer |

## Not measured yet
The stress bench, half-speed and idle at transistor level, the logic's flow, and the drawn
first-tap loop: all listed in `signoff/pending`.
