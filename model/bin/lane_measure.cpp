// lane_measure: figures of a whole-lane transistor run (lane, lane5 and idle decks) from its
// ngspice wrdata file and the TX bits file.
//
//   lane_measure --wave FILE --bits TXBITS --ui 100e-12 --vdd 1.2 --vcc 2.5
//                [--pattern prbs7|prbs31] [--settle-ui N] [--from S] [--to S]
//                [--phases P] [--confirm N] [--max-delay-ui N] [--map NAME=COLUMN ...] [--h-at-ps D]
//
// Prints `name = number` lines and `# ...` comments on stdout; errors go to stderr.
// Exit 0: all figures printed; 1: usage; 2: unreadable input or a required column missing;
// 3: a required figure could not be computed (the others are printed).
//
// --h-at-ps D: the pulse regression (sum_cursor_mv, h1_mv, h2_mv, hm1_mv, sum_offset_mv) at D ps after
// each TX bit's start instead of at the eye's best phase (h_fit_delay_ps says where it sampled).
//
// Windows: the words are the CLKW rising edges within [--from, --to]; the analog figures (eye,
// energy, common modes, FF_D position) use [max(--from, first TX bit + settle), --to]. The settle
// time counts from TX bit 0's start in absolute time, so it must cover the channel's flight.
//
// Columns (names case-insensitive; `v(x)` = `x`; --map NAME=COLUMN renames):
//   required  d0 .. d31, clkw, sump, sumn, i(vvcc) (or vvcc#branch, ivcc), i(vvdd) (or ivdd)
//   optional  e0 .. e3; ffdp ffdn ckdp ckdn; any pair cm_<name>p cm_<name>n
// Figures:
//   words_sampled bits_received error_free_bits bits_compared bit_errors lock_drops
//   d_marginal_samples lock_word latency_ui align_tx_bit tx_bit_errors error_hits error_samples
//   eye_height_mv eye_width_ui eye_centre_ps eye_centre_abs_ps sum_delay_ps eye_bits
//   sum_swing_mvppd sum_cursor_mv h1_mv h2_mv hm1_mv sum_offset_mv h_fit_delay_ps sum_cm_v
//   power_mw power_vcc_mw power_vdd_mw energy_pj_per_bit
//   ffd_from_prev_crossing_ps ffd_to_next_crossing_ps ffd_sample_pos_ui ffd_clock_edges
//   cm_<name>_v
// The checker (prbs.h): seeds from 7 (31) received bits, refuses an all-zero seed, confirms the
// seed on 7 more bits (--confirm), then free-runs and compares; lock drops on a zero run longer
// than the pattern holds or on 8 errors in 32 bits. error_free_bits = bits_compared if no bit was
// wrong and lock never dropped, else 0.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "eye.h"
#include "prbs.h"
#include "wave.h"

using namespace meas;

namespace {

void usage() {
    std::fprintf(stderr,
                 "usage: lane_measure --wave FILE --bits TXBITS --ui S --vdd V --vcc V\n"
                 "       [--pattern prbs7|prbs31] [--settle-ui N] [--from S] [--to S]\n"
                 "       [--phases P] [--confirm N] [--max-delay-ui N] [--map NAME=COLUMN ...] [--h-at-ps D]\n");
}

void fig(const char* name, double v) { std::printf("%s = %.6g\n", name, v); }
void figi(const char* name, long v) { std::printf("%s = %ld\n", name, v); }
void fig(const std::string& name, double v) { std::printf("%s = %.6g\n", name.c_str(), v); }

double num(const std::string& opt, const std::string& s) {
    char* end = nullptr;
    double v = std::strtod(s.c_str(), &end);
    if (end == s.c_str() || *end != '\0' || !std::isfinite(v))
        throw std::invalid_argument("cannot parse " + opt + " value `" + s + "`");
    return v;
}

struct Columns {
    const Wave& w;
    std::map<std::string, std::string> map;   // logical name -> column name
    int get(const std::string& name) const {
        auto it = map.find(canon_name(name));
        if (it != map.end()) return w.find(it->second);
        return w.find(name);
    }
    int get_any(const std::vector<std::string>& names) const {
        for (auto& n : names) {
            int c = get(n);
            if (c >= 0) return c;
        }
        return -1;
    }
};

std::vector<double> diff(const Wave& w, int a, int b) {
    std::vector<double> d(w.rows());
    for (std::size_t i = 0; i < d.size(); ++i) d[i] = w.col(a)[i] - w.col(b)[i];
    return d;
}

// Hysteresis for crossing search: 5% of the peak-to-peak in the window, at least 2 mV.
double hyst_of(const std::vector<double>& t, const std::vector<double>& v, double t0, double t1) {
    double lo = 1e30, hi = -1e30;
    for (std::size_t i = 0; i < v.size(); ++i)
        if (t[i] >= t0 && t[i] <= t1) { lo = std::min(lo, v[i]); hi = std::max(hi, v[i]); }
    if (hi < lo) return 2e-3;
    return std::max(2e-3, 0.05 * (hi - lo));
}

}  // namespace

