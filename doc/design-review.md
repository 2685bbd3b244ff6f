# Review table of the lane's plan

The findings F1 to F11 of the plan's design review (Design review of the lane's plan), each with
the test or run of this project that shows it fixed, or the issue still to come. "Shown" names a run
that was made; "to come" names work not built yet. The second review's cases are in
`doc/design_review.rst`.

| id | fix in the plan | where it stands in the project |
|---|---|---|
| F1 | clock phase = SUM centre + lim_amp delay + FF aperture − clk_buf delay, each from block runs at the corner; channel pulse in absolute time | Built: the lane bench (`benches/lane.py`) takes the SUM eye centre in absolute time and lim_amp's delay from its front-end run, FF_D's aperture from a cml_dff phase sweep and clk_buf's delay from a clk_buf run, all at the corner, and prints `ffd_from_prev_crossing_ps`, `ffd_to_next_crossing_ps` and `ffd_sample_pos_ui` from the whole deck. The channel bench compares the pulse in absolute time from the TX edge (row channel_pulse). |
| F2 | AC-couple TX and clock (100 nF per leg); the model's S21 includes the caps | Built: both are AC-coupled in every lane deck and in the channel bench's pulse run; the lane bench logs the CTLE input and output and the clock input common modes (`cm_ctlein_v`, `cm_ctleout_v`, `cm_ckin_v`). The channel's DC shunt is drawn line to line so that nothing loads the termination's common mode (design notes, channel). |
| F3 | tapped slow path, two adjacent taps powered with the current split, LAT_CODE 6 bits; ranges and steps at every corner | Built: `spice/latency.sp`, `spice/lat_dac.sp`; bench `loop` sweeps every code at every corner (rows latency_low, latency_high, latency_step). |
| F4 | lane decks ≈ 300 bits, idle deck 600–800 bits | Lane deck: 300 bits; the bench prints `bits_compared` beside `error_free_bits`. Idle deck: to come (idle mode). |
| F5 | VCM = VCC − 0.65 V; output CM = input CM in each CTLE stage; pMOS switches in an n-well on VDD | Built in `spice/term.sp` and `spice/ctle_stage.sp` (output CM 1.883 V at typ against VCM 1.85 V, ctle bench by hand); the lane bench logs both CTLE common modes. The stress rows: to come (stress bench). |
| F6 | cascoded tails from an always-on divider, ITAP dumped to VCC, trim and threshold through steering pairs | Built in every CML leaf, with one deviation: the CML latch's main tail is cascoded by its clock pair, with a bleed resistor for zero current, since a VCAS cascode does not fit the stack (design notes). Shown only at operating points by hand; the stress bench over every state is to come. |
| F7 | idle_req straight to the analog IDLE; shifter outputs low in idle; WAIT_BIAS a count; WAKE state | Analog part built: lvl_shift holds OUT low while IDLE is high (shown by hand at three corners). The logic (lane_ctrl) and the idle bench: to come. |
| F8 | latency score below 0.75 of the threshold; centre of the run of fewest hits; flag a run at an end | Built in lane_ctrl (`rtl/lane_train.sv`): hits below 0.75 of the trained threshold over 1024 words a code, "fewest" within a tolerance of the least count, gaps of up to 3 codes bridged, the centre of the longest run kept, LAT_END flagged. Logic bench cases latency_flat, latency_noisy and latency_end; the planted fault latency_first_of_run must make the logic bench miss. The link model on the typ test figures picks code 37 or 38 (103–105 ps) with every seed tried. |
| F9 | tap dumped during cal; quiet-input check; dither over two windows; rerun on CTLE-code or speed change; offset at the lowest and top CTLE codes | Built in lane_ctrl (`rtl/lane_ofscal.sv`, `rtl/lane_seq.sv`): tap dumped, quiet-input check by the ERR_CODE spread (second review, case 1), dither over two windows, rerun on a CTLE-code or speed change. Logic bench cases offset_converge, offset_range_high/low, live_at_cal, tap_off_at_cal, ctle_rerun. Offset bench: 30 mismatch samples at CTLE codes 0, 3 and 7 (rows offset_trimmed, offset_sigma, trim_range, goal trim_cover_sigma). |
| F10 | margin = full bathtub opening at 1e-12; RJ 0.01 UI of the rate; deterministic budget | Built in the link model (`model/src/link.cpp`): the full opening at 1e-12 with 0.01 UI rms RJ of the rate in force, printed beside the deterministic eye width, the SUM crossing slope and the SUM noise (bench model, rows margin_10g, margin_5g). |
| F11 | SUM cursor ≥ 110 mVppd at slow; R_SUM ≥ 42 Ω; tap range ≥ 1.5 × h1 | Built: R_SUM = 60 Ω, ITAP 0–1.5 mA. The lane bench prints the SUM cursor and h1 (tap off) at its corner. |

