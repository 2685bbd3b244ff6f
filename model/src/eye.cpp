// Eye, pulse and sampling-position measurements; see eye.h.
//
// Alignment: for PRBS symbols s_k = +/-1 (nearly white), the correlation
//   h(tau) = mean_k (y(t_k + tau) - mean y) * s_k
// is the pulse response of the path from TX to the waveform at delay tau after a bit's start.
// It is evaluated at P points a UI; the fold is first centred on the middle of the region where
// h is above half its peak, then re-centred on the middle of the open eye (or on the best phase
// if the eye is closed), so that each sample is classified by the TX bit whose eye it lies in.
#include "eye.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <sstream>
#include <stdexcept>

namespace meas {

static bool parse_double(const std::string& s, double& v) {
    const char* p = s.c_str();
    char* q = nullptr;
    v = std::strtod(p, &q);
    return q != p && *q == '\0' && std::isfinite(v);
}

TxBits read_tx_bits(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path);
    TxBits tx;
    std::string line;
    long lineno = 0, first_index = 0;
    bool any = false;
    while (std::getline(in, line)) {
        ++lineno;
        std::size_t a = line.find_first_not_of(" \t\r");
        if (a == std::string::npos || line[a] == '#') continue;
        std::istringstream ls(line);
        std::vector<std::string> tok;
        std::string s;
        while (ls >> s) tok.push_back(s);
        double v[3];
        bool numeric = tok.size() >= 3;
        for (int i = 0; numeric && i < 3; ++i) numeric = parse_double(tok[i], v[i]);
        if (!numeric) {
            bool has_number = false;
            double d;
            for (auto& x : tok) has_number = has_number || parse_double(x, d);
            if (!any && !has_number) continue;   // a header line of names
            throw std::runtime_error(path + ":" + std::to_string(lineno) +
                                     ": expected `index bit t_start_seconds`, got `" + line + "`");
        }
        long idx = std::lround(v[0]);
        if (v[1] != 0 && v[1] != 1)
            throw std::runtime_error(path + ":" + std::to_string(lineno) + ": bit must be 0 or 1");
        if (!any) first_index = idx;
        if (idx != first_index + static_cast<long>(tx.bit.size()))
            throw std::runtime_error(path + ":" + std::to_string(lineno) + ": index " + std::to_string(idx) +
                                     " out of order (expected " +
                                     std::to_string(first_index + static_cast<long>(tx.bit.size())) + ")");
        tx.bit.push_back(static_cast<int>(v[1]));
        tx.t.push_back(v[2]);
        any = true;
    }
    if (tx.bit.size() < 2) throw std::runtime_error(path + ": fewer than two bits");
    tx.t0 = tx.t.front();
    tx.ui_fit = (tx.t.back() - tx.t.front()) / static_cast<double>(tx.t.size() - 1);
    return tx;
}

double TxBits::max_dev(double ui) const {
    double m = 0;
    for (std::size_t k = 0; k < t.size(); ++k) m = std::max(m, std::fabs(t[k] - (t0 + static_cast<double>(k) * ui)));
    return m;
}

bool solve_linear(std::vector<double> a, std::vector<double> b, int n, std::vector<double>& x) {
    for (int col = 0; col < n; ++col) {
        int piv = col;
        for (int r = col + 1; r < n; ++r)
            if (std::fabs(a[r * n + col]) > std::fabs(a[piv * n + col])) piv = r;
        if (std::fabs(a[piv * n + col]) < 1e-300) return false;
        if (piv != col) {
            for (int j = 0; j < n; ++j) std::swap(a[piv * n + j], a[col * n + j]);
            std::swap(b[piv], b[col]);
        }
        for (int r = col + 1; r < n; ++r) {
            double f = a[r * n + col] / a[col * n + col];
            for (int j = col; j < n; ++j) a[r * n + j] -= f * a[col * n + j];
            b[r] -= f * b[col];
        }
    }
    x.assign(n, 0.0);
    for (int r = n - 1; r >= 0; --r) {
        double s = b[r];
        for (int j = r + 1; j < n; ++j) s -= a[r * n + j] * x[j];
        x[r] = s / a[r * n + r];
    }
    // Reject a near-singular system (e.g. a symbol that never changes in the window).
    double scale = 0;
    for (double v : x) scale = std::max(scale, std::fabs(v));
    return std::isfinite(scale);
}

namespace {

struct PhaseStats {
    double min1 = std::numeric_limits<double>::infinity();
    double max0 = -std::numeric_limits<double>::infinity();
    double sum1 = 0, sum0 = 0;
    long n1 = 0, n0 = 0;
    double height() const {
        if (n1 == 0 || n0 == 0) return -std::numeric_limits<double>::infinity();
        return min1 - max0;
    }
};

struct Folder {
    const Wave& w;
    std::size_t c;
    const TxBits& tx;
    double w0, w1, ui;
    int P;

    double phase_offset(double q) const { return (q / P - 0.5) * ui; }

