// link_model: the bit-by-bit link model of the receiver lane, trained by the Verilated lane_ctrl.
//
//   link_model --blocks DIR [--ctle K] [--bits N] [--trace CSV] [--bathtub CSV] [--ppui P]
//              [--ctle-5g K|best] [--no-5g] [--no-reach] [--reach-bits N] [--offset-mv X] [--seed S]
//              [--tx-bits FILE [--settle-ui N] [--from S] [--to S] [--phases P] [--max-delay-ui N]]
//              [--tapoff-bits FILE --tapoff-settle-ui N] [--long-bits FILE --long-from S [--long-to S]]
//              [--best-sweep]
//   link_model --choose SLOW_DIR TYP_DIR FAST_DIR [--bits N] [--ppui P]
//
// DIR is a block-figure directory (figures.txt, latency.csv, front_ac_c0..7.csv). The channel is
// the project's backplane (16 dB at 5 GHz) in the bench fixture (TX 50 ohm a side, 25 ps edges,
// 800 mVppd, 100 nF AC caps, 200 fF pad).
//   1. Training at 10 Gb/s: reset, offset calibration with the TX idle, WAIT_SIGNAL, tap and
//      latency training on PRBS31, MISSION; the clock samples at the SUM eye centre, found again
//      after each training until it stays within one SUM step.
//   2. Margin at 10 Gb/s: --bits of PRBS31 (default 200000) at the trained codes, noise-free SUM at
//      every phase, statistical bathtub at 1e-12 with the SUM noise (block noise and 0.5 mV rms
//      at the pad referred to SUM by the front end's largest gain up to Nyquist) and 1 ps rms RJ.
//   3. Margin at 5 Gb/s: UI 200 ps, tap code 0, RJ 2 ps; the CTLE code of lane_ctrl's 5 Gb/s
//      register after reset (half-speed mode takes its code from it), or --ctle-5g K, or the
//      best of the 8 with --ctle-5g best.
//   4. Reach: the channel's loss at 5 GHz (chan::fit_loss) at which the 10 Gb/s margin, trained
//      again at each loss, falls to 0.25 UI (bracket by 4 dB, then bisection to 0.25 dB).
//   5. --tx-bits: SUM eye height on that TX bit sequence at the trained codes, measured by
//      meas::measure_eye over the window that lane_measure uses with the same options.
//   5a. After training, E at full rate on the trained link (PRBS31, noise on, 40000 bits a point after
//      2000 of settling): E's hit rate among the ones after a 1 and after a 0 at the trained codes,
//      and the sign-sign LMS gradient as lane_ctrl forms it (sum over the ones, d_k = 1, of
//      sign(e_k) d_(k-1), d and e as +-1, per one; what the lane bench's e_stats() computes on the
//      transistors) at the trained tap and at tap -4 and +4, the other codes as trained, and where it
//      crosses zero (linear between the points).
//   6. --tapoff-bits: the same on another TX bit sequence with the tap code 0 (the other codes as
//      trained) from --tapoff-settle-ui UI after its first bit to its end: figures eye_tapoff_*,
//      h1 at the eye's best phase and eye_tapoff_fit_delay_ps, where that is after each bit's start
//      (the lane script fits the transistors' h1 at the same delay: the design review of the
//      training round, T2).
//   7. --long-bits: the same at the trained codes on a third TX bit sequence (the trained front-end
//      run's bits, whose tail is a PRBS31 stretch with long runs) over [--long-from, --long-to]
//      (absolute times of SUM, as lane_measure's --from and --to): figures eye_long_* (height,
//      width, h1, cursor), the model's side of the agreement on long runs (the design review of
//      the training round, T4).
//   8. --best-sweep (T3): beside the trained 10 Gb/s margin, the best margin of a sweep of the tap
//      and LAT codes (the other codes as trained), the gap and the trained latency in ps (the loop
//      table), on the project's channel and on it scaled to 12 and 20 dB at 5 GHz (trained again on
//      each): figures margin_trained_ui_16db, margin_best_ui_16db, margin_gap_ui_16db,
//      lat_trained_ps_16db (and _12db, _20db); see best_sweep().
// --choose: the mission CTLE code (the architecture, section Budgets, row "summing node"): among
// the codes whose h1 with the tap off (pulse at its peak + 1 UI) is at least 8 tap codes and at
// most 1/1.5 of the tap's range (tap code 63) at all three corners, and whose tap trained at slow
// is at least 8 codes, the one with the widest 10 Gb/s margin at the slow corner with tap and
// latency trained. If no code meets that: of the codes whose h1 is within that window at every
// corner, the one whose tap trained at slow is largest (nearest to in use); if none is, the widest
// slow margin among the codes with 0 < h1 within the tap's range at every corner; either printed
// as such (the tap is then not in use everywhere).
// The 5 Gb/s register's code: the widest 5 Gb/s margin at slow (tap dumped) of the 8.
// Prints `name = number` lines and `# ...` comments. Exit 0: all figures printed; 1: usage;
// 2: unreadable input; 3: a figure could not be computed (training did not reach MISSION...).
#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <unistd.h>

#include "analysis.h"
#include "channel.h"
#include "ctrl.h"
#include "eye.h"
#include "link.h"
#include "wave.h"

using namespace lm;

