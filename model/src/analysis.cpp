// Link model procedures: see analysis.h.
#include "analysis.h"

#include <algorithm>
#include <chrono>
#include <ctime>
#include <cmath>
#include <stdexcept>

#include "fft.h"

namespace lm {

std::vector<SumPulse> make_pulses(const chan::Channel& ch, const chan::Fixture& fx, const Blocks& b, double ui,
                                  double dt, const std::vector<int>& codes) {
    std::vector<SumPulse> out(8);
    const std::size_t n = fft::next_pow2(static_cast<std::size_t>(100e-9 / dt));
    const double df = 1.0 / (n * dt);
    // the fixture's transfer on the FFT grid, once for every code
    std::vector<chan::cplx> hf(n / 2 + 1);
    for (std::size_t k = 1; k <= n / 2; ++k) hf[k] = chan::fixture_transfer(ch, fx, df * k);
    const chan::Abcd m0 = ch.abcd(0.0);
    const chan::cplx hdc_fix = fx.r_term / (m0.a * fx.r_term + m0.b + m0.c * fx.r_tx * fx.r_term + m0.d * fx.r_tx);
    for (int c : codes) {
        if (c < 0 || c > 7) throw std::runtime_error("make_pulses: CTLE code out of range");
        const FrontTable& fe = b.front[c];
        auto h = [&](double f) {
            const std::size_t k = static_cast<std::size_t>(std::llround(f / df));
            return hf[std::min(k, n / 2)] * fe.at(f);
        };
        chan::Pulse p = chan::pulse_response(h, hdc_fix * fe.dc(), ui, 25e-12, 0.8, dt, n);
        SumPulse& s = out[c];
        s.dt = dt;
        s.v.assign(p.v.begin(), p.v.begin() + static_cast<long>(n / 2));
        std::size_t ip = 0;
        for (std::size_t i = 1; i < s.v.size(); ++i)
            if (s.v[i] > s.v[ip]) ip = i;
        s.t_peak = dt * ip;
        s.peak = s.v[ip];
    }
    return out;
}

double find_eye_centre(Link& l, Tx& tx, long nbits, double* height_mv) {
    EyeStats es(l, 0.05);
    std::vector<Decision> dec;
    for (long i = 0; i < nbits; ++i) {
        l.step(tx.next(), dec);
        dec.clear();
        es.update(l, tx.sym);
    }
    if (es.bits() < 100) throw std::runtime_error("find_eye_centre: too few bits folded");
    const int np = es.phases();
    int best = 0;
    for (int i = 1; i < np; ++i)
        if (es.inner_height(i) > es.inner_height(best)) best = i;
    double t = es.phase_time(best);
    if (es.inner_height(best) > 0) {
        int a = best, b = best;
        while (a > 0 && es.inner_height(a - 1) > 0) --a;
        while (b + 1 < np && es.inner_height(b + 1) > 0) ++b;
        // crossings by interpolation
        double ta = es.phase_time(a), tb = es.phase_time(b);
        if (a > 0) {
            const double h0 = es.inner_height(a - 1), h1 = es.inner_height(a);
            ta = es.phase_time(a - 1) + (es.phase_time(a) - es.phase_time(a - 1)) * (-h0) / (h1 - h0);
        }
        if (b + 1 < np) {
            const double h0 = es.inner_height(b), h1 = es.inner_height(b + 1);
            tb = es.phase_time(b) + (es.phase_time(b + 1) - es.phase_time(b)) * h0 / (h0 - h1);
        }
        t = 0.5 * (ta + tb);
    }
    if (height_mv) *height_mv = es.inner_height(best) * 1e3;
    return l.clock_phase() + t;
}

Margin margin_run(Link& l, Tx& tx, long nbits, double rj_s) {
    const auto t0 = std::chrono::steady_clock::now();
    const std::clock_t c0cpu = std::clock();
    const double sig = l.sigma_v();
    EyeStats es(l, std::max(0.03, 30 * sig));
    std::vector<Decision> dec;
    const long c0 = l.crossings();
    const double s0 = l.slope_sum();
    for (long i = 0; i < nbits; ++i) {
        l.step(tx.next(), dec);
        dec.clear();
        es.update(l, tx.sym);
    }
    Margin m;
    m.bits = es.bits();
    m.sigma_mv = sig * 1e3;
    const long nc = l.crossings() - c0;
    m.slope_mv_per_ps = nc ? (l.slope_sum() - s0) / nc * 1e-9 : 0;   // V/s -> mV/ps
    std::vector<double> t;
    m.log_ber = es.log_ber(sig, rj_s, t);
    const double ui = l.dt() * l.ppui();
    m.t_ui.resize(t.size());
    for (std::size_t i = 0; i < t.size(); ++i) m.t_ui[i] = t[i] / ui;
    m.hmargin_ui = run_width(t, m.log_ber, -12.0) / ui;
    std::vector<double> tp(es.phases()), negmin(es.phases());
    for (int i = 0; i < es.phases(); ++i) {
        tp[i] = es.phase_time(i);
        negmin[i] = -es.min_margin(i);
    }
    m.det_width_ui = run_width(tp, negmin, 0.0) / ui;
    // inner height at the clock phase (interpolated between the two phases around it)
    int ic = 0;
    while (ic + 1 < es.phases() && es.phase_time(ic + 1) <= 0) ++ic;
    const double a = (0 - es.phase_time(ic)) / (es.phase_time(ic + 1) - es.phase_time(ic));
    m.height_mv = ((1 - a) * es.inner_height(ic) + a * es.inner_height(ic + 1)) * 1e3;
    m.h0 = es.h(0);
    m.h1 = es.h(1);
    m.h2 = es.h(2);
    m.hm1 = es.h(-1);
    m.offset = es.offset();
    m.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    m.cpu_seconds = static_cast<double>(std::clock() - c0cpu) / CLOCKS_PER_SEC;
    return m;
}

}  // namespace lm