int main(int argc, char** argv) {
    std::string wave_path, bits_path, pattern = "prbs7";
    double ui = NAN, vdd = NAN, vcc = NAN, settle_ui = 0, from = -INFINITY, to = INFINITY;
    int phases = 128, confirm = 7;
    double max_delay_ui = 400, h_at = -1;
    bool sum_only = false;   // front-end block runs: SUM (and lim_amp) only, no words or supplies
    std::map<std::string, std::string> colmap;
    try {
        for (int i = 1; i < argc; ++i) {
            std::string a = argv[i];
            auto val = [&]() -> std::string {
                if (i + 1 >= argc) throw std::invalid_argument(a + " needs a value");
                return argv[++i];
            };
            if (a == "--wave") wave_path = val();
            else if (a == "--bits") bits_path = val();
            else if (a == "--ui") ui = num(a, val());
            else if (a == "--vdd") vdd = num(a, val());
            else if (a == "--vcc") vcc = num(a, val());
            else if (a == "--pattern") pattern = val();
            else if (a == "--settle-ui") settle_ui = num(a, val());
            else if (a == "--from") from = num(a, val());
            else if (a == "--to") to = num(a, val());
            else if (a == "--phases") phases = static_cast<int>(num(a, val()));
            else if (a == "--confirm") confirm = static_cast<int>(num(a, val()));
            else if (a == "--max-delay-ui") max_delay_ui = num(a, val());
            else if (a == "--h-at-ps") h_at = num(a, val()) * 1e-12;
            else if (a == "--sum-only") sum_only = true;
            else if (a == "--map") {
                std::string m = val();
                auto eq = m.find('=');
                if (eq == std::string::npos || eq == 0 || eq + 1 == m.size())
                    throw std::invalid_argument("--map wants NAME=COLUMN, got `" + m + "`");
                colmap[canon_name(m.substr(0, eq))] = m.substr(eq + 1);
            } else if (a == "-h" || a == "--help") { usage(); return 0; }
            else throw std::invalid_argument("unknown option " + a);
        }
        if (wave_path.empty() || bits_path.empty() || !std::isfinite(ui) || !std::isfinite(vdd) ||
            !std::isfinite(vcc))
            throw std::invalid_argument("--wave, --bits, --ui, --vdd and --vcc are required");
        if (!(ui > 0) || !(vdd > 0) || !(vcc > 0)) throw std::invalid_argument("--ui, --vdd, --vcc must be > 0");
        if (phases < 64) throw std::invalid_argument("--phases must be >= 64");
        prbs_kind(pattern);
    } catch (const std::exception& e) {
        std::fprintf(stderr, "lane_measure: %s\n", e.what());
        usage();
        return 1;
    }
    const PrbsKind& kind = prbs_kind(pattern);

    Wave w;
    TxBits tx;
    try {
        w = Wave::read(wave_path);
        tx = read_tx_bits(bits_path);
    } catch (const std::exception& e) {
        std::fprintf(stderr, "lane_measure: %s\n", e.what());
        return 2;
    }
    Columns cols{w, colmap};

    // ---- required columns
    std::vector<std::string> missing;
    std::vector<int> dcol(32);
    for (int i = 0; i < 32; ++i) {
        dcol[i] = cols.get("d" + std::to_string(i));
        if (dcol[i] < 0 && !sum_only) missing.push_back("d" + std::to_string(i));
    }
    const int cclk = cols.get("clkw");
    const int csp = cols.get("sump"), csn = cols.get("sumn");
    const int civcc = cols.get_any({"i(vvcc)", "ivcc"});
    const int civdd = cols.get_any({"i(vvdd)", "ivdd"});
    if (cclk < 0 && !sum_only) missing.push_back("clkw");
    if (csp < 0) missing.push_back("sump");
    if (csn < 0) missing.push_back("sumn");
    if (civcc < 0 && !sum_only) missing.push_back("i(vvcc)");
    if (civdd < 0 && !sum_only) missing.push_back("i(vvdd)");
    if (!missing.empty()) {
        std::string s;
        for (auto& m : missing) s += " " + m;
        std::fprintf(stderr, "lane_measure: %s: missing required column(s):%s\n", wave_path.c_str(), s.c_str());
        return 2;
    }
    int status = 0;

    const double t_from = std::max(from, w.t_begin());
    const double t_to = std::min(to, w.t_end());
    const double a_from = std::max(t_from, tx.t0 + settle_ui * ui);
    std::printf("# lane_measure: %s, %zu rows, %zu columns, %.4g .. %.4g ns; %zu TX bits from %.4g ns\n",
                wave_path.c_str(), w.rows(), w.columns(), w.t_begin() * 1e9, w.t_end() * 1e9, tx.bit.size(),
                tx.t0 * 1e9);
    std::printf("# words from %.4g ns to %.4g ns; analog window %.4g .. %.4g ns (settle %g UI)\n", t_from * 1e9,
                t_to * 1e9, a_from * 1e9, t_to * 1e9, settle_ui);
    if (std::fabs(tx.ui_fit - ui) > 1e-3 * ui)
        std::printf("# warning: TX bits are %.6g ps apart, --ui is %.6g ps\n", tx.ui_fit * 1e12, ui * 1e12);
    if (tx.max_dev(ui) > 0.02 * ui)
        std::printf("# warning: TX bit start times stray %.3g ps from a uniform grid\n", tx.max_dev(ui) * 1e12);
    {
        long bad = prbs_violations(kind, tx.bit);
        if (bad > 0) {
            std::vector<int> rev(tx.bit.rbegin(), tx.bit.rend());
            std::printf("# warning: %ld TX bits break %s's recurrence b[n]=b[n-%d]^b[n-%d]%s\n", bad, kind.name,
                        kind.order, kind.tap,
                        prbs_violations(kind, rev) == 0 ? " (they follow it in reverse: the reciprocal polynomial)"
                                                        : "");
        }
    }

    if (!sum_only) {
    // ---- 1. words on CLKW, PRBS checker, latency, error hits
    auto ck = crossings(w.time(), w.col(cclk), 0.5 * vdd, 0.1 * vdd, t_from, t_to);
    std::vector<double> edges;
    for (auto& c : ck)
        if (c.dir > 0) edges.push_back(c.t);
    std::vector<int> rx;
    rx.reserve(edges.size() * 32);
    long marginal = 0;
    for (double te : edges)
        for (int i = 0; i < 32; ++i) {
            double v = w.at(dcol[i], te);
            if (std::fabs(v - 0.5 * vdd) < 0.3 * vdd) ++marginal;
            rx.push_back(v > 0.5 * vdd ? 1 : 0);
        }
    PrbsChecker chk(kind, confirm);
    for (int b : rx) chk.push(b);
    figi("words_sampled", static_cast<long>(edges.size()));
    figi("bits_received", static_cast<long>(rx.size()));
    figi("error_free_bits", chk.error_free_bits());
    figi("bits_compared", chk.bits_compared());
    figi("bit_errors", chk.bit_errors());
    figi("lock_drops", chk.lock_drops());
    figi("d_marginal_samples", marginal);
    if (edges.empty()) std::printf("# no CLKW rising edge in the window\n");
    const long r0 = chk.first_compared_bit();
    if (r0 < 0) {
        std::printf("# %s checker never locked: no lock_word, not aligned\n", kind.name);
    } else {
        const long wlock = (r0 - 1) / 32;
        figi("lock_word", wlock);
        if (!chk.error_positions().empty()) {
            long p = chk.error_positions().front();
            std::printf("# first wrong bit: word %ld, D%ld\n", p / 32, p % 32);
        }
        // Search the TX bits for the received stream from the first compared bit.
        const long L = std::min<long>(64, static_cast<long>(rx.size()) - r0);
        const long N = static_cast<long>(tx.bit.size());
        if (L < 16) {
            std::printf("# not aligned (fewer than 16 bits after lock)\n");
        } else {
            long best_mis = L + 1;
            std::vector<long> cands;
            for (long m = 0; m + L <= N; ++m) {
                long mis = 0;
                for (long j = 0; j < L && mis <= best_mis; ++j) mis += tx.bit[m + j] != rx[r0 + j];
                if (mis < best_mis) { best_mis = mis; cands.clear(); }
                if (mis == best_mis) cands.push_back(m);
            }
            const long wr0 = r0 / 32;
            double best_lat = INFINITY;
            long best_d0 = 0;
            if (best_mis <= L / 8) {
                for (long m : cands) {
                    long d0 = m + 32 * wr0 - r0;   // TX index received as D0 of word wr0
                    double t_d31 = tx.t0 + (d0 + 31) * ui;
                    double lat = (edges[wr0] - (tx.t0 + d0 * ui)) / ui;
                    if (t_d31 < edges[wr0] && lat < best_lat) { best_lat = lat; best_d0 = d0; }
                }
            }
            if (!std::isfinite(best_lat)) {
                std::printf("# not aligned\n");
            } else {
                fig("latency_ui", best_lat);
                figi("align_tx_bit", best_d0);
                long txerr = 0, cmp = 0;
                for (long r = r0; r < static_cast<long>(rx.size()); ++r) {
                    long m = best_d0 + (r - 32 * wr0);
                    if (m < 0 || m >= N) continue;
                    ++cmp;
                    txerr += tx.bit[m] != rx[r];
                }
                figi("tx_bit_errors", txerr);
                std::printf("# latency_ui: CLKW edge of word %ld minus the TX start of its D0 (TX bit %ld); "
                            "tx_bit_errors over %ld bits\n", wr0, best_d0, cmp);
            }
        }
    }
    {
        std::vector<int> ecol(4);
        bool have = true;
        for (int j = 0; j < 4; ++j) {
            ecol[j] = cols.get("e" + std::to_string(j));
            have = have && ecol[j] >= 0;
        }
        if (!have) {
            std::printf("# no e0..e3 columns: error_hits skipped\n");
        } else {
            long hits = 0;
            for (double te : edges)
                for (int j = 0; j < 4; ++j) hits += w.at(ecol[j], te) > 0.5 * vdd;
            figi("error_hits", hits);
            figi("error_samples", static_cast<long>(edges.size()) * 4);
        }
    }

    }  // !sum_only

    if (!(t_to > a_from + 16 * ui)) {
        std::fprintf(stderr, "lane_measure: analog window %.4g .. %.4g ns is shorter than 16 UI\n", a_from * 1e9,
                     t_to * 1e9);
        std::printf("# analog figures not measured: window shorter than 16 UI\n");
        return 3;
    }

    // ---- 2. eye at the summing node
    {
        const std::size_t csum = w.add_column("__sum_diff", diff(w, csp, csn));
        EyeOptions eo;
        eo.ui = ui;
        eo.phases = phases;
        eo.max_delay_ui = max_delay_ui;
        eo.fit_delay = h_at;
        EyeResult er;
        std::string why;
        if (!measure_eye(w, csum, tx, a_from, t_to, eo, er, why)) {
            std::fprintf(stderr, "lane_measure: SUM eye: %s\n", why.c_str());
            std::printf("# SUM eye not measured: %s\n", why.c_str());
            status = 3;
        } else {
            fig("eye_height_mv", er.height_best * 1e3);
            fig("eye_width_ui", er.width_ui);
            fig("eye_centre_ps", er.centre_mod_ui * 1e12);
            fig("eye_centre_abs_ps", er.centre_abs_first * 1e12);
            fig("sum_delay_ps", er.centre * 1e12);
            figi("eye_bits", er.bits);
            fig("sum_swing_mvppd", (er.mean1 - er.mean0) * 1e3);
            fig("sum_cursor_mv", 2 * er.h0 * 1e3);
            fig("h1_mv", er.h1 * 1e3);
            fig("h2_mv", er.h2 * 1e3);
            fig("hm1_mv", er.hm1 * 1e3);
            fig("sum_offset_mv", er.offset * 1e3);
            fig("h_fit_delay_ps", er.fit_delay * 1e12);
            std::printf("# eye: first bit TX %ld; best phase %d of %d; fold delay %.4g ps\n", er.first_bit,
                        er.best, phases, er.delay * 1e12);
            if (-er.pulse_trough > er.pulse_peak)
                std::printf("# warning: SUM correlates negatively with the TX bits (%.4g mV against %.4g mV): "
                            "is sump/sumn swapped?\n", er.pulse_trough * 1e3, er.pulse_peak * 1e3);
        }
        fig("sum_cm_v", w.mean2(csp, 0.5, csn, 0.5, a_from, t_to));
    }

    // ---- 3. energy
    if (!sum_only) {
        const double i_cc = w.mean(civcc, a_from, t_to), i_dd = w.mean(civdd, a_from, t_to);
        const double p_cc = -vcc * i_cc, p_dd = -vdd * i_dd;   // delivered by the sources
        if (p_cc < 0 || p_dd < 0)
            std::printf("# warning: a supply source absorbs power on average (vcc %.4g mW, vdd %.4g mW)\n",
                        p_cc * 1e3, p_dd * 1e3);
        const double p = std::fabs(p_cc + p_dd);
        fig("power_mw", p * 1e3);
        fig("power_vcc_mw", std::fabs(p_cc) * 1e3);
        fig("power_vdd_mw", std::fabs(p_dd) * 1e3);
        fig("energy_pj_per_bit", p * ui * 1e12);
    }

    // ---- 4. where FF_D sampled in its own eye (F1)
    {
        int a = cols.get("ffdp"), b = cols.get("ffdn"), c = cols.get("ckdp"), d = cols.get("ckdn");
        if (a < 0 || b < 0 || c < 0 || d < 0) {
            std::printf("# no ffdp/ffdn/ckdp/ckdn columns: FF_D sampling position skipped\n");
        } else {
            auto dv = diff(w, a, b), cv = diff(w, c, d);
            auto dc = crossings(w.time(), dv, 0.0, hyst_of(w.time(), dv, a_from, t_to), w.t_begin(), w.t_end());
            auto cc = crossings(w.time(), cv, 0.0, hyst_of(w.time(), cv, a_from, t_to), a_from, t_to);
            SamplePosition sp;
            if (!sample_position(dc, cc, ui, a_from, t_to, sp)) {
                std::printf("# FF_D: no clock edge with data crossings on both sides in the window\n");
            } else {
                fig("ffd_from_prev_crossing_ps", sp.from_prev_min * 1e12);
                fig("ffd_to_next_crossing_ps", sp.to_next_min * 1e12);
                fig("ffd_sample_pos_ui", sp.pos_mean_ui);
                figi("ffd_clock_edges", sp.edges);
            }
        }
    }

    // ---- 6. lim_amp delay: SUM zero crossing to the next lim_amp output crossing of the same sense
    {
        int a = cols.get("limp"), b = cols.get("limn");
        if (a >= 0 && b >= 0) {
            auto sv = diff(w, csp, csn), ov = diff(w, a, b);
            auto sc = crossings(w.time(), sv, 0.0, hyst_of(w.time(), sv, a_from, t_to), a_from, t_to);
            auto oc = crossings(w.time(), ov, 0.0, hyst_of(w.time(), ov, a_from, t_to), a_from, t_to);
            std::vector<double> d;
            std::size_t j = 0;
            for (const auto& c : sc) {
                while (j < oc.size() && oc[j].t <= c.t) ++j;
                if (j < oc.size() && oc[j].dir == c.dir && oc[j].t - c.t < ui) d.push_back(oc[j].t - c.t);
            }
            if (d.size() >= 8) {
                std::sort(d.begin(), d.end());
                fig("limamp_delay_ps", d[d.size() / 2] * 1e12);
                figi("limamp_delay_edges", static_cast<long>(d.size()));
            } else {
                std::printf("# lim_amp delay: fewer than 8 paired crossings\n");
                status = 3;
            }
        }
    }

    // ---- 5. logged common modes: cm_<name>p / cm_<name>n
    for (std::size_t c = 0; c < w.columns(); ++c) {
        std::string n = canon_name(w.name(c));
        if (n.size() < 5 || n.compare(0, 3, "cm_") != 0 || n.back() != 'p') continue;
        std::string base = n.substr(3, n.size() - 4);
        int cn = w.find("cm_" + base + "n");
        if (cn < 0) {
            std::printf("# %s has no partner cm_%sn\n", n.c_str(), base.c_str());
            continue;
        }
        fig("cm_" + base + "_v", w.mean2(c, 0.5, static_cast<std::size_t>(cn), 0.5, a_from, t_to));
    }
    return status;
}
