// link_test: checks of the link model's pieces against known answers. Prints PASS:/FAIL: lines;
// exits 1 on any failure, 2 if an input cannot be read.
//   link_test [BLOCKS_DIR [TABLE_DIR]]   (default tests/cases/blocks_typ, tests/cases/sum_compress)
//  1. an ideal channel (a symbol response with linear edges and no ISI) gives the eye centre in
//     the middle of the bit, the full deterministic eye, and the analytic bathtub with noise only
//     (opening = UI - Qinv(2e-12) tr sigma / A) and with RJ only (UI - 2 Qinv(2e-12) sigma_t);
//  2. the unclocked loop removes a known h1 (latency one UI, tap weight = h1), and leaves it with
//     the tap off;
//  3. the Verilated lane_ctrl trains the model on the block directory (MISSION, tap inside its
//     range, residual h1 not above two tap steps (the law leans over-equalised; T3's gap to the best
//     over the tap printed), offset within 3 mV, also with +15 mV of mismatch);
//  4. the trained 10 Gb/s margin does not rise with the channel's loss (the reach search's premise);
//  5. the compression table (the format of sum_compress.csv): a hand-made table is read and sorted,
//     SUM at the sampling instant follows it (on a point, between points, held beyond its ends, both
//     signs), and a table whose sum_mv falls is refused.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "analysis.h"
#include "channel.h"
#include "ctrl.h"
#include "link.h"

using namespace lm;

namespace {
int failures = 0;
void check(bool ok, const std::string& what) {
    std::printf("%s: %s\n", ok ? "PASS" : "FAIL", what.c_str());
    if (!ok) ++failures;
}

// Inverse of Q(x) = erfc(x/sqrt2)/2 by bisection.
double qinv(double p) {
    double lo = 0, hi = 40;
    for (int i = 0; i < 200; ++i) {
        const double m = 0.5 * (lo + hi);
        (0.5 * std::erfc(m / M_SQRT2) > p ? lo : hi) = m;
    }
    return 0.5 * (lo + hi);
}

// A block directory in memory: no tap, no offset, no compression, flat front end.
Blocks ideal_blocks(double noise_mv) {
    Blocks b;
    b.ui_ps = 100;
    b.tap_mv_per_code = 1.0;
    b.tap_mv_code0 = 0;
    b.err_mv_per_code = 2;
    b.err_mv_code0 = 0;
    b.ofs_mv_per_code = -1;
    b.sum_offset_mv = 0;
    b.sum_noise_mv = noise_mv;
    b.limamp_delay_ps = 20;
    b.fb_rise_ps = 10;
    b.sum_lin_mv = 0;   // no compression
    b.latency_ps.assign(64, 100.0);
    for (int c = 0; c < 64; ++c) b.latency_ps[c] = 40 + 2.0 * c;   // code 30 = 100 ps
    FrontTable ft;
    for (int i = 0; i <= 50; ++i) {
        ft.f.push_back(1e6 * std::pow(10.0, i * 0.1));
        ft.db.push_back(0);
        ft.ph.push_back(0);
    }
    b.front.assign(8, ft);
    return b;
}

// Symbol response: trapezoid of height a from d to d + UI (0-100 % edges of tr centred on the
// bit boundaries), plus a second one of height a1 one UI later (the post-cursor h1).
SumPulse trapezoid(double a, double a1, double d, double ui, double tr) {
    SumPulse p;
    p.dt = 0.25e-12;
    const int n = static_cast<int>((d + 4 * ui) / p.dt);
    p.v.resize(n);
    auto trap = [&](double t, double t0) {
        const double r = std::clamp((t - (t0 - tr / 2)) / tr, 0.0, 1.0);
        const double f = std::clamp((t - (t0 + ui - tr / 2)) / tr, 0.0, 1.0);
        return r - f;
    };
    for (int i = 0; i < n; ++i) {
        const double t = i * p.dt;
        p.v[i] = a * trap(t, d) + a1 * trap(t, d + ui);
    }
    p.t_peak = d + ui / 2;
    p.peak = a;
    return p;
}
}  // namespace

