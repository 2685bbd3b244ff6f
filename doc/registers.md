# lane_ctrl: registers, states, flags and training

lane_ctrl (rtl/lane_ctrl.sv) is the lane's control logic on the word clock CLKW (312.5 MHz at
10 Gb/s, 156.25 MHz at half speed). Its ports are fixed by the project's interface agreement; this
page gives what the ports carry, the register map, the state encoding, the flag bits and the
training algorithm. A "word" below is one CLKW cycle of 32 bits.

## Ports and timing
- `rst_n`: asynchronous assert (every flop clears without a clock), synchronous release: the logic
  leaves reset on the second CLKW rise after `rst_n` rises. Register writes in those two cycles are lost.
- `idle_req`: primary input, also wired straight to the analog IDLE outside lane_ctrl (F7). Inside it
  reaches the logic only through a catcher and a two-flop synchroniser: the catcher is set at once by
  `idle_req` (no clock needed) and cleared at a CLKW rise once `idle_req` is low and the synchroniser
  has passed the request on, so an idle whose CLKW stops at once is still seen when the clock
  restarts (IDLE, WAKE, the checker re-armed).
- `din[31:0]`, `ein[3:0]`: sampled on the CLKW rise (the deserialiser launches them on CKW's falling
  edge) and registered once before use. `din[i]` is the i-th bit received (bit 0 earliest); `ein[k]`
  is the error sample of `din[8k]`, 1 when SUM was above the threshold set by ERR_CODE.
- Code outputs (`ctle_code` [2:0], `tap_code`, `lat_code`, `err_code` [5:0], `ofs_code` [6:0]: the
  offset trim is 7 bits, OFS_CODE0..6) are flop outputs, except that `tap_code` is forced to 0 by
  `half_speed` (itself a flop output) through a gate.
  After a code change the logic ignores SETTLE_WORDS (16) words, which covers a delay from code to
  `din`/`ein` of up to about 14 words (the bench uses 3; 6, 12 and 14 were tried by hand).
- `word_clk` = CLKW/2 (a flop); `data_out[63:0]` is launched on the CLKW edge at which `word_clk`
  falls, so it is stable for one CLKW period (3.2 ns at 10 Gb/s) before and after the consumer's
  capturing edge, the rise of `word_clk` (T7): `data_out[31:0]` is the earlier CLKW word,
  `data_out[63:32]` the later, bit 0 earliest.
- `reg_addr`, `reg_wdata`, `reg_we`: a write takes effect on the CLKW rise with `reg_we` high.
  `reg_rdata` is combinational from `reg_addr` (read in the same cycle).
- `state`, `mission`, `flags`: below. `half_speed`: CTRL bit 1.

