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
  64 words (LMS_MEAN_SHIFT). Start: 512 words of LMS at LAT code 32 (LAT_START): the start tap and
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
