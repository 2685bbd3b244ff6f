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
| F8 | latency score below 0.75 of the threshold; centre of the run of fewest hits; flag a run at an end | To come with lane_ctrl. Until then the lane bench picks the latency code nearest one UI from the loop sweep. |
| F9 | tap dumped during cal; quiet-input check; dither over two windows; rerun on CTLE-code or speed change; offset at the lowest and top CTLE codes | To come (offset bench, lane_ctrl). The second review's first case changes the quiet-input check (`doc/design_review.rst`). |
| F10 | margin = full bathtub opening at 1e-12; RJ 0.01 UI of the rate; deterministic budget | To come with the link model. |
| F11 | SUM cursor ≥ 110 mVppd at slow; R_SUM ≥ 42 Ω; tap range ≥ 1.5 × h1 | Built: R_SUM = 60 Ω, ITAP 0–1.5 mA. The lane bench prints the SUM cursor and h1 (tap off) at its corner. |
