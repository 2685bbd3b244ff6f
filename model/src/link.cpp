// Link model of the receiver lane: equations in link.h.
#include "link.h"
#include "table.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

#include "eye.h"
#include "fft.h"

namespace lm {

namespace {
constexpr double kTwoPi = 2.0 * M_PI;

}  // namespace

// ---------------------------------------------------------------- FrontTable
FrontTable FrontTable::read(const std::string& path) {
    auto rows = table::read_rows(path);
    FrontTable t;
    for (auto& r : rows) {
        if (r.size() != 3) throw std::runtime_error(path + ": a row has " + std::to_string(r.size()) + " fields, not 3");
        if (!(r[0] > 0)) throw std::runtime_error(path + ": frequency must be positive");
        if (!t.f.empty() && r[0] <= t.f.back()) throw std::runtime_error(path + ": frequencies must rise");
        const std::complex<double> h(r[1], r[2]);
        if (std::abs(h) <= 0) throw std::runtime_error(path + ": zero transfer");
        t.f.push_back(r[0]);
        t.db.push_back(20 * std::log10(std::abs(h)));
        double ph = std::arg(h);
        if (!t.ph.empty()) {   // unwrap
            while (ph - t.ph.back() > M_PI) ph -= kTwoPi;
            while (ph - t.ph.back() < -M_PI) ph += kTwoPi;
        }
        t.ph.push_back(ph);
    }
    if (t.f.size() < 10) throw std::runtime_error(path + ": fewer than 10 points");
    // the tail: slope of the last decade (at least 20 dB a decade down), group delay of the
    // last five points
    const std::size_t n = t.f.size();
    std::size_t i0 = n - 1;
    while (i0 > 0 && t.f[i0] > t.f[n - 1] / 10) --i0;
    if (i0 == n - 1) i0 = n - 2;
    const double slope = (t.db[n - 1] - t.db[i0]) / std::log10(t.f[n - 1] / t.f[i0]);
    t.tail_db_per_dec = std::min(slope, -20.0);
    const std::size_t j0 = n >= 6 ? n - 6 : 0;
    t.tail_delay = -(t.ph[n - 1] - t.ph[j0]) / (kTwoPi * (t.f[n - 1] - t.f[j0]));
    if (t.tail_delay < 0) t.tail_delay = 0;
    return t;
}

std::complex<double> FrontTable::at(double fr) const {
    double d, p;
    const std::size_t n = f.size();
    if (fr <= f[0]) {
        d = db[0];
        p = ph[0];
    } else if (fr >= f[n - 1]) {
        d = db[n - 1] + tail_db_per_dec * std::log10(fr / f[n - 1]);
        p = ph[n - 1] - kTwoPi * (fr - f[n - 1]) * tail_delay;
    } else {
        const std::size_t i = std::upper_bound(f.begin(), f.end(), fr) - f.begin();   // f[i-1] < fr <= f[i]
        const double a = std::log(fr / f[i - 1]) / std::log(f[i] / f[i - 1]);
        d = db[i - 1] + a * (db[i] - db[i - 1]);
        p = ph[i - 1] + a * (ph[i] - ph[i - 1]);
    }
    return std::polar(std::pow(10.0, d / 20), p);
}

double FrontTable::dc() const {
    const double m = std::pow(10.0, db[0] / 20);
    return std::cos(ph[0]) >= 0 ? m : -m;
}

// ---------------------------------------------------------------- Blocks
Blocks read_blocks(const std::string& dir) {
    Blocks b;
    b.dir = dir;
    const std::string fig = dir + "/figures.txt";
    std::ifstream in(fig);
    if (!in) throw std::runtime_error(fig + ": cannot read");
    std::map<std::string, double> v;
    std::string line;
    int ln = 0;
    while (std::getline(in, line)) {
        ++ln;
        const auto h = line.find('#');
        if (h != std::string::npos) line.erase(h);
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        const auto eq = line.find('=');
        if (eq == std::string::npos) throw std::runtime_error(fig + ":" + std::to_string(ln) + ": no `=`");
        std::string name = line.substr(0, eq), val = line.substr(eq + 1);
        name.erase(0, name.find_first_not_of(" \t"));
        name.erase(name.find_last_not_of(" \t\r") + 1);
        char* end = nullptr;
        const double x = std::strtod(val.c_str(), &end);
        while (end && (*end == ' ' || *end == '\t' || *end == '\r')) ++end;
        if (end == val.c_str() || (end && *end) || !std::isfinite(x))
            throw std::runtime_error(fig + ":" + std::to_string(ln) + ": cannot parse `" + val + "`");
        v[name] = x;
    }
    auto need = [&](const char* n) {
        auto it = v.find(n);
        if (it == v.end()) throw std::runtime_error(fig + ": no figure " + n);
        return it->second;
    };
    b.ui_ps = need("ui_ps");
    b.tap_mv_per_code = need("tap_mv_per_code");
    b.tap_mv_code0 = need("tap_mv_code0");
    b.err_mv_per_code = need("err_mv_per_code");
    b.err_mv_code0 = need("err_mv_code0");
    b.ofs_mv_per_code = need("ofs_mv_per_code");
    b.sum_offset_mv = need("sum_offset_mv");
    b.sum_noise_mv = need("sum_noise_mv");
    b.limamp_delay_ps = need("limamp_delay_ps");
    b.fb_rise_ps = need("fb_rise_ps");
    b.sum_lin_mv = need("sum_lin_mv");
    b.err_sample_offset_ps = need("err_sample_offset_ps");
    if (!(std::abs(b.err_sample_offset_ps) < 50))
        throw std::runtime_error(fig + ": err_sample_offset_ps must be within +-50 ps");
    if (!(b.fb_rise_ps > 0)) throw std::runtime_error(fig + ": fb_rise_ps must be positive");
    // latency.csv: code,latency_ps for 0..63
    const std::string lp = dir + "/latency.csv";
    auto rows = table::read_rows(lp);
    b.latency_ps.assign(64, NAN);
    for (auto& r : rows) {
        if (r.size() != 2) throw std::runtime_error(lp + ": a row has " + std::to_string(r.size()) + " fields, not 2");
        const int c = static_cast<int>(r[0]);
        if (c < 0 || c > 63 || c != r[0]) throw std::runtime_error(lp + ": bad code " + std::to_string(r[0]));
        if (!(r[1] > 0)) throw std::runtime_error(lp + ": code " + std::to_string(c) + " has no latency");
        b.latency_ps[c] = r[1];
    }
    for (int c = 0; c < 64; ++c)
        if (!std::isfinite(b.latency_ps[c])) throw std::runtime_error(lp + ": code " + std::to_string(c) + " missing");
    for (int k = 0; k < 8; ++k) b.front.push_back(FrontTable::read(dir + "/front_ac_c" + std::to_string(k) + ".csv"));
    // err_path.csv: E's switching levels per ERR code (the error path's block run)
    const std::string ep = dir + "/err_path.csv";
    auto er = table::read_rows(ep);
    if (er.empty()) throw std::runtime_error(ep + ": no rows");
    for (auto& r : er) {
        if (r.size() != 4) throw std::runtime_error(ep + ": a row has " + std::to_string(r.size()) + " fields, not 4");
        for (double x : r)
            if (!std::isfinite(x)) throw std::runtime_error(ep + ": a field is not a number");
        if (r[0] < 0 || r[0] > 63 || r[0] != std::floor(r[0])) throw std::runtime_error(ep + ": bad code " + std::to_string(r[0]));
        if (!b.err_codes.empty() && !(r[0] > b.err_codes.back())) throw std::runtime_error(ep + ": codes must rise");
        b.err_codes.push_back(r[0]);
        b.err_delta0_mv.push_back(r[2] - r[1]);
        b.err_delta1_mv.push_back(r[3] - r[1]);
    }
    // sum_compress.csv (optional): gm_summer's compression, lin_mv,sum_mv
    const std::string cp = dir + "/sum_compress.csv";
    if (std::ifstream(cp)) read_sum_compress(cp, b);
    return b;
}

double Blocks::err_delta_mv(int code, int prev_d) const {
    const std::vector<double>& y = prev_d ? err_delta1_mv : err_delta0_mv;
    if (err_codes.empty()) return 0;
    if (code <= err_codes.front()) return y.front();
    if (code >= err_codes.back()) return y.back();
    std::size_t i = 1;
    while (err_codes[i] < code) ++i;
    const double a = (code - err_codes[i - 1]) / (err_codes[i] - err_codes[i - 1]);
    return y[i - 1] + a * (y[i] - y[i - 1]);
}

void read_sum_compress(const std::string& cp, Blocks& b) {
    auto cr = table::read_rows(cp);
    for (auto& r : cr)
        if (r.size() != 2 || !std::isfinite(r[0]) || !std::isfinite(r[1]))
            throw std::runtime_error(cp + ": a row has " + std::to_string(r.size()) + " fields, not 2 numbers");
    if (cr.size() < 3) throw std::runtime_error(cp + ": fewer than 3 rows");
    std::sort(cr.begin(), cr.end());
    for (std::size_t i = 1; i < cr.size(); ++i) {
        if (!(cr[i][0] > cr[i - 1][0]))
            throw std::runtime_error(cp + ": lin_mv " + std::to_string(cr[i][0]) + " appears twice");
        if (cr[i][1] < cr[i - 1][1])
            throw std::runtime_error(cp + ": not monotone: sum_mv falls from " + std::to_string(cr[i - 1][1]) +
                                     " at lin_mv " + std::to_string(cr[i - 1][0]) + " to " + std::to_string(cr[i][1]) +
                                     " at lin_mv " + std::to_string(cr[i][0]));
    }
    b.comp_lin_mv.clear();
    b.comp_sum_mv.clear();
    for (auto& r : cr) {
        b.comp_lin_mv.push_back(r[0]);
        b.comp_sum_mv.push_back(r[1]);
    }
}

// ---------------------------------------------------------------- the pulse at SUM
double SumPulse::at(double t) const {
    const double x = t / dt;
    if (x < 0) return 0;
    const std::size_t i = static_cast<std::size_t>(x);
    if (i + 1 >= v.size()) return 0;
    const double a = x - static_cast<double>(i);
    return v[i] + a * (v[i + 1] - v[i]);
}

// ---------------------------------------------------------------- Link
Link::Link(const Blocks& b, const std::vector<SumPulse>& pulses, const LinkParams& p)
    : b_(b), pulses_(pulses), p_(p), ui_(p.ui), P_(p.ppui), rng_(p.seed) {
    if (pulses_.size() != 8) throw std::runtime_error("Link: 8 pulses needed");
    dt_ = ui_ / P_;
    luts_.resize(8);
    // loop edge
    tau_ = b_.fb_rise_ps * 1e-12 / (2 * std::atanh(0.6));
    glitch_ = p_.glitch_s >= 0 ? p_.glitch_s : 0.5 * b_.fb_rise_ps * 1e-12;
    const int ne = 4097;
    etab_.resize(ne);
    etab_step_ = 8 * tau_ / (ne - 1);
    // e(u) = (1 + tanh(u/tau))/2, rescaled to run from exactly 0 at -4 tau to 1 at +4 tau (0.03 % changes)
    for (int i = 0; i < ne; ++i) etab_[i] = std::tanh((-4 * tau_ + i * etab_step_) / tau_) / std::tanh(4.0) * 0.5 + 0.5;
    if (b_.compression_table()) {
        // compression by the table (sum_compress.csv, read and checked by read_blocks): linear between
        // its points, its end values beyond them. cseg_ gives the segment at the start of each of
        // 4 n equal cells of lin, so that a lookup walks at most a few segments.
        const std::size_t n = b_.comp_lin_mv.size();
        ctab_x_.resize(n);
        ctab_.resize(n);
        for (std::size_t i = 0; i < n; ++i) {
            ctab_x_[i] = b_.comp_lin_mv[i] * 1e-3;
            ctab_[i] = b_.comp_sum_mv[i] * 1e-3;
        }
        clip_lo_ = ctab_.front();
        clip_hi_ = ctab_.back();
        if (p_.compress) comp_l_ = std::max(std::abs(ctab_x_.front()), std::abs(ctab_x_.back()));
        const std::size_t nseg = 4 * n;
        cseg_inv_ = nseg / (ctab_x_.back() - ctab_x_.front());
        cseg_.resize(nseg);
        std::size_t i = 0;
        for (std::size_t k = 0; k < nseg; ++k) {
            const double x = ctab_x_.front() + k / cseg_inv_;
            while (i + 2 < n && ctab_x_[i + 1] <= x) ++i;
            cseg_[k] = static_cast<std::uint32_t>(i);
        }
    } else {
        // compression by the curve: y = Lc f(x/Lc), f(u) = u / (1 + |u|^6)^(1/6), a smooth clip at +-Lc
        // whose shape follows the DC transfer of the front end at typ (CTLE code 3: within 4 mV up to
        // its limit); its large-signal gain f(u)/u is 0.9 at u = 0.9793, where the output is
        // 0.8814 Lc = sum_lin_mv. Only for a block directory without the table: sum_lin_mv must then be
        // the large-signal 10 % point, as the hand figure of the typ test directory is; the lane
        // bench's figure is the point where the incremental gain has fallen by 10 % (about 0.7 of it),
        // with which the curve is far too hard (design notes, the summing node's compression).
        if (p_.compress && b_.sum_lin_mv > 0) comp_l_ = b_.sum_lin_mv * 1e-3 / (0.9 * 0.979257);
        clip_lo_ = -comp_l_;
        clip_hi_ = comp_l_;
        const int nc = 1025;
        ctab_.resize(nc);
        for (int i = 0; i < nc; ++i) {
            const double u = -5.0 + 10.0 * i / (nc - 1);
            ctab_[i] = u / std::pow(1 + std::pow(std::abs(u), 6.0), 1.0 / 6.0);
        }
    }
    std::size_t rs = 1;
    while (rs < static_cast<std::size_t>(16 * P_)) rs <<= 1;
    ring_.assign(rs, 0.0);
    ring_mask_ = rs - 1;
    hist_.assign(1024, 0);
    xbuf_.assign(P_, 0.0);
    codes_.ctle = -1;
    for (int k = 0; k < 8 && codes_.ctle < 0; ++k)
        if (!pulses_[k].v.empty()) codes_.ctle = k;
    if (codes_.ctle < 0) throw std::runtime_error("Link: no pulse");
    for (int byte = 0; byte < 256; ++byte)
        for (int m = 0; m < 3; ++m) {
            wsum_[byte][m] = 0;
            for (int i = 0; i < 8; ++i)
                if (byte >> i & 1) wsum_[byte][m] += std::pow(i, m);
        }
    set_codes(codes_);
}

void Link::build_lut(int code) {
    const SumPulse& sp = pulses_[code];
    if (sp.v.empty()) throw std::runtime_error("Link: no pulse for CTLE code " + std::to_string(code));
    Lut& L = luts_[code];
    // window: from one UI before the first sample above 1e-3 of the peak, as long as needed for
    // the rest of the pulse (sum of |h| outside) to be under 2e-3 of the peak; at most 512 UI
    const double thr = 1e-3 * sp.peak;
    std::size_t i1 = 0;
    while (i1 < sp.v.size() && std::abs(sp.v[i1]) < thr) ++i1;
    L.j0 = std::max(0, static_cast<int>(std::floor(i1 * sp.dt / ui_)) - 1);
    const int jmax = static_cast<int>(sp.v.size() * sp.dt / ui_) - L.j0 - 1;
    std::vector<double> jmaxabs(std::max(jmax, 1), 0.0);
    for (int j = 0; j < jmax; ++j)
        for (int q = 0; q < P_; ++q)
            jmaxabs[j] = std::max(jmaxabs[j], std::abs(sp.at((L.j0 + j) * ui_ + q * dt_)));
    std::vector<double> tailsum(jmaxabs.size() + 1, 0.0);
    for (int j = static_cast<int>(jmaxabs.size()) - 1; j >= 0; --j) tailsum[j] = tailsum[j + 1] + jmaxabs[j];
    int len = 8;
    while (len < 64 * kWords - 8 && len < jmax && tailsum[len] > 1e-3 * sp.peak) len += 8;
    L.len = len;
    L.tail = tailsum[std::min<std::size_t>(len, tailsum.size() - 1)];
    L.groups = std::min(len, 32) / 8;
    L.tgroups = len / 8 - L.groups;
    L.t.assign(static_cast<std::size_t>(P_) * L.groups * 256, 0.0);
    auto fill = [&](double* t, const double* hv) {
        for (int byte = 0; byte < 256; ++byte) {
            double s = 0;
            for (int i = 0; i < 8; ++i)
                if (byte >> i & 1) s += hv[i];
            t[byte] = s;
        }
    };
    L.gsum.assign(P_, 0.0);
    std::vector<double> tmp(256);
    for (int q = 0; q < P_; ++q)
        for (int g = 0; g < L.groups; ++g) {
            double hv[8];
            for (int i = 0; i < 8; ++i) hv[i] = sp.at((L.j0 + 8 * g + i) * ui_ + q * dt_);
            fill(tmp.data(), hv);
            for (int byte = 0; byte < 256; ++byte)
                L.t[(static_cast<std::size_t>(g) * 256 + byte) * P_ + q] = static_cast<float>(tmp[byte]);
            L.gsum[q] += tmp[255];
        }
    // tail: quadratic least-squares fit of each group of 8 samples, c0 + c1 i + c2 i^2
    double ata[3][3] = {{0}}, inv[3][3];
    for (int i = 0; i < 8; ++i)
        for (int r = 0; r < 3; ++r)
            for (int s = 0; s < 3; ++s) ata[r][s] += std::pow(i, r) * std::pow(i, s);
    {   // 3x3 inverse by cofactors
        const double(&m)[3][3] = ata;
        const double det = m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1]) -
                           m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0]) +
                           m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]);
        for (int r = 0; r < 3; ++r)
            for (int s = 0; s < 3; ++s) {
                const int r1 = (s + 1) % 3, r2 = (s + 2) % 3, c1 = (r + 1) % 3, c2 = (r + 2) % 3;
                inv[r][s] = (m[r1][c1] * m[r2][c2] - m[r1][c2] * m[r2][c1]) / det;
            }
    }
    L.tc.assign(static_cast<std::size_t>(L.tgroups) * 6, 0.0);
    L.tail_fit = 0;
    for (int g = 0; g < L.tgroups; ++g)
        for (int e = 0; e < 2; ++e) {
            double hv[8], atb[3] = {0, 0, 0};
            for (int i = 0; i < 8; ++i) {
                hv[i] = sp.at((L.j0 + 8 * (L.groups + g) + i + e) * ui_);
                for (int r = 0; r < 3; ++r) atb[r] += std::pow(i, r) * hv[i];
            }
            double* cf = &L.tc[(static_cast<std::size_t>(g) * 2 + e) * 3];
            for (int r = 0; r < 3; ++r) cf[r] = inv[r][0] * atb[0] + inv[r][1] * atb[1] + inv[r][2] * atb[2];
            double err = 0;
            for (int i = 0; i < 8; ++i) err = std::max(err, std::abs(hv[i] - (cf[0] + cf[1] * i + cf[2] * i * i)));
            if (e == 0) L.tail_fit += 8 * err;
        }
}

