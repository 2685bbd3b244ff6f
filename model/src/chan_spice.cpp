// Fit of the SPICE form of the channel (see chan_spice.h) and its netlist.
#include "chan_spice.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ostream>
#include <stdexcept>

namespace chan {

namespace {
constexpr double kTwoPi = 2.0 * M_PI;

// Least squares min |A x - b| by Householder QR (A: rows x cols, cols small).
std::vector<double> lsq(std::vector<std::vector<double>> a, std::vector<double> b) {
    const std::size_t rows = b.size(), cols = a.empty() ? 0 : a[0].size();
    for (std::size_t k = 0; k < cols; ++k) {
        double nrm = 0.0;
        for (std::size_t i = k; i < rows; ++i) nrm += a[i][k] * a[i][k];
        nrm = std::sqrt(nrm);
        if (nrm == 0.0) continue;
        const double alpha = a[k][k] > 0 ? -nrm : nrm;
        std::vector<double> v(rows - k);
        for (std::size_t i = k; i < rows; ++i) v[i - k] = a[i][k];
        v[0] -= alpha;
        double vv = 0.0;
        for (double x : v) vv += x * x;
        if (vv == 0.0) continue;
        for (std::size_t j = k; j < cols; ++j) {
            double s = 0.0;
            for (std::size_t i = k; i < rows; ++i) s += v[i - k] * a[i][j];
            s = 2.0 * s / vv;
            for (std::size_t i = k; i < rows; ++i) a[i][j] -= s * v[i - k];
        }
        double s = 0.0;
        for (std::size_t i = k; i < rows; ++i) s += v[i - k] * b[i];
        s = 2.0 * s / vv;
        for (std::size_t i = k; i < rows; ++i) b[i] -= s * v[i - k];
    }
    std::vector<double> x(cols, 0.0);
    for (std::size_t kk = cols; kk-- > 0;) {
        double s = b[kk];
        for (std::size_t j = kk + 1; j < cols; ++j) s -= a[kk][j] * x[j];
        x[kk] = std::abs(a[kk][kk]) > 1e-300 ? s / a[kk][kk] : 0.0;
    }
    return x;
}

// Lawson-Hanson non-negative least squares.
std::vector<double> nnls(const std::vector<std::vector<double>>& a, const std::vector<double>& b) {
    const std::size_t rows = b.size(), cols = a[0].size();
    std::vector<double> x(cols, 0.0);
    std::vector<bool> inp(cols, false);
    auto gradient = [&]() {
        std::vector<double> r(b);
        for (std::size_t i = 0; i < rows; ++i)
            for (std::size_t j = 0; j < cols; ++j) r[i] -= a[i][j] * x[j];
        std::vector<double> w(cols, 0.0);
        for (std::size_t i = 0; i < rows; ++i)
            for (std::size_t j = 0; j < cols; ++j) w[j] += a[i][j] * r[i];
        return w;
    };
    auto solve_p = [&]() {
        std::vector<std::size_t> idx;
        for (std::size_t j = 0; j < cols; ++j)
            if (inp[j]) idx.push_back(j);
        std::vector<std::vector<double>> sub(rows, std::vector<double>(idx.size()));
        for (std::size_t i = 0; i < rows; ++i)
            for (std::size_t k = 0; k < idx.size(); ++k) sub[i][k] = a[i][idx[k]];
        const std::vector<double> zs = lsq(sub, b);
        std::vector<double> z(cols, 0.0);
        for (std::size_t k = 0; k < idx.size(); ++k) z[idx[k]] = zs[k];
        return z;
    };
    for (int outer = 0; outer < 3 * static_cast<int>(cols) + 10; ++outer) {
        const std::vector<double> w = gradient();
        double wmax = 0.0;
        std::size_t jmax = cols;
        double wscale = 0.0;
        for (std::size_t j = 0; j < cols; ++j) wscale = std::max(wscale, std::abs(w[j]));
        for (std::size_t j = 0; j < cols; ++j)
            if (!inp[j] && w[j] > wmax && w[j] > 1e-12 * wscale) {
                wmax = w[j];
                jmax = j;
            }
        if (jmax == cols) break;
        inp[jmax] = true;
        for (int inner = 0; inner < 3 * static_cast<int>(cols) + 10; ++inner) {
            const std::vector<double> z = solve_p();
            bool ok = true;
            for (std::size_t j = 0; j < cols; ++j)
                if (inp[j] && z[j] <= 0.0) ok = false;
            if (ok) {
                x = z;
                break;
            }
            double alpha = 1.0;
            for (std::size_t j = 0; j < cols; ++j)
                if (inp[j] && z[j] <= 0.0) alpha = std::min(alpha, x[j] / (x[j] - z[j]));
            for (std::size_t j = 0; j < cols; ++j) {
                x[j] += alpha * (z[j] - x[j]);
                if (inp[j] && x[j] <= 1e-15) {
                    inp[j] = false;
                    x[j] = 0.0;
                }
            }
        }
    }
    return x;
}

// Phase velocity delay of a length of the model line at f.
double line_delay(const Line& ln, double len, double f) {
    cplx z, y;
    ln.zy(f, z, y);
    return std::sqrt(z * y).imag() * len / (kTwoPi * f);
}

// Envelope of the TX pulse spectrum (no nulls), for weights.
double pulse_envelope(double f) {
    const double ui = 100e-12, tr = 25e-12 / 0.6;
    return ui * std::min(1.0, 1.0 / (M_PI * f * ui)) * std::min(1.0, 1.0 / (M_PI * f * tr));
}

double pulse_error_pct(const Pulse& ref, const Pulse& p) {
    double e = 0.0;
    for (std::size_t i = 0; i < ref.v.size() / 2; ++i) e = std::max(e, std::abs(p.v[i] - ref.v[i]));
    return 100.0 * e / ref.peak();
}
}  // namespace

cplx SpiceChannel::z1(double f) const {
    const cplx s(0.0, kTwoPi * f);
    cplx z = ra + s * le;
    for (std::size_t i = 0; i < w.size(); ++i) z += ri[i] * (s / w[i]) / (1.0 + s / w[i]);
    return z;
}

Abcd SpiceChannel::abcd(double f) const {
    // a constant-resistance section is symmetric with image impedance r0 and e^-theta = H
    const cplx h = 1.0 / (1.0 + z1(f) / r0);
    Abcd sec;
    sec.a = sec.d = 0.5 * (1.0 / h + h);
    sec.b = r0 * 0.5 * (1.0 / h - h);
    sec.c = 0.5 * (1.0 / h - h) / r0;
    Abcd loss;
    for (int k = 0; k < m; ++k) loss = loss * sec;
    const Abcd card = lossless_line(r0, td_card, f);
    const Abcd c = conn.abcd(f);
    return card * c * loss * lossless_line(r0, td_main, f) * c * card;
}

double SpiceChannel::loss_db(double f) const { return -20.0 * std::log10(std::abs(s21(f))); }

int SpiceChannel::elements_per_side() const {
    int cells = 0;
    for (double r : ri) cells += r > 0.0 ? 1 : 0;
    const int sec = 2 + (ra > 0 ? 2 : 0) + (le > 0 ? 2 : 0) + 4 * cells;
    return m * sec + 2 * 3 + 3;
}

SpiceChannel fit_spice(const Channel& ch, FitReport* rep) {
    SpiceChannel sc;
    sc.r0 = ch.line.z0;
    sc.m = 4;
    sc.conn = ch.conn;
    sc.td_card = line_delay(ch.line, ch.card_m, 5e9);
    const int np = 7;
    const double flo = 5e6, fhi = 60e9;
    for (int i = 0; i < np; ++i)
        sc.w.push_back(kTwoPi * flo * std::pow(fhi / flo, static_cast<double>(i) / (np - 1)));
    sc.ri.assign(np, 0.0);

    // frequency grid: log below 10 MHz, then 10 MHz steps to 30 GHz
    std::vector<double> fg, df;
    for (int i = 0; i < 20; ++i) fg.push_back(1e5 * std::pow(100.0, i / 20.0));
    for (double f = 10e6; f <= 30e9 + 1.0; f += 10e6) fg.push_back(f);
    for (std::size_t i = 0; i < fg.size(); ++i)
        df.push_back(i + 1 < fg.size() ? fg[i + 1] - fg[i] : fg[i] - fg[i - 1]);
    std::vector<cplx> sm(fg.size());
    for (std::size_t i = 0; i < fg.size(); ++i) sm[i] = ch.s21(fg[i]);

    Fixture fx;
    const Pulse ref = fixture_pulse(ch, fx, 100e-12, 25e-12, 1.6, 1e-12, std::size_t(1) << 15);

    const std::size_t ncol = 2 + np;
    auto fit_at = [&](double td) {
        SpiceChannel s = sc;
        s.td_main = td;
        s.ra = s.le = 0.0;
        std::fill(s.ri.begin(), s.ri.end(), 0.0);
        std::vector<cplx> hfit(fg.size(), 1.0);
        for (int iter = 0; iter < 4; ++iter) {
            // target of the loss cascade, its log with the phase unwrapped along f
            std::vector<cplx> lnh(fg.size());
            double prev = 0.0;
            for (std::size_t i = 0; i < fg.size(); ++i) {
                const cplx ht = hfit[i] * sm[i] / s.s21(fg[i]);
                double ph = std::arg(ht);
                while (ph - prev > M_PI) ph -= kTwoPi;
                while (ph - prev < -M_PI) ph += kTwoPi;
                prev = ph;
                lnh[i] = cplx(std::log(std::abs(ht)), ph);
            }
            std::vector<std::vector<double>> a;
            std::vector<double> b;
            std::vector<double> colscale(ncol, 0.0);
            std::vector<std::vector<cplx>> basis;
            std::vector<cplx> tgt;
            std::vector<double> wt;
            for (std::size_t i = 0; i < fg.size(); ++i) {
                const cplx s_(0.0, kTwoPi * fg[i]);
                const cplx z1t = s.r0 * (std::exp(-lnh[i] / static_cast<double>(s.m)) - 1.0);
                std::vector<cplx> row(ncol);
                row[0] = 1.0;
                for (int k = 0; k < np; ++k) row[1 + k] = (s_ / s.w[k]) / (1.0 + s_ / s.w[k]);
                row[ncol - 1] = s_ * 1e-9;  // L_e in nH
                double wgt = std::sqrt(df[i]) * pulse_envelope(fg[i]) * std::exp(lnh[i].real()) /
                             std::abs(s.r0 + z1t);
                if (std::abs(fg[i] - 5e9) < 1.0) wgt *= 30.0;  // hold the specified 5 GHz loss
                basis.push_back(row);
                tgt.push_back(z1t);
                wt.push_back(wgt);
            }
            for (std::size_t i = 0; i < fg.size(); ++i) {
                std::vector<double> re(ncol), im(ncol);
                for (std::size_t k = 0; k < ncol; ++k) {
                    re[k] = wt[i] * basis[i][k].real();
                    im[k] = wt[i] * basis[i][k].imag();
                }
                a.push_back(re);
                b.push_back(wt[i] * tgt[i].real());
                a.push_back(im);
                b.push_back(wt[i] * tgt[i].imag());
            }
            for (std::size_t k = 0; k < ncol; ++k) {
                for (auto& r : a) colscale[k] += r[k] * r[k];
                colscale[k] = std::sqrt(colscale[k]);
                if (colscale[k] == 0.0) colscale[k] = 1.0;
                for (auto& r : a) r[k] /= colscale[k];
            }
            std::vector<double> x = nnls(a, b);
            for (std::size_t k = 0; k < ncol; ++k) x[k] /= colscale[k];
            s.ra = x[0];
            for (int k = 0; k < np; ++k) s.ri[k] = x[1 + k];
            s.le = x[ncol - 1] * 1e-9;
            for (std::size_t i = 0; i < fg.size(); ++i)
                hfit[i] = std::pow(1.0 + s.z1(fg[i]) / s.r0, -static_cast<double>(s.m));
        }
        return s;
    };
    auto score = [&](const SpiceChannel& s) {
        const Pulse p = fixture_pulse([&](double f) { return s.abcd(f); }, fx, 100e-12, 25e-12, 1.6,
                                      1e-12, std::size_t(1) << 15);
        return pulse_error_pct(ref, p);
    };
    const double td0 = line_delay(ch.line, ch.backplane_m, 5e9);
    double best_td = td0, best = 1e9;
    for (double td = td0 - 200e-12; td <= td0 + 20e-12; td += 5e-12) {
        const double e = score(fit_at(td));
        if (e < best) best = e, best_td = td;
    }
    double lo = best_td - 5e-12, hi = best_td + 5e-12;
    for (int it = 0; it < 12; ++it) {
        const double m1 = lo + (hi - lo) / 3.0, m2 = hi - (hi - lo) / 3.0;
        if (score(fit_at(m1)) < score(fit_at(m2))) hi = m2;
        else lo = m1;
    }
    // round the delay to 0.1 ps so the netlist reads cleanly
    SpiceChannel s = fit_at(std::round(0.5 * (lo + hi) * 1e13) / 1e13);
    if (rep) {
        rep->pulse_error_pct = score(s);
        rep->loss_5ghz_db = s.loss_db(5e9);
        double e = 0.0;
        for (double f = 10e6; f <= 20e9; f += 10e6) e = std::max(e, std::abs(s.loss_db(f) - ch.loss_db(f)));
        rep->max_s21_err_db = e;
    }
    return s;
}

void SpiceChannel::write_subckt(std::ostream& os) const {
    char buf[256];
    auto num = [&](double v) {
        std::snprintf(buf, sizeof buf, "%.6g", v);
        return std::string(buf);
    };
    os << ".subckt channel INP INN OUTP OUTN\n";
    for (int side = 0; side < 2; ++side) {
        const std::string in = side == 0 ? "INP" : "INN", out = side == 0 ? "OUTP" : "OUTN";
        const std::string p = side == 0 ? "p" : "n";  // net and element suffix of this side
        os << "* ---- " << (side == 0 ? "P" : "N") << " side (50 ohm to node 0) ----\n";
        os << "* line-card trace, 1 inch (its loss is in the loss sections)\n";
        os << "Tc1" << p << " " << in << " 0 k1" << p << " 0 Z0=" << num(r0) << " TD=" << num(td_card)
           << " rel=10\n";
        os << "* connector: C/2, L, C/2\n";
        os << "Ck1a" << p << " k1" << p << " 0 " << num(conn.c / 2) << "\n";
        os << "Lk1" << p << " k1" << p << " s0" << p << " " << num(conn.l) << "\n";
        os << "Ck1b" << p << " s0" << p << " 0 " << num(conn.c / 2) << "\n";
        for (int k = 0; k < m; ++k) {
            const std::string a = "s" + std::to_string(k) + p, b = "s" + std::to_string(k + 1) + p;
            const std::string id = std::to_string(k + 1) + p;
            const std::string mid = "m" + id;
            os << "* loss section " << k + 1 << " of " << m << ": bridged T, R0 = " << num(r0) << "\n";
            os << "Rta" << id << " " << a << " " << mid << " " << num(r0) << "\n";
            os << "Rtb" << id << " " << mid << " " << b << " " << num(r0) << "\n";
            // Z1 from a to b: R_a, then R_i || L_i cells, then L_e
            std::string node = a;
            int cell = 0;
            std::vector<std::string> chain;
            if (ra > 0) chain.push_back("R");
            for (std::size_t i = 0; i < ri.size(); ++i)
                if (ri[i] > 0) chain.push_back("C" + std::to_string(i));
            if (le > 0) chain.push_back("L");
            for (std::size_t c = 0; c < chain.size(); ++c) {
                const std::string next = c + 1 == chain.size() ? b : "z" + std::to_string(++cell) + "_" + id;
                const std::string& e = chain[c];
                if (e == "R") {
                    os << "Rz" << id << " " << node << " " << next << " " << num(ra) << "\n";
                } else if (e == "L") {
                    os << "Lze" << id << " " << node << " " << next << " " << num(le) << "\n";
                } else {
                    const std::size_t i = std::stoul(e.substr(1));
                    os << "Rz" << i << "_" << id << " " << node << " " << next << " " << num(ri[i]) << "\n";
                    os << "Lz" << i << "_" << id << " " << node << " " << next << " " << num(ri[i] / w[i])
                       << "\n";
                }
                node = next;
            }
            // Z2 = R0^2/Z1 from the mid node to ground
            // The DC part of Z2 (R0^2/R_a) is drawn line to line at twice its value, once for the
            // pair: the same for the differential signal, and no DC path from the lines to ground,
            // so the receiver's termination keeps its common mode (a real line has no DC shunt).
            if (ra > 0 && side == 0)
                os << "Ry" << std::to_string(k + 1) << " " << mid << " m" << std::to_string(k + 1) << "n "
                   << num(2 * r0 * r0 / ra) << "  ; line to line, for both sides\n";
            if (le > 0) os << "Cye" << id << " " << mid << " 0 " << num(le / (r0 * r0)) << "\n";
            for (std::size_t i = 0; i < ri.size(); ++i) {
                if (ri[i] <= 0) continue;
                const std::string yn = "y" + std::to_string(i) + "_" + id;
                os << "Ry" << i << "_" << id << " " << mid << " " << yn << " " << num(r0 * r0 / ri[i]) << "\n";
                os << "Cy" << i << "_" << id << " " << yn << " 0 " << num(ri[i] / (w[i] * r0 * r0)) << "\n";
            }
        }
        os << "* the delay, lossless\n";
        os << "Tm" << p << " s" << m << p << " 0 k2" << p << " 0 Z0=" << num(r0) << " TD=" << num(td_main)
           << " rel=10\n";
        os << "* connector\n";
        os << "Ck2a" << p << " k2" << p << " 0 " << num(conn.c / 2) << "\n";
        os << "Lk2" << p << " k2" << p << " k3" << p << " " << num(conn.l) << "\n";
        os << "Ck2b" << p << " k3" << p << " 0 " << num(conn.c / 2) << "\n";
        os << "* line-card trace, 1 inch\n";
        os << "Tc2" << p << " k3" << p << " 0 " << out << " 0 Z0=" << num(r0) << " TD=" << num(td_card)
           << " rel=10\n";
    }
    os << ".ends channel\n";
}

}  // namespace chan