    // Inner eye statistics at one phase for fold centre tau.
    PhaseStats at_phase(double tau, double q, long* bits = nullptr) const {
        PhaseStats s;
        const double off = tau + phase_offset(q);
        const long n = static_cast<long>(tx.bit.size());
        long k0 = std::max(0L, static_cast<long>(std::ceil((w0 - tx.t0 - off) / ui)) - 1);
        long cnt = 0;
        for (long k = k0; k < n; ++k) {
            double t = tx.t0 + static_cast<double>(k) * ui + off;
            if (t < w0) continue;
            if (t > w1) break;
            double v = w.at(c, t);
            ++cnt;
            if (tx.bit[k]) { s.min1 = std::min(s.min1, v); s.sum1 += v; ++s.n1; }
            else { s.max0 = std::max(s.max0, v); s.sum0 += v; ++s.n0; }
        }
        if (bits) *bits = cnt;
        return s;
    }

    std::vector<double> heights(double tau) const {
        std::vector<double> h(P);
        for (int q = 0; q < P; ++q) h[q] = at_phase(tau, q).height();
        return h;
    }
};

// Best phase (largest height; among those within 1 uV of it, the one nearest the fold's middle),
// and the open run around it with linearly interpolated edges, in phase units.
void analyse(const std::vector<double>& h, int& best, bool& open, double& xl, double& xr) {
    const int P = static_cast<int>(h.size());
    double hmax = *std::max_element(h.begin(), h.end());
    best = 0;
    double bestd = 1e30;
    for (int q = 0; q < P; ++q)
        if (h[q] >= hmax - 1e-6 && std::fabs(q - 0.5 * P) < bestd) { bestd = std::fabs(q - 0.5 * P); best = q; }
    open = h[best] > 0;
    xl = xr = best;
    if (!open) return;
    int l = best;
    while (l - 1 >= 0 && h[l - 1] > 0) --l;
    if (l == 0) xl = 0;
    else xl = l - h[l] / (h[l] - h[l - 1]);   // zero between l-1 (<= 0) and l (> 0)
    int r = best;
    while (r + 1 < P && h[r + 1] > 0) ++r;
    if (r == P - 1) xr = P - 1;
    else xr = r + h[r] / (h[r] - h[r + 1]);
}

}  // namespace

