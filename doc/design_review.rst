Design review table
===================

Every finding of the lane's design reviews: the design review of the lane's plan (F1–F11), its
second reading (C1–C5: its cases 1 to 5, which the pending list, the register page and some comments
call "second review, case N"), the review of the first landing (L1–L10), the review of the training
round (T1–T10), the review of the lean lane and the training round (U1–U7), and a later finding on
mismatch (M1). The failing case is cut to one line; the reviews hold it in full. Severity: high when
the lane fails or a device is overstressed in the specified range, medium when a figure or a check
falls short, low for the project's own form. Status: met (the test or run shows the fix), partly
(part of it shown, the rest in ``signoff/pending`` under the key named), open (not built or not
shown yet). The rows, benches and cases named are those of ``signoff/lane.toml`` and ``tb/run.sh``,
and for M1 of ``sweeps/mismatch.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 26 8

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
     - status
   * - F1
     - FF_D's sample could sit anywhere in a ~50 ps window against a ~25 ps half-eye.
     - high
     - Phase = SUM centre in absolute time + lim_amp delay + FF aperture − clk_buf delay, each from
       block runs at the corner.
     - lane bench: ``ffd_from_prev_crossing_ps``, ``ffd_to_next_crossing_ps``; channel bench, row
       channel_pulse.
     - met
   * - F2
     - A DC-coupled TX put the pads near 1.1–1.2 V instead of VCM: the CTLE tails saturate.
     - high
     - TX and clock AC-coupled (100 nF a leg); the model's S21 includes the caps.
     - lane bench: ``cm_ctlein_v``, ``cm_ctleout_v``, ``cm_ckin_v``.
     - met
   * - F3
     - The latency leaf's one blend jumped 30–40 ps near 100 ps and missed the range at slow and fast.
     - high
     - Tapped CML chain, two adjacent taps powered with the current split; LAT_CODE 6 bits.
     - loop bench, every code at every corner: rows latency_low, latency_high, latency_step.
     - met
   * - F4
     - 127 bits after 64 compared only 60–90 bits: every PRBS row would fail on a working lane.
     - high
     - Lane decks leave ≥ 150 bits compared at every corner; idle deck 600–800 bits.
     - lane bench: ``bits_compared`` beside ``error_free_bits``; idle bench (to come, ``lane:spec:wake``).
     - partly
   * - F5
     - One CTLE leaf used twice put stage 2's emitters above VDD, over 1.32 V from a pMOS gate.
     - high
     - VCM = VCC − 0.65 V; output CM = input CM in each stage; pMOS switches in an n-well on VDD.
     - lane bench logs both CTLE common modes; stress bench rows hbt_vce, lv_mos_voltage (to come).
     - partly
   * - F6
     - Tails at zero current let emitters float: HBTs at 1.8–2.2 V (limit 1.6 V), CTLE switches 1.5–1.7 V.
     - high
     - Every tail that can go to zero cascoded from an always-on divider; ITAP dumped to VCC; steering
       pairs. The CML latch's tail is cascoded by its clock pair instead (design notes).
     - operating points and the tree's design deck with IB at zero; stress bench over every state
       (to come, ``lane:spec:hbt_vce``).
     - partly
   * - F7
     - Idle stopped CLKW while idle was a CLKW register: nothing could clear it; runts on wake.
     - high
     - idle_req straight to the analog IDLE; shifter outputs low in idle; WAIT_BIAS a count; WAKE state.
     - back end's deck ``benches/backend.sp``; logic bench (idle cases, icarus_runts); idle bench
       (to come, ``idle_mode``).
     - partly
   * - F8
     - Scoring latency by hits at the centre kept the first code of a flat score, ~25 ps early.
     - medium
     - Score at a low threshold (now the ones' 1/8 quantile, T3); keep the centre of the run; flag a
       run at an end.
     - logic bench cases latency_flat, latency_noisy, latency_end, latency_inner_dip, score_quantile;
       fault latency_first_of_run.
     - met
   * - F9
     - Offset calibration stops on a live input or a ringing loop; its trim goes stale on a code change.
     - medium
     - Tap dumped during cal; quiet-input check; dither over two windows; trims per CTLE code (T6).
     - logic bench cases offset_converge, offset_range_high/low, live_at_cal, tap_off_at_cal;
       offset bench at CTLE codes 0, 3, 7.
     - met
   * - F10
     - The random terms at 1e-12 cost 0.15–0.2 UI and "margin" was undefined.
     - medium
     - Margin = full bathtub opening at 1e-12, RJ 0.01 UI of the rate; deterministic budget printed.
     - model bench: rows margin_10g, margin_5g, with eye width, slope and SUM noise beside them.
     - met
   * - F11
     - A 60 mVppd SUM cursor leaves ≤ 25 mV of eye at slow.
     - medium
     - SUM cursor ≥ 110 mVppd at slow; R_SUM = 60 Ω; ITAP 0–1.5 mA.
     - lane bench prints the SUM cursor and h1 at each corner.
     - met
   * - C1
     - A quiet-input check at one threshold takes a part with a large offset for a live input.
     - medium
     - Live input judged by the spread of ERR_CODE between all-hits and no-hits.
     - logic bench cases offset_converge (quiet input, +20 mV offset), live_at_cal.
     - met
   * - C2
     - OFFSET_CAL went straight to TAP_TRAIN: LMS could train on a partner still in idle.
     - medium
     - State WAIT_SIGNAL, left on a sustained live input, with a flagged time-out.
     - logic bench cases late_data, sequencer.
     - met
   * - C3
     - A lane stuck at zero seeds the PRBS7 checker with 0000000 and passes the PRBS rows.
     - high
     - No all-zero seed; lock dropped on a zero run longer than the pattern allows (bench and lane_ctrl).
     - measurement tests (dead lane, stuck at one, zero burst); logic case dead_lane; faults
       dead_lane_accepted, rtl_checker_accepts_zeros.
     - met
   * - C4
     - In idle at fast, stage 2's CTLE switches see 1.70 V (limit 1.32 V).
     - high
     - Switch gates to VDD and n-wells to VDD through ~10 kΩ in idle, released on wake (idle closure).
     - stress bench in idle (to come); ``review2_ctle_idle_switches``.
     - open
   * - C5
     - No timing was agreed between D/E and CLKW.
     - medium
     - D and E change after CKW falls; their delays become the logic flow's input delays.
     - back end's deck ``benches/backend.sp`` (delays in the datasheet); the flow (to come,
       ``review2_flow_input_delays``).
     - partly
   * - L1
     - The tap stayed at code 0 at every corner: every lane figure came from the CTLE alone.
     - high
     - CTLE_CODE a register whose reset value the model chooses; the lane runs the codes trained in
       the model; a bleed in idac.
     - row dfe_in_use (tap ≥ 8 codes at every corner); lane bench prints h1 and the residual.
     - met
   * - L2
     - The threshold's full scale (~105 mV) could not reach the ones' level: LMS could not converge.
     - high
     - Threshold full scale ≥ 1.5 × the largest h0 at slow; err_preamp linear over it.
     - datasheet, err_preamp (full scale 2.1 h0 at slow); lane bench prints E's hit rates.
     - met
   * - L3
     - The offset trim (±30 mV) was short of ±5σ (35–84 mV estimated).
     - medium
     - Offset bench run; the trim widened to 7 bits (idac7, ±111 mV).
     - offset bench: rows offset_trimmed, offset_sigma, trim_range; goal trim_cover_sigma ≥ 5.
     - met
   * - L4
     - CTLE cascodes ran short of Vce under signal at slow (0.28–0.30 V, ~0.1 V on long runs).
     - medium
     - More CTLE headroom (stage 1 at code ≥ 4, DC gain ≤ 0 dB); the smallest Vce printed.
     - lane bench ``min_vce_v``, ≥ 0.3 V at every corner (``review_l4_vce_under_swing``: 0.263 V at slow).
     - open
   * - L5
     - sg13_lv nodes over 1.32 V (flops 1.38 V at fast); the dump cascode at Vce 1.44–1.55 V.
     - medium
     - Drive strength per use in lvl_shift; slower flop edges; dump-stack headroom.
     - stress bench rows hbt_vce, lv_mos_voltage at every corner and state (to come).
     - open
   * - L6
     - The loop bench drove 110 mVppd at SUM where the lane carries ~400.
     - medium
     - Loop bench driven at the lane's SUM amplitude at the mission code and corner.
     - loop bench prints ``sum_cursor_mvppd`` beside each latency.
     - met
   * - L7
     - h1 was fitted over ≈ 47 bits, less than one PRBS7 period.
     - low
     - Fit over at least 127 bits (the run fails otherwise).
     - lane bench prints the fit's bits; row model_agreement.
     - met
   * - L8
     - cml_tree's K1 latch load rppd has l ≈ 0.31 µm, under the kit's 0.50 µm.
     - medium
     - Legal sizes in every leaf before anything is drawn (U6).
     - the size table of every rppd and rhigh (design notes); the drawn loop's DRC to come
       (``dfe_loop_layout``).
     - partly (sizes legal; DRC to come)
   * - L9
     - The whole-lane deck cost ≈ 5 CPU-s a bit; CI 110 CPU-minutes with benches still to come.
     - medium
     - See T9.
     - lane bench prints CPU-s a bit; ``.ci/run`` prints CPU-minutes.
     - met (as T9)
   * - L10
     - bias found no DC point alone; the lane started only from a ramp and settled in 15 ns.
     - high
     - A bias with a defined start-up (IREF clamp); every bench on the real bias.
     - every sign-off bench on the real bias; stress bench's power-up ramp (to come,
       ``review_l10_bias_settling``: 5–6 ns, not 3).
     - partly
   * - T1
     - The error comparator's decision depended on the previous bit; the model's E was ideal.
     - high
     - err_preamp with a linear threshold stage and one cascoded gain stage; the model's E from the
       error path's block run (err_phase, err_lvl).
     - lane bench: E's split hit rates and the LMS gradient at the trained tap ± 4; ``link_test``
       (``t1_e_split``, ``t1_gradient_zero``, ``t1_tap_law_check``).
     - partly
   * - T2
     - The tap step handed to the model was 13–23 % too large.
     - medium
     - Every DC set read at the same pad voltages; trim sets out of the tap line; a fit off by > 0.5 mV fails.
     - ``tests/dc_reader_test.py``; lane bench ``h1_tapoff_at_model_phase_mv``; the mission code chosen again.
     - met
   * - T3
     - Training scored at the eye centre, where compression hides ISI: up to 0.03 UI short.
     - medium
     - Threshold at the ones' 1/8 quantile, tap moved on its hits, every scan code from the same start.
     - ``link_model --best-sweep`` in the lane bench (gap ≤ 0.02 UI; ``t3_trained_vs_best``); logic
       cases scan_same_start, tap_compressed.
     - partly
   * - T4
     - The agreement row could not fail for a low-frequency model error.
     - medium
     - Agreement also on a PRBS31 stretch with long runs (height, width, h1); a CTLE circuit fault.
     - row model_agreement; fault ctle_cap_decade (``t4_agreement_model_error``, ``t4_ctle_slip_1p5db``).
     - partly
   * - T5
     - Entering idle counted bit errors (22 errors, a drop and CHK_DEAD after wake).
     - medium
     - The checker takes D two words late and holds from the synchronised idle_req.
     - logic case idle_counts (no clear: 0 errors, no CHK_DEAD or CHK_DROP).
     - met
   * - T6
     - A CTLE write in MISSION sent a live lane to OFFSET_CAL; a silent partner left wrong codes unflagged.
     - high
     - Trims for every CTLE code at bring-up, switched with the code; SIG_CHECK after TAP_TRAIN (SIG_LOST).
     - logic cases ctle_live, half_speed, partner_drop (one table for both speeds: ``half_speed_mode``).
     - met
   * - T7
     - data_out changed on the CLKW edge on which word_clk rises: zero hold margin.
     - medium
     - data_out launched on word_clk's falling edge.
     - logic cases capture_word_clk, icarus_capture; the flow's timing run (to come, ``lane:spec:flow_hold_slack``).
     - partly
   * - T8
     - gm_summer's tails at Vce 0.18 V at slow: its cascode bias sagged under base current.
     - medium
     - VCAS divider at 400 µA, pair at Nx = 2, 108 Ω degeneration.
     - lane bench ``min_vce_gm_summer_v`` (0.312 V at slow).
     - met
   * - T9
     - The whole-lane deck cost half in the CMOS back end; CI ~330 CPU-minutes against 180.
     - medium
     - Device cuts, 3 ps step, KLU, 268 bits; paced loop bench; offset ops along one DC sweep.
     - lane bench CPU-s a bit (≤ 2: 1.22 / 1.17 / 1.63 in the sign-off run of aedc5ff); ``.ci/run``
       CPU-minutes (82.1 there; the offset bench 15.4 against 20); c13254f's run on a machine ~1.9
       times slower: 2.24 / 2.06 / 2.91, 161.1, offset 29.7.
     - partly: met at aedc5ff, missed at c13254f (review_t9_lane_deck_cost, offset_bench_cost,
       ci_cpu_before_layout)
   * - T10
     - No Icarus reset test, no runts, no circuit fault; crossed corners inside signoff/.
     - medium
     - Icarus reset and runt cases; circuit faults; crossed corners as ``make crossed``.
     - logic cases icarus_reset, icarus_runts; faults ctle_cap_decade, latency_taps_crossed; layout
       fault (to come, ``layout_fault``).
     - partly
   * - U1
     - The back end reads no word at slow_cold: lvl_shift's pair sits at VCC − 2 Vbe, 0.48 V.
     - high
     - Receivers fed by a compensated rhigh attenuator (0.4) from the CML pair into a CMOS pair with a
       current-source tail, then two inverters: no Vbe term in the receiver's level.
     - bench ``backend`` of the crossed sweep, row backend_words (≥ 127 bits) at typ, slow, fast, the four
       crossings and ff_hot_high; CK1G25's and CKW's duty printed.
     - met
   * - U2
     - In idle at ff, 105 °C, lvl_shift's nodes put 1.37 V across sg13_lv devices.
     - medium
     - The receiver of U1: its inputs sit at 0.87–0.98 V in mission and at most 1.05 V in idle; stress
       rows at −40 and 105 °C (locked).
     - bench ``backend``, row backend_shifter_idle_stress (≤ 1.32 V) at ff_hot_high and the other seven
       points; the lane's stress bench (rows hbt_vce, lv_mos_voltage) is still to come.
     - partly (``lane:spec:lv_mos_voltage``)
   * - U3
     - The back end's copy phases race at slow: PH3 ends after the next mid-bit.
     - medium
     - Copy phases gated from SCKP through pre-decoded selects, the counter clocked one stage ahead of
       the lines.
     - bench ``backend``, row backend_copy_margin (≥ 50 ps) at all eight points.
     - met
   * - U4
     - LAT codes 56–63 repeat code 56: training ends flagged LAT_END at typ and fast.
     - medium
     - A lead cell before tap 0 and a ninth tap that lat_dac's top segment blends into; training starts at
       LAT 25.
     - loop bench prints 64 distinct codes and the smallest step at every corner; the lane bench's
       training ends with flags 0 at typ, slow and fast.
     - met
   * - U5
     - The CML tree's latch tails run at Vce 0.200 V at slow_cold.
     - medium
     - Each clock net's cml_ckfol makes a tail line 0.1 V under IBD; the latch tails drop 100 mV in
       their emitter resistors.
     - bench ``tree`` of the crossed sweep, row tree_tail_vce (≥ 0.3 V) at every point it runs.
     - met
   * - U6
     - cml_tree's XK1 load rppd is 0.311 µm long, under the kit's 0.50 µm (L8).
     - medium
     - cml_latch loads w = max(1 µm, it / 0.8 mA) (K1: 2.5 × 1.187 µm), emitter resistors
       w = max(2 µm, 200 Ω·µm / R), clk_buf's first loads 2 × 1.27 µm.
     - the size table of every rppd and rhigh against the kit's rules (design notes, CML retimers,
       dividers and tree; latency; back end); DRC of the drawn loop to come.
     - met
   * - U7
     - The project speaks of its own process; leaves and RTL files carry long headers.
     - low
     - Parts and commits named in place of issues; this table; headers moved to ``doc/blocks.md`` and
       ``doc/registers.md``.
     - read.
     - met
   * - M1
     - Device mismatch cut the word clock's low half at slow; copy phases and data lost.
     - high
     - lvl_shift passes the edge by a capacitor (~0.3 V a side); receiver sized to switch.
     - ``make mismatch``: backend_words_mismatch*, backend_copy_margin_mismatch*; pending
       mismatch_backend_wake.
     - partly