void Link::set_codes(const Codes& c) {
    if (c.ctle < 0 || c.ctle > 7 || c.tap < 0 || c.tap > 63 || c.lat < 0 || c.lat > 63 || c.err < 0 || c.err > 63 ||
        c.ofs < 0 || c.ofs > 127)
        throw std::runtime_error("Link: code out of range");
    const bool ctle_changed = !cur_ || c.ctle != codes_.ctle;
    codes_ = c;
    if (ctle_changed) {
        if (luts_[c.ctle].t.empty()) build_lut(c.ctle);
        cur_ = &luts_[c.ctle];
        // rebuild the symbol registers for the new window start
        for (int w = 0; w < kWords; ++w) pos_[w] = val_[w] = 0;
        for (int i = 0; i < 64 * kWords; ++i) {
            const long m = n_ - 1 - cur_->j0 - i;   // symbol at bit i after the last pushed bit
            if (m < 0) break;
            const int s = hist_[static_cast<std::size_t>(m) & 1023];
            if (s != 0) val_[i / 64] |= 1ULL << (i % 64);
            if (s > 0) pos_[i / 64] |= 1ULL << (i % 64);
        }
        // input noise referred to SUM: the front end's largest gain up to the Nyquist frequency
        double g = 0;
        const FrontTable& fe = b_.front[c.ctle];
        for (int i = 0; i <= 200; ++i) g = std::max(g, std::abs(fe.at(1e6 + (0.5 / ui_ - 1e6) * i / 200.0)));
        in_gain_ = g;
        sigma_in_ = p_.noise_in_mv * 1e-3 * g;
        sigma_ = std::hypot(b_.sum_noise_mv * 1e-3, sigma_in_);
    }
    w_ = b_.tap_mv(c.tap) * 1e-3;
    vofs_ = (b_.ofs_mv(c.ofs) + p_.extra_offset_mv) * 1e-3;
    lat_ = b_.latency_ps[c.lat] * 1e-12;
    thr_ = b_.err_mv(c.err) * 1e-3;
    thr0_ = thr_ + b_.err_delta_mv(c.err, 0) * 1e-3;
    thr1_ = thr_ + b_.err_delta_mv(c.err, 1) * 1e-3;
    eoff_ = b_.err_sample_offset_ps * 1e-12;
}

