# Review table

Every finding of the lane's design reviews, with the test or run of this project that shows it
fixed, or the issue still to come. "Shown" names a run that was made; "to come" names work not
built yet. Four rounds: the design review of the lane's plan (F1 to F11), its second reading (cases
C1 to C5), the review of the first landing (L1 to L10) and the review of the training round (T1 to
T10). The findings themselves, with their failing cases, are in the reviews; this table says where
each stands in the project.

## The plan's review (F1 to F11)
| id | fix in the plan | where it stands in the project |
|---|---|---|
| F1 | clock phase = SUM centre + lim_amp delay + FF aperture − clk_buf delay, each from block runs at the corner; channel pulse in absolute time | Built: the lane bench (`benches/lane.py`) takes the SUM eye centre in absolute time and lim_amp's delay from its front-end run, FF_D's aperture from a cml_dff phase sweep and clk_buf's delay from a clk_buf run, all at the corner, and prints `ffd_from_prev_crossing_ps`, `ffd_to_next_crossing_ps` and `ffd_sample_pos_ui` from the whole deck. The channel bench compares the pulse in absolute time from the TX edge (row channel_pulse). |
| F2 | AC-couple TX and clock (100 nF per leg); the model's S21 includes the caps | Built: both are AC-coupled in every lane deck and in the channel bench's pulse run; the lane bench logs the CTLE input and output and the clock input common modes (`cm_ctlein_v`, `cm_ctleout_v`, `cm_ckin_v`). The channel's DC shunt is drawn line to line so that nothing loads the termination's common mode (design notes, channel). |
| F3 | tapped slow path, two adjacent taps powered with the current split, LAT_CODE 6 bits; ranges and steps at every corner | Built: `spice/latency.sp`, `spice/lat_dac.sp`; bench `loop` sweeps every code at every corner (rows latency_low, latency_high, latency_step). |
| F4 | lane decks ≈ 300 bits, idle deck 600–800 bits | Lane deck: the bits sent leave at least 150 compared at every corner (T9); the bench prints `bits_compared` beside `error_free_bits`. Idle deck: to come (issue of the logic's flow, half-speed and idle). |
| F5 | VCM = VCC − 0.65 V; output CM = input CM in each CTLE stage; pMOS switches in an n-well on VDD | Built in `spice/term.sp` and `spice/ctle_stage.sp`; the lane bench logs both CTLE common modes. The stress rows: to come (stress bench, issue of the drawn loop). |
| F6 | cascoded tails from an always-on divider, ITAP dumped to VCC, trim and threshold through steering pairs | Built in every CML leaf, with one deviation: the CML latch's main tail is cascoded by its clock pair, with a bleed resistor for zero current, since a VCAS cascode does not fit the stack (design notes). The clock followers' tails, now one set a clock net (`spice/cml_ckfol.sp`, T9), are cascoded from their own always-on divider. Shown at operating points and in the tree's design deck with IB at zero; the stress bench over every state is to come (issue of the drawn loop). |
| F7 | idle_req straight to the analog IDLE; shifter outputs low in idle; WAIT_BIAS a count; WAKE state | Built: lvl_shift holds OUT low while IDLE is high (back end's design deck `benches/backend.sp`, which also shows D and CLKW in idle and after it); lane_ctrl's idle_req, WAIT_BIAS and WAKE (logic bench). The idle bench: to come (issue of the logic's flow, half-speed and idle). |
| F8 | latency score below 0.75 of the threshold; centre of the run of fewest hits; flag a run at an end | Built in lane_ctrl (`rtl/lane_train.sv`); the score's level is now the ones' 1/8 quantile (T3) and the run's limit follows the start code's hits; logic bench cases latency_flat, latency_noisy, latency_end, latency_late_dip, latency_inner_dip, score_quantile (score_threshold, which tested the 0.75 level, is replaced by score_quantile); the planted fault latency_first_of_run makes the logic bench miss (5 failures). |
| F9 | tap dumped during cal; quiet-input check; dither over two windows; rerun on CTLE-code or speed change; offset at the lowest and top CTLE codes | Built in lane_ctrl (`rtl/lane_ofscal.sv`, `rtl/lane_seq.sv`); logic bench cases offset_converge, offset_range_high/low, live_at_cal, tap_off_at_cal, ctle_rerun. Offset bench: 30 mismatch samples at CTLE codes 0, 3 and 7 (rows offset_trimmed, offset_sigma, trim_range, goal trim_cover_sigma). Trims taken at bring-up for every code (T6) are the training issue's. |
| F10 | margin = full bathtub opening at 1e-12; RJ 0.01 UI of the rate; deterministic budget | Built in the link model (`model/src/link.cpp`): the full opening at 1e-12 with 0.01 UI rms RJ of the rate in force, printed beside the deterministic eye width, the SUM crossing slope and the SUM noise (bench model, rows margin_10g, margin_5g). |
| F11 | SUM cursor ≥ 110 mVppd at slow; R_SUM ≥ 42 Ω; tap range ≥ 1.5 × h1 | Built: R_SUM = 60 Ω, ITAP 0–1.5 mA. The lane bench prints the SUM cursor and h1 (tap off) at its corner. |

## The plan's second reading (C1 to C5)
| id | case | where it stands in the project |
|---|---|---|
| C1 | A quiet-input check by hits at one threshold takes a part whose own offset exceeds the threshold for a live input, and it never trims. | Built in lane_ctrl: a live input is judged by the spread of ERR_CODE between the all-hits and the no-hits thresholds (logic bench cases offset_converge with a quiet input and +20 mV of offset, live_at_cal). |
| C2 | The sequencer went from OFFSET_CAL straight to TAP_TRAIN, so LMS could train on a partner still in electrical idle. | Built in lane_ctrl: state WAIT_SIGNAL, left on a sustained live input, with a flagged time-out (logic bench cases late_data, sequencer). |
| C3 | A lane stuck at zero seeds the PRBS7 checker with 0000000 and passes the PRBS rows. | Fixed in the bench's checker (`model/src/prbs.cpp`: no all-zero seed, lock dropped on a zero run longer than the pattern allows; the measurement tests hold a dead lane, a lane stuck at one and a burst of zeros; fault `dead_lane_accepted`) and in lane_ctrl's checkers (logic bench case dead_lane; fault `rtl_checker_accepts_zeros`). |
| C4 | In idle at fast, stage 2's CTLE switches see 1.70 V (limit 1.32 V): stage 1's keep-alive drops almost nothing in its loads, so stage 2's emitters sit at 1.70 V with the switch gates at 0 V (operating point, CTLE with bias and term, IDLE high, code 0). | Open, listed in `signoff/pending`: switch gates to VDD and n-wells returned to VDD through about 10 kΩ in idle, released on wake once stage 1's common mode has settled; with idle closure (issue of the logic's flow, half-speed and idle). |
| C5 | No timing agreed between D/E and CLKW. | Fixed in the deserialiser: D and E change after CKW falls, half a word-clock period before the logic's rising edge; their delays after CKW falls at typ, slow and fast are in the datasheet (back end's design deck) and become the logic flow's input delays (issue of the logic's flow). |

## The first landing's review (L1 to L10)
| id | fix | where it stands in the project |
|---|---|---|
| L1 | CTLE_CODE a register whose reset value the model chooses; the lane runs every corner with the codes lane_ctrl trained in the model; a bleed in idac | lane_ctrl's CTLE registers take their reset values from `rtl/lane_ctrl_mission.svh`, written by `benches/choose_mission.py` (the link model's `--choose` over the slow, typ and fast block figures), chosen again on the corrected tap step (T2). The lane bench trains the codes in the model at its corner and runs the whole lane with them; it prints h1 with the tap off and the residual after and the tap code (row dfe_in_use). idac has a bleed on each output. |
| L2 | threshold full scale ≥ 1.5 × the largest h0 at the mission code at slow, err_preamp linear | err_preamp's threshold is ITHP·RE/2 with the first stage's current set by the DAC (datasheet: full scale at each corner). The lane bench prints E's hit rate among the ones at the trained threshold, split by the previous bit (T1). |
| L3 | offset bench now; trim widened or mismatch cut as σ needs | Offset bench built (30 samples, CTLE codes 0, 3, 7); the trim is 7 bits (idac7, sign-magnitude, ±111 mV); rows offset_trimmed, offset_sigma, trim_range and the goal trim_cover_sigma met (offset bench at typ, 30 of 30 samples, 2026-12-21 afternoon, after err_preamp's cascode base line was repaired: the bench had found no DC point in 24 of 30 samples). |
| L4 | about 0.2 V more CTLE headroom; the lane bench prints the smallest Vce | The lane bench prints `min_vce_v` and the smallest Vce of the CTLE, gm_summer and lim_amp HBTs over its trained front-end run at every corner. gm_summer's share at slow was its cascode bias (T8). |
| L5 | lvl_shift drive strength per use, flop overshoot, dump-stack headroom | The back end's flops and shifters were redrawn with the lean back end (T9; largest node voltages in the datasheet from the back end's design deck); the stress bench's rows: to come (issue of the drawn loop). |
| L6 | loop bench at the lane's SUM amplitude | The loop deck drives about 400 mVppd at SUM at slow and prints `sum_cursor_mvppd`; the lane's SUM at the mission code at slow swings about 393–410 mVpp (lane bench's front-end runs). |
| L7 | h1 and the pulse from a whole PRBS7 period | The lane bench's front-end runs fit over at least 127 bits (it fails otherwise) and print the bits of the fit. |
| L8 | legal sizes in every leaf before drawing | To come (issue of the drawn loop). |
| L9 | whole-lane deck ≤ 2 CPU-s a bit; CI ≤ 180 CPU-minutes, printed | See T9. |
| L10 | bias starts by itself; no stand-in | bias has an IREF clamp and converges with latches and clk_buf at every corner; every bench of the sign-off runs on the real bias. Still open: settling under 3 ns, and the ramp and idle stress of bias (stress bench, issue of the drawn loop). |

## The training round's review (T1 to T10)
| id | fix | where it stands in the project |
|---|---|---|
| T1 | an error slicer that decides at the clock edge at small overdrive whatever the previous bit; the link model carries the E path's delay and its dependence on the previous bit | Circuit built (lean-lane issue). The model's E is the transistors' E (training issue): the lane script's error-path block run at each corner (`err_phase`: FF_E's sampling instant against FF_D's, dE 4.0 / 3.5 ps at slow / fast; `err_lvl`: FF_E's switching level after a 0 and after a 1 at ERR 24 and 32, +1.5 to +5.5 mV over the DC threshold line) into the block-figure directory (`err_path.csv`, `err_sample_offset_ps`), and the model decides E = SUM(t + dE) + noise > thr + delta(previous D); `link_test` checks the law. The lane bench prints the model's LMS gradient at the trained tap and ±4 beside the transistors' (slow: −0.005 / −0.240 / −0.456 against −0.043 / −0.091 / −0.333). Not met, in `signoff/pending`: the split hit rates (slow 0.57 / 0.66, fast 0.30 / 0.55) and the gradient's zero within 2 codes: the tap is now trained by T3's law, over-equalised on purpose, so these SS-LMS balances no longer hold at the trained tap; the check that follows the new law is not built (`t1_tap_law_check`). |
| T2 | every DC set read at the same pad voltages; trim sets out of the tap line; a fit off by more than 0.5 mV fails; the model's and the transistors' h1 at the same phase; the mission code chosen again | Built: `benches/dcfig.py` (the lane script's DC reader) with its test on unequal sweeps (`tests/dc_reader_test.py`); tap step 1.44 mV a code at typ, 1.50 at slow (lane and model benches). The lane bench prints `h1_tapoff_at_model_phase_mv` beside the model's `eye_tapoff_h1_mv` (slow: 17.91 against 16.68 mV). The mission code chosen again by `benches/choose_mission.py` on the corrected figures (`rtl/lane_ctrl_mission.svh`, datasheet). |
| T3 | training by what sets the horizontal opening; each latency code from the same tap and threshold | Built (`rtl/lane_train.sv`): the threshold tracks the ones' 1/8 quantile, the tap moves on hits (−1/4 code after a 1, +1/2 after a 0), every scan code from the start tap and threshold (LMS at LAT 32), the pick's limit from the start code's hits; logic cases scan_same_start, tap_compressed, score_quantile, latency_inner_dip. `link_model --best-sweep` prints the trained margin beside the best of a tap × latency sweep on 16, 12 and 20 dB, and both the model and the lane benches print it at their corner: 16 and 12 dB gaps 0–0.014 UI (met); on 20 dB 0.059 UI at slow and fast, and trained latencies of 78.4 ps (slow, 12 dB) outside 90–110 ps: listed misses (`t3_trained_vs_best`). |
| T4 | agreement also on a long-run pattern, on height, width and h1; a CTLE fault that fails a model row | Built: the trained front-end run goes on with a PRBS31 stretch (runs of 24 ones and 21 zeros), `link_model --long-bits` measures the model on the same bits, and model_agreement is the worst of the PRBS7 lane eye height and the stretch's height, width and h1 (slow 4.8 %, fast 11.2 %, the stretch's eye height). The circuit fault `ctle_cap_decade` (the degeneration capacitor a decade short) moves margin_10g to 0.067 UI and is caught by the model bench. Open (`signoff/pending`): a slip of about 1.5 dB is seen by no row (the model's CTLE is the ac run of the same leaf), and a 1.5–3 dB error of the model's table still passes the 20 % row (10.7–13.0 %). |
| T5 | the checker holds from idle_req's assertion | Built: the checker takes D two words late and holds from the synchronised idle_req, with a catcher that sees an idle whose CLKW stops at once; logic case idle_counts reads the counters with no clear: 0 errors, no CHK_DEAD or CHK_DROP (14 errors, a drop and CHK_DEAD on the previous RTL). |
| T6 | trims at bring-up for every CTLE code and both speeds; a live signal checked at the end of TAP_TRAIN | Built: OFFSET_CAL trims all eight CTLE codes at bring-up (one table for both speeds: the netlists have no half-speed input; `half_speed_mode` in `signoff/pending`), switched with the code or speed on one edge, MISSION kept on a live link; SIG_CHECK after TAP_TRAIN (tap dumped) with SIG_LOST; logic cases ctle_live, half_speed (speed change), partner_drop. |
| T7 | data_out stable around word_clk's capturing edge | Built: data_out launched on word_clk's falling edge; Verilator case capture_word_clk and Icarus case icarus_capture (3.200 ns from every capturing edge). The flow's timing run that checks it comes with the logic's flow. |
| T8 | gm_summer's cascode bias stiff against its base currents | Built (lean-lane issue): VCAS divider at 400 µA, pair at Nx=2, degeneration 108 Ω (design notes); VCAS 43.5 mV under its unloaded value at slow (hand run). Shown by the lane bench: gm_summer's smallest Vce over the trained front-end run, `min_vce_gm_summer_v`, 0.312 V at slow (aim ≥ 0.3 V). The lane's smallest Vce elsewhere (lim_amp's second cell, 0.263 V at slow; CTLE 0.270 V) stays open under L4. |
| T9 | the whole-lane deck ≤ 2 CPU-s a bit at every corner; CI ≤ 150 CPU-minutes for what is built before layout, printed per bench | Partly. Lean-lane issue: device cuts (DACs and decoders, shared clock followers, the CMOS 1:4 and ÷4), a 3 ps step with looser absolute tolerances, KLU in the front-end runs, 268 bits sent, the gradient's runs at ±4 only; the loop bench as one operating point and one transient through the 64 codes, the lane bench's latency table on 9 codes, FF_D's aperture from one sliding-phase run, the offset bench's operating points continued along one DC sweep. Training issue: the loop bench's step paced only where an edge is measured (131–159 CPU-s a corner against 329–394), the ctle bench's operating points by `noopiter klu` (28 CPU-s at slow against 225). CI's total is met: 144.4 CPU-minutes on a clean clone of d20e0f9, printed per bench and per fault's reruns. Still missed, in `signoff/pending`: the deck's CPU a bit (2.12 / 2.00 / 2.86 at typ / slow / fast in that run) and the offset bench's CPU (22.4 CPU-minutes against 20). |
| T10 | the check paragraph: Icarus reset test, runts, four faults, CI at 30 minutes with longer sweeps as make targets | The crossed corners are a make target outside `signoff/` (`make crossed`, `sweeps/crossed.toml`), its results in the datasheet. Built (training issue): the Icarus reset test (icarus_reset: no x or z on any output with reset held and no clock, with the clock, and for 3000 words after release) and runt case (icarus_runts: 40 runts of 2–150 ps at each of two idle exits, codes unchanged, no retraining), run and counted by the logic bench (`tb/tb_reset.sv`); the circuit faults ctle_cap_decade (margin_10g) and latency_taps_crossed (latency_step: 66.6 / 85.2 / 52.1 ps), beside the logic faults. The layout fault comes with the drawn loop (`dfe_loop_layout` in `signoff/pending`). |