bool measure_eye(const Wave& w, std::size_t c, const TxBits& tx, double w0, double w1,
                 const EyeOptions& opt, EyeResult& r, std::string& why) {
    const double ui = opt.ui;
    const int P = std::max(64, opt.phases);
    const double dt = ui / P;
    const long N = static_cast<long>(tx.bit.size());
    w0 = std::max(w0, w.t_begin());
    w1 = std::min(w1, w.t_end());
    if (!(w1 > w0 + opt.min_bits * ui)) {
        why = "window shorter than " + std::to_string(opt.min_bits) + " UI";
        return false;
    }

    // 1. Uniform grid from the TX start, and the pulse estimate by correlation.
    const long jlo = std::max(0L, static_cast<long>(std::ceil((w0 - tx.t0) / dt)));
    const long jhi = static_cast<long>(std::floor((w1 - tx.t0) / dt));
    if (jhi <= jlo) { why = "window lies before the first TX bit"; return false; }
    std::vector<double> Y(static_cast<std::size_t>(jhi + 1), 0.0);
    double ymean = 0;
    for (long j = jlo; j <= jhi; ++j) {
        Y[j] = w.at(c, tx.t0 + static_cast<double>(j) * dt);
        ymean += Y[j];
    }
    ymean /= static_cast<double>(jhi - jlo + 1);
    const long D = std::min(static_cast<long>(opt.max_delay_ui * P), jhi + 1);
    std::vector<double> h(static_cast<std::size_t>(D), std::numeric_limits<double>::quiet_NaN());
    for (long d = 0; d < D; ++d) {
        long k0 = std::max(0L, (jlo - d + P - 1) / P);
        if (jlo - d < 0) k0 = 0;
        long k1 = std::min(N - 1, (jhi - d) / P);
        if (k1 - k0 + 1 < opt.min_bits) continue;
        double acc = 0;
        for (long k = k0; k <= k1; ++k) acc += (Y[k * P + d] - ymean) * (tx.bit[k] ? 1.0 : -1.0);
        h[d] = acc / static_cast<double>(k1 - k0 + 1);
    }
    long dbest = -1;
    for (long d = 0; d < D; ++d)
        if (std::isfinite(h[d]) && (dbest < 0 || h[d] > h[dbest])) dbest = d;
    if (dbest < 0) { why = "too few TX bits in the window for the correlation"; return false; }
    // A periodic pattern repeats its correlation peak every period (127 UI for PRBS7): take the
    // earliest lobe that reaches 80% of the largest, and its own peak within the next 2 UI.
    {
        const double thr = 0.8 * h[dbest];
        long d1 = 0;
        while (!(std::isfinite(h[d1]) && h[d1] >= thr)) ++d1;
        long dm = d1;
        for (long d = d1; d < std::min(D, d1 + 2L * P); ++d)
            if (std::isfinite(h[d]) && h[d] > h[dm]) dm = d;
        dbest = dm;
    }
    r.pulse_peak = h[dbest];
    r.pulse_trough = 0;
    for (long d = 0; d < D; ++d)
        if (std::isfinite(h[d])) r.pulse_trough = std::min(r.pulse_trough, h[d]);
    const double half = 0.5 * h[dbest];
    long dl = dbest, dr = dbest;
    while (dl - 1 >= 0 && std::isfinite(h[dl - 1]) && h[dl - 1] >= half) --dl;
    while (dr + 1 < D && std::isfinite(h[dr + 1]) && h[dr + 1] >= half) ++dr;
    double xl = dl, xr = dr;
    if (dl - 1 >= 0 && std::isfinite(h[dl - 1])) xl = dl - (h[dl] - half) / (h[dl] - h[dl - 1]);
    if (dr + 1 < D && std::isfinite(h[dr + 1])) xr = dr + (h[dr] - half) / (h[dr] - h[dr + 1]);
    double tau = 0.5 * (xl + xr) * dt;

    // 2. Fold at the UI, re-centred on the eye.
    Folder f{w, c, tx, w0, w1, ui, P};
    std::vector<double> H;
    int best = 0;
    bool open = false;
    double el = 0, er = 0;
    for (int it = 0; it < 6; ++it) {
        H = f.heights(tau);
        analyse(H, best, open, el, er);
        double xc = open ? 0.5 * (el + er) : best;
        double shift = (xc / P - 0.5) * ui;
        if (std::fabs(shift) < 0.5 * dt) break;
        tau += shift;
    }
    H = f.heights(tau);
    analyse(H, best, open, el, er);
    if (!std::isfinite(H[best])) { why = "no '1' or no '0' bits in the window"; return false; }

    r.delay = tau;
    r.height = H;
    r.best = best;
    r.height_best = H[best];
    r.width_ui = open ? (er - el) / P : 0.0;
    const double xc = open ? 0.5 * (el + er) : best;
    r.centre = tau + f.phase_offset(xc);
    double m = std::fmod(tx.t0 + r.centre, ui);
    if (m < 0) m += ui;
    r.centre_mod_ui = m;
    long kf = std::max(0L, static_cast<long>(std::ceil((w0 - tx.t0 - r.centre) / ui)));
    while (kf < N && tx.t0 + kf * ui + r.centre < w0) ++kf;
    r.first_bit = kf < N ? kf : -1;
    r.centre_abs_first = tx.t0 + kf * ui + r.centre;

    PhaseStats ps = f.at_phase(tau, best, &r.bits);
    if (r.bits < opt.min_bits) { why = "fewer than " + std::to_string(opt.min_bits) + " bits in the window"; return false; }
    r.mean1 = ps.sum1 / ps.n1;
    r.mean0 = ps.sum0 / ps.n0;

    // 3. Least squares at the best phase (or at opt.fit_delay): y = c + h0 s_k + h1 s_{k-1} +
    //    h2 s_{k-2} + hm1 s_{k+1}.
    const int n = 5;
    std::vector<double> A(n * n, 0.0), B(n, 0.0), x;
    long used = 0;
    const double off = opt.fit_delay >= 0 ? opt.fit_delay : tau + f.phase_offset(best);
    r.fit_delay = off;
    for (long k = 2; k + 1 < N; ++k) {
        double t = tx.t0 + k * ui + off;
        if (t < w0) continue;
        if (t > w1) break;
        double v = w.at(c, t);
        double row[n] = {1.0, tx.bit[k] ? 1.0 : -1.0, tx.bit[k - 1] ? 1.0 : -1.0, tx.bit[k - 2] ? 1.0 : -1.0,
                         tx.bit[k + 1] ? 1.0 : -1.0};
        for (int i = 0; i < n; ++i) {
            B[i] += row[i] * v;
            for (int j = 0; j < n; ++j) A[i * n + j] += row[i] * row[j];
        }
        ++used;
    }
    if (used < opt.min_bits || !solve_linear(A, B, n, x)) {
        why = "pulse regression is singular (too few or constant bits)";
        return false;
    }
    r.offset = x[0];
    r.h0 = x[1];
    r.h1 = x[2];
    r.h2 = x[3];
    r.hm1 = x[4];
    return true;
}

bool sample_position(const std::vector<Crossing>& data, const std::vector<Crossing>& clock, double ui,
                     double w0, double w1, SamplePosition& r) {
    r = SamplePosition{};
    double from_min = 1e30, to_min = 1e30, pos = 0;
    for (const auto& ck : clock) {
        if (ck.dir <= 0 || ck.t < w0 || ck.t > w1) continue;
        auto it = std::upper_bound(data.begin(), data.end(), ck.t,
                                   [](double t, const Crossing& x) { return t < x.t; });
        if (it == data.begin() || it == data.end()) continue;
        double prev = (it - 1)->t, next = it->t;
        double from = ck.t - prev, to = next - ck.t;
        from_min = std::min(from_min, from);
        to_min = std::min(to_min, to);
        pos += std::fmod(from, ui) / ui;
        ++r.edges;
    }
    if (r.edges == 0) return false;
    r.from_prev_min = from_min;
    r.to_next_min = to_min;
    r.pos_mean_ui = pos / static_cast<double>(r.edges);
    return true;
}

}  // namespace meas