## Register map (16-bit registers, 6-bit address)
| addr | name | access | bits |
|---|---|---|---|
| 0x00 | CTRL | rw | [0] retrain (write 1: the whole bring-up again from OFFSET_CAL, every CTLE code trimmed; the partner must be quiet; reads 0), [1] half_speed (5 Gb/s), [2] manual (the registers set every code, no training), [3] tap_train (write 1: tap, latency and threshold trained again on the live link with the stored trims, WAIT_SIGNAL -> TAP_TRAIN -> SIG_CHECK -> MISSION, no calibration; reads 0). Reset 0. |
| 0x01 | STATUS | r | [3:0] state, [4] mission, [5] PRBS checker locked, [6] trained (reached MISSION by training since the last start), [7] half_speed, [10:8] ctle_code in force, [11] idle (synchronised idle_req), [12] trims taken (the last OFFSET_CAL trimmed all eight CTLE codes without a time-out) |
| 0x02 | FLAGS | r, write 1 to clear | [8:0] sticky flags (below). Reset 0. |
| 0x03 | CTLE10 | rw | [2:0] CTLE code at 10 Gb/s. Reset CTLE_MISSION from rtl/lane_ctrl_mission.svh. |
| 0x04 | CTLE5 | rw | [2:0] CTLE code at 5 Gb/s. Reset CTLE_HALF of `rtl/lane_ctrl_mission.svh`, the half-speed code chosen by the link model (`benches/choose_mission.py`). |
| 0x05 | TAP | r; w in manual | [5:0] TAP code in force (0 at half speed and while dumped) |
| 0x06 | LAT | r; w in manual | [5:0] LAT code in force. Reset 32. |
| 0x07 | ERR | r; w in manual | [5:0] ERR code in force. Reset 0. |
| 0x08 | OFS | r; w in manual | [6:0] OFS code in force (7 bits, 0..127; raising it lowers SUM): outside OFFSET_CAL the stored trim of the CTLE code in force. Reset 64, mid-scale (the trim DAC's balance is between 63 and 64). |
| 0x09 | PRBS | rw | [0] PRBS31 (0: PRBS7), generator and checker; [1] checker enable (reset 1); [2] data_out carries the generator instead of the received bits; [3] loopback (the checker takes the generator); [4] inject one bit error into the generator (self-clearing); [5] clear the checker counters (self-clearing); [6] snapshot the counters into 0x0b..0x10 (self-clearing); [7] re-arm the checker (drop lock, seed again; self-clearing). Reset 0x0002. |
| 0x0a | CHK | r | [0] checker locked |
| 0x0b, 0x0c | ERRCNT L, H | r | bit errors while locked (32 bits; stops counting once bit 31 is set), at the last snapshot |
| 0x0d..0x0f | BITCNT 0, 1, 2 | r | bits compared while locked (48 bits; stops once bit 47 is set), at the last snapshot |
| 0x10 | LOCKS | r | [7:0] locks, [15:8] drops (saturating), at the last snapshot |
| 0x11 | SCORE | r | [9:0] fewest error hits over the latency codes (last scan) |
| 0x12 | RUN | r | [5:0] first and [13:8] last code of the kept run of latency codes |
| 0x13 | SSEL | rw | [5:0] latency code whose score SVAL reads |
| 0x14 | SVAL | r | [9:0] error hits of latency code SSEL (last scan; saturating at 1023) |
| 0x15 | THR | r | [5:0] trained threshold (ERR code of the ones' level) at the end of TAP_TRAIN |
| 0x16 | OFSQ | r | [6:0] spread Z − F of the last quiet-input check, [14:8] Z (64: no code without hits) |
| 0x17, 0x18 | TRAIN L, H | r | words from reset (or from the last start of OFFSET_CAL, or of a training from MISSION or WAKE) to MISSION, 32 bits |
| 0x19..0x1c | TRIM01, TRIM23, TRIM45, TRIM67 | r | the stored trims: TRIMjk = {1'b0, trim of CTLE code k [6:0], 1'b0, trim of code j [6:0]} (reset 64 each) |
| 0x3f | ID | r | 0x1c01 |
Other addresses read 0 and ignore writes. The upper byte of a write is not used.

Manual mode: writing CTRL with manual = 1 copies the codes in force into TAP/LAT/ERR/OFS, then
those registers drive the codes; training is skipped (from reset: WAIT_BIAS -> MISSION) or aborted
(any training state -> MISSION). Writing manual = 0 starts training: from WAIT_SIGNAL with the stored
trims if they were taken, else from OFFSET_CAL. CTLE10/CTLE5 are writable in every mode.

## Mode changes on a live link (T6)
The offset trims are taken at bring-up, while the partner is quiet, for all eight CTLE codes, and
kept: OFFSET_CAL trims the code in force first (from the trim in force, 64 after reset), then the
other seven in turn, each from the trim of the one before, and stores each result. Both speeds use
this table: the analog path at 5 Gb/s differs from the one at 10 Gb/s by the CTLE code (CTLE5
instead of CTLE10), which indexes the table, and by the tap, which is dumped while every trim is
taken; the clock's rate is not an input of the trim (a dependence on it, if a block run at the
5 GHz clock shows one, would need a second table taken with that clock). Outside OFFSET_CAL a change
of the CTLE code in force (a write of CTLE10 at 10 Gb/s or of CTLE5 at 5 Gb/s) or of the speed
switches `ctle_code` and `ofs_code` together on one CLKW edge. In MISSION the lane stays in MISSION:
no calibration is ever started on a live link, and there is no request-idle output to the partner.
The tap stays as trained (dumped by the gate at 5 Gb/s); CTRL[3] trains tap, latency and threshold
again on the live link at the code in force. A change in WAIT_SIGNAL, TAP_TRAIN or SIG_CHECK trains
again from WAIT_SIGNAL with the new code's trim. Only reset, CTRL[0] and a wake or a manual exit
before the trims were taken run OFFSET_CAL, and those need a quiet partner (a live one times the
first code out: OFS_TIMEOUT, the sweep ends and the trims are not marked taken).

## States (`state[3:0]`)
| code | state | what it does | leaves |
|---|---|---|---|
| 0 | RESET | one cycle after reset release | -> WAIT_BIAS |
| 1 | WAIT_BIAS | a fixed count of WAIT_BIAS_WORDS (512) words; tap dumped | -> OFFSET_CAL (manual: MISSION) |
| 2 | OFFSET_CAL | for each of the eight CTLE codes (the code in force first): quiet-input check, dithered trim, check again, trim stored; tap dumped | -> WAIT_SIGNAL after the eighth code, or at a code's time-out |
| 3 | WAIT_SIGNAL | signal detect on the error comparator; tap dumped | -> TAP_TRAIN on a sustained live input only |
| 4 | TAP_TRAIN | SS-LMS over the latency codes, pick, final LMS (half speed: threshold only) | -> SIG_CHECK |
| 8 | SIG_CHECK | the live-signal check: tap dumped, signal detect once more, at most SC_WINDOWS (8) windows | -> MISSION (trained tap restored) on a sustained live input; else SIG_LOST flagged, -> WAIT_SIGNAL |
| 5 | MISSION | codes frozen; a CTLE-code or speed change switches the code and its stored trim and stays; nothing reacts to checker errors or word slips | retrain -> OFFSET_CAL; tap_train, manual off -> WAIT_SIGNAL (OFFSET_CAL if no trims) |
| 6 | IDLE | entered from any state while idle_req (synchronised) is high; every code and engine holds | -> WAKE when idle_req falls |
| 7 | WAKE | waits WAKE_WORDS (256) words, then re-arms the PRBS checker | -> MISSION if trained or manual, else WAIT_SIGNAL if the trims were taken, else OFFSET_CAL |
Any of OFFSET_CAL, WAIT_SIGNAL, TAP_TRAIN, SIG_CHECK and MISSION goes to OFFSET_CAL on a retrain
write; WAIT_SIGNAL, TAP_TRAIN, SIG_CHECK and MISSION go to WAIT_SIGNAL on a tap_train write, and
WAIT_SIGNAL, TAP_TRAIN and SIG_CHECK also on a change of the CTLE code in force or of the speed
(above). Leaving manual mode trains from WAIT_SIGNAL, or from OFFSET_CAL if the trims were not taken.
A change made during IDLE is acted on after WAKE (codes hold in IDLE and WAKE). The PRBS checker
takes the received words CHK_DELAY_WORDS (2, the synchroniser's depth) words late and holds from the
synchronised idle_req until the end of WAKE, so the words that the level shifters force to zero at
idle_req's rise never reach it, and a wake counts no error (T5); it re-locks after WAKE. It locks and
drops during training, so clear its counters and flags once in MISSION.

## Flags (`flags[8:0]`, FLAGS register; sticky until written with a 1)
| bit | name | set when |
|---|---|---|
| 0 | OFS_END | the trim stayed at code 0 or 127 for OFS_RAIL_WINDOWS (2) windows: the offset is beyond the trim range (time-out at an end; the sequence goes on) |
| 1 | OFS_LIVE | a quiet-input check found a live input (the trim is restored and the check retried) |
| 2 | OFS_TIMEOUT | OFFSET_CAL did not end within OFS_TIMEOUT_WORDS (8192) words (the sequence goes on with the trim it has) |
| 3 | SIG_TIMEOUT | no sustained live input within SIG_TIMEOUT_WORDS (16384) words of WAIT_SIGNAL (the wait goes on) |
| 4 | TAP_END | the trained tap (10 Gb/s) or threshold is at code 0 or 63 |
| 5 | LAT_END | the kept run of latency codes touches code 0 or 63 (F8) |
| 6 | CHK_DEAD | the PRBS checker dropped lock on a zero run longer than the pattern allows (dead or stopped lane) |
| 7 | CHK_DROP | the PRBS checker dropped lock on errors (12 over two words: a slip) |
| 8 | SIG_LOST | the live-signal check after TAP_TRAIN found no sustained live input (the partner left during training): the trained codes are not used, the lane waits in WAIT_SIGNAL and trains again when it returns |

## Training, in a few lines
- Offset (OFFSET_CAL; F9, second review case 1, T6). Once for each CTLE code, the code in force
  first, the trim stored per code (above). Tap dumped (code 0). Quiet-input check: ERR code
  c = 0, 1, ... each for 8 words (32 E samples) after 16 settling words; F = first code without a hit
  on every sample, Z = first code with no hit. Quiet when Z − F ≤ 14 codes, whatever the offset (a
  quiet input is offset plus noise: a few codes wide); a live input hits on about half the samples
  from code 0 up to its ones' level, so Z − F is large. Live: flag OFS_LIVE, restore the trim, wait
  256 words, check again. Trim: in windows of 16 words (512 decisions), more ones than half means
  SUM > 0, so OFS is raised (raising OFS lowers SUM), else lowered; it stops when the direction
  has reversed in two windows in a row and keeps, of the last two codes, the one nearer balance.
  It starts from the trim in force (64 after reset), each further code from the trim of the one
  before. Pinned at an end (code 0 or 127) for 2 windows: OFS_END. Then the quiet-input check again.
  Time-out 8192 words a code (the sweep ends there); a quiet input takes at most 5184 a code (two
  quiet checks of up to 64 codes x 24 words, 66 trim windows of 32 words from 64 down to 0).
- Signal detect (WAIT_SIGNAL; second review case 2). ERR = (the largest Z of the sweep's quiet
  checks) + 4 codes, at least 4; a 32-word window is live with ≥ 16 hits of its 128 E samples; 4 live
  windows in a row leave the state. No other exit; the time-out only flags.
- Live-signal check (SIG_CHECK; T6), after TAP_TRAIN: the tap dumped (a quiet input with the tap on
  toggles at ±TAP and could pass for a live one), the signal detect's threshold and windows again;
  4 live windows in a row within 8 (16 settling words, 144 words on a live input): MISSION with the
  trained tap; else SIG_LOST and WAIT_SIGNAL.
- Tap and latency (TAP_TRAIN; F8, and T3 of the design review of the training round: training by
  what sets the horizontal opening). At 10 Gb/s the threshold tracks the 1/8 quantile of the ones
  (on d_k = 1: up one step on E = 1, down 7 steps on E = 0; Q_SHIFT), below gm_summer's
  compression, and the tap moves on its hits only (d_k = 1 and E = 0; d_{k−1} = D[8k−1], or D[31]
  of the previous word for k = 0): down 1/4 code on a hit after a 1, up 1/2 code on a hit after a
  0 (TAP_HIT_SHIFT, TAP_UP_RATIO), so that it settles where the ones below the quantile are twice
  as many after a 1 as after a 0 (the inner edge of the eye about as high whatever the previous
  bit, leaning to the over-equalised side where the link model's widest opening lies). Both are
  accumulators with 3 fraction bits (the threshold's step 1/8 code), 4 times the step in the first
  32 words of each LMS run (gear shift); each LMS run ends with both at their means over its last
  64 words (LMS_MEAN_SHIFT). Start: 512 words of LMS at LAT code 25 (LAT_START): the start tap and
  threshold. Then latency codes 0..63 in turn, each from that tap and threshold (nothing carried
  from one code to the next; LMS_STEP_WORDS = 0: the tap is held at the start tap): the hits
  counted over 1024 words (SCORE_WORDS) with the error threshold at the start threshold's level
  (the mean ERR code in force, with 3 fraction bits: ERR at its integer part, one code above for
  the last fraction x 1024 words; SCORE_QUARTERS = 4/4 of it). Pick: a code is in time when its
  hits are at most max(fewest + 24, min(1.25 x the hits at code 32, the midpoint of the fewest and
  the most)) (SCORE_TOL, SCORE_REF_SHIFT): its inner eye about as high as at the start code,
  wherever the scan's fewest lies (the score dips deeply where the feedback lands near the sample),
  capped at the midpoint for a start code that is itself mistimed; a run of such codes goes on
  across up to 3 consecutive codes above that limit (SCORE_GAP) and ends at its last code within
  it. The kept run is the longest (the first on a tie); LAT is its centre; a run touching code 0
  or 63 sets LAT_END. Then 512 words of LMS of tap and threshold at the chosen code from the start
  tap and threshold, TAP at the mean of its last 64 words; then 256 words with the tap held and the
  threshold tracking the ones' median (up on E = 1, down on E = 0; LMS_LEVEL_WORDS): THR and ERR
  are the ones' level, the mean of its last 64 words. TAP_END if the tap or threshold is at an
  end. SCORE, RUN and SVAL read the hits at the 1/8 quantile of the start code. At half speed: no
  scan, the tap stays dumped, the threshold alone tracks the ones' median for 512 words.
- Length at the defaults, reset to MISSION, in the Verilator bench's analog model (quiet partner
  until WAIT_SIGNAL, data 64 words after it): 70 847 words = 2 267 104 bits (35 423 64-bit words),
  of which TAP_TRAIN is about 67 900 words (start: 528; codes 0..63: 1 040 each; pick 65; final
  528; level 256), SIG_CHECK 146 and the eight-code OFFSET_CAL about 2 070.

## Parameters
Every window and count is a module parameter whose default comes from rtl/lane_ctrl_defaults.svh,
the one set used by the bench and the link model; compile with `-Irtl` (the defaults header and
rtl/lane_ctrl_mission.svh are included). Counts must stay below 65 536.

## The engines, by their parameters
What each module of `rtl/` does, in the names of its parameters (defaults in
rtl/lane_ctrl_defaults.svh; the module structure is in `doc/blocks.md`, section lane_ctrl).

### Sequencer (lane_seq)
RESET -> WAIT_BIAS (a fixed count) -> OFFSET_CAL -> WAIT_SIGNAL -> TAP_TRAIN -> SIG_CHECK ->
MISSION, plus IDLE and WAKE. It owns the code outputs (registered, so the DACs see clean codes).
- OFFSET_CAL (bring-up, the partner quiet) trims the offset at every CTLE code in turn, the code in
  force first, each run starting from the trim of the one before, and keeps the eight trims (T6).
  Both speeds use the table: the analog path differs between them only by the CTLE code (CTLE10 or
  CTLE5), which indexes it, and by the tap, dumped while every trim is taken. A calibration that
  times out (live input) ends the sweep (OFS_TIMEOUT flagged).
- Outside OFFSET_CAL, IDLE and WAKE, ctle_code follows the register of the speed in force and
  ofs_code is that code's stored trim: a change of CTLE code or speed switches both at once, and
  MISSION stays MISSION (no calibration on a live link; T6). In WAIT_SIGNAL, TAP_TRAIN and SIG_CHECK
  such a change trains again from WAIT_SIGNAL.
- SIG_CHECK: after TAP_TRAIN the tap is dumped and the signal detect runs once more, bounded; a live
  input restores the trained tap and enters MISSION, none flags SIG_LOST and goes back to
  WAIT_SIGNAL, to train again when the partner returns (T6).
- idle (synchronised idle_req) from any state -> IDLE: every engine and code holds.
- IDLE -> WAKE when idle_req falls; WAKE waits WAKE_WORDS, re-arms the PRBS checker and returns to
  MISSION if the lane was trained (or in manual mode), else trains from WAIT_SIGNAL if the trims
  were taken, else from OFFSET_CAL. A word slip never retrains: MISSION has no exit on checker
  errors.
- retrain (register): the whole bring-up again from OFFSET_CAL (the partner must be quiet);
  tap_train (register): WAIT_SIGNAL -> TAP_TRAIN with the stored trims, on a live link.
- manual mode: the registers set every code; training is skipped or aborted (MISSION); leaving
  manual mode trains again (from WAIT_SIGNAL if the trims were taken, else OFFSET_CAL).
- The tap is dumped (code 0) from reset until TAP_TRAIN starts, in WAIT_SIGNAL and SIG_CHECK, and
  always at half speed.

### Offset calibration (lane_ofscal; OFFSET_CAL, the tap dumped by the sequencer)
1. Quiet-input check: ERR code c = 0, 1, ... each for Q_WORDS words after SETTLE_WORDS; F = the
   first code without hits on every E sample, Z = the first code with no hit (64: none). A quiet
   input (SUM = offset + noise) gives Z − F of a few codes whatever the offset; a live input gives
   hits on about half the samples from code 0 up to its ones' level, so Z − F is large. Live when
   Z − F > QUIET_SPREAD_MAX: flag, restore the OFS code, wait LIVE_WAIT_WORDS, check again.
2. Trim: each window of OFS_WORDS words counts the ones among the decisions D; more ones than half
   means SUM > 0, so the OFS code is raised (raising it lowers SUM), else lowered. It stops when the
   direction has reversed in two consecutive windows (dithered over two windows) and keeps, of the
   last two codes, the one whose window was nearer balance. Pinned at an end of the 7-bit range
   (code 0 or 127) for OFS_RAIL_WINDOWS windows: flag OFS_END and stop there.
3. Quiet-input check again (a live input in it: flag, restore, retry).

The whole calibration has a time-out of OFS_TIMEOUT_WORDS (flag, the sequencer goes on).

### Signal detect and live-signal check (lane_sigdet; WAIT_SIGNAL, SIG_CHECK)
The ERR code is set SD_MARGIN codes above the lowest code at which the quiet checks saw no hit (at
least SD_MIN). A window of SD_WORDS words is live when the error comparator hits at least SD_HITS
times; SD_COUNT live windows in a row end the state (done). Wait (check = 0 at start): no other
exit; after SIG_TIMEOUT_WORDS the time-out is flagged once and the wait goes on. Check (check = 1
at start, the tap dumped by the sequencer; T6): `lost` once SC_WINDOWS windows have passed without
SD_COUNT live windows in a row.

### Tap training (lane_train; TAP_TRAIN)
Sign-sign LMS of the tap against an error threshold that tracks a low quantile of the ones, a
latency scan scored at that threshold with every code started from the same tap and threshold, and
the ones' level tracked at the end.
- What sets the horizontal opening (the design review of the training round, T3): gm_summer
  compresses SUM, so the ones' median hides the ISI that closes the eye's inner edge and its width;
  the ones' low tail does not. So, at 10 Gb/s, the threshold tracks the 2^-Q_SHIFT quantile of the
  ones (on d_k = 1: up one step on E = 1, down 2^Q_SHIFT − 1 steps on E = 0), and the tap moves on
  its hits only (d_k = 1 and E = 0; E[k] is the error sample of D[8k], d_{k−1} is D[8k−1], or D[31]
  of the previous word for k = 0): down 2^-TAP_HIT_SHIFT code on a hit after a 1 (the tap takes
  too much off), up TAP_UP_RATIO times that on a hit after a 0 (too little). It settles where the
  ones fall below the quantile TAP_UP_RATIO times as often after a 1 as after a 0: the inner edge
  of the eye about as high whatever the previous bit, which is where that edge is highest (a search
  for the fewest hits over the tap), leaning a little to the over-equalised side, where the link
  model's widest opening lies (TAP_UP_RATIO in lane_ctrl_defaults.svh).
- Tap and threshold are accumulators with LMS_SHIFT fraction bits (the threshold's step
  2^-LMS_SHIFT code), the code being the integer part (saturating at 0 and 63); each LMS run
  starts with LMS_COARSE_WORDS words at the larger step 2^-LMS_COARSE_SHIFT (gear shift), then goes
  on at the fine step, and ends with the tap and threshold at the means of their accumulators over
  its last 2^LMS_MEAN_SHIFT words (rounded, with the fraction bits kept).
- Start: LMS of tap and threshold at latency code LAT_START (LMS_FIRST_WORDS): the start tap TAP0
  and start threshold THR0.
- Scan: latency codes 0 .. 63, each from TAP0 and THR0 (nothing carried from one code to the next):
  with LMS_STEP_WORDS > 0 the tap alone is trained again (from TAP0, the threshold held at THR0)
  for that many words, else it is held at TAP0; then, with the tap frozen, the hits (d_k = 1 and
  E = 0) are counted over SCORE_WORDS words with the error threshold at SCORE_QUARTERS / 4 of
  THR0's level (the mean ERR code in force over the last window: the accumulator's mean less half a
  code). That level has LMS_SHIFT fraction bits and the ERR code has none: ERR is its integer part
  for the first part of the window and one code above for the last fraction-part of it (one code
  change a window), so that the count follows the level smoothly rather than in steps of a whole
  ERR code.
- Pick: a code is in time when its score is at most max(min + SCORE_TOL, min(ref + ref >>
  SCORE_REF_SHIFT, min + (max − min) / 2)) (min, max = the fewest and the most hits of the scan,
  ref = the hits at LAT_START, where the start threshold is the 1/8 quantile): the codes whose inner
  eye is about as high as at the start code, wherever the scan's fewest lies (the score dips deeply
  where the feedback lands near the sample, inside or at the end of the codes in time, and a limit
  taken from that dip would keep the dip alone), with the midpoint between fewest and most as a cap
  for a start code that is itself mistimed and SCORE_TOL as a floor for the counting noise of a
  flat score; a run of such codes goes on across up to SCORE_GAP consecutive codes above that limit
  and ends at its last code within it. The longest run is kept (the first on a tie); the latency
  code is its centre; a run that touches code 0 or 63 is flagged (F8).
- Then LMS of tap and threshold again at the chosen code from TAP0 and THR0 (LMS_FINAL_WORDS); the
  trained tap is the mean of its last window. Last, with the tap held, the threshold tracks the
  ones' median (up on E = 1, down on E = 0) for LMS_LEVEL_WORDS: the trained threshold (THR) is the
  ones' level, its mean over the last window.
- Half speed: no scan, the tap stays 0 (dumped), the threshold alone tracks the ones' median.

### PRBS generator and checker (lane_prbs_gen, lane_prbs_chk, lane_prbs_step)
- Patterns: PRBS7 (x^7 + x^6 + 1: b[n] = b[n−7] ^ b[n−6]) or PRBS31 (x^31 + x^28 + 1:
  b[n] = b[n−31] ^ b[n−28]), 32 bits a CLKW word, bit 0 first.
- Generator: an all-zero state (for the pattern in force) is refused and reloaded with ones. The
  PRBS register's inject flips bit 0 of one output word.
- Checker, seeding: a word locks after CONFIRM_WORDS consecutive words in which every bit obeys the
  recurrence on the received bits, the seed (last 7 or 31 bits) is not all zero, and no zero run is
  longer than the pattern allows (6 for PRBS7, 30 for PRBS31). Locked: a local generator runs from
  that seed and every bit is compared with it; the lock drops on a zero run longer than the pattern
  allows (dead or stopped lane) or on DROP_ERRS errors over two words (a slip).
- Checker, timing: the compared word is registered, judged one word later (popcount, drop) and
  counted one word after that, so a drop takes effect one word after the word that caused it.

## Logic bench (tb/)
`tb/run.sh` (the logic bench): lint (verilator -Wall), synthesis without latches (yosys,
read_slang), the Verilator bench and the Icarus reset, runt and capture cases (tb/tb_reset.sv).
It builds into build/logic/ and prints every `# case` line, then `cases = N` and `failures = N`
over both simulators. It exits non-zero only if the lint, the synthesis or the Verilator bench
could not build or run; a missed case is a figure (failures), not an exit status. `tb/check.sh`
runs it and exits 1 unless it ran at least 12 cases with no failure (for a [[fault]] or a make
target that must fail on a missed case).

Verilator bench (`tb/tb_lane_ctrl.cpp`): a simple, seeded model of the analog around the logic,
and the cases. It prints one `# case NAME: pass` or `# case NAME: MISS (why)` line per case, then
`cases = N` and `failures = N`; the program exits non-zero only if it could not run. Its analog
model, per bit n (mV at SUM, differential):

    SUM = a_n*h0 + a_{n-1}*h1 - TAP*tap_step*d_{n-1} + offset - (OFS - 63.5)*ofs_lsb + noise
          + pen(LAT) * (a_{n-2} if LAT > lat_opt, else a_{n-3})
    D = SUM > 0; E (bits 8k) = SUM > err0 + ERR*err_lsb.

- OFS is the 7-bit trim code (0..127, balance between 63 and 64, ofs_lsb = the trim DAC's LSB at
  SUM, about 1.76 mV: a range of about ±112 mV).
- a_n = ±1 from the partner's PRBS, or 0 with the input quiet (electrical idle); d_{n−1} = ±1 from
  the previous decision (the loop feeds back decisions); noise Gaussian, seeded.
- pen(LAT) = min(pen_max, lat_slope × max(0, |LAT − lat_opt| − flat_half)): a mistimed feedback
  adds ISI that the first tap cannot cancel, with a flat region of 2·flat_half + 1 latency codes
  around lat_opt (the flat score of F8); pen_max keeps the decisions right so that the score sees
  the eye, not a decision error run.
- The codes reach the analog `pipe` words after lane_ctrl changes them (DAC, loop and tree delay).
- Counting noise of the latency score (case latency_noisy): on each error-sampled bit (bits 8k) of
  a live input, SUM moves toward zero by dip_mv with probability dip_p[LAT] (rare tail events: the
  hits of a flat score are then random counts around a per-code mean, as the link model shows at
  typ).

Icarus bench (`tb/tb_reset.sv`, event-driven, the RTL as written, -g2012): the reset test and the
runt case (T10), and the capture case (T7). It prints `# case NAME: pass` or `# case NAME: MISS
(why)` per case; tb/run.sh adds them to the Verilator bench's `cases` and `failures`.
- icarus_capture (T7): in MISSION, every change of data_out is at least half a CLKW period from
  every rise of word_clk, the 64-bit word consumer's capturing edge (it is launched on the fall).
- icarus_reset: every output is checked for unknown bits (x or z): with reset held from time 0 and
  no clock edge at all (every register address read), with the clock running and reset held, and on
  every CLKW edge for 3000 words after a release that is not aligned to the clock.
- icarus_runts: the lane is brought to MISSION by the training (the seeded analog model below; at
  5 Gb/s, where TAP_TRAIN trains the threshold alone, about 4000 words; `vvp ... +full` trains at
  10 Gb/s instead, about 78000 words and a minute of CPU), enters idle, CLKW stops, and at idle exit
  it restarts with runts (pulses of 2 to 150 ps, far below a flop's minimum width) while D and E
  carry garbage; then the word slips. Pass: no code output changes from idle_req's rise to the end,
  the sequencer never leaves IDLE, WAKE and MISSION (no retraining), it is back in MISSION, and no
  output is ever unknown. An RTL simulation makes every runt a full edge for every flop; what a runt
  does to one flop in silicon (kept or lost) is bounded because in IDLE and WAKE every code register
  loads the value it holds, so whatever edges it sees it keeps its code.
- Its analog model is the Verilator bench's (mV at SUM): SUM = a_n·H0 + a_{n−1}·H1 − TAP·d_{n−1} +
  OFFSET − (OFS − 63.5)·OFS_LSB + noise + pen(LAT)·a_{n−2 or n−3}; D = SUM > 0; E (bits 8k) =
  SUM > ERR·ERR_LSB. The codes reach it PIPE words after lane_ctrl changes them. a_n from PRBS7, 0
  while the partner is quiet (until 64 words into the first WAIT_SIGNAL).
