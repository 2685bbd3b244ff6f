// Default windows and counts of lane_ctrl and its parts: the one set used everywhere (every module
// of rtl/ takes its parameters' defaults from here, and the link model uses them unchanged).
// "Words" are CLKW cycles of 32 bits (312.5 MHz at 10 Gb/s). Every count must be below 65536.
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
// SS-LMS and the latency scan
`define LC_LMS_SHIFT            3     // step = 2^-3 code per sign-sign update
`define LC_LMS_COARSE_SHIFT     1     // step 2^-1 code in the first LMS_COARSE_WORDS of each LMS run
`define LC_LMS_COARSE_WORDS     32    // (gear shift: fast pull-in after a latency change, then fine)
`define LC_LMS_FIRST_WORDS      512   // LMS at latency code 0
`define LC_LMS_STEP_WORDS       96    // LMS at each further latency code (tap carried on)
`define LC_LMS_FINAL_WORDS      512   // LMS at the chosen latency code
`define LC_LMS_MEAN_SHIFT       5     // each LMS run ends with tap and threshold at their means over its
                                      //   last 2^5 = 32 words (within the fine-step part of a run)
`define LC_SCORE_WORDS          1024  // score window per latency code (tap frozen; 4096 E samples, ~2048 ones)
`define LC_SCORE_TOL            24    // a code is "fewest" when its hits are within max(SCORE_TOL,
`define LC_SCORE_TOL_SHIFT      1     //   fewest >> SCORE_TOL_SHIFT, (most - fewest) >> SCORE_SPAN_SHIFT) of the
`define LC_SCORE_SPAN_SHIFT     3     //   fewest: at least 3 sigma of a Poisson count at the fewest's level,
                                      //   whatever that level, and at least an eighth of the scan's spread (the
                                      //   score dips where the feedback settles just before the sample, at the
                                      //   late end of the codes in time; mistimed codes have many times the hits)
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