// SUM at time t (s) from the ring, t_now the time of sample k (the last one computed); t before the
// run's first sample gives that sample
inline double Link::ring_interp(double t, long k, double t_now) const {
    double x = static_cast<double>(k) - (t_now - t) / dt_;
    if (x <= 0) return ring_[0];
    const long i = static_cast<long>(std::floor(x));
    if (i >= k) return ring_[static_cast<std::size_t>(k) & ring_mask_];
    const double a = x - static_cast<double>(i);
    return ring_[static_cast<std::size_t>(i) & ring_mask_] * (1 - a) + ring_[static_cast<std::size_t>(i + 1) & ring_mask_] * a;
}

inline double Link::edge_shape(double u) const {
    const double x = (u + 4 * tau_) / etab_step_;
    if (x <= 0) return 0;
    const std::size_t i = static_cast<std::size_t>(x);
    if (i + 1 >= etab_.size()) return 1;
    const double a = x - static_cast<double>(i);
    return etab_[i] + a * (etab_[i + 1] - etab_[i]);
}

inline double Link::compress(double x) const {
    if (comp_l_ <= 0) return x;
    if (!ctab_x_.empty()) {   // the table
        if (x <= ctab_x_.front()) return clip_lo_;
        if (x >= ctab_x_.back()) return clip_hi_;
        const std::size_t k = std::min(cseg_.size() - 1, static_cast<std::size_t>((x - ctab_x_.front()) * cseg_inv_));
        std::size_t i = cseg_[k];
        while (ctab_x_[i + 1] < x) ++i;
        return ctab_[i] + (x - ctab_x_[i]) * (ctab_[i + 1] - ctab_[i]) / (ctab_x_[i + 1] - ctab_x_[i]);
    }
    const double u = x / comp_l_;
    const double z = (u + 5.0) * 102.4;
    if (z <= 0) return clip_lo_;
    const std::size_t i = static_cast<std::size_t>(z);
    if (i + 1 >= ctab_.size()) return clip_hi_;
    const double a = z - static_cast<double>(i);
    return comp_l_ * (ctab_[i] + a * (ctab_[i + 1] - ctab_[i]));
}

