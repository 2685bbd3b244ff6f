// Bit-by-bit link model of the receiver lane: the pulse at the summing node (SUM) for a CTLE
// code, the summing node in continuous time with the unclocked first-tap loop, the data and
// error decisions, and the statistical bathtub.
//
// Units inside: seconds and volts, except where a name says mV or ps (the block figures).
//
// Equations (the names are those of the block-figure directory, figures.txt):
//   symbol s_n in {-1, 0, +1}   (0 = TX electrical idle: both sides at the common mode)
//   x(t)   = sum_n s_n h(t - n UI)                  h = SUM response to one +1 symbol
//   y(t)   = C(x(t))   compression of the forward path (gm_summer), either
//            the table: sum_compress.csv, gm_summer's DC transfer (sum_mv against lin_mv, both from
//            their offsets) interpolated linearly between its points and held at its end values
//            beyond them; or, where a block directory has no table, the curve:
//            C(x) = Lc f(x / Lc), f(u) = u/(1+|u|^6)^(1/6), a smooth clip at +-Lc,
//            Lc = sum_lin_mv / 0.8814 (f(u)/u = 0.9 where the output is sum_lin_mv)
//   SUM(t) = y(t) + V_ofs - W d(t)
//   V_ofs  = sum_offset_mv + (ofs_code - 64) ofs_mv_per_code (+ a mismatch offset given on the
//            command line); ofs_code is 7 bits (0..127), sum_offset_mv the offset at the mid code 64;
//            equal to V_ofs0 + (ofs_code - 63.5) ofs_mv_per_code with the zero trim at 63.5
//   W      = tap_mv_code0 + tap_code tap_mv_per_code
//   d(t)   = the lim_amp decision sign(SUM) delayed: a step of shape e() at each SUM zero crossing
//            t_c, with its midpoint at t_c + latency(lat_code), 20-80 % time fb_rise_ps:
//            e(u) = (1 + tanh(u / tau)) / 2, tau = fb_rise / (2 atanh 0.6)
//   D_n    = SUM(n UI + C) + noise_n > 0
//            C = the clock phase (TX bit start to sampling instant), the SUM eye centre
//   E_n    = SUM(n UI + C + dE) + noise_n > thr(err_code) + delta(D_(n-1), err_code)   (the transistors' E:
//            the error path's block run, the design review of the training round, T1)
//            dE  = err_sample_offset_ps: where E (err_preamp + FF_E) samples SUM against D (lim_amp +
//                  FF_D) on the same clock, positive when later
//            thr = err_mv_code0 + err_code err_mv_per_code, the DC threshold line
//            delta(d, K) = E's switching level at SUM after a bit d (0 or 1) at ERR code K, less the
//                  line at K (err_path.csv: after0_mv - thr_mv, after1_mv - thr_mv), linear in K between
//                  the codes of the file and held beyond its first and last code
//            noise_n is the same draw for D_n and E_n (dE is far shorter than the noise's correlation time)
#pragma once
#include <complex>
#include <cstdint>
#include <random>
#include <string>
#include <vector>

#include "channel.h"

