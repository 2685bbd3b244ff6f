# lane_ctrl: registers, states, flags and training

lane_ctrl (rtl/lane_ctrl.sv) is the lane's control logic on the word clock CLKW (312.5 MHz at
10 Gb/s, 156.25 MHz at half speed). Its ports are fixed by the project's interface agreement; this
page gives what the ports carry, the register map, the state encoding, the flag bits and the
training algorithm. A "word" below is one CLKW cycle of 32 bits.

## Ports and timing
- `rst_n`: asynchronous assert (every flop clears without a clock), synchronous release: the logic
  leaves reset on the second CLKW rise after `rst_n` rises. Register writes in those two cycles are lost.
- `idle_req`: primary input, also wired straight to the analog IDLE outside lane_ctrl (F7). Inside it
  reaches the logic only through a two-flop synchroniser.
- `din[31:0]`, `ein[3:0]`: sampled on the CLKW rise (the deserialiser launches them on CKW's falling
  edge) and registered once before use. `din[i]` is the i-th bit received (bit 0 earliest); `ein[k]`
  is the error sample of `din[8k]`, 1 when SUM was above the threshold set by ERR_CODE.
- Code outputs (`ctle_code` [2:0], `tap_code`, `lat_code`, `err_code` [5:0], `ofs_code` [6:0]: the
  offset trim is 7 bits, OFS_CODE0..6) are flop outputs, except that `tap_code` is forced to 0 by
  `half_speed` (itself a flop output) through a gate.
  After a code change the logic ignores SETTLE_WORDS (16) words, which covers a delay from code to
  `din`/`ein` of up to about 14 words (the bench uses 3; 6, 12 and 14 were tried by hand).
- `word_clk` = CLKW/2 (a flop); `data_out[63:0]` changes on the CLKW edge at which `word_clk` rises:
  `data_out[31:0]` is the earlier CLKW word, `data_out[63:32]` the later, bit 0 earliest.
- `reg_addr`, `reg_wdata`, `reg_we`: a write takes effect on the CLKW rise with `reg_we` high.
  `reg_rdata` is combinational from `reg_addr` (read in the same cycle).
- `state`, `mission`, `flags`: below. `half_speed`: CTRL bit 1.

