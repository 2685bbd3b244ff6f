// Procedures of the link model on top of lm::Link: the SUM pulses for the CTLE codes, the SUM eye
// centre (the clock phase), and the long run that gives the statistical bathtub and the margins.
#pragma once
#include <string>
#include <vector>

#include "channel.h"
#include "link.h"
#include "prbs.h"

namespace lm {

// SUM pulses of the codes listed (the others are left empty), the fixture transfer computed once.
// dt = the pulse's own step (a quarter of the link's SUM step is used).
std::vector<SumPulse> make_pulses(const chan::Channel& ch, const chan::Fixture& fx, const Blocks& b, double ui,
                                  double dt, const std::vector<int>& codes);

// A source of TX symbols: PRBS31 from a fixed seed, or idle (0).
struct Tx {
    meas::PrbsGen gen{meas::kPrbs31, 0x5a5a5a5aULL & 0x7fffffffULL};
    bool idle = false;
    std::vector<int> sym;   // every symbol sent, by TX index
    int next() {
        const int s = idle ? 0 : (gen.next() ? 1 : -1);
        sym.push_back(s);
        return s;
    }
};

// Runs nbits of data on l (codes as they are) and returns the SUM eye centre in absolute time
// (TX bit start to the centre): the middle of the open run of phases (inner height > 0) around the
// tallest phase, else the tallest phase. height_mv: the inner height there.
double find_eye_centre(Link& l, Tx& tx, long nbits, double* height_mv = nullptr);

struct Margin {
    long bits = 0;               // bits folded
    double hmargin_ui = 0;       // full opening of the bathtub at 1e-12 (noise and RJ)
    double det_width_ui = 0;     // opening with no random terms
    double slope_mv_per_ps = 0;  // mean |dSUM/dt| at the SUM zero crossings
    double sigma_mv = 0;         // SUM noise used (block + input referred)
    double h0 = 0, h1 = 0, h2 = 0, hm1 = 0, offset = 0;   // V at the clock phase
    double height_mv = 0;        // inner eye height at the clock phase, no random terms
    double seconds = 0;          // wall time of the run
    double cpu_seconds = 0;      // CPU time of the run (this process)
    std::vector<double> t_ui, log_ber;   // bathtub: phase from the clock phase (UI), log10 BER
};
// Runs nbits of PRBS31 on l (codes fixed), folds them and computes the bathtub at 1e-12 with
// rj_s of random jitter.
Margin margin_run(Link& l, Tx& tx, long nbits, double rj_s);

}  // namespace lm