namespace lm {

// ---------------------------------------------------------------- block figures
// front_ac_c<K>.csv: f_hz,re,im of V(SUM diff)/V(pad diff).
struct FrontTable {
    std::vector<double> f, db, ph;   // Hz, dB, unwrapped phase (rad)
    double tail_db_per_dec = -20;     // slope used beyond the last point
    double tail_delay = 0;            // s: group delay used beyond the last point
    static FrontTable read(const std::string& path);   // throws std::runtime_error
    // Interpolated transfer: dB and phase linear in log f between points; below the first point
    // the first point's magnitude and phase; beyond the last point the magnitude falls at the
    // last decade's slope (at least 20 dB a decade) and the phase goes on at the last points'
    // group delay.
    std::complex<double> at(double f) const;
    double dc() const;   // the first point's magnitude, with the sign of its real part
};

struct Blocks {
    std::string dir;
    double ui_ps = 100, tap_mv_per_code = 0, tap_mv_code0 = 0, err_mv_per_code = 0, err_mv_code0 = 0,
           ofs_mv_per_code = 0, sum_offset_mv = 0, sum_noise_mv = 0, limamp_delay_ps = 0, fb_rise_ps = 0,
           sum_lin_mv = 0, err_sample_offset_ps = 0;
    std::vector<double> latency_ps;    // 64 codes
    // err_path.csv: E's switching level after a 0 and after a 1 less the threshold line, mV, at the
    // codes err_codes (rising); empty (only a Blocks built in memory): delta = 0
    std::vector<double> err_codes, err_delta0_mv, err_delta1_mv;
    double err_delta_mv(int code, int prev_d) const;   // delta(prev_d, code) of E's law (link.h, top)
    std::vector<FrontTable> front;     // 8 CTLE codes
    // sum_compress.csv (optional): lin_mv rising, sum_mv not falling; empty: the curve of sum_lin_mv
    std::vector<double> comp_lin_mv, comp_sum_mv;
    bool compression_table() const { return !comp_lin_mv.empty(); }
    double tap_mv(int code) const { return tap_mv_code0 + code * tap_mv_per_code; }
    double err_mv(int code) const { return err_mv_code0 + code * err_mv_per_code; }
    static constexpr int kOfsMid = 64;   // the offset trim's mid code (7 bits, 0..127)
    double ofs_mv(int code) const { return sum_offset_mv + (code - kOfsMid) * ofs_mv_per_code; }
};
// Reads DIR/figures.txt, DIR/latency.csv, DIR/front_ac_c0..7.csv, DIR/err_path.csv (rows
// err_code,thr_mv,after0_mv,after1_mv: at least one, codes 0..63 rising); every figure is required.
// DIR/sum_compress.csv, where it exists: rows lin_mv,sum_mv (at least 3; any order), lin_mv
// all different and sum_mv not falling as lin_mv rises, else an error (the table is not guessed at).
Blocks read_blocks(const std::string& dir);   // throws std::runtime_error
// Reads a compression table (the format of sum_compress.csv) into b.comp_lin_mv / comp_sum_mv, with
// the checks above; throws std::runtime_error.
void read_sum_compress(const std::string& path, Blocks& b);

// ---------------------------------------------------------------- the pulse at SUM
// h(t): SUM differential (V) for one +1 symbol (the TX at +vppd/2 open circuit for one UI, against
// the idle level), t from the 50 % point of the TX edge, sampled at dt.
struct SumPulse {
    double dt = 1e-12;
    std::vector<double> v;
    double t_peak = 0, peak = 0;
    double at(double t) const;   // linear interpolation, 0 outside
};


// ---------------------------------------------------------------- codes
struct Codes {
    int ctle = 3, tap = 0, lat = 32, err = 0, ofs = 64;   // ofs: 7 bits, reset at the mid code
    bool operator==(const Codes& o) const {
        return ctle == o.ctle && tap == o.tap && lat == o.lat && err == o.err && ofs == o.ofs;
    }
    bool operator!=(const Codes& o) const { return !(*this == o); }
};

// A decision as the lane makes it.
struct Decision {
    long n = 0;         // TX bit index
    int d = 0, e = 0;   // data (SUM > 0) and error (E's law, link.h top) samples, noise included
    double v = 0;       // V: noise-free SUM at the sampling instant
    double ve = 0;      // V: noise-free SUM at E's instant (the sampling instant + dE)
};

// ---------------------------------------------------------------- the summing node
struct LinkParams {
    double ui = 100e-12;
    int ppui = 32;               // SUM points a UI
    double noise_in_mv = 0.5;    // rms input noise at the pad (specification)
    double extra_offset_mv = 0;  // a mismatch offset added to V_ofs
    double glitch_s = -1;        // a SUM excursion across 0 shorter than this is ignored by lim_amp
                                 // (< 0: half of fb_rise_ps)
    bool compress = true;
    std::uint64_t seed = 1;
};

class Link {
public:
    // pulses[k]: the SUM pulse at CTLE code k (an empty pulse: code unavailable), sampled at any dt.
    Link(const Blocks& b, const std::vector<SumPulse>& pulses, const LinkParams& p);

