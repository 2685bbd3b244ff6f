// Default windows and counts of lane_ctrl, the one set used everywhere.
`ifndef LANE_CTRL_DEFAULTS_SVH
`define LANE_CTRL_DEFAULTS_SVH
// sequencer
`define LC_WAIT_BIAS_WORDS      512   // fixed wait for the bias after reset (1.6 us at 10 Gb/s)
`define LC_WAKE_WORDS           256   // wait after idle before the checker re-arms
`define LC_SETTLE_WORDS         16    // words ignored after any code change (DAC, loop and tree delay)
// offset calibration
`define LC_Q_WORDS              8     // quiet check: words (4 E samples each) per ERR code
`define LC_QUIET_SPREAD_MAX     14    // quiet when first-no-hit code minus first-not-all-hits code <= this
                                      // (quiet: ~4.4 sigma of noise, ~5 codes; live: the ones' level, >= 30 codes)
`define LC_OFS_WORDS            16    // trim: words (32 decisions each) per balance window
`define LC_OFS_RAIL_WINDOWS     2     // windows pinned at an end of the trim range before the time-out
`define LC_OFS_TIMEOUT_WORDS    8192  // calibration of one CTLE code (live input retried until then); a quiet
                                      // input takes at most 5184: two quiet checks of up to 64 x 24
                                      // words, 66 trim windows of 32 (mid-scale 64 down to code 0, then
                                      // OFS_RAIL_WINDOWS there)
`define LC_LIVE_WAIT_WORDS      256   // wait before the quiet check is retried after a live input
`define LC_OFS_RESET            7'd64 // mid-scale of the 7-bit trim (balance between 63 and 64)
// signal detect (WAIT_SIGNAL)
`define LC_SD_WORDS             32    // window, words
`define LC_SD_HITS              16    // E hits (of 4 per word) that make a window live
`define LC_SD_COUNT             4     // consecutive live windows needed to leave WAIT_SIGNAL
`define LC_SD_MARGIN            4     // ERR codes above the quiet no-hit code
`define LC_SD_MIN               4     // lowest signal-detect ERR code
`define LC_SIG_TIMEOUT_WORDS    16384 // flag (the state is left only on a live input)
`define LC_SC_WINDOWS           8     // live-signal check after TAP_TRAIN (tap dumped): lost when SD_COUNT
                                      //   live windows in a row do not come within this many windows
// SS-LMS and the latency scan (T3: what sets the horizontal opening)
`define LC_LMS_SHIFT            3     // step = 2^-3 code per sign-sign update
`define LC_LMS_COARSE_SHIFT     1     // step 2^-1 code in the first LMS_COARSE_WORDS of each LMS run
`define LC_LMS_COARSE_WORDS     32    // (gear shift: fast pull-in from the start point, then fine)
`define LC_Q_SHIFT              3     // at 10 Gb/s the threshold tracks the 2^-3 = 1/8 quantile of the ones:
                                      //   low enough to lie below gm_summer's compression (about 0.8 of the
                                      //   ones' median at typ, 16 dB), frequent enough to be counted in a few
                                      //   hundred words (the link model: the tap where the 1/8 quantile is as
                                      //   often missed after a 0 as after a 1 is within about 3 codes of the
                                      //   widest opening at slow, typ and fast on 12, 16 and 20 dB)
`define LC_TAP_HIT_SHIFT        2     // on a hit after a 1 the tap goes down 2^-2 code; after a 0 it goes up
`define LC_TAP_UP_RATIO         2     //   2x that: it settles where the hits after a 1 are twice those after a
                                      //   0 (the link model, 8000-bit sweeps at slow, typ, fast on 12, 16 and
                                      //   20 dB: the widest opening 0-15 codes above the balance of the two;
                                      //   2:1 sits 3-6 codes above it; on 20 dB the 2e5-bit sweep's best tap
                                      //   is 5-6 codes below the trained one, on 12 dB 1-4 above)
`define LC_LAT_START            6'd25 // latency code of the start LMS: where the feedback lands in time at
                                      //   every corner, clear of the score's dip near 150 ps (the loop table
                                      //   with the latency leaf's lead cell and ninth tap: 106 / 134 / 84 ps
                                      //   at typ / slow / fast; 27, at 142 ps at slow, scored the dip and
                                      //   kept LAT 28, 144 ps; 32 was 124 / 157 / 99 ps)
`define LC_LMS_FIRST_WORDS      512   // LMS at LAT_START: the start tap and threshold of every scan code
`define LC_LMS_STEP_WORDS       0     // tap LMS at each scan code before its score (0: the tap held at the
                                      //   start tap, so that the score sees the latency alone)
`define LC_LMS_FINAL_WORDS      512   // LMS at the chosen latency code (from the start tap and threshold)
`define LC_LMS_LEVEL_WORDS      256   // then the threshold alone tracks the ones' median (the tap held): THR
`define LC_LMS_MEAN_SHIFT       6     // each LMS run ends with tap and threshold at their means over its
                                      //   last 2^6 = 64 words (within the fine-step part of every run, the
                                      //   shortest being LMS_LEVEL_WORDS; about 16 tap moves)
`define LC_SCORE_WORDS          1024  // score window per latency code (tap frozen; 4096 E samples, ~2048 ones)
`define LC_SCORE_QUARTERS       4     // the score's threshold: 4/4 of the start threshold's level, the ones'
                                      //   1/8 quantile (about 256 hits a window where the start code is)
`define LC_SCORE_TOL            24    // a code is in time when its hits are at most max(fewest + SCORE_TOL,
`define LC_SCORE_REF_SHIFT      2     //   min(1.25 x the start code's, the midpoint of fewest and most)): the
                                      //   start code's inner eye within about a quarter of its hits (the
                                      //   model's in-time codes: within 0.7-1.5 x the start code's, mistimed
                                      //   ones 2-8 x; 1/8 of ~2048 ones is ~256 hits, sigma ~16); the floor is
                                      //   3 sigma of a Poisson count of ~60 hits
`define LC_SCORE_GAP            3     // a run of "fewest" codes goes on across up to this many codes above the
                                      //   limit (one to three noisy codes do not split the flat region)
`define LC_THR_START            6'd32 // ERR code at the start of the threshold tracking
`define LC_LAT_RESET            6'd32
`define LC_TAP_RESET            6'd0
`define LC_ERR_RESET            6'd0
// PRBS checker
`define LC_CHK_DELAY_WORDS      2     // the checker's input runs this many words behind D (the idle_req
                                      //   synchroniser's depth), so that it holds before the words that
                                      //   the level shifters forced to zero reach it (T5)
`define LC_CONFIRM_WORDS        2     // clean words (self-synchronising check) before lock
`define LC_DROP_ERRS            12    // errors over two locked words that drop the lock
`endif