inline double Link::d_at(double t) {
    if (edges_.empty()) return base_;
    // fold finished edges
    std::size_t k = 0;
    while (k < edges_.size() && t - edges_[k].tmid > 4 * tau_) {
        base_ += edges_[k].delta;
        ++k;
    }
    if (k) edges_.erase(edges_.begin(), edges_.begin() + static_cast<long>(k));
    double d = base_;
    for (const Edge& e : edges_) {
        if (e.tmid - t > 4 * tau_) break;
        d += e.delta * edge_shape(t - e.tmid);
    }
    return d;
}

void Link::step(int s, std::vector<Decision>& out) {
    const Lut& L = *cur_;
    hist_[static_cast<std::size_t>(n_) & 1023] = s;
    // the symbol that enters the window at bit 0: n - j0
    {
        const long m = n_ - L.j0;
        const int sm = m >= 0 ? hist_[static_cast<std::size_t>(m) & 1023] : 0;
        for (int w = kWords - 1; w > 0; --w) {
            pos_[w] = pos_[w] << 1 | pos_[w - 1] >> 63;
            val_[w] = val_[w] << 1 | val_[w - 1] >> 63;
        }
        pos_[0] = pos_[0] << 1 | (sm > 0 ? 1ULL : 0ULL);
        val_[0] = val_[0] << 1 | (sm != 0 ? 1ULL : 0ULL);
    }
    const int G = L.groups, GT = L.groups + L.tgroups;
    unsigned char pb[64 * kWords / 8], nb[64 * kWords / 8];
    bool all = true;
    for (int g = 0; g < GT; ++g) {
        const int w = g / 8, sh = 8 * (g % 8);
        const unsigned vb = static_cast<unsigned>(val_[w] >> sh) & 0xff;
        pb[g] = static_cast<unsigned char>((pos_[w] >> sh) & 0xff);
        nb[g] = static_cast<unsigned char>(vb & ~static_cast<unsigned>(pb[g]));
        if (g < G && vb != 0xff) all = false;
    }
    // the slow tail, once a bit
    double xt0 = 0, xt1 = 0;
    for (int g = 0; g < L.tgroups; ++g) {
        const double* w0 = wsum_[pb[G + g]];
        const double* w1 = wsum_[nb[G + g]];
        const double m0 = w0[0] - w1[0], m1 = w0[1] - w1[1], m2 = w0[2] - w1[2];
        const double* cf = &L.tc[static_cast<std::size_t>(g) * 6];
        xt0 += cf[0] * m0 + cf[1] * m1 + cf[2] * m2;
        xt1 += cf[3] * m0 + cf[4] * m1 + cf[5] * m2;
    }
    const double xts = (xt1 - xt0) / P_;
    double* __restrict x = xbuf_.data();
    for (int q = 0; q < P_; ++q) x[q] = 0;
    if (all) {
        for (int g = 0; g < G; ++g) {
            const float* __restrict r = &L.t[(static_cast<std::size_t>(g) * 256 + pb[g]) * P_];
            for (int q = 0; q < P_; ++q) x[q] += r[q];
        }
        for (int q = 0; q < P_; ++q) x[q] = 2 * x[q] - L.gsum[q] + xt0 + xts * q;
    } else {
        for (int g = 0; g < G; ++g) {
            const float* __restrict r = &L.t[(static_cast<std::size_t>(g) * 256 + pb[g]) * P_];
            const float* __restrict s = &L.t[(static_cast<std::size_t>(g) * 256 + nb[g]) * P_];
            for (int q = 0; q < P_; ++q) x[q] += r[q] - s[q];
        }
        for (int q = 0; q < P_; ++q) x[q] += xt0 + xts * q;
    }
    const long k0 = n_ * P_;
    for (int q = 0; q < P_; ++q) {
        const long k = k0 + q;
        const double t = static_cast<double>(k) * dt_;
        const double v = compress(x[q]) + vofs_ - w_ * d_at(t);
        // lim_amp: the unclocked decision, and the feedback step it starts
        const int nd = v > 0 ? 1 : -1;
        if (nd != dec_ && k > 0) {
            const double tc = t - dt_ * v / (v - prev_v_);
            ++ncross_;
            slope_sum_ += std::abs(v - prev_v_) / dt_;
            if (!edges_.empty() && tc - edges_.back().tc < glitch_ && edges_.back().tmid - 4 * tau_ > t) {
                edges_.pop_back();   // a glitch: the two crossings cancel before the loop acts
            } else {
                edges_.push_back({tc + lat_, 2.0 * nd, tc});
            }
            dec_ = nd;
        } else if (k == 0) {
            dec_ = nd;
            base_ = nd;
        }
        ring_[static_cast<std::size_t>(k) & ring_mask_] = v;
        // decisions whose D instant ts and E instant ts + dE have both been computed (<= t): D from SUM
        // at ts, E from SUM at ts + dE (E's law, link.h top), both by linear interpolation of the ring
        // (an instant before the run: its first sample)
        while (static_cast<double>(next_dec_) * ui_ + phase_ + std::max(0.0, eoff_) <= t) {
            const double ts = static_cast<double>(next_dec_) * ui_ + phase_;
            Decision dd;
            dd.n = next_dec_++;
            dd.v = ring_interp(ts, k, t);
            dd.ve = ring_interp(ts + eoff_, k, t);
            const double nz = sigma_ * nd_(rng_);
            dd.d = dd.v + nz > 0;
            dd.e = dd.ve + nz > (prev_d_ ? thr1_ : thr0_);
            prev_d_ = dd.d;
            out.push_back(dd);
        }
        prev_v_ = v;
    }
    ++n_;
}