    void set_codes(const Codes& c);
    const Codes& codes() const { return codes_; }
    void set_clock_phase(double c) { phase_ = c; }   // s from the TX bit start to the sample
    double clock_phase() const { return phase_; }

    // Push TX symbol n (n = bits_pushed()) and compute SUM over [n UI, (n+1) UI). Decisions whose
    // sampling instant falls in that span are appended to `out`.
    void step(int s, std::vector<Decision>& out);
    long bits_pushed() const { return n_; }
    // Noise-free SUM sample k (time k*dt); valid for the last ring_size() samples only.
    double sum_at(long k) const { return ring_[static_cast<std::size_t>(k) & ring_mask_]; }
    std::size_t ring_size() const { return ring_mask_ + 1; }
    double dt() const { return dt_; }
    int ppui() const { return P_; }
    double sigma_v() const { return sigma_; }             // V rms at SUM (block + input referred)
    double sigma_in_v() const { return sigma_in_; }       // input noise referred to SUM
    double input_gain() const { return in_gain_; }        // |front end| used to refer the input noise
    long crossings() const { return ncross_; }
    double slope_sum() const { return slope_sum_; }       // sum of |dSUM/dt| at the crossings (V/s)
    // pulse samples of the code in force: h(j UI + q dt)
    double pulse_at(int code, double t) const { return pulses_[code].at(t); }
    double pulse_peak_time(int code) const { return pulses_[code].t_peak; }
    int pulse_first_ui() const { return cur_ ? cur_->j0 : 0; }
    int pulse_len_ui() const { return cur_ ? cur_->len : 0; }
    double pulse_tail_v() const { return cur_ ? cur_->tail : 0; }
    double pulse_tail_fit_v() const { return cur_ ? cur_->tail_fit : 0; }

private:
    // The pulse over [j0, j0 + len) UI: the head (the first `groups` groups of 8 UI, at most 32 UI)
    // exactly at every SUM point, by tables of the 256 symbol patterns of each group; the rest (the
    // slow tail) once a bit at the start and at the end of the UI (linear in between), each group of
    // 8 UI of it a least-squares quadratic in the symbol's place i: sum_i s_i (c0 + c1 i + c2 i^2).
    struct Lut {
        int j0 = 0, len = 0, groups = 0, tgroups = 0;
        std::vector<float> t;       // [(g*256 + byte)*P + q]: a bit's 32 points of a group contiguous
        std::vector<double> gsum;   // [q]: sum over the head's groups of their 8 samples
        std::vector<double> tc;     // [(g*2 + e)*3 + m]: tail group g, e = 0 start, 1 end of the UI
        double tail_fit = 0;        // V: sum over the tail groups of the fit's largest |error|
        double tail = 0;            // V: sum of |h| left outside the window
    };
    const Blocks& b_;
    std::vector<SumPulse> pulses_;
    LinkParams p_;
    Codes codes_;
    std::vector<Lut> luts_;
    const Lut* cur_ = nullptr;
    double ui_, dt_;
    int P_;
    double phase_ = 0;
    // forward path
    static constexpr int kWords = 8;    // history of up to 512 symbols beyond j0
    std::uint64_t pos_[kWords] = {}, val_[kWords] = {};   // bit i (over words) = symbol n - j0 - i
    long n_ = 0;
    std::vector<int> hist_;              // last symbols (ring), for the direct sums
    // loop
    double w_ = 0, vofs_ = 0, lat_ = 0, thr_ = 0;
    double thr0_ = 0, thr1_ = 0;         // E's switching level after a 0 / after a 1 (V)
    double eoff_ = 0;                    // dE (s)
    int prev_d_ = 0;                     // the last decision D, for E's law
    inline double ring_interp(double t, long k, double t_now) const;
    double comp_l_ = 0;
    int dec_ = -1;                       // lim_amp's present decision
    double base_ = -1;                   // d(t) with every finished edge folded in
    struct Edge { double tmid; double delta; double tc; };
    std::vector<Edge> edges_;            // pending and running edges, in time order
    double last_cross_ = -1;
    double tau_ = 0, glitch_ = 0;
    std::vector<double> etab_;           // e(u) table over [-4 tau, 4 tau] (e(4 tau) = 0.9997: the rest is folded in at once)
    double etab_step_ = 0;
    std::vector<double> ctab_;           // compression: the curve f(u) over u in [-5, 5] (uniform); or
                                         // the table's sum (V) at ctab_x_
    std::vector<double> ctab_x_;         // the table's lin (V), rising; empty: the curve
    std::vector<std::uint32_t> cseg_;    // the table: the segment at the start of each of cseg_ cells
    double cseg_inv_ = 0;                // cells a volt of lin
    double clip_lo_ = 0, clip_hi_ = 0;   // V: the compression's output below and above its range
    std::vector<double> xbuf_;           // forward path x at the P points of a bit
    double wsum_[256][3];                // sum of i^m over the set bits i of a byte
    // ring of SUM samples
    std::vector<double> ring_;
    std::size_t ring_mask_ = 0;
    double prev_v_ = 0;
    // decisions
    long next_dec_ = 0;                  // next TX bit to decide
    std::mt19937_64 rng_;
    std::normal_distribution<double> nd_{0.0, 1.0};
    double sigma_ = 0, sigma_in_ = 0, in_gain_ = 0;
    long ncross_ = 0;
    double slope_sum_ = 0;

