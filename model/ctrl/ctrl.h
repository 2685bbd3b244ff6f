// The link model's drive of the Verilated lane_ctrl (rtl/lane_ctrl.sv), through its ports only,
// and the training run: reset, offset calibration at every CTLE code with the TX idle, WAIT_SIGNAL,
// tap and latency training on PRBS31, the live-signal check (SIG_CHECK), MISSION.
#pragma once
#include <cstdint>
#include <memory>
#include <string>
#include <vector>

#include "analysis.h"
#include "link.h"

class Vlane_ctrl;
class VerilatedContext;

namespace lm {

// Register addresses and state codes (doc/registers.md).
enum Reg : int { kCtrl = 0x00, kStatus = 0x01, kFlags = 0x02, kCtle10 = 0x03, kCtle5 = 0x04, kScore = 0x11,
                 kRun = 0x12, kSsel = 0x13, kSval = 0x14,
                 kThr = 0x15, kTrainWordsL = 0x17, kTrainWordsH = 0x18, kId = 0x3f };
enum State : int { kReset = 0, kWaitBias = 1, kOffsetCal = 2, kWaitSignal = 3, kTapTrain = 4, kMission = 5,
                   kIdle = 6, kWake = 7, kSigCheck = 8 };
const char* state_name(int s);

class Ctrl {
public:
    Ctrl();
    ~Ctrl();
    void reset(int words = 4);                 // rst_n low for `words` word clocks, then high
    void word(std::uint32_t din, unsigned ein);   // one CLKW cycle with these D and E words
    void reg_write(int addr, unsigned data);   // one CLKW cycle with the write (din, ein = 0)
    unsigned reg_read(int addr);               // combinational read
    Codes codes() const;
    int state() const;
    bool mission() const;
    unsigned flags() const;
    long words() const { return words_; }
private:
    std::unique_ptr<VerilatedContext> ctx_;
    std::unique_ptr<Vlane_ctrl> m_;
    long words_ = 0;
    void clock();
};

struct TrainRow {
    long word;
    Codes c;
    unsigned score;
    int state;
};

struct TrainResult {
    bool mission = false;
    Codes codes;
    long words = 0, bits = 0;        // word clocks and TX bits of the training run
    unsigned flags = 0, score = 0;
    double phase = 0;                // clock phase used (s)
    double phase_moved = 0;          // s: the eye centre after the last training minus the phase trained at
    int passes = 0;                  // trainings run to settle the clock phase
    double seconds = 0;
    std::vector<TrainRow> trace;
    std::vector<unsigned> lat_scores;   // score of each latency code (registers SSEL/SVAL), read at the end
};

struct TrainOptions {
    int ctle = -1;                   // >= 0: written to the CTLE register (else its reset value)
    long max_words = 200000;
    int max_passes = 3;              // retrain while the eye centre moves more than a SUM step
    long centre_bits = 4000;         // bits of the eye-centre runs
};

// Train on a fresh link (built by `make`) with the Verilated lane_ctrl. The clock phase starts at
// the eye centre found with the reset codes and is re-centred after each training.
TrainResult train(const Blocks& b, const std::vector<SumPulse>& pulses, const LinkParams& lp,
                  const TrainOptions& o);
// Train, then leave the trained link `out` running PRBS31 (for the margin run).
TrainResult train_link(const Blocks& b, const std::vector<SumPulse>& pulses, const LinkParams& lp,
                       const TrainOptions& o, std::unique_ptr<Link>& out, Tx& tx);

}  // namespace lm
