// Channel model: equations in channel.h.
#include "channel.h"

#include <cmath>
#include <stdexcept>

#include "fft.h"

namespace chan {

namespace {
constexpr double kC0 = 299792458.0;  // m/s
constexpr double kTwoPi = 2.0 * M_PI;
}  // namespace

Abcd operator*(const Abcd& x, const Abcd& y) {
    Abcd r;
    r.a = x.a * y.a + x.b * y.c;
    r.b = x.a * y.b + x.b * y.d;
    r.c = x.c * y.a + x.d * y.c;
    r.d = x.c * y.b + x.d * y.d;
    return r;
}

Abcd series(cplx z) {
    Abcd m;
    m.b = z;
    return m;
}

Abcd shunt(cplx y) {
    Abcd m;
    m.c = y;
    return m;
}

Abcd line(cplx z, cplx y, double len) {
    const cplx g = std::sqrt(z * y) * len;  // propagation (principal root: Re >= 0)
    const cplx zc = std::sqrt(z / y);
    Abcd m;
    m.a = m.d = std::cosh(g);
    const cplx s = std::sinh(g);
    m.b = zc * s;
    m.c = s / zc;
    return m;
}

Abcd lossless_line(double z0, double td, double f) {
    const double th = kTwoPi * f * td;
    Abcd m;
    m.a = m.d = std::cos(th);
    m.b = cplx(0.0, z0 * std::sin(th));
    m.c = cplx(0.0, std::sin(th) / z0);
    return m;
}

cplx s21(const Abcd& m, double r0) { return 2.0 / (m.a + m.b / r0 + m.c * r0 + m.d); }

double Line::l_per_m() const { return z0 * std::sqrt(er) / kC0; }
double Line::c0_per_m() const { return std::sqrt(er) / (kC0 * z0); }

void Line::zy(double f, cplx& z, cplx& y) const {
    const double w = kTwoPi * f;
    const cplx j(0.0, 1.0);
    // series: dc resistance, causal skin term, external inductance
    z = rdc + rs * std::sqrt(f) * cplx(1.0, 1.0) + j * w * l_per_m();
    // shunt: Djordjevic-Sarkar permittivity through (er, tand) at f_ref
    const double w1 = kTwoPi * f1, w2 = kTwoPi * f2, wr = kTwoPi * f_ref;
    const double span = std::log10(w2 / w1);
    auto shape = [&](double ww) { return std::log10((w2 + j * ww) / (w1 + j * ww)) / span; };
    const cplx fr = shape(wr);
    const double deps = -er * tand / fr.imag();  // Im(eps) = -er*tand at f_ref
    const double einf = er - deps * fr.real();
    const cplx eps = einf + deps * shape(w);
    y = j * w * c0_per_m() * eps / er;
}

Abcd Connector::abcd(double f) const {
    const cplx jw(0.0, kTwoPi * f);
    return shunt(jw * c * 0.5) * series(jw * l) * shunt(jw * c * 0.5);
}

Abcd Channel::abcd(double f) const {
    cplx z, y;
    line.zy(std::max(f, 1.0), z, y);  // f = 0 taken at 1 Hz (the line is a resistor there)
    const Abcd card = chan::line(z, y, card_m);
    const Abcd c = conn.abcd(f);
    return card * c * chan::line(z, y, backplane_m) * c * card;
}

double Channel::loss_db(double f) const { return -20.0 * std::log10(std::abs(s21(f))); }

double fit_loss(Channel& ch, double target_db, double f) {
    const double rs0 = ch.line.rs, td0 = ch.line.tand;
    auto loss_at = [&](double k) {
        ch.line.rs = rs0 * k;
        ch.line.tand = td0 * k;
        return ch.loss_db(f);
    };
    double lo = 0.05, hi = 20.0;
    if (loss_at(lo) > target_db || loss_at(hi) < target_db)
        throw std::runtime_error("fit_loss: target out of reach");
    for (int it = 0; it < 80; ++it) {
        const double mid = 0.5 * (lo + hi);
        (loss_at(mid) < target_db ? lo : hi) = mid;
    }
    const double k = 0.5 * (lo + hi);
    loss_at(k);
    return k;
}

Channel backplane() {
    Channel ch;
    fit_loss(ch, 16.0, 5e9);
    return ch;
}

cplx fixture_transfer(const Abcd& chan_abcd, const Fixture& fx, double f) {
    if (f <= 0.0) return 0.0;  // the AC caps block DC
    const cplx jw(0.0, kTwoPi * f);
    const Abcd m = series(1.0 / (jw * fx.c_ac)) * chan_abcd * shunt(jw * fx.c_pad);
    const double rs = fx.r_tx, rl = fx.r_term;
    return rl / (m.a * rl + m.b + m.c * rs * rl + m.d * rs);
}

cplx fixture_transfer(const Channel& ch, const Fixture& fx, double f) {
    return fixture_transfer(ch.abcd(f), fx, f);
}

cplx tx_pulse_spectrum(double f, double ui, double edge2080, double h) {
    const double tr = edge2080 / 0.6;  // 0-100 % of a linear edge
    auto sinc = [](double x) { return std::abs(x) < 1e-12 ? 1.0 : std::sin(M_PI * x) / (M_PI * x); };
    // rect of width ui centred at ui/2, convolved with a unit-area ramp window of width tr
    return h * ui * sinc(f * ui) * sinc(f * tr) * std::polar(1.0, -M_PI * f * ui);
}

double Pulse::at(double t) const {
    const double x = t / dt;
    if (x < 0.0 || x >= static_cast<double>(v.size() - 1)) return 0.0;
    const std::size_t i = static_cast<std::size_t>(x);
    const double fr = x - static_cast<double>(i);
    return v[i] * (1.0 - fr) + v[i + 1] * fr;
}

Pulse pulse_response(const std::function<cplx(double)>& h, cplx h_dc, double ui, double edge2080,
                     double height, double dt, std::size_t n) {
    n = fft::next_pow2(n);
    const double df = 1.0 / (dt * static_cast<double>(n));
    std::vector<cplx> spec(n / 2 + 1);
    spec[0] = h_dc * tx_pulse_spectrum(0.0, ui, edge2080, height);
    for (std::size_t k = 1; k <= n / 2; ++k) {
        const double f = df * static_cast<double>(k);
        spec[k] = h(f) * tx_pulse_spectrum(f, ui, edge2080, height);
    }
    // continuous spectrum -> samples: x(i*dt) = df * sum X(f_k) e^{j2pi f_k t}
    for (auto& s : spec) s /= dt;
    Pulse p;
    p.dt = dt;
    p.v = fft::inverse_real(spec, n);
    p.i_peak = 0;
    for (std::size_t i = 1; i < n / 2; ++i)
        if (p.v[i] > p.v[p.i_peak]) p.i_peak = i;
    return p;
}

Pulse fixture_pulse(const std::function<Abcd(double)>& chan_abcd, const Fixture& fx, double ui,
                    double edge2080, double height, double dt, std::size_t n) {
    // DC bin without the caps (their 10 us droop is outside any window we look at)
    const Abcd m0 = chan_abcd(0.0);
    const cplx hdc = fx.r_term / (m0.a * fx.r_term + m0.b + m0.c * fx.r_tx * fx.r_term + m0.d * fx.r_tx);
    return pulse_response([&](double f) { return fixture_transfer(chan_abcd(f), fx, f); }, hdc, ui,
                          edge2080, height, dt, n);
}

Pulse fixture_pulse(const Channel& ch, const Fixture& fx, double ui, double edge2080, double height,
                    double dt, std::size_t n) {
    return fixture_pulse([&](double f) { return ch.abcd(f); }, fx, ui, edge2080, height, dt, n);
}

}  // namespace chan