int main(int argc, char** argv) {
    const std::string dir = argc > 1 ? argv[1] : "tests/cases/blocks_typ";
    const std::string cdir = argc > 2 ? argv[2] : "tests/cases/sum_compress";
    const double ui = 100e-12, d = 2.0e-9, tr = 50e-12, A = 0.1;
    // ---------------------------------------------------------------- 1. ideal channel
    {
        Blocks b = ideal_blocks(2.0);
        std::vector<SumPulse> ps(8, trapezoid(A, 0, d, ui, tr));
        LinkParams lp;
        lp.noise_in_mv = 0;
        Link l(b, ps, lp);
        Codes c;
        c.tap = 0;
        l.set_codes(c);
        l.set_clock_phase(d + 0.3 * ui);
        Tx tx;
        const double centre = find_eye_centre(l, tx, 3000);
        check(std::abs(centre - (d + ui / 2)) < 0.5e-12,
              "ideal channel: eye centre " + std::to_string((centre - d) * 1e12) + " ps into the bit (50 ps)");
        l.set_clock_phase(centre);
        Margin m = margin_run(l, tx, 50000, 0.0);
        const double expect = 1.0 - qinv(2e-12) * tr * 2e-3 / A / ui;
        check(std::abs(m.hmargin_ui - expect) < 0.01, "ideal channel, noise 2 mV only: opening " +
                                                         std::to_string(m.hmargin_ui) + " UI (analytic " +
                                                         std::to_string(expect) + ")");
        check(m.det_width_ui > 0.99, "ideal channel: deterministic eye width " + std::to_string(m.det_width_ui) + " UI (1)");
        check(std::abs(2 * m.h0 - 2 * A) < 1e-4, "ideal channel: cursor " + std::to_string(2 * m.h0 * 1e3) + " mV (200)");
        // RJ only: noise negligible
        Blocks b2 = ideal_blocks(1e-4);
        Link l2(b2, ps, lp);
        l2.set_codes(c);
        l2.set_clock_phase(centre);
        Tx tx2;
        Margin m2 = margin_run(l2, tx2, 50000, 1e-12);
        const double expect2 = 1.0 - 2 * qinv(2e-12) * 1e-12 / ui;
        check(std::abs(m2.hmargin_ui - expect2) < 0.01, "ideal channel, RJ 1 ps only: opening " +
                                                           std::to_string(m2.hmargin_ui) + " UI (analytic " +
                                                           std::to_string(expect2) + ")");
    }
    // ---------------------------------------------------------------- 2. the loop removes h1
    {
        const double h1 = 0.03;
        Blocks b = ideal_blocks(0.5);
        std::vector<SumPulse> ps(8, trapezoid(A, h1, d, ui, tr));
        LinkParams lp;
        lp.noise_in_mv = 0;
        Link off(b, ps, lp);
        Codes c;
        c.tap = 0;
        c.lat = 30;   // 100 ps
        off.set_codes(c);
        off.set_clock_phase(d + ui / 2);
        Tx tx;
        Margin m0 = margin_run(off, tx, 20000, 1e-12);
        check(std::abs(m0.h1 - h1) < 0.01 * h1, "tap off: h1 " + std::to_string(m0.h1 * 1e3) + " mV (30)");
        Link on(b, ps, lp);
        c.tap = 30;   // 30 mV
        on.set_codes(c);
        on.set_clock_phase(d + ui / 2);
        Tx tx2;
        Margin m1 = margin_run(on, tx2, 20000, 1e-12);
        check(std::abs(m1.h1) < 0.02 * h1, "tap 30 mV, latency 1 UI: residual h1 " + std::to_string(m1.h1 * 1e3) + " mV (0)");
        check(std::abs(m1.height_mv - 2 * A * 1e3) < 1.0,
              "tap on: inner eye height " + std::to_string(m1.height_mv) + " mV (200, the ISI gone)");
        check(m1.det_width_ui > m0.det_width_ui, "tap on: eye width " + std::to_string(m1.det_width_ui) +
                                                     " UI wider than tap off " + std::to_string(m0.det_width_ui));
    }
    // ---------------------------------------------------------------- 3. training on the block directory
    Blocks bt;
    try {
        bt = read_blocks(dir);
    } catch (const std::exception& e) {
        std::printf("FAIL: cannot read %s: %s\n", dir.c_str(), e.what());
        return 2;
    }
    const chan::Channel ch = chan::backplane();
    const chan::Fixture fx;
    int ctle;
    {
        Ctrl c;
        c.reset();
        ctle = c.codes().ctle;
    }
    {
        auto ps = make_pulses(ch, fx, bt, ui, ui / 128, {ctle});
        LinkParams lp;
        TrainOptions to;
        std::unique_ptr<Link> l;
        Tx tx;
        TrainResult r = train_link(bt, ps, lp, to, l, tx);
        check(r.mission, "training reaches MISSION (" + std::to_string(r.words) + " word clocks)");
        check(r.codes.tap > 0 && r.codes.tap < 63, "trained tap code " + std::to_string(r.codes.tap) + " inside 1..62");
        Margin m = margin_run(*l, tx, 30000, 1e-12);
        // the tap is trained by what sets the horizontal opening (the design review of the training
        // round, T3), not to a zero residual h1: its law (down 1/4 code on a hit after a 1, up 1/2
        // after a 0) leans to the over-equalised side, so the residual h1 is never more than two tap
        // steps on the under-equalised side
        check(m.h1 < 2 * bt.tap_mv_per_code * 1e-3,
              "residual h1 " + std::to_string(m.h1 * 1e3) + " mV not above two tap steps (" +
                  std::to_string(2 * bt.tap_mv_per_code) + " mV: not under-equalised)");
        // T3's aim, printed and not failed (an aim, judged on the lane benches' block directories;
        // this directory is an earlier front end's): the trained margin against the best over the tap
        // at the trained latency, every fourth code, each point on the next 30000 bits of the same
        // PRBS31 (the link's history and the TX go on together)
        {
            const Codes trained = l->codes();
            double best = -1;
            int best_tap = -1;
            for (int t = trained.tap % 4; t < 64; t += 4) {
                Codes c = trained;
                c.tap = t;
                l->set_codes(c);
                const Margin ms = margin_run(*l, tx, 30000, 1e-12);
                if (ms.hmargin_ui > best) best = ms.hmargin_ui, best_tap = t;
            }
            l->set_codes(trained);
            const double gap = best - margin_run(*l, tx, 30000, 1e-12).hmargin_ui;
            std::printf("%s: T3's aim: trained tap %d, gap %.4f UI to the best over the tap (%.4f UI at tap %d), "
                        "aim <= 0.02 (printed, not a failure)\n", gap <= 0.02 ? "MET" : "MISS", trained.tap,
                        gap, best, best_tap);
        }
        check(std::abs(m.offset) < 3e-3, "trained SUM offset " + std::to_string(m.offset * 1e3) + " mV within 3 mV");
        check(m.hmargin_ui > 0, "trained margin " + std::to_string(m.hmargin_ui) + " UI open");
        // an offset of +15 mV (mismatch) is trimmed by the offset calibration
        lp.extra_offset_mv = 15;
        std::unique_ptr<Link> l2;
        Tx tx2;
        TrainResult r2 = train_link(bt, ps, lp, to, l2, tx2);
        Margin m2 = margin_run(*l2, tx2, 20000, 1e-12);
        check(r2.mission && std::abs(m2.offset) < 3e-3, "+15 mV offset trimmed to " + std::to_string(m2.offset * 1e3) +
                                                            " mV (OFS " + std::to_string(r2.codes.ofs) + ")");
    }
    // ---------------------------------------------------------------- 4. margin against loss
    {
        double prev = 2;
        bool mono = true;
        std::string s;
        for (double db : {12.0, 16.0, 20.0}) {
            chan::Channel cc = ch;
            chan::fit_loss(cc, db, 5e9);
            auto ps = make_pulses(cc, fx, bt, ui, ui / 128, {ctle});
            LinkParams lp;
            TrainOptions to;
            std::unique_ptr<Link> l;
            Tx tx;
            TrainResult r = train_link(bt, ps, lp, to, l, tx);
            const double m = r.mission ? margin_run(*l, tx, 30000, 1e-12).hmargin_ui : -1;
            s += " " + std::to_string(db).substr(0, 4) + " dB: " + std::to_string(m).substr(0, 6) + " UI;";
            if (m > prev + 0.01) mono = false;
            prev = m;
        }
        check(mono, "trained margin does not rise with loss:" + s);
    }
    // ---------------------------------------------------------------- 5. the compression table
    {
        Blocks b = ideal_blocks(0.5);
        try {
            read_sum_compress(cdir + "/hand.csv", b);
        } catch (const std::exception& e) {
            std::printf("FAIL: cannot read %s/hand.csv: %s\n", cdir.c_str(), e.what());
            return 2;
        }
        check(b.compression_table() && b.comp_lin_mv.size() == 7 && b.comp_lin_mv.front() == -300 &&
                  b.comp_lin_mv.back() == 300 && b.comp_sum_mv.front() == -200 && b.comp_sum_mv.back() == 170,
              "compression table: 7 points read and sorted by lin_mv (-300 .. 300 mV)");
        // pulse amplitude A (mV), then SUM for the symbols +1 and -1 from the table by hand:
        // 50 on a point; 150 and 250 between points; 400 beyond both ends (held at 170 / -200)
        const double want[][3] = {{50, 48, -45}, {150, 120, -117.5}, {250, 160, -172.5}, {400, 170, -200}};
        for (const auto& w : want) {
            std::vector<SumPulse> ps(8, trapezoid(w[0] * 1e-3, 0, d, ui, tr));
            LinkParams lp;
            lp.noise_in_mv = 0;
            Link l(b, ps, lp);
            Codes c;
            c.tap = 0;   // no tap current (tap_mv_code0 = 0), offset 0 at the mid code
            l.set_codes(c);
            l.set_clock_phase(d + ui / 2);   // the middle of the flat top: one symbol alone
            std::vector<int> sym;
            std::vector<Decision> dec;
            for (int n = 0; n < 64; ++n) {
                sym.push_back(n % 3 == 0 ? -1 : 1);
                l.step(sym.back(), dec);
            }
            double err = 0;
            for (const auto& x : dec) err = std::max(err, std::abs(x.v * 1e3 - (sym[x.n] > 0 ? w[1] : w[2])));
            check(dec.size() > 20 && err < 1e-3,
                  "compression table at lin +-" + std::to_string(w[0]).substr(0, 5) + " mV: SUM " +
                      std::to_string(w[1]).substr(0, 6) + " / " + std::to_string(w[2]).substr(0, 6) + " mV within " +
                      std::to_string(err) + " mV (" + std::to_string(dec.size()) + " decisions)");
        }
        Blocks b2 = ideal_blocks(0.5);
        std::string msg;
        try {
            read_sum_compress(cdir + "/not_monotone.csv", b2);
        } catch (const std::exception& e) {
            msg = e.what();
        }
        check(msg.find("not monotone") != std::string::npos && !b2.compression_table(),
              "compression table whose sum_mv falls is refused (" + msg + ")");
    }
    // ---------------------------------------------------------------- 6. E's law (link.h, top)
    {
        // ones at +100 mV on a flat top; ERR code 50 puts the line at 100 mV (2 mV a code); E's
        // switching level +2 mV after a 0 and -2 mV after a 1 (the same at codes 40 and 60): every one
        // after a 1 hits, none after a 0. With dE = +40 ps E samples 90 ps into the bit, on the 50 ps
        // edge (75 .. 125 ps) of a one followed by a zero: 100 - 200 x 15/50 = 40 mV
        Blocks b = ideal_blocks(1e-4);
        b.err_codes = {40, 60};
        b.err_delta0_mv = {2, 2};
        b.err_delta1_mv = {-2, -2};
        check(std::abs(b.err_delta_mv(50, 0) - 2) < 1e-12 && std::abs(b.err_delta_mv(10, 1) + 2) < 1e-12,
              "E's law: delta interpolated and held at the table's ends");
        std::vector<SumPulse> ps(8, trapezoid(A, 0, d, ui, tr));
        LinkParams lp;
        lp.noise_in_mv = 0;
        for (double de_ps : {0.0, 40.0}) {
            b.err_sample_offset_ps = de_ps;
            Link l(b, ps, lp);
            Codes c;
            c.tap = 0;
            c.err = 50;
            l.set_codes(c);
            l.set_clock_phase(d + ui / 2);
            std::vector<int> sym;
            std::vector<Decision> dec;
            meas::PrbsGen gen{meas::kPrbs31, 0x1234567ULL};
            for (int n = 0; n < 400; ++n) {
                sym.push_back(gen.next() ? 1 : -1);
                l.step(sym.back(), dec);
            }
            long ok = 0, n1 = 0;
            double verr = 0;
            for (std::size_t i = 1; i + 1 < dec.size(); ++i) {
                const long n = dec[i].n;
                if (n < 30 || sym[n] < 0) continue;
                ++n1;
                const bool after1 = sym[n - 1] > 0;
                const double ve = (de_ps > 0 && sym[n + 1] < 0) ? 0.040 : 0.100;
                verr = std::max(verr, std::abs(dec[i].ve - ve));
                const bool want = ve > (after1 ? 0.098 : 0.102);
                ok += (dec[i].e == (want ? 1 : 0));
            }
            check(n1 > 50 && ok == n1 && verr < 1e-6,
                  "E's law at dE " + std::to_string(de_ps).substr(0, 4) + " ps: " + std::to_string(ok) + " of " +
                      std::to_string(n1) + " ones decided as the law says, SUM at E's instant within " +
                      std::to_string(verr * 1e3) + " mV");
        }
    }
    std::printf("%d failure(s)\n", failures);
    return failures ? 1 : 0;
}