namespace {

void usage() {
    std::fprintf(stderr,
                 "usage: link_model --blocks DIR [--ctle K] [--bits N] [--trace CSV] [--bathtub CSV] [--ppui P]\n"
                 "                  [--ctle-5g K|best] [--no-5g] [--no-reach] [--reach-bits N] [--offset-mv X] [--seed S]\n"
                 "                  [--tx-bits FILE [--settle-ui N] [--from S] [--to S] [--phases P] [--max-delay-ui N]]\n"
                 "                  [--tapoff-bits FILE --tapoff-settle-ui N] [--long-bits FILE --long-from S [--long-to S]]\n"
                 "                  [--best-sweep]\n"
                 "       link_model --choose SLOW_DIR TYP_DIR FAST_DIR [--bits N] [--ppui P]\n");
}

void fig(const char* name, double v) { std::printf("%s = %.6g\n", name, v); }
void figi(const char* name, long v) { std::printf("%s = %ld\n", name, v); }
void fig(const std::string& name, double v) { fig(name.c_str(), v); }

// Which compression of the summing node the model uses for a block directory (a comment line).
void print_compression(const Blocks& b, const char* corner) {
    const std::string at = corner ? std::string(" (") + corner + ")" : "";
    if (b.compression_table())
        std::printf("# sum_compression%s = table: %s/sum_compress.csv, %zu points, lin %.1f .. %.1f mV, SUM %.1f .. %.1f mV\n",
                    at.c_str(), b.dir.c_str(), b.comp_lin_mv.size(), b.comp_lin_mv.front(), b.comp_lin_mv.back(),
                    b.comp_sum_mv.front(), b.comp_sum_mv.back());
    else
        std::printf("# sum_compression%s = curve: u/(1+|u|^6)^(1/6) of sum_lin_mv %.4g (%s has no sum_compress.csv)\n",
                    at.c_str(), b.sum_lin_mv, b.dir.c_str());
}

double num(const std::string& opt, const std::string& s) {
    char* end = nullptr;
    const double v = std::strtod(s.c_str(), &end);
    if (end == s.c_str() || *end != '\0' || !std::isfinite(v))
        throw std::invalid_argument("cannot parse " + opt + " value `" + s + "`");
    return v;
}

struct Opts {
    std::string blocks, trace, bathtub, tx_bits, tapoff_bits, long_bits;
    std::vector<std::string> choose;
    int ctle = -1, ctle5 = -1, ppui = 32, phases = 128;
    long bits = 200000, reach_bits = 100000;
    bool do5g = true, reach = true;
    double offset_mv = 0, settle_ui = 0, from = -INFINITY, to = INFINITY, max_delay_ui = 400, tapoff_settle_ui = 0;
    double long_from = -INFINITY, long_to = INFINITY;
    unsigned long seed = 1;
    bool best_sweep = false;   // --best-sweep (T3)
};

LinkParams params(const Opts& o, double ui) {
    LinkParams lp;
    lp.ui = ui;
    lp.ppui = o.ppui;
    lp.extra_offset_mv = o.offset_mv;
    lp.seed = o.seed;
    return lp;
}

// Trained margin at 10 Gb/s on a channel: returns the margin run, fills the training result.
Margin trained_margin(const Blocks& b, const chan::Channel& ch, const chan::Fixture& fx, const Opts& o, long bits,
                      int ctle, TrainResult& tr, std::unique_ptr<Link>& l, Tx& tx) {
    const double ui = 100e-12;
    auto pulses = make_pulses(ch, fx, b, ui, ui / (4 * o.ppui), {ctle});
    TrainOptions to;
    to.ctle = o.ctle;   // the register is written only when the option was given
    tr = train_link(b, pulses, params(o, ui), to, l, tx);
    if (!tr.mission) throw std::runtime_error("training did not reach MISSION in " + std::to_string(tr.words) + " words");
    return margin_run(*l, tx, bits, 0.01 * ui);
}

int ctle_in_force(const Opts& o) {
    if (o.ctle >= 0) return o.ctle;
    Ctrl c;
    c.reset();
    return c.codes().ctle;
}

// The 5 Gb/s CTLE code in force: --ctle-5g K, else lane_ctrl's 5 Gb/s CTLE register after reset
// (half-speed mode takes its CTLE code from that register); -2 (--ctle-5g best) asks for the best of 8.
int ctle5_in_force(const Opts& o) {
    if (o.ctle5 >= 0 || o.ctle5 == -2) return o.ctle5;
    Ctrl c;
    c.reset();
    return static_cast<int>(c.reg_read(kCtle5) & 7u);
}

// 5 Gb/s margin at one CTLE code: tap code 0, the other codes as trained at 10 Gb/s.
Margin margin_5g(const Blocks& b, const chan::Channel& ch, const chan::Fixture& fx, const Opts& o, const Codes& tr,
                 int ctle, long bits) {
    const double ui = 200e-12;
    auto pulses = make_pulses(ch, fx, b, ui, ui / (4 * o.ppui), {ctle});
    Link l(b, pulses, params(o, ui));
    Codes c = tr;
    c.ctle = ctle;
    c.tap = 0;
    l.set_codes(c);
    l.set_clock_phase(pulses[ctle].t_peak);
    Tx tx;
    l.set_clock_phase(find_eye_centre(l, tx, 4000));
    l.set_clock_phase(find_eye_centre(l, tx, 4000));
    return margin_run(l, tx, bits, 0.01 * ui);
}

// E at full rate on the link l (set to the codes c): hits among the ones after a 1 / a 0 and the LMS
// gradient, sum of sign(e_k) d_(k-1) over the ones (d_k = 1), d and e as +-1, per one.
struct EStats {
    long ones1 = 0, ones0 = 0, hits1 = 0, hits0 = 0;
    double grad = NAN;
};
EStats e_stats(Link& l, Tx& tx, const Codes& c, long settle, long bits) {
    l.set_codes(c);
    std::vector<Decision> dec;
    for (long i = 0; i < settle; ++i) l.step(tx.next(), dec);
    dec.clear();
    for (long i = 0; i < bits; ++i) l.step(tx.next(), dec);
    EStats s;
    long g = 0;
    for (std::size_t i = 1; i < dec.size(); ++i) {
        if (!dec[i].d) continue;
        const int p = dec[i - 1].d;
        (p ? s.ones1 : s.ones0) += 1;
        (p ? s.hits1 : s.hits0) += dec[i].e;
        g += (2 * dec[i].e - 1) * (2 * p - 1);
    }
    const long ones = s.ones1 + s.ones0;
    if (ones) s.grad = static_cast<double>(g) / ones;
    return s;
}

void write_bathtub(std::FILE* f, double gbps, const Margin& m) {
    std::fprintf(f, "# rate_gbps %.0f: t_ui (from the clock phase), log10 BER (noise and RJ)\n", gbps);
    for (std::size_t i = 0; i < m.t_ui.size(); i += 4) std::fprintf(f, "%.0f,%.5f,%.4f\n", gbps, m.t_ui[i], m.log_ber[i]);
    std::fprintf(f, "\n\n");
}

// SUM of the model on a TX bits file (codes c, no noise), measured like the lane's SUM over
// [first bit + settle_ui, to]; figures named with the prefix (eye_ or eye_tapoff_).
int eye_on_bits(const Blocks& b, const chan::Channel& ch, const chan::Fixture& fx, const Opts& o, const Codes& c,
                const std::string& bits_file, double settle_ui, double from, double to, const std::string& pre) {
    const double ui = 100e-12;
    meas::TxBits tb = meas::read_tx_bits(bits_file);
    if (tb.bit.size() < 32) throw std::runtime_error(bits_file + ": fewer than 32 bits");
    if (tb.max_dev(ui) > 1e-12)
        std::printf("# warning: TX bit start times stray %.3g ps from a uniform grid\n", tb.max_dev(ui) * 1e12);
    auto pulses = make_pulses(ch, fx, b, ui, ui / (4 * o.ppui), {c.ctle});
    Link l(b, pulses, params(o, ui));
    l.set_codes(c);
    std::vector<Decision> dec;
    const long n = static_cast<long>(tb.bit.size()) + 4;   // the TX holds its last bit after the end
    const std::string path = "/tmp/link_model_sum_" + std::to_string(static_cast<long>(getpid())) + ".dat";
    std::FILE* f = std::fopen(path.c_str(), "w");
    if (!f) throw std::runtime_error("cannot write " + path);
    std::fprintf(f, "time sum\n");
    for (long i = 0; i < n; ++i) {
        const int bit = tb.bit[std::min<long>(i, static_cast<long>(tb.bit.size()) - 1)];
        l.step(bit ? 1 : -1, dec);
        dec.clear();
        for (int q = 0; q < l.ppui(); ++q) {
            const long k = i * l.ppui() + q;
            std::fprintf(f, "%.9e %.7e\n", tb.t0 + k * l.dt(), l.sum_at(k));
        }
    }
    std::fclose(f);
    meas::Wave w = meas::Wave::read(path);
    std::remove(path.c_str());
    const double t_from = std::max(from, w.t_begin());
    const double t_to = std::min(to, w.t_end());
    const double a_from = std::max(t_from, tb.t0 + settle_ui * ui);
    meas::EyeOptions eo;
    eo.ui = ui;
    eo.phases = o.phases;
    eo.max_delay_ui = o.max_delay_ui;
    meas::EyeResult er;
    std::string why;
    std::printf("# model SUM on %s: %zu bits from %.4g ns, window %.4g .. %.4g ns (settle %g UI)\n", bits_file.c_str(),
                tb.bit.size(), tb.t0 * 1e9, a_from * 1e9, t_to * 1e9, settle_ui);
    if (!meas::measure_eye(w, 0, tb, a_from, t_to, eo, er, why)) {
        std::printf("# model SUM eye not measured: %s\n", why.c_str());
        return 3;
    }
    fig(pre + "height_mv", er.height_best * 1e3);
    fig(pre + "width_ui", er.width_ui);
    figi((pre + "bits").c_str(), er.bits);
    fig(pre + "sum_cursor_mv", 2 * er.h0 * 1e3);
    fig(pre + "h1_mv", er.h1 * 1e3);
    fig(pre + "fit_delay_ps", er.fit_delay * 1e12);
    return 0;
}

// ---- T3: the trained margin beside the best of a sweep of tap and latency (--best-sweep)
// The design review of the training round, T3: training must find the tap and latency codes that
// give the widest horizontal opening. Each point of the sweep is a fresh link at the trained codes
// but its tap and LAT codes (CTLE, ERR and OFS as trained), the same PRBS31 bits from the same
// start (kSweepSettle bits run first, not folded), and its margin is the widest bathtub opening at
// 1e-12 within +-1 UI of the trained clock phase (the clock placed at that opening's centre, as the
// bench places it at the eye's). A coarse grid every kSweepCoarseStep codes of tap and latency at
// kSweepCoarseBits; a fine grid of +-kSweepFineHalf codes around each of the kSweepSeeds best coarse
// points at kSweepFineBits; then the trained codes and the kSweepFinal best fine points again at
// --bits (the figures: the short runs only rank, and the final run takes out the favour that a
// short run gets from being the largest of many). gap = best - trained (>= 0: the trained point is
// one of those compared). Long PRBS31 runs close the eye more the longer the run (the margin
// still falls from 2e5 to 1e6 bits on a 20 dB channel), so the figures hold for --bits only.
constexpr int kSweepCoarseStep = 4;       // 16 x 16 codes: the margin's ridge over latency is ~10 codes wide
constexpr long kSweepCoarseBits = 8000;   // ranks the regions (the worst 10-bit patterns of PRBS31 come by ~2000)
constexpr int kSweepSeeds = 3;            // the fine grid around the 3 best coarse points: short runs rank the
                                          //   ridge's flat top loosely (long PRBS31 runs are missing)
constexpr int kSweepFineHalf = 1;
constexpr long kSweepFineBits = 20000;
constexpr int kSweepFinal = 3;
constexpr long kSweepSettle = 600;        // past the pulse window and the loop's start

// Widest run of log10 BER below -12 anywhere in the bathtub (UI), ends interpolated.
double widest_opening_ui(const Margin& m) {
    const auto& t = m.t_ui;
    const auto& f = m.log_ber;
    const double lv = -12.0;
    double best = 0;
    for (std::size_t a = 0; a < t.size();) {
        if (!(f[a] < lv)) {
            ++a;
            continue;
        }
        std::size_t b = a;
        while (b + 1 < t.size() && f[b + 1] < lv) ++b;
        double ta = t[a], tb = t[b];
        if (a > 0) ta = t[a - 1] + (t[a] - t[a - 1]) * (f[a - 1] - lv) / (f[a - 1] - f[a]);
        if (b + 1 < t.size()) tb = t[b] + (t[b + 1] - t[b]) * (lv - f[b]) / (f[b + 1] - f[b]);
        best = std::max(best, tb - ta);
        a = b + 1;
    }
    return best;
}

double sweep_point(const Blocks& b, const std::vector<SumPulse>& pulses, const Opts& o, Codes c, int tap, int lat,
                   double phase, long bits) {
    const double ui = 100e-12;
    Link l(b, pulses, params(o, ui));
    c.tap = tap;
    c.lat = lat;
    l.set_codes(c);
    l.set_clock_phase(phase);
    Tx tx;
    std::vector<Decision> dec;
    for (long i = 0; i < kSweepSettle; ++i) {
        l.step(tx.next(), dec);
        dec.clear();
    }
    return widest_opening_ui(margin_run(l, tx, bits, 0.01 * ui));
}

// One channel: train on it (or take the training given), sweep, print the figures with the suffix.
void best_sweep(const Blocks& b, const chan::Channel& cc, const chan::Fixture& fx, const Opts& o, int ctle,
                const std::string& sfx, const TrainResult* given, double given_phase) {
    const double ui = 100e-12;
    const std::clock_t c0 = std::clock();
    TrainResult tr;
    double phase = given_phase;
    if (given) {
        tr = *given;
    } else {
        std::unique_ptr<Link> l;
        Tx tx;
        trained_margin(b, cc, fx, o, kSweepFineBits, ctle, tr, l, tx);
        phase = l->clock_phase();
    }
    auto pulses = make_pulses(cc, fx, b, ui, ui / (4 * o.ppui), {tr.codes.ctle});
    struct Pt { int tap, lat; double m; };
    auto by_m = [](const Pt& x, const Pt& y) { return x.m > y.m; };
    std::vector<Pt> coarse, pts;
    for (int tap = 0; tap < 64; tap += kSweepCoarseStep)
        for (int lat = 0; lat < 64; lat += kSweepCoarseStep)
            coarse.push_back({tap, lat, sweep_point(b, pulses, o, tr.codes, tap, lat, phase, kSweepCoarseBits)});
    std::sort(coarse.begin(), coarse.end(), by_m);
    const Pt cb = coarse.front();
    std::vector<char> seen(64 * 64, 0);
    for (int k = 0; k < kSweepSeeds && k < static_cast<int>(coarse.size()); ++k) {
        const int r = kSweepFineHalf;
        for (int tap = std::max(0, coarse[k].tap - r); tap <= std::min(63, coarse[k].tap + r); ++tap)
            for (int lat = std::max(0, coarse[k].lat - r); lat <= std::min(63, coarse[k].lat + r); ++lat) {
                if (seen[tap * 64 + lat]) continue;
                seen[tap * 64 + lat] = 1;
                pts.push_back({tap, lat, sweep_point(b, pulses, o, tr.codes, tap, lat, phase, kSweepFineBits)});
            }
    }
    std::sort(pts.begin(), pts.end(), by_m);
    const double mt = sweep_point(b, pulses, o, tr.codes, tr.codes.tap, tr.codes.lat, phase, o.bits);
    Pt best{tr.codes.tap, tr.codes.lat, mt};
    for (int i = 0; i < kSweepFinal && i < static_cast<int>(pts.size()); ++i) {
        if (pts[i].tap == tr.codes.tap && pts[i].lat == tr.codes.lat) continue;
        const double m = sweep_point(b, pulses, o, tr.codes, pts[i].tap, pts[i].lat, phase, o.bits);
        if (m > best.m) best = {pts[i].tap, pts[i].lat, m};
    }
    const double cpu = static_cast<double>(std::clock() - c0) / CLOCKS_PER_SEC;
    std::printf("# best sweep, %s (%.2f dB at 5 GHz): trained tap %d lat %d (%.1f ps) err %d, margin %.4f UI; best tap %d"
                " lat %d (%.1f ps), margin %.4f UI; coarse best tap %d lat %d; %ld / %ld / %ld bits; flags 0x%02x; %.1f CPU-s\n",
                sfx.c_str(), cc.loss_db(5e9), tr.codes.tap, tr.codes.lat, b.latency_ps[tr.codes.lat], tr.codes.err, mt,
                best.tap, best.lat, b.latency_ps[best.lat], best.m, cb.tap, cb.lat, kSweepCoarseBits, kSweepFineBits,
                o.bits, tr.flags, cpu);
    std::printf("# best sweep, %s: latency score per LAT code:", sfx.c_str());
    for (unsigned v : tr.lat_scores) std::printf(" %u", v);
    std::printf("\n");
    fig("margin_trained_ui_" + sfx, mt);
    fig("margin_best_ui_" + sfx, best.m);
    fig("margin_gap_ui_" + sfx, best.m - mt);
    fig("lat_trained_ps_" + sfx, b.latency_ps[tr.codes.lat]);
    fig("lat_best_ps_" + sfx, b.latency_ps[best.lat]);
    figi(("tap_trained_" + sfx).c_str(), tr.codes.tap);
    figi(("tap_best_" + sfx).c_str(), best.tap);
    fig("best_sweep_cpu_s_" + sfx, cpu);
}

}  // namespace