// ---------------------------------------------------------------- EyeStats
EyeStats::EyeStats(const Link& l, double m_cap) : P_(l.ppui()), dt_(l.dt()), m_cap_(m_cap) {
    ui_ = dt_ * P_;
    phase_ = l.clock_phase();
    const double c = phase_ / dt_;
    k0_ = static_cast<long>(std::floor(c));
    frac_ = (c - static_cast<double>(k0_)) * dt_;
    nbins_ = 4000;
    bin_ = 2 * m_cap_ / nbins_;
    hist_.assign(static_cast<std::size_t>(2 * P_) * nbins_, 0);
    below_.assign(2 * P_, 0);
    minm_.assign(2 * P_, 1e9);
    min1_.assign(2 * P_, 1e9);
    max0_.assign(2 * P_, -1e9);
    // the first bit whose window starts at or after the next sample to be computed
    next_ = 0;
    while (next_ * P_ + k0_ - P_ < l.bits_pushed() * P_) ++next_;
}

double EyeStats::phase_time(int i) const { return (i - P_) * dt_ - frac_; }

void EyeStats::update(const Link& l, const std::vector<int>& sym) {
    const long last = l.bits_pushed() * P_ - 1;   // last sample computed
    for (;;) {
        const long n = next_;
        const long ks = n * P_ + k0_ - P_, ke = ks + 2 * P_ - 1;
        if (ke > last) break;
        if (last - ks >= static_cast<long>(l.ring_size())) throw std::runtime_error("EyeStats: ring overrun");
        ++next_;
        if (n >= static_cast<long>(sym.size())) break;
        const int s = sym[n];
        if (s == 0) continue;
        // the bit's neighbours must be data too (a window partly in idle is skipped)
        if (n < 2 || n + 1 >= static_cast<long>(sym.size()) || sym[n - 1] == 0 || sym[n - 2] == 0 || sym[n + 1] == 0)
            continue;
        for (int i = 0; i < 2 * P_; ++i) {
            const double v = l.sum_at(ks + i);
            const double m = s * v;
            if (m < minm_[i]) minm_[i] = m;
            if (s > 0) min1_[i] = std::min(min1_[i], v);
            else max0_[i] = std::max(max0_[i], v);
            if (m < -m_cap_) ++below_[i];
            else if (m < m_cap_) ++hist_[static_cast<std::size_t>(i) * nbins_ + std::min<std::size_t>(nbins_ - 1, static_cast<std::size_t>((m + m_cap_) / bin_))];
        }
        const double a = frac_ / dt_;
        const double vc = (1 - a) * l.sum_at(ks + P_) + a * l.sum_at(ks + P_ + 1);
        const double r[5] = {1.0, double(s), double(sym[n - 1]), double(sym[n - 2]), double(sym[n + 1])};
        for (int i = 0; i < 5; ++i) {
            atb_[i] += r[i] * vc;
            for (int j = 0; j < 5; ++j) ata_[i][j] += r[i] * r[j];
        }
        solved_ = false;
        ++bits_;
    }
}

