// Eye and pulse measurements of a waveform against the bits that were transmitted:
// alignment by correlation, the folded inner eye per phase, a least-squares pulse estimate,
// and where a clock edge falls between the crossings of a data signal.
#pragma once
#include <string>
#include <vector>

#include "wave.h"

namespace meas {

// The TX bits file: one line per transmitted bit, `index bit t_start_seconds`; blank lines and
// lines starting with `#` are skipped, as is a first line with no number in it (a header).
struct TxBits {
    std::vector<int> bit;        // 0/1, by index from 0
    std::vector<double> t;       // start time of each bit, s
    double t0 = 0;               // start of bit 0
    double ui_fit = 0;           // mean spacing of the start times
    double max_dev(double ui) const;   // largest |t[k] - (t0 + k*ui)|
};
TxBits read_tx_bits(const std::string& path);   // throws std::runtime_error

struct EyeOptions {
    double ui = 100e-12;
    int phases = 128;            // phases per UI (>= 64)
    double max_delay_ui = 400;   // longest flight searched by the correlation
    int min_bits = 16;           // fewest aligned bits for any figure
    double fit_delay = -1;       // s: if >= 0, the pulse regression (offset, h0, h1, h2, hm1) at this
                                 // delay after each bit's start instead of at the best phase
};

struct EyeResult {
    long bits = 0;               // bits whose best-phase sample lies in the window
    double delay = 0;            // s: TX bit start -> centre of its fold at the waveform
    double pulse_peak = 0;       // V: largest correlation of waveform and symbols (pulse estimate)
    double pulse_trough = 0;     // V: most negative one (larger in size than the peak: polarity inverted)
    std::vector<double> height;  // V: inner eye height per phase, phase q at delay + (q/P - 1/2) UI
    int best = 0;                // phase of the largest inner height
    double height_best = 0;      // V
    double width_ui = 0;         // UI over which the inner height is > 0 around the best phase
    double centre = 0;           // s: TX bit start -> eye centre (middle of the open run, else best phase)
    double centre_mod_ui = 0;    // s: absolute time of the eye centre, mod UI
    double centre_abs_first = 0; // s: absolute time of the eye centre of the first bit in the window
    long first_bit = -1;         // TX index of that bit
    double mean1 = 0, mean0 = 0; // V: mean '1' and '0' samples at the best phase
    double offset = 0;           // V: regression constant
    double h0 = 0, h1 = 0, h2 = 0, hm1 = 0;   // V per +/-1 symbol at the best phase (or at fit_delay)
    double fit_delay = 0;        // s: TX bit start -> where the regression sampled
};

// Eye of waveform column c of w (a differential signal) against tx over [w0, w1].
// Returns false, with the reason in `why`, if too few bits fall in the window.
bool measure_eye(const Wave& w, std::size_t c, const TxBits& tx, double w0, double w1,
                 const EyeOptions& opt, EyeResult& r, std::string& why);

// Where the rising crossings of a clock fall between the crossings of a data signal (both given
// as crossing lists): for each clock edge in [w0, w1] with a data crossing before and after it.
struct SamplePosition {
    long edges = 0;
    double from_prev_min = 0;    // s: shortest time from the previous data crossing to the edge
    double to_next_min = 0;      // s: shortest time from the edge to the next data crossing
    double pos_mean_ui = 0;      // mean of ((edge - previous crossing) mod UI) / UI
};
bool sample_position(const std::vector<Crossing>& data, const std::vector<Crossing>& clock, double ui,
                     double w0, double w1, SamplePosition& r);

// Solve A x = b (n x n, row-major) by Gaussian elimination with partial pivoting; false if singular.
bool solve_linear(std::vector<double> a, std::vector<double> b, int n, std::vector<double>& x);

}  // namespace meas