## Register map (16-bit registers, 6-bit address)
| addr | name | access | bits |
|---|---|---|---|
| 0x00 | CTRL | rw | [0] retrain (write 1: start the training again from OFFSET_CAL; reads 0), [1] half_speed (5 Gb/s), [2] manual (the registers set every code, no training). Reset 0. |
| 0x01 | STATUS | r | [3:0] state, [4] mission, [5] PRBS checker locked, [6] trained (reached MISSION by training since the last start), [7] half_speed, [10:8] ctle_code in force, [11] idle (synchronised idle_req) |
| 0x02 | FLAGS | r, write 1 to clear | [7:0] sticky flags (below). Reset 0. |
| 0x03 | CTLE10 | rw | [2:0] CTLE code at 10 Gb/s. Reset CTLE_MISSION from rtl/lane_ctrl_mission.svh. |
| 0x04 | CTLE5 | rw | [2:0] CTLE code at 5 Gb/s. Reset CTLE_HALF of `rtl/lane_ctrl_mission.svh`, the half-speed code chosen by the link model (`benches/choose_mission.py`). |
| 0x05 | TAP | r; w in manual | [5:0] TAP code in force (0 at half speed and while dumped) |
| 0x06 | LAT | r; w in manual | [5:0] LAT code in force. Reset 32. |
| 0x07 | ERR | r; w in manual | [5:0] ERR code in force. Reset 0. |
| 0x08 | OFS | r; w in manual | [6:0] OFS code in force (7 bits, 0..127; raising it lowers SUM). Reset 64, mid-scale (the trim DAC's balance is between 63 and 64). |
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
| 0x17, 0x18 | TRAIN L, H | r | words from reset (or from the last start of OFFSET_CAL) to MISSION, 32 bits |
| 0x3f | ID | r | 0x1c01 |
Other addresses read 0 and ignore writes. The upper byte of a write is not used.

Manual mode: writing CTRL with manual = 1 copies the codes in force into TAP/LAT/ERR/OFS, then
those registers drive the codes; training is skipped (from reset: WAIT_BIAS -> MISSION) or aborted
(any training state -> MISSION). Writing manual = 0 starts training (OFFSET_CAL). CTLE10/CTLE5 are
writable in every mode.

## States (`state[3:0]`)
| code | state | what it does | leaves |
|---|---|---|---|
| 0 | RESET | one cycle after reset release | -> WAIT_BIAS |
| 1 | WAIT_BIAS | a fixed count of WAIT_BIAS_WORDS (512) words; tap dumped | -> OFFSET_CAL (manual: MISSION) |
| 2 | OFFSET_CAL | quiet-input check, dithered trim, check again; tap dumped | -> WAIT_SIGNAL when done, at an end of the range, or at its time-out |
| 3 | WAIT_SIGNAL | signal detect on the error comparator; tap dumped | -> TAP_TRAIN on a sustained live input only |
| 4 | TAP_TRAIN | SS-LMS over the latency codes, pick, final LMS (half speed: threshold only) | -> MISSION |
| 5 | MISSION | codes frozen; nothing in MISSION reacts to checker errors or word slips | retrain, CTLE/speed change, manual off -> OFFSET_CAL |
| 6 | IDLE | entered from any state while idle_req (synchronised) is high; every code and engine holds | -> WAKE when idle_req falls |
| 7 | WAKE | waits WAKE_WORDS (256) words, then re-arms the PRBS checker | -> MISSION if trained or manual, else OFFSET_CAL |
Any of OFFSET_CAL, WAIT_SIGNAL, TAP_TRAIN and MISSION goes to OFFSET_CAL (training again) on a
retrain write, on a change of the CTLE code in force (CTLE10 at 10 Gb/s, CTLE5 at half speed) or of
the speed, and when manual mode is left. A change made during IDLE is acted on after WAKE. The PRBS
checker runs in every state but IDLE and WAKE (where it holds); it locks and drops during training,
so clear its counters and flags once in MISSION.

## Flags (`flags[7:0]`, FLAGS register; sticky until written with a 1)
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

## Training, in a few lines
- Offset (OFFSET_CAL; F9, second review case 1). Tap dumped (code 0). Quiet-input check: ERR code
  c = 0, 1, ... each for 8 words (32 E samples) after 16 settling words; F = first code without a hit
  on every sample, Z = first code with no hit. Quiet when Z − F ≤ 14 codes, whatever the offset (a
  quiet input is offset plus noise: a few codes wide); a live input hits on about half the samples
  from code 0 up to its ones' level, so Z − F is large. Live: flag OFS_LIVE, restore the trim, wait
  256 words, check again. Trim: in windows of 16 words (512 decisions), more ones than half means
  SUM > 0, so OFS is raised (raising OFS lowers SUM), else lowered; it stops when the direction
  has reversed in two windows in a row and keeps, of the last two codes, the one nearer balance.
  It starts from the code in force (64 after reset). Pinned at an end (code 0 or 127) for 2 windows:
  OFS_END. Then the quiet-input check again. Time-out 8192 words; a quiet input takes at most 5184
  (two quiet checks of up to 64 codes x 24 words, 66 trim windows of 32 words from 64 down to 0).
- Signal detect (WAIT_SIGNAL; second review case 2). ERR = (Z of the last quiet check) + 4 codes,
  at least 4; a 32-word window is live with ≥ 16 hits of its 128 E samples; 4 live windows in a row
  leave the state. No other exit; the time-out only flags.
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
  until WAIT_SIGNAL, data 64 words after it): 69 007 words = 2 208 224 bits (34 503 64-bit words),
  of which TAP_TRAIN is 67 937 words (start: 528; codes 0..63: 1 040 each; pick 65; final 528;
  level 256). In the link model at typ: 68 798 words.

## Parameters
Every window and count is a module parameter whose default comes from rtl/lane_ctrl_defaults.svh,
the one set used by the bench and the link model; compile with `-Irtl` (the defaults header and
rtl/lane_ctrl_mission.svh are included). Counts must stay below 65 536.
