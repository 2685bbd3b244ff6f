// Drive of the Verilated lane_ctrl and the training run: see ctrl.h.
#include "ctrl.h"

#include <chrono>
#include <cmath>
#include <deque>
#include <stdexcept>
#include <string>

#include "Vlane_ctrl.h"
#include "verilated.h"

namespace lm {

const char* state_name(int s) {
    static const char* n[] = {"RESET", "WAIT_BIAS", "OFFSET_CAL", "WAIT_SIGNAL", "TAP_TRAIN", "MISSION", "IDLE", "WAKE",
                              "SIG_CHECK"};
    return s >= 0 && s < 9 ? n[s] : "?";
}

Ctrl::Ctrl() : ctx_(new VerilatedContext), m_(new Vlane_ctrl(ctx_.get())) {
    m_->clkw = 0;
    m_->rst_n = 0;
    m_->idle_req = 0;
    m_->din = 0;
    m_->ein = 0;
    m_->reg_addr = 0;
    m_->reg_wdata = 0;
    m_->reg_we = 0;
    m_->eval();
}

Ctrl::~Ctrl() { m_->final(); }

void Ctrl::clock() {
    m_->clkw = 1;
    m_->eval();
    m_->clkw = 0;
    m_->eval();
    ++words_;
}

void Ctrl::reset(int words) {
    m_->rst_n = 0;
    m_->eval();
    for (int i = 0; i < words; ++i) clock();
    m_->rst_n = 1;
    m_->eval();
    for (int i = 0; i < 4; ++i) clock();   // the reset synchroniser
}

void Ctrl::word(std::uint32_t din, unsigned ein) {
    m_->din = din;
    m_->ein = ein & 0xf;
    clock();
}

void Ctrl::reg_write(int addr, unsigned data) {
    m_->reg_addr = addr & 0x3f;
    m_->reg_wdata = data & 0xffff;
    m_->reg_we = 1;
    m_->din = 0;
    m_->ein = 0;
    clock();
    m_->reg_we = 0;
    m_->eval();
}

unsigned Ctrl::reg_read(int addr) {
    m_->reg_addr = addr & 0x3f;
    m_->eval();
    return m_->reg_rdata;
}

Codes Ctrl::codes() const {
    Codes c;
    c.ctle = m_->ctle_code;
    c.tap = m_->tap_code;
    c.lat = m_->lat_code;
    c.err = m_->err_code;
    c.ofs = m_->ofs_code;
    return c;
}
int Ctrl::state() const { return m_->state; }
bool Ctrl::mission() const { return m_->mission; }
unsigned Ctrl::flags() const { return m_->flags; }

TrainResult train_link(const Blocks& b, const std::vector<SumPulse>& pulses, const LinkParams& lp,
                       const TrainOptions& o, std::unique_ptr<Link>& out, Tx& tx_out) {
    const auto t0 = std::chrono::steady_clock::now();
    TrainResult r;
    // the CTLE code in force: the register's reset value, or the one written
    int ctle;
    {
        Ctrl c;
        c.reset();
        ctle = o.ctle >= 0 ? o.ctle : c.codes().ctle;
    }
    // first clock phase: the SUM eye centre at the reset codes with that CTLE code
    double phase;
    {
        Link l(b, pulses, lp);
        Codes c0;
        c0.ctle = ctle;
        l.set_codes(c0);
        l.set_clock_phase(pulses[ctle].t_peak);
        Tx tx;
        phase = find_eye_centre(l, tx, o.centre_bits);
        l.set_clock_phase(phase);
        phase = find_eye_centre(l, tx, o.centre_bits);
    }
    for (int pass = 1; pass <= o.max_passes; ++pass) {
        r = TrainResult();
        r.passes = pass;
        r.phase = phase;
        Ctrl ctrl;
        ctrl.reset();
        if (o.ctle >= 0) {
            ctrl.reg_write(kCtle10, static_cast<unsigned>(o.ctle));
            for (int i = 0; i < 8 && ctrl.codes().ctle != o.ctle; ++i) ctrl.word(0, 0);
            if (ctrl.codes().ctle != o.ctle)
                throw std::runtime_error("lane_ctrl did not take CTLE code " + std::to_string(o.ctle) + " from its register");
        }
        auto l = std::make_unique<Link>(b, pulses, lp);
        l->set_codes(ctrl.codes());
        l->set_clock_phase(phase);
        Tx& tx = tx_out;
        tx.sym.clear();
        tx.idle = true;   // the link partner holds electrical idle until WAIT_SIGNAL
        std::deque<Decision> dq;
        std::vector<Decision> dec;
        long w = 0;
        int last_state = -1;
        for (; w < o.max_words; ++w) {
            for (int i = 0; i < 32; ++i) l->step(tx.next(), dec);
            for (auto& d : dec) dq.push_back(d);
            dec.clear();
            std::uint32_t din = 0;
            unsigned ein = 0;
            if (dq.size() >= 32) {
                for (int i = 0; i < 32; ++i) {
                    const Decision& d = dq[i];
                    if (d.d) din |= 1u << i;
                    if (i % 8 == 0 && d.e) ein |= 1u << (i / 8);
                }
                dq.erase(dq.begin(), dq.begin() + 32);
            }
            ctrl.word(din, ein);
            const Codes c = ctrl.codes();
            // OFFSET_CAL trims every CTLE code in turn with the TX idle (T6). The model's SUM offset
            // and noise are one figure each, whatever the CTLE code, and an idle TX sends no symbol
            // to filter: a code whose pulse was not built is presented to the link as the code in
            // force, which gives the same quiet SUM.
            Codes cl = c;
            if (c.ctle != ctle && pulses[static_cast<std::size_t>(c.ctle)].v.empty()) {
                if (!tx.idle)
                    throw std::runtime_error("lane_ctrl set CTLE code " + std::to_string(c.ctle) +
                                             " with the TX on, and the model has no pulse for it");
                cl.ctle = ctle;
            }
            if (cl != l->codes()) l->set_codes(cl);
            const int st = ctrl.state();
            if (tx.idle && (st == kWaitSignal || st == kTapTrain || st == kMission)) tx.idle = false;
            if (st != last_state || w % 64 == 0 || (!r.trace.empty() && c != r.trace.back().c)) {
                r.trace.push_back({ctrl.words(), c, ctrl.reg_read(kScore), st});
                last_state = st;
            }
            if (ctrl.mission()) break;
        }
        r.mission = ctrl.mission();
        r.codes = ctrl.codes();
        r.words = ctrl.words();
        r.bits = l->bits_pushed();
        r.flags = ctrl.flags();
        r.score = ctrl.reg_read(kScore);
        r.trace.push_back({ctrl.words(), r.codes, r.score, ctrl.state()});
        for (int k = 0; k < 64; ++k) {   // register reads after training (one word clock each, no data)
            ctrl.reg_write(kSsel, static_cast<unsigned>(k));
            r.lat_scores.push_back(ctrl.reg_read(kSval));
        }
        r.words = ctrl.words() - 64;
        if (!r.mission) {
            out = std::move(l);
            break;
        }
        // re-centre the clock on the trained eye; a move of more than 0.03 UI (or a SUM step) trains
        // again at the new phase; after the last pass the phase trained at is kept (codes and clock
        // phase belong together)
        const double np = find_eye_centre(*l, tx, o.centre_bits);
        const bool moved = std::abs(np - phase) > std::max(l->dt(), 0.03 * l->dt() * l->ppui());
        r.phase_moved = np - phase;
        if (!moved || pass == o.max_passes) {
            if (!moved) {
                l->set_clock_phase(np);
                r.phase = np;
            }
            out = std::move(l);
            break;
        }
        phase = np;
    }
    r.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    return r;
}

TrainResult train(const Blocks& b, const std::vector<SumPulse>& pulses, const LinkParams& lp, const TrainOptions& o) {
    std::unique_ptr<Link> l;
    Tx tx;
    return train_link(b, pulses, lp, o, l, tx);
}

}  // namespace lm