int main(int argc, char** argv) {
    Opts o;
    try {
        for (int i = 1; i < argc; ++i) {
            const std::string a = argv[i];
            auto val = [&]() -> std::string {
                if (i + 1 >= argc) throw std::invalid_argument(a + " needs a value");
                return argv[++i];
            };
            if (a == "--blocks") o.blocks = val();
            else if (a == "--choose") {
                for (int k = 0; k < 3; ++k) o.choose.push_back(val());
            } else if (a == "--ctle") o.ctle = static_cast<int>(num(a, val()));
            else if (a == "--ctle-5g") {
                const std::string v = val();
                o.ctle5 = (v == "best") ? -2 : static_cast<int>(num(a, v));
            }
            else if (a == "--bits") o.bits = static_cast<long>(num(a, val()));
            else if (a == "--reach-bits") o.reach_bits = static_cast<long>(num(a, val()));
            else if (a == "--ppui") o.ppui = static_cast<int>(num(a, val()));
            else if (a == "--trace") o.trace = val();
            else if (a == "--bathtub") o.bathtub = val();
            else if (a == "--no-5g") o.do5g = false;
            else if (a == "--no-reach") o.reach = false;
            else if (a == "--offset-mv") o.offset_mv = num(a, val());
            else if (a == "--seed") o.seed = static_cast<unsigned long>(num(a, val()));
            else if (a == "--tx-bits") o.tx_bits = val();
            else if (a == "--settle-ui") o.settle_ui = num(a, val());
            else if (a == "--from") o.from = num(a, val());
            else if (a == "--to") o.to = num(a, val());
            else if (a == "--phases") o.phases = static_cast<int>(num(a, val()));
            else if (a == "--max-delay-ui") o.max_delay_ui = num(a, val());
            else if (a == "--tapoff-bits") o.tapoff_bits = val();
            else if (a == "--tapoff-settle-ui") o.tapoff_settle_ui = num(a, val());
            else if (a == "--best-sweep") o.best_sweep = true;
            else if (a == "--long-bits") o.long_bits = val();
            else if (a == "--long-from") o.long_from = num(a, val());
            else if (a == "--long-to") o.long_to = num(a, val());
            else if (a == "-h" || a == "--help") {
                usage();
                return 0;
            } else throw std::invalid_argument("unknown option " + a);
        }
        if (o.blocks.empty() == o.choose.empty()) throw std::invalid_argument("give --blocks DIR or --choose S T F");
        if (!o.long_bits.empty() && !std::isfinite(o.long_from))
            throw std::invalid_argument("--long-bits needs --long-from (the window's start, s)");
        if (o.ctle > 7 || o.ctle5 > 7 || o.ppui < 16 || o.ppui > 256 || o.bits < 1000)
            throw std::invalid_argument("option out of range");
    } catch (const std::exception& e) {
        std::fprintf(stderr, "link_model: %s\n", e.what());
        usage();
        return 1;
    }
    const chan::Channel ch = chan::backplane();
    const chan::Fixture fx;
    const double ui = 100e-12;
    // ------------------------------------------------------------ the mission code's choice
    if (!o.choose.empty()) {
        std::vector<Blocks> bc;
        try {
            for (auto& d : o.choose) bc.push_back(read_blocks(d));
        } catch (const std::exception& e) {
            std::fprintf(stderr, "link_model: %s\n", e.what());
            return 2;
        }
        const char* cn[3] = {"slow", "typ", "fast"};
        for (int c = 0; c < 3; ++c) print_compression(bc[c], cn[c]);
        std::vector<std::vector<SumPulse>> pc;
        for (auto& b : bc) pc.push_back(make_pulses(ch, fx, b, ui, ui / (4 * o.ppui), {0, 1, 2, 3, 4, 5, 6, 7}));
        // best: among the codes that keep the tap in use (h1 of 8 codes or more, 1.5 x h1 within
        // the range, trained tap >= 8 at slow); near: among the codes whose h1 meets that window at
        // every corner, the largest tap trained at slow; loose: among those with 0 < h1 <= range only
        int best = -1, loose = -1, near = -1, near_tap = -1;
        double best_m = -1, loose_m = -1, near_m = -1;
        for (int k = 0; k < 8; ++k) {
            bool ok = true, in_use = true, window = true;
            std::printf("# code %d:", k);
            for (int c = 0; c < 3; ++c) {
                const SumPulse& p = pc[c][k];
                const double h1 = p.at(p.t_peak + ui) * 1e3, range = bc[c].tap_mv(63);
                std::printf(" %s pulse peak %.1f, h1 %.1f mV (tap range %.1f mV);", cn[c], p.peak * 1e3, h1, range);
                if (!(h1 > 0 && h1 <= range)) ok = false;
                if (!(h1 >= 8 * bc[c].tap_mv_per_code && 1.5 * h1 <= range)) in_use = window = false;
            }
            if (!ok) {
                std::printf(" not eligible\n");
                continue;
            }
            Opts ok_o = o;
            ok_o.ctle = k;
            TrainResult tr;
            std::unique_ptr<Link> l;
            Tx tx;
            try {
                Margin m = trained_margin(bc[0], ch, fx, ok_o, o.bits, k, tr, l, tx);
                if (tr.codes.tap < 8) in_use = false;
                std::printf(" slow: trained tap %d lat %d, margin %.4f UI, eye width %.4f UI (%ld bits); %s\n",
                            tr.codes.tap, tr.codes.lat, m.hmargin_ui, m.det_width_ui, m.bits,
                            in_use ? "tap in use" : "tap not in use at every corner");
                if (window && tr.codes.tap > near_tap) {
                    near_tap = tr.codes.tap;
                    near = k;
                    near_m = m.hmargin_ui;
                }
                if (in_use && m.hmargin_ui > best_m) {
                    best_m = m.hmargin_ui;
                    best = k;
                }
                if (m.hmargin_ui > loose_m) {
                    loose_m = m.hmargin_ui;
                    loose = k;
                }
            } catch (const std::exception& e) {
                std::printf(" slow: %s\n", e.what());
            }
        }
        const bool tap_in_use = best >= 0;
        if (best < 0 && near >= 0) {
            std::printf("# no CTLE code keeps the tap in use (h1 of 8 to 42 codes at every corner, trained tap >= 8 at "
                        "slow): of those whose h1 is within that window at every corner, code %d trains the largest tap "
                        "at slow (%d)\n",
                        near, near_tap);
            best = near;
            best_m = near_m;
        } else if (best < 0 && loose >= 0) {
            std::printf("# no CTLE code keeps the tap in use (h1 of 8 to 42 codes at every corner, trained tap >= 8 at "
                        "slow): code %d has the widest slow margin among those with 0 < h1 within the tap's range\n",
                        loose);
            best = loose;
            best_m = loose_m;
        }
        if (best < 0) {
            std::printf("# no CTLE code leaves 0 < h1 within the tap's range at every corner with a trained margin\n");
            return 3;
        }
        figi("mission_ctle_code", best);
        figi("mission_tap_in_use", tap_in_use ? 1 : 0);
        fig("mission_hmargin_10g_slow_ui", best_m);
        // the 5 Gb/s register's value: the code with the widest 5 Gb/s margin at slow (tap dumped),
        // the other codes as trained at 10 Gb/s with the mission code
        {
            Opts mo = o;
            mo.ctle = best;
            TrainResult tr;
            std::unique_ptr<Link> l;
            Tx tx;
            trained_margin(bc[0], ch, fx, mo, o.bits, best, tr, l, tx);
            int k5 = -1;
            double m5 = -1;
            for (int k = 0; k < 8; ++k) {
                Margin mk = margin_5g(bc[0], ch, fx, mo, tr.codes, k, o.bits / 2);
                std::printf("# 5 Gb/s at slow, CTLE code %d: margin %.4f UI, eye width %.4f UI (%ld bits)\n", k,
                            mk.hmargin_ui, mk.det_width_ui, mk.bits);
                if (mk.hmargin_ui > m5) {
                    m5 = mk.hmargin_ui;
                    k5 = k;
                }
            }
            figi("half_speed_ctle_code", k5);
            fig("half_speed_hmargin_5g_slow_ui", m5);
        }
        return 0;
    }
    // ------------------------------------------------------------ one corner
    Blocks b;
    try {
        b = read_blocks(o.blocks);
    } catch (const std::exception& e) {
        std::fprintf(stderr, "link_model: %s\n", e.what());
        return 2;
    }
    int rc = 0;
    try {
        std::printf("# link_model: blocks %s, channel %.2f dB at 5 GHz, %d SUM points a UI\n", o.blocks.c_str(),
                    ch.loss_db(5e9), o.ppui);
        print_compression(b, nullptr);
        const int ctle = ctle_in_force(o);
        TrainResult tr;
        std::unique_ptr<Link> l;
        Tx tx;
        Margin m = trained_margin(b, ch, fx, o, o.bits, ctle, tr, l, tx);
        const Codes& c = tr.codes;
        std::printf("# training: %ld word clocks, %ld bits, %d pass(es), %.2f s; flags 0x%02x; the trained eye's centre is"
                    " %.2f ps from the clock phase trained at\n", tr.words, tr.bits, tr.passes, tr.seconds, tr.flags,
                    tr.phase_moved * 1e12);
        std::printf("# latency score per LAT code (hits below the start threshold, the ones' 1/8 quantile):");
        for (unsigned s : tr.lat_scores) std::printf(" %u", s);
        std::printf("\n");
        figi("mission", tr.mission ? 1 : 0);
        figi("ctle_code", c.ctle);
        figi("tap_code", c.tap);
        figi("lat_code", c.lat);
        figi("err_code", c.err);
        figi("ofs_code", c.ofs);
        figi("latency_score", tr.score);
        figi("train_words", tr.words);
        figi("flags", tr.flags);
        fig("lat_ps", b.latency_ps[c.lat]);
        fig("clock_phase_ps", l->clock_phase() * 1e12);
        const double h1off = l->pulse_at(c.ctle, l->clock_phase() + ui);
        fig("h1_tapoff_mv", h1off * 1e3);
        fig("h1_residual_mv", m.h1 * 1e3);
        fig("h2_mv", m.h2 * 1e3);
        fig("hm1_mv", m.hm1 * 1e3);
        fig("sum_cursor_mv", 2 * m.h0 * 1e3);
        fig("tap_weight_mv", b.tap_mv(c.tap));
        fig("sum_offset_trained_mv", m.offset * 1e3);
        fig("hmargin_10g_ui", m.hmargin_ui);
        fig("det_eye_width_10g_ui", m.det_width_ui);
        fig("det_eye_height_10g_mv", m.height_mv);
        fig("slope_10g_mv_per_ps", m.slope_mv_per_ps);
        fig("sum_noise_mv", m.sigma_mv);
        fig("sum_noise_input_mv", l->sigma_in_v() * 1e3);
        figi("bits_10g", m.bits);
        fig("speed_bits_per_s", m.bits / m.seconds);
        fig("speed_bits_per_cpu_s", m.bits / m.cpu_seconds);
        std::printf("# pulse window %d UI from %d UI after the TX edge\n", l->pulse_len_ui(), l->pulse_first_ui());
        // ---- E at full rate: split hit rates and the LMS gradient at the trained tap and +-4 (5a)
        {
            const long eb = 40000, es = 2000;
            std::vector<std::pair<int, double>> gl;
            for (int k : {-4, 0, 4}) {
                Codes ck = c;
                ck.tap = std::clamp(c.tap + k, 0, 63);
                if (k != 0 && ck.tap == c.tap) continue;
                const EStats s = e_stats(*l, tx, ck, es, eb);
                gl.push_back({ck.tap, s.grad});
                fig(k == 0 ? "lms_gradient_tap0" : (k < 0 ? "lms_gradient_tapm4" : "lms_gradient_tapp4"), s.grad);
                if (k == 0) {
                    figi("e_ones_after1", s.ones1);
                    figi("e_ones_after0", s.ones0);
                    if (s.ones1) fig("e_hit_rate_after1", static_cast<double>(s.hits1) / s.ones1);
                    if (s.ones0) fig("e_hit_rate_after0", static_cast<double>(s.hits0) / s.ones0);
                }
            }
            l->set_codes(c);
            std::sort(gl.begin(), gl.end());
            bool found = false;
            for (std::size_t i = 0; i + 1 < gl.size() && !found; ++i) {
                const double ga = gl[i].second, gb = gl[i + 1].second;
                if ((ga > 0 && gb <= 0) || (ga >= 0 && gb < 0)) {
                    const double z = ga != gb ? gl[i].first + (gl[i + 1].first - gl[i].first) * ga / (ga - gb)
                                              : 0.5 * (gl[i].first + gl[i + 1].first);
                    fig("lms_zero_tap_code", z);
                    fig("lms_zero_from_trained_codes", z - c.tap);
                    found = true;
                }
            }
            figi("lms_zero_found", found ? 1 : 0);
            std::printf("# E at full rate (model, %ld bits a point, noise on): LMS gradient", eb);
            for (auto& p : gl) std::printf(" tap %d %+.4f", p.first, p.second);
            std::printf("; E's law: dE %+.2f ps, delta after a 0 / a 1 at ERR %d: %+.2f / %+.2f mV\n",
                        b.err_sample_offset_ps, c.err, b.err_delta_mv(c.err, 0), b.err_delta_mv(c.err, 1));
        }
        if (!o.trace.empty()) {
            std::FILE* f = std::fopen(o.trace.c_str(), "w");
            if (!f) throw std::runtime_error("cannot write " + o.trace);
            std::fprintf(f, "word,ofs_code,tap_code,lat_code,err_code,latency_score,state\n");
            for (auto& r : tr.trace)
                std::fprintf(f, "%ld,%d,%d,%d,%d,%u,%d\n", r.word, r.c.ofs, r.c.tap, r.c.lat, r.c.err, r.score, r.state);
            std::fclose(f);
        }
        std::FILE* bt = nullptr;
        if (!o.bathtub.empty()) {
            bt = std::fopen(o.bathtub.c_str(), "w");
            if (!bt) throw std::runtime_error("cannot write " + o.bathtub);
            write_bathtub(bt, 10, m);
        }
        // ---- 5 Gb/s
        if (o.do5g) {
            int k5 = ctle5_in_force(o);
            Margin m5;
            if (k5 >= 0) {
                m5 = margin_5g(b, ch, fx, o, c, k5, o.bits);
            } else {
                for (int k = 0; k < 8; ++k) {
                    Margin mk = margin_5g(b, ch, fx, o, c, k, o.bits / 2);
                    std::printf("# 5 Gb/s, CTLE code %d: margin %.4f UI, eye width %.4f UI\n", k, mk.hmargin_ui,
                                mk.det_width_ui);
                    if (k5 < 0 || mk.hmargin_ui > m5.hmargin_ui) {
                        k5 = k;
                        m5 = mk;
                    }
                }
                std::printf("# 5 Gb/s: CTLE code %d is the best of the 8 (--ctle-5g best)\n", k5);
                m5 = margin_5g(b, ch, fx, o, c, k5, o.bits);
            }
            figi("ctle_code_5g", k5);
            fig("hmargin_5g_ui", m5.hmargin_ui);
            fig("det_eye_width_5g_ui", m5.det_width_ui);
            fig("slope_5g_mv_per_ps", m5.slope_mv_per_ps);
            fig("sum_noise_5g_mv", m5.sigma_mv);
            figi("bits_5g", m5.bits);
            if (bt) write_bathtub(bt, 5, m5);
        }
        if (bt) std::fclose(bt);
        // ---- eye on the lane's bits
        if (!o.tx_bits.empty()) rc = std::max(rc, eye_on_bits(b, ch, fx, o, c, o.tx_bits, o.settle_ui, o.from, o.to, "eye_"));
        if (!o.tapoff_bits.empty()) {
            Codes c0 = c;
            c0.tap = 0;
            rc = std::max(rc, eye_on_bits(b, ch, fx, o, c0, o.tapoff_bits, o.tapoff_settle_ui, -INFINITY, INFINITY,
                                          "eye_tapoff_"));
        }
        if (!o.long_bits.empty())
            rc = std::max(rc, eye_on_bits(b, ch, fx, o, c, o.long_bits, 0, o.long_from, o.long_to, "eye_long_"));
        // ---- T3: the trained margin beside the best of a sweep of tap and latency, on the project's
        // channel and on it scaled to 12 and 20 dB at 5 GHz
        if (o.best_sweep) {
            best_sweep(b, ch, fx, o, ctle, "16db", &tr, l->clock_phase());
            for (double db : {12.0, 20.0}) {
                chan::Channel cc = ch;
                chan::fit_loss(cc, db, 5e9);
                best_sweep(b, cc, fx, o, ctle, std::to_string(static_cast<int>(db)) + "db", nullptr, 0);
            }
        }
        // ---- reach
        if (o.reach) {
            const double target = 0.25;
            auto margin_at = [&](double db) {
                chan::Channel cc = ch;
                chan::fit_loss(cc, db, 5e9);
                TrainResult t2;
                std::unique_ptr<Link> l2;
                Tx tx2;
                Margin mm = trained_margin(b, cc, fx, o, o.reach_bits, ctle, t2, l2, tx2);
                std::printf("# reach: %.2f dB at 5 GHz: tap %d lat %d ofs %d, margin %.4f UI\n", db, t2.codes.tap,
                            t2.codes.lat, t2.codes.ofs, mm.hmargin_ui);
                return mm.hmargin_ui;
            };
            double lo = ch.loss_db(5e9), hi;
            double mlo = m.hmargin_ui;
            if (mlo >= target) {
                hi = lo + 4;
                while (margin_at(hi) >= target) {
                    lo = hi;
                    hi += 4;
                    if (hi > 44) throw std::runtime_error("reach: margin still above 0.25 UI at 44 dB");
                }
            } else {
                hi = lo;
                lo = hi - 4;
                while (margin_at(lo) < target) {
                    hi = lo;
                    lo -= 4;
                    if (lo < 2) throw std::runtime_error("reach: margin below 0.25 UI at 2 dB");
                }
            }
            while (hi - lo > 0.26) {
                const double mid = 0.5 * (lo + hi);
                (margin_at(mid) >= target ? lo : hi) = mid;
            }
            fig("reach_db", lo);
        }
    } catch (const std::exception& e) {
        std::fflush(stdout);
        std::fprintf(stderr, "link_model: %s\n", e.what());
        std::printf("# stopped: %s\n", e.what());
        return 3;
    }
    return rc;
}