    void build_lut(int code);
    inline double edge_shape(double u) const;
    inline double compress(double x) const;
    inline double d_at(double t);
};

// ---------------------------------------------------------------- eye statistics
// Noise-free SUM of each bit at 2 P phases around the clock phase (from C - UI to C + UI),
// folded against the bit's symbol: margin m = s_n SUM. Keeps a histogram of m near zero for the
// statistical bathtub, the smallest m per phase, and the regression sums for h0, h1, h2, h-1.
class EyeStats {
public:
    EyeStats(const Link& l, double m_cap);   // m_cap: V, histogram range +-m_cap
    // After each Link::step: fold every bit whose 2-UI window has been computed.
    void update(const Link& l, const std::vector<int>& symbols);   // symbols[n] = s_n of all pushed bits
    long bits() const { return bits_; }
    int phases() const { return 2 * P_; }
    double phase_time(int i) const;          // s relative to the clock phase
    double min_margin(int i) const { return minm_[i]; }
    double inner_height(int i) const { return min1_[i] - max0_[i]; }
    // log10 BER per phase with Gaussian noise sigma (V) at SUM, and RJ sigma_t (s) convolved.
    std::vector<double> log_ber(double sigma_v, double sigma_t, std::vector<double>& t_out) const;
    double h(int k) const;                   // V: regression at the clock phase, k = -1, 0, 1, 2
    double offset() const;                   // V: mean SUM at the clock phase
private:
    int P_;
    double dt_, ui_, phase_, frac_;          // phase_time(i) = (i - P) dt - frac
    long k0_;                                // grid index offset: phase i of bit n is sample n P + k0 + i - P
    double m_cap_, bin_;
    int nbins_;
    std::vector<std::uint32_t> hist_;        // [i * nbins + b]
    std::vector<std::uint32_t> below_;       // m < -m_cap per phase
    std::vector<double> minm_, min1_, max0_;
    long bits_ = 0, next_ = 0;
    double ata_[5][5] = {}, atb_[5] = {};   // least squares: v = c + h0 s_n + h1 s_n-1 + h2 s_n-2 + h-1 s_n+1
    mutable bool solved_ = false;
    mutable double x_[5] = {};
    void solve() const;
};

// Width (s) of the contiguous run around t = 0 where f(t) < level (linear interpolation at the
// ends); 0 if f(0) >= level.
double run_width(const std::vector<double>& t, const std::vector<double>& f, double level);

}  // namespace lm