void EyeStats::solve() const {
    if (solved_) return;
    std::vector<double> a(25), b(5), x;
    for (int i = 0; i < 5; ++i) {
        b[i] = atb_[i];
        for (int j = 0; j < 5; ++j) a[i * 5 + j] = ata_[i][j];
    }
    if (bits_ < 10 || !meas::solve_linear(a, b, 5, x)) x.assign(5, 0.0);
    for (int i = 0; i < 5; ++i) x_[i] = x[i];
    solved_ = true;
}

double EyeStats::h(int k) const {   // k = -1, 0, 1, 2
    solve();
    return k == -1 ? x_[4] : x_[k + 1];
}
double EyeStats::offset() const {
    solve();
    return x_[0];
}

std::vector<double> EyeStats::log_ber(double sigma_v, double sigma_t, std::vector<double>& t_out) const {
    const int np = 2 * P_;
    std::vector<double> lb(np);
    for (int i = 0; i < np; ++i) {
        double ber = below_[i];
        const std::uint32_t* h = &hist_[static_cast<std::size_t>(i) * nbins_];
        for (int b = 0; b < nbins_; ++b)
            if (h[b]) {
                const double m = -m_cap_ + (b + 0.5) * bin_;
                ber += h[b] * 0.5 * std::erfc(m / (sigma_v * M_SQRT2));
            }
        ber = bits_ ? ber / bits_ : 1;
        lb[i] = std::log10(std::max(ber, 1e-300));
    }
    // refine the phase grid 16 times (log10 BER linear in between), then convolve with RJ
    const int R = 16;
    const int nf = (np - 1) * R + 1;
    std::vector<double> tf(nf), bf(nf);
    for (int j = 0; j < nf; ++j) {
        const int i = j / R;
        const double a = (j % R) / double(R);
        tf[j] = phase_time(0) + j * dt_ / R;
        bf[j] = i + 1 < np ? std::pow(10.0, lb[i] + a * (lb[i + 1] - lb[i])) : std::pow(10.0, lb[i]);
    }
    std::vector<double> out(nf);
    const double h = dt_ / R;
    if (sigma_t <= 0) {
        out = bf;
    } else {
        const int w = static_cast<int>(std::ceil(8 * sigma_t / h));
        std::vector<double> g(2 * w + 1);
        double gs = 0;
        for (int j = -w; j <= w; ++j) gs += g[j + w] = std::exp(-0.5 * (j * h / sigma_t) * (j * h / sigma_t));
        for (auto& x : g) x /= gs;
        for (int j = 0; j < nf; ++j) {
            double s = 0;
            for (int m = -w; m <= w; ++m) {
                const int jj = std::clamp(j - m, 0, nf - 1);   // held at the window's ends
                s += g[m + w] * bf[jj];
            }
            out[j] = s;
        }
    }
    for (auto& x : out) x = std::log10(std::max(x, 1e-300));
    t_out = tf;
    return out;
}

double run_width(const std::vector<double>& t, const std::vector<double>& f, double level) {
    // the sample nearest t = 0
    std::size_t c = 0;
    for (std::size_t i = 1; i < t.size(); ++i)
        if (std::abs(t[i]) < std::abs(t[c])) c = i;
    if (!(f[c] < level)) return 0;
    std::size_t a = c, b = c;
    while (a > 0 && f[a - 1] < level) --a;
    while (b + 1 < t.size() && f[b + 1] < level) ++b;
    double ta = t[a], tb = t[b];
    if (a > 0) ta = t[a - 1] + (t[a] - t[a - 1]) * (f[a - 1] - level) / (f[a - 1] - f[a]);
    if (b + 1 < t.size()) tb = t[b] + (t[b + 1] - t[b]) * (level - f[b]) / (f[b + 1] - f[b]);
    return tb - ta;
}

}  // namespace lm