## Review of the first landing (L1 to L10)
| id | fix | where it stands in the project |
|---|---|---|
| L1 | CTLE_CODE a register whose reset value the model chooses; the lane runs every corner with the codes lane_ctrl trained in the model; a bleed in idac | lane_ctrl's CTLE registers take their reset values from `rtl/lane_ctrl_mission.svh`, written by `benches/choose_mission.py` (the link model's `--choose` over the slow, typ and fast block figures). The lane bench trains the codes in the model at its corner and runs the whole lane with them; it prints h1 with the tap off and the residual after (`h1_tapoff_mv`, `h1_residual_mv`) and the tap code (row dfe_in_use). idac has a 1.9 µA bleed on each output. The choice now keeps the tap in use (the architecture's summing-node row: h1 of 8 tap codes or more and 1.5 × h1 within the range at every corner, a trained tap of 8 or more at slow), and CTLE stage 2 runs at half gain so that one code can: on the sign-off run's block directories of one tree, code 1 keeps the tap in use at every corner (slow tap 9 in the model, with the latency scan on means; design notes). |
| L2 | threshold full scale ≥ 1.5 × the largest h0 at the mission code at slow, err_preamp linear | err_preamp's threshold is ITHP·RE/2 with the first stage's current set by the DAC; 16 µA unit: 426 / 458 / 398 mV full scale at typ / slow / fast, INL ≤ 1.8 mV (hand runs, design notes). The lane bench prints E's hit rate among the ones at the trained threshold. |
| L3 | offset bench now; trim widened or mismatch cut as σ needs | Offset bench built (30 samples, CTLE codes 0, 3, 7). Trim unit 8 → 16 µA (±54 mV); CTLE pair and tails 6 instances a side. σ at code 0 (16 mV in the first 30-sample run) was above a fifth of the range. The trim is now 7 bits (idac7, sign-magnitude, ±108 mV at the same LSB); the offset bench's hand run at typ gave σ 9.35 mV and 11.6 σ of range over its 25 clean samples, but 3 of 30 samples' operating points are still voided, so offset_trimmed and the goal stay pending (design notes, offset bench). The logic bench adds the case offset_wide (±105 mV trims with no flag). |
| L4 | about 0.2 V more CTLE headroom; the lane bench prints the smallest Vce | ctle_stage reworked (design notes): 0.32 V smallest Vce at slow at codes 0, 3 and 7 under 400 mVppd at the pads (hand transient through the bench channel). The lane bench prints `min_vce_v` over every CTLE, gm_summer and lim_amp HBT of its front-end run at the trained codes. |
| L5 | lvl_shift drive per use, flop overshoot, dump-stack headroom | To come with the stress bench (layout issue). |
| L6 | loop bench at the lane's SUM amplitude | The loop deck drives 590 mVppd, about 400 mVppd at SUM at slow (393 mVppd on the real bias, loop bench in the sign-off run of 2026-12-21), with 0.3 mA of tap, and prints `sum_cursor_mvppd`; the lane's SUM at the mission code at slow swings 410 mVpp with the tap off and 393 mVpp trained (lane bench's front-end runs, sign-off run of the second round). |
| L7 | h1 and the pulse from a whole PRBS7 period | The lane bench's front-end runs fit over at least 127 bits (it fails otherwise) and print the bits of the fit; the model takes h1 from its pulse. |
| L8 | legal sizes in every leaf before drawing | To come (layout issue). |
| L9 | whole-lane deck ≤ 2 CPU-s a bit; CI ≤ 180 CPU-minutes, printed | `.ci/run` prints the CPU minutes of the run; the lane bench prints `cpu_s_per_bit`. The deck is not lean yet: a maximum step above 2 ps ends in a NaN from the self-heating of an npn13G2 in clk_buf or a CML latch at a clock edge (design notes); still open. Cut so far: the lead-in from 10 to 3.6 ns (16 %), and every front-end operating point 3.5–5.5× cheaper (itl1=100 itl2=100, design notes). |
| L10 | bias starts by itself; no stand-in | bias has an IREF clamp and converges with latches and clk_buf at every corner; the bias bench shows its power-up ramp (5.3 / 6.0 / 4.6 ns to 1 %). The lane script's single-block runs, the ctle bench and the loop bench use the real bias (the loop bench's ops by gmin stepping from the start: all 64 codes at every corner, hand runs). Still open: settling under 3 ns, and the ramp and idle stress of bias (design notes). |
