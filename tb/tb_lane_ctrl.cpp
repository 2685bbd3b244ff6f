// Verilator bench of lane_ctrl: a seeded model of the analog around the logic, and the cases.
#include "Vlane_ctrl.h"
#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <deque>
#include <fstream>
#include <functional>
#include <memory>
#include <random>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

namespace {

// register map (doc/registers.md)
enum : int {
    A_CTRL = 0x00, A_STATUS = 0x01, A_FLAGS = 0x02, A_CTLE10 = 0x03, A_CTLE5 = 0x04, A_TAP = 0x05,
    A_LAT = 0x06, A_ERR = 0x07, A_OFS = 0x08, A_PRBS = 0x09, A_CHK = 0x0a, A_ERRL = 0x0b,
    A_ERRH = 0x0c, A_BIT0 = 0x0d, A_BIT1 = 0x0e, A_BIT2 = 0x0f, A_LOCKS = 0x10, A_SCORE = 0x11,
    A_RUN = 0x12, A_SSEL = 0x13, A_SVAL = 0x14, A_THR = 0x15, A_OFSQ = 0x16, A_TWL = 0x17,
    A_TWH = 0x18, A_TRIM01 = 0x19, A_ID = 0x3f
};
enum : int { C_RETRAIN = 1, C_HALF = 2, C_MANUAL = 4, C_TAP_TRAIN = 8 };
enum : int { P_MODE31 = 1, P_CHKEN = 2, P_GENOUT = 4, P_LOOP = 8, P_INJECT = 16, P_CLR = 32,
             P_SNAP = 64, P_REARM = 128 };
enum : int { F_OFS_END = 1, F_OFS_LIVE = 2, F_OFS_TO = 4, F_SIG_TO = 8, F_TAP_END = 16,
             F_LAT_END = 32, F_CHK_DEAD = 64, F_CHK_DROP = 128, F_SIG_LOST = 256 };
enum : int { S_RESET = 0, S_WAIT_BIAS = 1, S_OFFSET_CAL = 2, S_WAIT_SIGNAL = 3, S_TAP_TRAIN = 4,
             S_MISSION = 5, S_IDLE = 6, S_WAKE = 7, S_SIG_CHECK = 8 };
const char* kStateName[] = {"RESET", "WAIT_BIAS", "OFFSET_CAL", "WAIT_SIGNAL", "TAP_TRAIN",
                            "MISSION", "IDLE", "WAKE", "SIG_CHECK", "?9", "?10", "?11", "?12", "?13",
                            "?14", "?15"};
// defaults of rtl/lane_ctrl_defaults.svh that the cases rely on
const int kWaitBias = 512, kWakeWords = 256, kOfsTimeout = 8192, kSigTimeout = 16384;
const int kOfsReset = 64;          // LC_OFS_RESET: mid-scale of the 7-bit trim
const double kOfsZero = 63.5;      // the trim DAC's balance, between codes 63 and 64

struct Prbs {
    int order = 7, tap = 6;
    std::uint64_t hist = 0x7f;   // bit i = b[n-1-i]
    void set(int ord, std::uint64_t seed) {
        order = ord;
        tap = (ord == 7) ? 6 : 28;
        hist = seed & ((1ULL << ord) - 1);
        if (!hist) hist = 1;
    }
    int next() {
        int b = static_cast<int>(((hist >> (order - 1)) ^ (hist >> (tap - 1))) & 1ULL);
        hist = ((hist << 1) | static_cast<std::uint64_t>(b)) & ((1ULL << order) - 1);
        return b;
    }
};

// a received stream of 32-bit words from a Prbs, with optional bit flips (mask per word)
std::uint32_t prbs_word(Prbs& g) {
    std::uint32_t w = 0;
    for (int k = 0; k < 32; ++k) w |= static_cast<std::uint32_t>(g.next()) << k;
    return w;
}

struct Analog {
    double h0 = 65.0, h1 = 25.0, tap_step = 1.0, ofs_lsb = 1.76, err_lsb = 1.7, err0 = 0.0;
    double offset = 5.0, noise = 1.0;
    int lat_opt = 30, flat_half = 3;
    double lat_slope = 6.0, pen_max = 45.0;
    int pipe = 3;
    double ofs_ctle[8] = {0, 0, 0, 0, 0, 0, 0, 0};   // offset added at each CTLE code (mV)
    double dip_mv = 25.0;
    std::vector<double> dip_p = std::vector<double>(64, 0.0);   // per LAT code
};

struct Codes { int tap = 0, lat = 0, err = 0, ofs = 0, ctle = 0; };

struct Bench {
    std::unique_ptr<VerilatedContext> ctx;
    std::unique_ptr<Vlane_ctrl> top;
    Analog a;
    Prbs tx;
    int pattern = 7;
    bool raw = false;                          // din/ein from raw_din/raw_ein, not the analog
    std::uint32_t raw_din = 0;
    std::uint8_t raw_ein = 0;
    std::function<std::uint32_t()> raw_fn;     // if set (raw mode), the next received word, every tick
    std::function<bool(Bench&)> live_fn;       // partner sends data in this word
    int partner_delay = 64;                    // words after WAIT_SIGNAL is entered
    long since_ws = -1;                        // words since the last entry to WAIT_SIGNAL
    std::mt19937_64 rng;
    std::normal_distribution<double> nd{0.0, 1.0};
    std::uniform_real_distribution<double> ud{0.0, 1.0};
    int txprev = 0, dprev = -1;
    int txh[2] = {0, 0};                       // a_{n-2}, a_{n-3}
    std::deque<Codes> pipe;
    long cycle = 0;
    std::vector<int> states;                   // visited states, consecutive duplicates merged
    std::vector<std::function<void(Bench&)>> monitors;
    std::uint32_t last_din = 0;
    int prev_state = -1;
    long dec_err = 0;                          // decisions unlike the bit sent

    explicit Bench(std::uint64_t seed) : ctx(new VerilatedContext), rng(seed) {
        top.reset(new Vlane_ctrl{ctx.get()});
        live_fn = [](Bench& b) { return b.follow(); };
        tx.set(7, 0x55);
        top->clkw = 0;
        top->rst_n = 0;
        top->idle_req = 0;
        top->din = 0;
        top->ein = 0;
        top->reg_addr = 0;
        top->reg_wdata = 0;
        top->reg_we = 0;
        top->eval();
    }
    ~Bench() { top->final(); }

    // a cooperative partner: electrical idle until the lane waits for a signal, then data
    bool follow() const {
        const int st = top->state;
        if (st == S_RESET || st == S_WAIT_BIAS || st == S_OFFSET_CAL) return false;
        return since_ws >= partner_delay;
    }

    Codes now() const {
        return Codes{top->tap_code, top->lat_code, top->err_code, top->ofs_code, top->ctle_code};
    }
    void set_pattern(int p, std::uint64_t seed) { pattern = p; tx.set(p, seed); }

    void analog_word(std::uint32_t& d, std::uint8_t& e) {
        const Codes c = pipe.empty() ? now() : pipe.front();
        const bool live = live_fn(*this);
        const double thr = a.err0 + c.err * a.err_lsb;
        const double offnet = a.offset + a.ofs_ctle[c.ctle & 7] - (c.ofs - kOfsZero) * a.ofs_lsb;
        const double tapv = c.tap * a.tap_step;
        const double pen = std::min(a.pen_max, a.lat_slope * std::max(0, std::abs(c.lat - a.lat_opt) - a.flat_half));
        const bool late = c.lat > a.lat_opt;
        d = 0;
        e = 0;
        for (int i = 0; i < 32; ++i) {
            const int txb = live ? (tx.next() ? 1 : -1) : 0;
            double s = txb * a.h0 + txprev * a.h1 - tapv * dprev + offnet + a.noise * nd(rng);
            s += pen * (late ? txh[0] : txh[1]);   // mistimed feedback: ISI the tap cannot cancel
            const double dp = a.dip_p[static_cast<std::size_t>(c.lat & 63)];
            if (txb != 0 && (i % 8) == 0 && dp > 0.0 && ud(rng) < dp) s -= a.dip_mv * (s > 0.0 ? 1.0 : -1.0);
            const int dec = s > 0.0 ? 1 : 0;
            d |= static_cast<std::uint32_t>(dec) << i;
            if ((i % 8) == 0 && s > thr) e |= static_cast<std::uint8_t>(1u << (i / 8));
            if (txb != 0 && dec != (txb > 0 ? 1 : 0)) ++dec_err;
            dprev = dec ? 1 : -1;
            txh[1] = txh[0];
            txh[0] = txprev;
            txprev = txb;
        }
    }

    // one CLKW cycle: inputs for this word, then the rising edge
    void tick() {
        std::uint32_t d;
        std::uint8_t e;
        if (raw) {
            if (raw_fn) raw_din = raw_fn();
            d = raw_din;
            e = raw_ein;
        } else {
            analog_word(d, e);
        }
        last_din = d;
        top->din = d;
        top->ein = e;
        top->clkw = 0;
        top->eval();
        top->clkw = 1;
        top->eval();
        ctx->timeInc(1);
        ++cycle;
        pipe.push_back(now());
        while (static_cast<int>(pipe.size()) > a.pipe) pipe.pop_front();
        const int st = top->state;
        if (states.empty() || states.back() != st) states.push_back(st);
        if (st == S_WAIT_SIGNAL) since_ws = (prev_state == S_WAIT_SIGNAL) ? since_ws + 1 : 0;
        prev_state = st;
        for (auto& m : monitors) m(*this);
    }
    void run(long n) { for (long i = 0; i < n; ++i) tick(); }
    bool run_until(const std::function<bool(Bench&)>& p, long max) {
        for (long i = 0; i < max; ++i) {
            if (p(*this)) return true;
            tick();
        }
        return p(*this);
    }
    void reset() {
        top->rst_n = 0;
        top->eval();
        run(3);
        top->rst_n = 1;
        states.clear();
        run(3);   // the synchronous release: two CLKW rises
        since_ws = -1;
        pipe.clear();
    }
    void wr(int addr, int data) {
        top->reg_addr = static_cast<std::uint8_t>(addr);
        top->reg_wdata = static_cast<std::uint16_t>(data);
        top->reg_we = 1;
        tick();
        top->reg_we = 0;
    }
    int rd(int addr) {
        top->reg_addr = static_cast<std::uint8_t>(addr);
        top->eval();
        return top->reg_rdata;
    }
    int prbs_reg() { return rd(A_PRBS); }
    void snap() {
        wr(A_PRBS, prbs_reg() | P_SNAP);
        tick();
    }
    std::uint32_t errs() { snap(); return static_cast<std::uint32_t>(rd(A_ERRL)) | (static_cast<std::uint32_t>(rd(A_ERRH)) << 16); }
    std::uint64_t bits() {
        snap();
        return static_cast<std::uint64_t>(rd(A_BIT0)) | (static_cast<std::uint64_t>(rd(A_BIT1)) << 16) |
               (static_cast<std::uint64_t>(rd(A_BIT2)) << 32);
    }
    int locks() { snap(); return rd(A_LOCKS) & 0xff; }
    int drops() { snap(); return (rd(A_LOCKS) >> 8) & 0xff; }
    bool locked() { return rd(A_CHK) & 1; }
    int flags() { return top->flags; }
    long train_words() { return static_cast<long>(rd(A_TWL)) | (static_cast<long>(rd(A_TWH)) << 16); }
    bool to_mission(long max = 200000) { return run_until([](Bench& b) { return b.top->mission == 1; }, max); }
    std::string trace() const {
        std::string s;
        for (int st : states) { if (!s.empty()) s += ">"; s += kStateName[st & 15]; }
        return s;
    }
};

struct Result { bool pass; std::string why; };
Result pass() { return {true, ""}; }
Result miss(const std::string& w) { return {false, w}; }
std::string fmt(const char* f, ...) __attribute__((format(printf, 1, 2)));
std::string fmt(const char* f, ...) {
    char buf[512];
    va_list ap;
    va_start(ap, f);
    vsnprintf(buf, sizeof buf, f, ap);
    va_end(ap);
    return buf;
}

int g_ctle_mission = -1;
int g_ctle_half = -1;

// ---------------------------------------------------------------------------------------------
// cases

Result c_order_1to2() {
    Bench b(1);
    b.raw = true;
    b.reset();
    auto word = [](long n) { return static_cast<std::uint32_t>(0x9e3779b9u * static_cast<std::uint32_t>(n + 1) ^ 0x5a5a0000u); };
    std::vector<std::uint32_t> sent;
    int prev_wc = b.top->word_clk;
    std::uint64_t prev_do = b.top->data_out;
    int rises = 0, bad_change = 0, bad_toggle = 0, bad_order = 0;
    long last_lo_idx = -1, bad_stride = 0;
    for (long n = 0; n < 400; ++n) {
        b.raw_din = word(n);
        sent.push_back(b.raw_din);
        b.tick();
        const int wc = b.top->word_clk;
        const std::uint64_t dout = b.top->data_out;
        if (wc == prev_wc && n > 2) ++bad_toggle;
        const bool rise = wc && !prev_wc, fall = !wc && prev_wc;
        if (dout != prev_do && !fall) ++bad_change;
        if (rise && n > 8) {
            ++rises;
            const std::uint32_t lo = static_cast<std::uint32_t>(dout), hi = static_cast<std::uint32_t>(dout >> 32);
            long idx = -1;
            for (long k = 0; k + 1 < static_cast<long>(sent.size()); ++k)
                if (sent[k] == lo) idx = k;
            if (idx < 0 || sent[idx + 1] != hi) ++bad_order;
            if (last_lo_idx >= 0 && idx != last_lo_idx + 2) ++bad_stride;
            last_lo_idx = idx;
        }
        prev_wc = wc;
        prev_do = dout;
    }
    if (bad_toggle) return miss(fmt("word_clk did not toggle on %d CLKW cycles", bad_toggle));
    if (bad_change) return miss(fmt("data_out changed %d times off a word_clk fall", bad_change));
    if (bad_order) return miss(fmt("%d words not {later, earlier} CLKW words", bad_order));
    if (bad_stride) return miss(fmt("%ld words skipped or repeated CLKW words", bad_stride));
    if (rises < 150) return miss("too few word_clk rises");
    return pass();
}

// checker on a received stream from the bench's own PRBS generator, plus the generator itself
Result prbs_case(int order) {
    Bench b(2);
    b.raw = true;
    b.reset();
    const int mode = (order == 31) ? P_MODE31 : 0;
    // 1. external stream into the checker
    Prbs g;
    g.set(order, 0x1234567);
    b.raw_fn = [&] { return prbs_word(g); };
    b.wr(A_PRBS, mode | P_CHKEN | P_CLR);
    b.run(20);
    if (!b.locked()) return miss("checker did not lock on the received pattern in 20 words");
    b.run(300);
    const std::uint32_t e1 = b.errs();
    const std::uint64_t n1 = b.bits();
    if (e1 != 0) return miss(fmt("%u errors on a clean received pattern", e1));
    if (n1 < 9000) return miss(fmt("only %llu bits compared", static_cast<unsigned long long>(n1)));
    // 2. generator looped back into the checker
    b.wr(A_PRBS, mode | P_CHKEN | P_LOOP | P_CLR | P_REARM);
    b.run(300);
    if (!b.locked()) return miss("checker did not lock on the generator (loopback)");
    const std::uint32_t e2 = b.errs();
    if (e2 != 0) return miss(fmt("%u errors on the generator in loopback", e2));
    // 3. generator on data_out: the 64-bit words obey the recurrence
    b.wr(A_PRBS, mode | P_CHKEN | P_GENOUT);
    b.run(8);
    std::vector<int> bits;
    int prev_wc = b.top->word_clk;
    for (int i = 0; i < 400; ++i) {
        b.tick();
        if (b.top->word_clk && !prev_wc) {
            const std::uint64_t w = b.top->data_out;
            for (int k = 0; k < 64; ++k) bits.push_back(static_cast<int>((w >> k) & 1ULL));
        }
        prev_wc = b.top->word_clk;
    }
    const int tap = (order == 7) ? 6 : 28;
    long viol = 0, ones = 0;
    for (std::size_t n = static_cast<std::size_t>(order); n < bits.size(); ++n)
        if ((bits[n - order] ^ bits[n - tap]) != bits[n]) ++viol;
    for (int v : bits) ones += v;
    if (viol) return miss(fmt("generator on data_out breaks the recurrence %ld times", viol));
    if (ones < static_cast<long>(bits.size()) / 3) return miss("generator output mostly zeros");
    return pass();
}

Result c_error_count() {
    Bench b(3);
    b.raw = true;
    b.reset();
    Prbs g;
    g.set(7, 0x11);
    long n = 0;
    int planted = 0;
    b.raw_fn = [&] {
        std::uint32_t w = prbs_word(g);
        if (n >= 100 && n % 50 == 0 && planted < 7) {
            w ^= 1u << ((n / 50) % 32);   // one bit error, words far apart
            ++planted;
        }
        ++n;
        return w;
    };
    b.wr(A_PRBS, P_CHKEN | P_CLR);
    b.run(600);
    const std::uint32_t e = b.errs();
    if (!b.locked()) return miss("lock lost on single errors");
    if (e != static_cast<std::uint32_t>(planted)) return miss(fmt("counted %u errors, planted %d", e, planted));
    // generator with injected errors, in loopback
    b.wr(A_PRBS, P_CHKEN | P_LOOP | P_CLR | P_REARM);
    b.run(50);
    for (int i = 0; i < 3; ++i) {
        b.wr(A_PRBS, P_CHKEN | P_LOOP | P_INJECT);
        b.run(20);
    }
    const std::uint32_t e2 = b.errs();
    if (e2 != 3) return miss(fmt("counted %u injected errors, 3 injected", e2));
    return pass();
}

Result c_relock() {
    Bench b(4);
    b.raw = true;
    b.reset();
    Prbs g;
    g.set(31, 0xabcdef);
    bool slip = false;
    b.raw_fn = [&] {
        if (slip) { g.next(); slip = false; }   // one bit lost: a slip
        return prbs_word(g);
    };
    b.wr(A_PRBS, P_MODE31 | P_CHKEN | P_CLR);
    b.run(100);
    if (!b.locked() || b.locks() != 1) return miss("no first lock");
    b.wr(A_FLAGS, 0xff);
    slip = true;
    b.run(30);
    const int l = b.locks(), d = b.drops();
    if (d != 1) return miss(fmt("%d drops after one slip", d));
    if (l != 2) return miss(fmt("%d locks after one slip (2 wanted)", l));
    if (!b.locked()) return miss("not locked again after the slip");
    if (!(b.flags() & F_CHK_DROP)) return miss("CHK_DROP flag not set");
    if (b.flags() & F_CHK_DEAD) return miss("CHK_DEAD flag set on a slip");
    b.wr(A_PRBS, P_MODE31 | P_CHKEN | P_CLR);
    b.run(100);
    if (b.errs() != 0) return miss("errors after the re-lock");
    return pass();
}

Result c_registers() {
    Bench b(5);
    b.raw = true;
    b.reset();
    b.run(4);
    if (b.rd(A_ID) != 0x1c01) return miss(fmt("ID reads %04x", b.rd(A_ID)));
    if (b.rd(A_CTLE10) != g_ctle_mission) return miss(fmt("CTLE10 reset %d, CTLE_MISSION %d", b.rd(A_CTLE10), g_ctle_mission));
    if (b.top->ctle_code != g_ctle_mission) return miss("ctle_code after reset is not CTLE_MISSION");
    if (b.rd(A_CTLE5) != g_ctle_half) return miss(fmt("CTLE5 reset %d, CTLE_HALF %d", b.rd(A_CTLE5), g_ctle_half));
    if (b.rd(A_PRBS) != P_CHKEN) return miss(fmt("PRBS reset %02x", b.rd(A_PRBS)));
    if (b.rd(A_CTRL) != 0) return miss("CTRL reset not 0");
    if (b.rd(A_FLAGS) != 0) return miss("FLAGS reset not 0");
    if (b.rd(A_OFS) != kOfsReset || b.rd(A_TAP) != 0 || b.rd(A_LAT) != 32 || b.rd(A_ERR) != 0)
        return miss("code reset values");
    // read back
    b.wr(A_CTLE10, 6);
    b.wr(A_CTLE5, 2);
    b.wr(A_SSEL, 45);
    if (b.rd(A_CTLE10) != 6 || b.rd(A_CTLE5) != 2 || b.rd(A_SSEL) != 45) return miss("read back of CTLE10/CTLE5/SSEL");
    b.run(2);
    if (b.top->ctle_code != 6) return miss("ctle_code does not follow CTLE10");
    // codes not writable outside manual mode
    b.wr(A_TAP, 33);
    b.wr(A_OFS, 100);
    b.run(2);
    if (b.rd(A_TAP) == 33 || b.rd(A_OFS) == 100) return miss("code registers written outside manual mode");
    // self-clearing bits read 0
    b.wr(A_PRBS, P_CHKEN | P_CLR | P_SNAP | P_REARM | P_INJECT);
    b.run(2);
    if (b.rd(A_PRBS) != P_CHKEN) return miss("self-clearing PRBS bits do not clear");
    // flags: write-one-to-clear (raise CHK_DEAD by a dead lane after a lock)
    Prbs g;
    g.set(7, 3);
    b.raw_fn = [&] { return prbs_word(g); };
    b.run(20);
    b.raw_fn = [] { return 0u; };
    b.run(8);   // input register, the checker's delay (2), compare, count, flag
    if (!(b.rd(A_FLAGS) & F_CHK_DEAD)) return miss("no flag to clear");
    b.wr(A_FLAGS, F_CHK_DROP);
    if (!(b.rd(A_FLAGS) & F_CHK_DEAD)) return miss("writing another flag's bit cleared CHK_DEAD");
    b.wr(A_FLAGS, F_CHK_DEAD);
    if (b.rd(A_FLAGS) & F_CHK_DEAD) return miss("CHK_DEAD not cleared by writing one");
    // unmapped address reads 0
    if (b.rd(0x30) != 0) return miss("unmapped address reads non-zero");
    // OFS is 7 bits: in manual mode 127, 69 and 0 are written, read back and drive ofs_code; bit 7 is not kept
    b.wr(A_CTRL, 4);
    b.run(2);
    b.wr(A_OFS, 0xff);
    b.run(2);
    if (b.rd(A_OFS) != 127 || b.top->ofs_code != 127) return miss(fmt("OFS 0xff written in manual mode reads %d (code %d), 127 wanted", b.rd(A_OFS), b.top->ofs_code));
    b.wr(A_OFS, 69);
    b.run(2);
    if (b.rd(A_OFS) != 69 || b.top->ofs_code != 69) return miss(fmt("OFS 69 written in manual mode reads %d", b.rd(A_OFS)));
    b.wr(A_OFS, 0);
    b.run(2);
    if (b.rd(A_OFS) != 0 || b.top->ofs_code != 0) return miss(fmt("OFS 0 written in manual mode reads %d", b.rd(A_OFS)));
    return pass();
}

// a normal bring-up: partner in electrical idle until WAIT_SIGNAL, then PRBS7
Result c_sequencer(long& words_out) {
    Bench b(6);
    long wb_start = -1, wb_end = -1;
    b.monitors.push_back([&](Bench& x) {
        if (x.top->state == S_WAIT_BIAS && wb_start < 0) wb_start = x.cycle;
        if (x.top->state == S_OFFSET_CAL && wb_end < 0) wb_end = x.cycle;
    });
    b.reset();
    if (!b.to_mission()) return miss("no MISSION within 200k words: " + b.trace());
    const std::string want = "RESET>WAIT_BIAS>OFFSET_CAL>WAIT_SIGNAL>TAP_TRAIN>SIG_CHECK>MISSION";
    if (b.trace() != want) return miss("order " + b.trace());
    if (wb_end - wb_start != kWaitBias) return miss(fmt("WAIT_BIAS lasted %ld words, %d wanted", wb_end - wb_start, kWaitBias));
    words_out = b.train_words();
    if (words_out + 2 < b.cycle - 3 - 64 || words_out > b.cycle) return miss(fmt("TRAIN_WORDS %ld against %ld cycles", words_out, b.cycle));
    if (b.flags() & 0x13f) return miss(fmt("training flags %03x on a normal bring-up", b.flags()));
    if (!b.top->mission) return miss("mission output low in MISSION");
    const long de0 = b.dec_err;
    b.wr(A_PRBS, P_CHKEN | P_CLR);   // count from here (the latency scan makes errors on purpose)
    b.run(300);
    if (b.dec_err != de0) return miss(fmt("%ld wrong decisions at SUM in MISSION", b.dec_err - de0));
    if (b.top->state != S_MISSION) return miss("MISSION left without a cause");
    if (!b.locked()) return miss("PRBS7 checker not locked in MISSION");
    const std::uint32_t e = b.errs();
    if (e != 0) return miss(fmt("%u PRBS7 errors in MISSION", e));
    return pass();
}

Result c_reset_async() {
    Bench b(7);
    b.reset();
    if (!b.to_mission()) return miss("no MISSION");
    // CLKW stopped; reset asserted with no clock edge
    b.top->rst_n = 0;
    b.top->eval();
    if (b.top->state != S_RESET) return miss("state not RESET without a clock edge");
    if (b.top->tap_code != 0 || b.top->ofs_code != kOfsReset || b.top->lat_code != 32 || b.top->mission)
        return miss("codes not at reset values without a clock edge");
    b.run(5);
    b.top->rst_n = 1;
    b.top->eval();
    b.tick();
    if (b.top->state != S_RESET) return miss("released after one edge (synchronous release wants two)");
    b.run(3);
    if (b.top->state != S_WAIT_BIAS) return miss(fmt("state %s three edges after release", kStateName[b.top->state]));
    return pass();
}

// quiet input with an offset: calibrate (second review case 1: +20 mV)
Result offset_case(double offset_mv, bool want_end, int want_code_lo, int want_code_hi) {
    Bench b(8);
    b.a.offset = offset_mv;
    b.live_fn = [](Bench&) { return false; };
    b.reset();
    int tap_bad = 0;
    b.monitors.push_back([&](Bench& x) {
        if (x.top->state == S_OFFSET_CAL && x.top->tap_code != 0) ++tap_bad;
    });
    if (!b.run_until([](Bench& x) { return x.top->state == S_WAIT_SIGNAL; }, 20000))
        return miss("calibration did not end: " + b.trace());
    const int code = b.top->ofs_code;
    const double resid = offset_mv - (code - kOfsZero) * b.a.ofs_lsb;
    if (tap_bad) return miss("tap not dumped during the calibration");
    if (b.flags() & F_OFS_LIVE) return miss("quiet input flagged as live");
    if (b.flags() & F_OFS_TO) return miss("whole-calibration time-out");
    if (want_end) {
        if (!(b.flags() & F_OFS_END)) return miss(fmt("no OFS_END flag (code %d)", code));
        if (code < want_code_lo || code > want_code_hi) return miss(fmt("code %d, not at the end", code));
        return pass();
    }
    if (b.flags() & F_OFS_END) return miss("OFS_END flagged within the range");
    if (code < want_code_lo || code > want_code_hi) return miss(fmt("code %d, residual %.2f mV", code, resid));
    if (std::fabs(resid) > 3.0) return miss(fmt("residual %.2f mV", resid));
    std::printf("#   offset %+.1f mV: OFS code %d, residual %+.2f mV, %ld words to WAIT_SIGNAL\n", offset_mv, code, resid, b.cycle);
    return pass();
}

// the codes wanted: the two that bracket the balance 63.5 + offset / ofs_lsb (74.9 and 56.1)
Result c_offset_converge() {
    Result r = offset_case(20.0, false, 74, 75);
    if (!r.pass) return miss("+20 mV: " + r.why);
    r = offset_case(-13.0, false, 56, 57);
    if (!r.pass) return miss("-13 mV: " + r.why);
    return pass();
}

// near the ends of the 7-bit range (the longest searches, about 60 windows from mid-scale): trimmed
// within the time-out, no OFS_END; balance 63.5 +- 105 / 1.76 = 123.2 and 3.8
Result c_offset_wide() {
    Result r = offset_case(105.0, false, 123, 124);
    if (!r.pass) return miss("+105 mV: " + r.why);
    r = offset_case(-105.0, false, 3, 4);
    if (!r.pass) return miss("-105 mV: " + r.why);
    return pass();
}

// beyond the trim range (+-63.5 x 1.76 = +-111.8 mV): pinned at an end, OFS_END
Result c_offset_range_high() { return offset_case(130.0, true, 127, 127); }
Result c_offset_range_low() { return offset_case(-130.0, true, 0, 0); }

// partner sends data through the first part of the calibration, then goes quiet
Result c_live_at_cal() {
    Bench b(9);
    b.a.offset = 10.0;
    bool quiet = false;
    b.live_fn = [&](Bench&) { return !quiet; };
    b.reset();
    int moved = 0;
    b.monitors.push_back([&](Bench& x) {
        if (!quiet && x.top->ofs_code != kOfsReset) ++moved;
    });
    b.run_until([](Bench& x) { return x.top->state == S_OFFSET_CAL; }, 2000);
    b.run(3000);
    if (!(b.flags() & F_OFS_LIVE)) return miss("live input at calibration not flagged");
    if (b.top->state != S_OFFSET_CAL) return miss("left OFFSET_CAL on a live input");
    quiet = true;
    if (!b.run_until([](Bench& x) { return x.top->state == S_WAIT_SIGNAL; }, 20000)) return miss("no end of the calibration");
    if (moved) return miss("trim moved while the input was live");
    if (b.flags() & F_OFS_TO) return miss("time-out though the input went quiet in time");
    const int code = b.top->ofs_code;
    // the codes that bracket the balance 63.5 + 10 / 1.76 = 69.2
    if (code < 69 || code > 70) return miss(fmt("code %d after the input went quiet (69-70 wanted)", code));
    return pass();
}

// F9: tap dumped at a rerun of the calibration after training (tap trained non-zero)
Result c_tap_off_at_cal() {
    Bench b(10);
    b.a.offset = 8.0;
    b.reset();
    if (!b.to_mission()) return miss("no MISSION");
    const int tap = b.top->tap_code;
    if (tap < 8) return miss(fmt("tap trained to only %d", tap));
    int tap_bad = 0, seen = 0;
    b.monitors.push_back([&](Bench& x) {
        if (x.top->state == S_OFFSET_CAL) {
            ++seen;
            if (x.top->tap_code != 0) ++tap_bad;
        }
    });
    b.wr(A_CTRL, 1);   // retrain
    b.run(3);
    if (!b.to_mission()) return miss("no MISSION after retrain");
    if (!seen) return miss("retrain did not run OFFSET_CAL");
    if (tap_bad) return miss(fmt("tap not 0 on %d words of the calibration", tap_bad));
    const int code = b.top->ofs_code;
    if (code < 68 || code > 69) return miss(fmt("code %d after retrain (68-69 wanted: balance 63.5 + 8 / 1.76 = 68.05)", code));
    return pass();
}

Result c_lms_converge() {
    Bench b(11);
    b.a.h1 = 25.0;
    b.reset();
    if (!b.to_mission()) return miss("no MISSION");
    const int tap = b.top->tap_code, thr = b.top->err_code, lat = b.top->lat_code;
    const double want_thr = (b.a.h0 - b.a.err0) / b.a.err_lsb;
    std::printf("#   LMS: tap %d (h1/step %.1f), threshold code %d (ones' level %.1f), latency code %d (optimum %d)\n",
                tap, b.a.h1 / b.a.tap_step, thr, want_thr, lat, b.a.lat_opt);
    if (std::abs(tap - 25) > 3) return miss(fmt("tap %d, 25 wanted", tap));
    if (std::fabs(thr - want_thr) > 3.0) return miss(fmt("threshold code %d, %.1f wanted", thr, want_thr));
    if (std::abs(lat - b.a.lat_opt) > 1) return miss(fmt("latency code %d, %d wanted", lat, b.a.lat_opt));
    if (b.flags() & 0x3f) return miss(fmt("flags %02x", b.flags()));
    // a larger first post-cursor
    Bench c(12);
    c.a.h1 = 40.0;
    c.reset();
    if (!c.to_mission()) return miss("no MISSION at h1 = 40 mV");
    if (std::abs(c.top->tap_code - 40) > 3) return miss(fmt("tap %d at h1 = 40 mV", c.top->tap_code));
    return pass();
}

// F8: a flat score over 17 latency codes; the centre is kept, not the first
Result c_latency_flat() {
    Bench b(13);
    b.a.lat_opt = 40;
    b.a.flat_half = 8;
    b.reset();
    if (!b.to_mission()) return miss("no MISSION");
    const int lat = b.top->lat_code;
    const int run = b.rd(A_RUN), lo = run & 63, hi = (run >> 8) & 63;
    std::printf("#   flat score: best run %d..%d (score %d), latency code %d (optimum %d)\n", lo, hi, b.rd(A_SCORE), lat, b.a.lat_opt);
    if (std::abs(lat - 40) > 1) return miss(fmt("latency code %d, 40 wanted (run %d..%d)", lat, lo, hi));
    if (hi - lo < 14) return miss(fmt("run %d..%d narrower than the flat region", lo, hi));
    if (b.flags() & F_LAT_END) return miss("LAT_END flagged inside the range");
    // the score is readable code by code
    b.wr(A_SSEL, 0);
    const int s0 = b.rd(A_SVAL);
    b.wr(A_SSEL, 40);
    const int s40 = b.rd(A_SVAL);
    if (!(s0 > s40)) return miss(fmt("score at code 0 (%d) not above code 40 (%d)", s0, s40));
    return pass();
}

// F8 with counting noise (the link model at typ: 0..12 hits a code over 256 words on LAT 13..63, the
// pick followed the noise). Flat region 13..63: a common mean of 3 hits per 256 words, six codes at 10
// (the few codes that stand out in both model seeds), and an off-centre dip of three codes (17..19)
// with no extra hits (noise too: the flat region is still flat); below 13 the mistimed feedback
// (40 mV a code) gives hundreds of hits. The centre of 13..63 is 38; the run touches code 63 (flagged).
Result c_latency_noisy() {
    Bench b(19);
    b.a.lat_opt = 38;
    b.a.flat_half = 25;     // flat 13..63
    b.a.lat_slope = 40.0;
    std::mt19937_64 r(191);
    const double ones_per_256 = 256.0 * 4 * 0.5;   // error-sampled ones in 256 words
    for (int k = 13; k < 64; ++k) b.a.dip_p[k] = 3.0 / ones_per_256;
    for (int n = 0; n < 6; ++n) b.a.dip_p[25 + static_cast<int>(r() % 38)] = 10.0 / ones_per_256;
    for (int k = 17; k <= 19; ++k) b.a.dip_p[k] = 0.0;
    b.reset();
    if (!b.to_mission()) return miss("no MISSION");
    const int lat = b.top->lat_code;
    const int run = b.rd(A_RUN), lo = run & 63, hi = (run >> 8) & 63;
    std::string sc;
    int lo_flat = 1023, hi_flat = 0;
    for (int k = 0; k < 64; ++k) {
        b.wr(A_SSEL, k);
        const int v = b.rd(A_SVAL);
        sc += " " + std::to_string(v);
        if (k >= 13) { lo_flat = std::min(lo_flat, v); hi_flat = std::max(hi_flat, v); }
    }
    std::printf("#   noisy flat score:%s\n", sc.c_str());
    std::printf("#   noisy flat score: %d..%d hits on 13..63, best run %d..%d (fewest %d), latency code %d (centre 38)\n",
                lo_flat, hi_flat, lo, hi, b.rd(A_SCORE), lat);
    if (std::abs(lat - 38) > 3) return miss(fmt("latency code %d, 38 +- 3 wanted (run %d..%d)", lat, lo, hi));
    if (lo < 11 || lo > 15 || hi != 63) return miss(fmt("run %d..%d, not the flat region 13..63", lo, hi));
    if (!(b.flags() & F_LAT_END)) return miss("run at code 63 not flagged");
    return pass();
}

// F8 with a score that dips at the late end of the codes in time (the link model at every corner:
// where the feedback settles just before the sample the eye is taller at the sample, and narrower).
// Codes 13..55 in time (mistimed outside, 40 mV a code); 60 hits a score window on 13..49, none on
// 50..55. The pick keeps the centre of 13..55 (34), not of the dip 50..55 alone.
// The score's dip cases: codes 13..55 in time (flat, mistimed outside at 40 mV a code), and on
// codes from..to, outside hole_lo..hole_hi, `hits` of the ~2048 error-sampled ones of a score window
// dipped; the pick must keep the centre of 13..55 (34), its run 13..55 (+-2), unflagged.
Result latency_dip_case(int seed, int from, int to, int hole_lo, int hole_hi, double hits, const char* tag) {
    Bench b(seed);
    b.a.lat_opt = 34;
    b.a.flat_half = 21;     // in time on 13..55
    b.a.lat_slope = 40.0;
    const double ones_per_window = 1024.0 * 4 * 0.5;   // error-sampled ones in a score window
    for (int k = from; k <= to; ++k)
        if (k < hole_lo || k > hole_hi) b.a.dip_p[k] = hits / ones_per_window;
    b.reset();
    if (!b.to_mission()) return miss("no MISSION");
    const int lat = b.top->lat_code;
    const int run = b.rd(A_RUN), lo = run & 63, hi = (run >> 8) & 63;
    std::string sc;
    for (int k = 0; k < 64; ++k) {
        b.wr(A_SSEL, k);
        sc += " " + std::to_string(b.rd(A_SVAL));
    }
    std::printf("#   %s score:%s\n", tag, sc.c_str());
    std::printf("#   %s: run %d..%d (fewest %d), latency code %d (centre 34)\n", tag, lo, hi, b.rd(A_SCORE), lat);
    if (std::abs(lat - 34) > 3) return miss(fmt("latency code %d, 34 +- 3 wanted (run %d..%d)", lat, lo, hi));
    if (lo < 11 || lo > 15 || hi < 53 || hi > 57) return miss(fmt("run %d..%d, not the codes in time 13..55", lo, hi));
    if (b.flags() & F_LAT_END) return miss("LAT_END flagged inside the range");
    return pass();
}

Result c_latency_late_dip() { return latency_dip_case(23, 13, 49, 64, 64, 60.0, "late dip"); }

Result c_latency_end() {
    Bench b(14);
    b.a.lat_opt = 3;
    b.a.flat_half = 6;
    b.reset();
    if (!b.to_mission()) return miss("no MISSION");
    const int run = b.rd(A_RUN), lo = run & 63;
    if (lo != 0) return miss(fmt("run starts at %d, not at code 0", lo));
    if (!(b.flags() & F_LAT_END)) return miss("run at code 0 not flagged");
    return pass();
}

// 5 Gb/s on a live link: CTLE from its register with its trim taken at bring-up, tap dumped, no
// offset calibration and no latency scan; back at 10 Gb/s the 10 Gb/s codes again (T6)
Result c_half_speed() {
    Bench b(15);
    b.reset();
    if (!b.to_mission()) return miss("no MISSION at 10 Gb/s");
    const int lat10 = b.top->lat_code, tap10 = b.top->tap_code, ofs10 = b.top->ofs_code;
    b.wr(A_CTLE5, 2);
    const int trim2 = (b.rd(A_TRIM01 + 1) & 0x7f);
    int tap_bad = 0, lat_moved = 0;
    b.monitors.push_back([&](Bench& x) {
        if (x.top->half_speed && x.top->tap_code != 0) ++tap_bad;
        if (x.top->lat_code != lat10) ++lat_moved;
    });
    b.states.clear();
    b.wr(A_CTRL, C_HALF);
    b.run(2000);
    if (b.trace() != "MISSION") return miss("MISSION left on the speed change: " + b.trace());
    if (!b.top->half_speed) return miss("half_speed output low");
    if (tap_bad) return miss("tap not dumped at half speed");
    if (b.top->ctle_code != 2) return miss(fmt("ctle_code %d, CTLE5 = 2", b.top->ctle_code));
    if (b.top->ofs_code != trim2) return miss(fmt("ofs_code %d at CTLE code 2, its stored trim %d", b.top->ofs_code, trim2));
    if (lat_moved) return miss("latency moved at half speed");
    b.wr(A_PRBS, P_CHKEN | P_CLR);
    b.run(200);
    if (!b.locked() || b.errs() != 0) return miss("PRBS7 not error-free at half speed");
    // back to full speed: the mission CTLE code, its trim and the trained tap again, still MISSION
    b.wr(A_CTRL, 0);
    b.run(100);
    if (b.trace() != "MISSION") return miss("MISSION left on the way back: " + b.trace());
    if (b.top->ctle_code != g_ctle_mission || b.top->tap_code != tap10 || b.top->ofs_code != ofs10)
        return miss(fmt("10 Gb/s codes not restored (ctle %d tap %d ofs %d)", b.top->ctle_code, b.top->tap_code, b.top->ofs_code));
    if (b.flags() & (F_OFS_TO | F_OFS_LIVE | F_SIG_LOST)) return miss(fmt("flags %03x", b.flags()));
    return pass();
}

// T6: trims at bring-up for every CTLE code (the bench's offset differs by code), and a partner that
// never goes quiet again: a CTLE code written in MISSION and a speed change switch the stored trim in
// and stay in MISSION with no time-out; a tap retraining on the live link runs no calibration.
Result c_ctle_live() {
    Bench b(16);
    const double per_code[8] = {6.0, -4.0, 10.0, -8.0, 3.0, 12.0, -10.0, 0.0};
    for (int k = 0; k < 8; ++k) b.a.ofs_ctle[k] = per_code[k];
    bool up = false;   // the partner sends from WAIT_SIGNAL on, and never stops
    b.live_fn = [&](Bench& x) {
        if (x.since_ws >= x.partner_delay) up = true;
        return up;
    };
    b.reset();
    if (!b.to_mission()) return miss("no MISSION: " + b.trace());
    auto trim = [&](int k) { return (b.rd(A_TRIM01 + k / 2) >> (8 * (k & 1))) & 0x7f; };
    auto resid = [&](int k, int code) { return b.a.offset + per_code[k] - (code - kOfsZero) * b.a.ofs_lsb; };
    std::string t;
    int bad = 0;
    for (int k = 0; k < 8; ++k) {
        t += fmt(" %d:%d(%+.1f)", k, trim(k), resid(k, trim(k)));
        if (std::fabs(resid(k, trim(k))) > 3.0) ++bad;
    }
    std::printf("#   trims at bring-up, CTLE code:trim(residual mV):%s\n", t.c_str());
    if (bad || !(b.rd(A_STATUS) & 0x1000)) return miss("trims not taken for every CTLE code:" + t);
    const int tap0 = b.top->tap_code;
    const int code = (g_ctle_mission + 3) & 7;
    b.states.clear();
    b.wr(A_CTLE10, code);
    b.run(2000);
    if (b.trace() != "MISSION") return miss("CTLE code written in MISSION: " + b.trace());
    if (b.top->ctle_code != code || b.top->ofs_code != trim(code)) return miss(fmt("ctle %d ofs %d, trim of code %d is %d", b.top->ctle_code, b.top->ofs_code, code, trim(code)));
    if (b.top->tap_code != tap0) return miss("tap moved in MISSION");
    b.wr(A_PRBS, P_CHKEN | P_CLR);
    b.run(300);
    if (!b.locked() || b.errs() != 0) return miss("PRBS7 not error-free after the CTLE change");
    b.wr(A_CTLE5, 5);
    b.wr(A_CTRL, C_HALF);
    b.run(2000);
    if (b.trace() != "MISSION") return miss("speed change in MISSION: " + b.trace());
    if (b.top->ctle_code != 5 || b.top->ofs_code != trim(5)) return miss("half speed: CTLE5's code or its trim not in force");
    b.wr(A_CTRL, 0);
    b.run(100);
    if (b.top->ctle_code != code || b.top->ofs_code != trim(code)) return miss("10 Gb/s code or trim not back");
    // tap and latency trained again on the live link: no OFFSET_CAL
    b.wr(A_CTRL, C_TAP_TRAIN);
    b.run(3);
    if (!b.to_mission()) return miss("no MISSION after the tap retraining: " + b.trace());
    if (b.trace() != "MISSION>WAIT_SIGNAL>TAP_TRAIN>SIG_CHECK>MISSION") return miss("tap retraining: " + b.trace());
    if (std::abs(b.top->tap_code - 25) > 3) return miss(fmt("tap %d after the retraining", b.top->tap_code));
    if (b.flags() & (F_OFS_TO | F_OFS_LIVE | F_SIG_LOST | F_SIG_TO)) return miss(fmt("flags %03x", b.flags()));
    b.wr(A_PRBS, P_CHKEN | P_CLR);
    b.run(300);
    if (!b.locked() || b.errs() != 0) return miss("PRBS7 not error-free after the retraining");
    return pass();
}

// T6: the partner falls silent 20000 words into TAP_TRAIN and stays silent for 120000 words: the
// check at the end of TAP_TRAIN flags SIG_LOST and the lane waits (no MISSION with the codes trained
// on noise); when the partner returns, it trains again with the stored trims and reaches MISSION.
Result c_partner_drop() {
    Bench b(26);
    long tt_words = 0, quiet_from = -1;
    bool mission_quiet = false;
    b.live_fn = [&](Bench& x) {
        if (x.top->state == S_TAP_TRAIN) ++tt_words;
        if (quiet_from < 0 && tt_words >= 20000) quiet_from = x.cycle;
        if (quiet_from >= 0) return x.cycle >= quiet_from + 120000;
        return x.follow();
    };
    b.monitors.push_back([&](Bench& x) {
        if (quiet_from >= 0 && x.cycle < quiet_from + 120000 && x.top->mission) mission_quiet = true;
    });
    b.reset();
    if (!b.run_until([&](Bench&) { return quiet_from >= 0; }, 200000)) return miss("TAP_TRAIN not reached");
    b.states.clear();
    b.run(119000);
    if (mission_quiet) return miss("MISSION entered with the partner silent: " + b.trace());
    if (!(b.flags() & F_SIG_LOST)) return miss("loss of the signal not flagged: " + b.trace());
    if (b.top->state != S_WAIT_SIGNAL) return miss(fmt("state %s while the partner is silent", kStateName[b.top->state & 15]));
    if (b.top->tap_code != 0) return miss("tap not dumped while waiting");
    if (!b.to_mission(200000)) return miss("no MISSION once the partner returned: " + b.trace());
    if (b.trace().find("OFFSET_CAL") != std::string::npos) return miss("calibrated again: " + b.trace());
    if (std::abs(b.top->tap_code - 25) > 3 || std::abs(b.top->lat_code - b.a.lat_opt) > 1)
        return miss(fmt("tap %d lat %d after the partner returned", b.top->tap_code, b.top->lat_code));
    std::printf("#   partner drop: %s; tap %d lat %d err %d\n", b.trace().c_str(), b.top->tap_code, b.top->lat_code, b.top->err_code);
    return pass();
}

// T5: entering idle counts no error. Worst case of the synchroniser: the level shifters force D to
// zero one word before the edge at which idle_req is first seen. The counters are read with no
// clear after the wake: 0 errors, no drop, no CHK_DEAD or CHK_DROP.
Result c_idle_counts() {
    Bench b(27);
    b.set_pattern(31, 0x2468);
    b.reset();
    if (!b.to_mission()) return miss("no MISSION");
    b.wr(A_PRBS, P_MODE31 | P_CHKEN | P_REARM);
    b.run(100);
    if (!b.locked()) return miss("PRBS31 not locked before idle");
    b.wr(A_PRBS, P_MODE31 | P_CHKEN | P_CLR);
    b.run(4);
    b.wr(A_FLAGS, 0x1ff);
    const int drops0 = b.drops();
    const std::uint64_t bits0 = b.bits();
    b.raw = true;
    b.raw_din = 0;
    b.raw_ein = 0;
    b.tick();                 // D already forced to zero; idle_req missed at this edge
    b.top->idle_req = 1;
    b.run(6);
    if (b.top->state != S_IDLE) return miss("IDLE not entered");
    for (int i = 0; i < 50; ++i) b.top->eval();   // CLKW stopped
    b.top->idle_req = 0;
    std::mt19937 r(7);
    for (int i = 0; i < 7; ++i) {   // restart with garbage words
        b.raw_din = r();
        b.raw_ein = static_cast<std::uint8_t>(r() & 15);
        b.tick();
    }
    for (int i = 0; i < 13; ++i) b.tx.next();   // the word slips
    b.raw = false;
    b.run(kWakeWords + 200);
    const std::uint32_t e = b.errs();
    const int d = b.drops();
    const std::uint64_t n = b.bits();
    std::printf("#   idle, no clear: %u errors, %d drops, flags %03x, %llu bits compared since the clear\n", e, d - drops0, b.flags(),
                static_cast<unsigned long long>(n));
    if (e != 0) return miss(fmt("%u errors counted across idle", e));
    if (d != drops0) return miss(fmt("%d lock drops across idle", d - drops0));
    if (b.flags() & (F_CHK_DEAD | F_CHK_DROP)) return miss(fmt("flags %03x after idle", b.flags()));
    if (!b.locked() || n <= bits0) return miss("checker not locked and counting after the wake");
    return pass();
}

// T7: data_out captured on word_clk's rise, as its consumer does: the word is the same just before
// and just after the capturing edge (a capture flop takes it whatever its clock's delay within a CLKW
// period), and the captured words are consecutive pairs of received words.
Result c_capture_word_clk() {
    Bench b(28);
    b.raw = true;
    b.reset();
    std::vector<std::uint32_t> sent;
    int caps = 0, unstable = 0, bad = 0;
    long last = -1;
    for (long n = 0; n < 400; ++n) {
        b.raw_din = static_cast<std::uint32_t>(0x85ebca6bu * static_cast<std::uint32_t>(n + 7));
        sent.push_back(b.raw_din);
        const int wc0 = b.top->word_clk;
        const std::uint64_t before = b.top->data_out;
        b.tick();
        if (!wc0 && b.top->word_clk && n > 8) {
            ++caps;
            if (b.top->data_out != before) ++unstable;
            long idx = -1;
            for (long k = 0; k + 1 < static_cast<long>(sent.size()); ++k)
                if (sent[k] == static_cast<std::uint32_t>(before) && sent[k + 1] == static_cast<std::uint32_t>(before >> 32)) idx = k;
            if (idx < 0 || (last >= 0 && idx != last + 2)) ++bad;
            last = idx;
        }
    }
    if (unstable) return miss(fmt("data_out changed at %d of %d capturing edges", unstable, caps));
    if (bad) return miss(fmt("%d captured words not consecutive pairs", bad));
    if (caps < 150) return miss("too few capturing edges");
    return pass();
}

// F7: idle with CLKW stopped and restarted with runts and a word slip. Seen: CLKW runs 6 words
// with idle_req high before it stops; unseen: it stops at once (idle_req's catcher holds the request
// for the synchroniser). T5: the counters, cleared before idle, are read after the wake with no
// clear: no error, no drop, no CHK_DEAD or CHK_DROP.
Result idle_case(bool seen) {
    Bench b(seen ? 17 : 18);
    b.set_pattern(31, 0x3579);
    b.reset();
    if (!b.to_mission()) return miss("no MISSION");
    b.wr(A_PRBS, P_MODE31 | P_CHKEN | P_REARM);
    b.run(100);
    if (!b.locked()) return miss("PRBS31 not locked before idle");
    const Codes before = b.now();
    b.wr(A_PRBS, P_MODE31 | P_CHKEN | P_CLR);
    b.run(4);
    const int locks0 = b.locks();
    b.wr(A_FLAGS, 0x1ff);
    b.states.clear();
    int changed = 0;
    b.monitors.push_back([&](Bench& x) {
        const Codes c = x.now();
        if (c.tap != before.tap || c.lat != before.lat || c.err != before.err || c.ofs != before.ofs || c.ctle != before.ctle)
            ++changed;
    });
    std::mt19937 r(99);
    b.top->idle_req = 1;
    b.top->eval();
    if (seen) {
        // the level shifters hold D and E low; CLKW runs a few words before the dividers stop
        b.raw = true;
        b.raw_din = 0;
        b.raw_ein = 0;
        b.run(6);
        if (b.top->state != S_IDLE) return miss("IDLE not entered");
    }
    // CLKW stopped: no edge at all; idle_req may change meanwhile
    for (int i = 0; i < 50; ++i) b.top->eval();
    b.top->idle_req = 0;
    b.top->eval();
    // restart with runts: short pulses with garbage on D and E
    b.raw = true;
    for (int i = 0; i < 7; ++i) {
        b.raw_din = r();
        b.raw_ein = static_cast<std::uint8_t>(r() & 15);
        b.tick();
    }
    // the dividers restarted in another phase: the word slips by 13 bits
    for (int i = 0; i < 13; ++i) b.tx.next();
    b.raw = false;
    b.run(kWakeWords + 200);
    if (changed) return miss(fmt("codes changed on %d words", changed));
    for (int s : b.states)
        if (s == S_OFFSET_CAL || s == S_WAIT_SIGNAL || s == S_TAP_TRAIN || s == S_WAIT_BIAS || s == S_SIG_CHECK)
            return miss("retrained: " + b.trace());
    if (b.top->state != S_MISSION) return miss("not back in MISSION: " + b.trace());
    if (b.trace() != "MISSION>IDLE>WAKE>MISSION") return miss("path " + b.trace());
    if (!b.locked()) return miss("checker not locked again");
    if (b.locks() <= locks0) return miss("checker did not re-lock (lock count unchanged)");
    const std::uint32_t e0 = b.errs();
    if (e0 != 0 || b.drops() != 0 || (b.flags() & (F_CHK_DEAD | F_CHK_DROP)))
        return miss(fmt("across idle, read with no clear: %u errors, %d drops, flags %03x", e0, b.drops(), b.flags()));
    b.wr(A_PRBS, P_MODE31 | P_CHKEN | P_CLR);
    b.run(300);
    if (b.errs() != 0) return miss("errors after the re-lock");
    return pass();
}

Result c_late_data() {
    Bench b(19);
    b.partner_delay = 10000;
    b.reset();
    long ws_words = 0;
    int tap_bad = 0;
    b.monitors.push_back([&](Bench& x) {
        if (x.top->state == S_WAIT_SIGNAL) {
            ++ws_words;
            if (x.top->tap_code != 0) ++tap_bad;
        }
    });
    if (!b.to_mission()) return miss("no MISSION: " + b.trace());
    if (b.trace() != "RESET>WAIT_BIAS>OFFSET_CAL>WAIT_SIGNAL>TAP_TRAIN>SIG_CHECK>MISSION") return miss("order " + b.trace());
    if (ws_words < 10000) return miss(fmt("WAIT_SIGNAL left after %ld words, data came at 10000", ws_words));
    if (ws_words > 10000 + 400) return miss(fmt("WAIT_SIGNAL left %ld words after the data came", ws_words - 10000));
    if (tap_bad) return miss("tap not 0 while waiting");
    if (b.flags() & F_SIG_TO) return miss("SIG_TIMEOUT before its count");
    if (std::abs(b.top->tap_code - 25) > 3) return miss(fmt("tap %d after late data", b.top->tap_code));
    return pass();
}

// flagged time-outs: WAIT_SIGNAL (no data for ever: flagged, still waiting) and OFFSET_CAL (live
// input all the time: flagged, goes on)
Result c_timeouts() {
    Bench b(20);
    bool send = false;
    b.live_fn = [&](Bench&) { return send; };
    b.reset();
    if (!b.run_until([](Bench& x) { return x.top->state == S_WAIT_SIGNAL; }, 20000)) return miss("no WAIT_SIGNAL");
    b.run(kSigTimeout - 100);
    if (b.flags() & F_SIG_TO) return miss("SIG_TIMEOUT early");
    b.run(200);
    if (!(b.flags() & F_SIG_TO)) return miss("no SIG_TIMEOUT flag");
    if (b.top->state != S_WAIT_SIGNAL) return miss("WAIT_SIGNAL left without a signal");
    b.run(5000);
    if (b.top->state != S_WAIT_SIGNAL) return miss("WAIT_SIGNAL left without a signal");
    send = true;
    if (!b.to_mission()) return miss("no MISSION once data came");
    // offset calibration with a live input throughout
    Bench c(21);
    c.live_fn = [](Bench&) { return true; };
    c.reset();
    long cal = 0;
    c.monitors.push_back([&](Bench& x) { if (x.top->state == S_OFFSET_CAL) ++cal; });
    if (!c.run_until([](Bench& x) { return x.top->state == S_WAIT_SIGNAL; }, 30000)) return miss("OFFSET_CAL did not time out");
    if (!(c.flags() & F_OFS_TO)) return miss("no OFS_TIMEOUT flag");
    if (!(c.flags() & F_OFS_LIVE)) return miss("no OFS_LIVE flag");
    if (cal < kOfsTimeout - 10 || cal > kOfsTimeout + 10) return miss(fmt("time-out after %ld words", cal));
    if (c.top->ofs_code != kOfsReset) return miss("trim moved on a live input");
    if (!c.to_mission()) return miss("no MISSION after the calibration time-out");
    return pass();
}

// second review case 3: the checkers refuse a dead lane
Result c_dead_lane() {
    Bench b(22);
    b.raw = true;
    b.reset();
    for (int order : {7, 31}) {
        const int mode = (order == 31) ? P_MODE31 : 0;
        b.raw_fn = [] { return 0u; };
        b.wr(A_PRBS, mode | P_CHKEN | P_CLR | P_REARM);
        b.run(500);
        if (b.locked() || b.locks() != 0 || b.bits() != 0) return miss(fmt("PRBS%d checker accepted a lane stuck at 0", order));
        b.raw_fn = [] { return 0xffffffffu; };
        b.run(500);
        if (b.locked() || b.locks() != 0 || b.bits() != 0) return miss(fmt("PRBS%d checker accepted a lane stuck at 1", order));
        // locked, then the lane dies: a zero run beyond the pattern's longest
        Prbs g;
        g.set(order, 0x2468ace);
        bool dead = false;
        int burst = 0;   // bits cleared in the next word, from bit 10
        b.raw_fn = [&] {
            if (dead) return 0u;
            std::uint32_t w = prbs_word(g);
            if (burst) { w &= ~(((1u << burst) - 1u) << 10); burst = 0; }
            return w;
        };
        b.run(40);
        if (!b.locked()) return miss(fmt("PRBS%d did not lock", order));
        b.wr(A_FLAGS, 0xff);
        dead = true;
        b.run(8);   // input register, the checker's delay (2), compare, count, flag
        if (b.locked()) return miss(fmt("PRBS%d lock kept on a dead lane", order));
        if (!(b.flags() & F_CHK_DEAD)) return miss(fmt("PRBS%d: no CHK_DEAD flag", order));
        const std::uint64_t n0 = b.bits();
        b.run(200);
        if (b.bits() != n0) return miss(fmt("PRBS%d: bits still counted on a dead lane", order));
        // a burst of zeros inside the pattern, longer than the pattern allows, drops the lock
        dead = false;
        b.run(40);
        if (!b.locked()) return miss(fmt("PRBS%d did not lock again", order));
        const int d0 = b.drops();
        burst = (order == 7) ? 8 : 20;   // PRBS31: 20 cleared bits leave runs up to 30 only sometimes
        if (order == 31) {
            // a 40-bit burst over a word boundary: last 20 bits of one word, first 20 of the next
            int step = 0;
            b.raw_fn = [&] {
                std::uint32_t w = prbs_word(g);
                if (step == 0) w &= 0x000fffffu;
                else if (step == 1) w &= 0xfff00000u;
                ++step;
                return w;
            };
        }
        b.run(6);
        if (b.drops() != d0 + 1) return miss(fmt("PRBS%d: a burst of zeros did not drop the lock", order));
    }
    return pass();
}

Result c_manual() {
    Bench b(23);
    b.reset();
    b.run_until([](Bench& x) { return x.top->state == S_OFFSET_CAL; }, 2000);
    b.run(100);
    b.wr(A_CTRL, 4);   // manual
    b.run(3);
    if (b.top->state != S_MISSION) return miss(fmt("manual mode did not stop training (state %s)", kStateName[b.top->state]));
    b.wr(A_TAP, 17);
    b.wr(A_LAT, 9);
    b.wr(A_ERR, 20);
    b.wr(A_OFS, 100);   // above 63: the trim's seventh bit
    b.run(3);
    if (b.top->tap_code != 17 || b.top->lat_code != 9 || b.top->err_code != 20 || b.top->ofs_code != 100)
        return miss("codes do not follow the manual registers");
    b.states.clear();
    b.run(20000);
    if (b.trace() != "MISSION") return miss("training in manual mode: " + b.trace());
    if (b.top->tap_code != 17 || b.top->ofs_code != 100) return miss("manual codes changed");
    b.wr(A_CTRL, 4 | 2);
    b.run(3);
    if (b.top->tap_code != 0) return miss("tap not dumped in manual half speed");
    b.wr(A_CTRL, 0);
    b.run(3);
    if (b.top->state != S_OFFSET_CAL) return miss("leaving manual mode did not train");
    // manual mode from reset: no training at all
    Bench c(24);
    c.reset();
    c.run(5);
    c.wr(A_CTRL, 4);
    c.run(kWaitBias + 10);
    if (c.trace() != "RESET>WAIT_BIAS>MISSION") return miss("manual from reset: " + c.trace());
    return pass();
}

// T3: every code of the latency scan starts from the same tap and threshold. The tap is held at the
// start tap over the whole scan (nothing carried from a mistimed code into the next: the mistimed
// codes 0..26 and 34..63 here have up to 45 mV of ISI the tap cannot cancel), every score window
// has its ERR at the same level (its integer part, then one code up for the fraction's share), and
// the final LMS at the chosen code starts from that tap too.
Result c_scan_same_start() {
    Bench b(37);
    b.a.lat_slope = 15.0;   // mistimed codes: many hits, a sign-sign tap would run off there
    std::vector<int> lat_w, tap_w, err_w;
    b.monitors.push_back([&](Bench& x) {
        if (x.top->state != S_TAP_TRAIN) return;
        lat_w.push_back(x.top->lat_code);
        tap_w.push_back(x.top->tap_code);
        err_w.push_back(x.top->err_code);
    });
    b.reset();
    if (!b.to_mission()) return miss("no MISSION");
    // the scan: from the first word at code 0 to the last word at code 63
    std::size_t s0 = 0, s1 = 0;
    while (s0 < lat_w.size() && lat_w[s0] != 0) ++s0;
    for (std::size_t i = s0; i < lat_w.size(); ++i)
        if (lat_w[i] == 63) s1 = i;
    if (s0 >= lat_w.size() || s1 <= s0) return miss("no scan over codes 0..63 seen");
    const int tap0 = tap_w[s0];
    int tap_moves = 0, err_lo = 64, err_hi = -1;
    for (std::size_t i = s0; i <= s1; ++i) {
        if (tap_w[i] != tap0) ++tap_moves;
        if (i > s0 && lat_w[i] == lat_w[i - 1] && i + 1 <= s1 && lat_w[i + 1] == lat_w[i]) {   // inside a code's words
            err_lo = std::min(err_lo, err_w[i]);
            err_hi = std::max(err_hi, err_w[i]);
        }
    }
    // the final LMS: its first word at the chosen code after the scan
    const int tap_final_start = (s1 + 1 < tap_w.size()) ? tap_w[s1 + 1] : -1;
    std::printf("#   scan from tap %d: %d words of %zu with another tap; ERR %d..%d inside the codes; final LMS from tap %d, "
                "trained tap %d lat %d\n", tap0, tap_moves, s1 - s0 + 1, err_lo, err_hi, tap_final_start,
                b.top->tap_code, b.top->lat_code);
    if (tap_moves) return miss(fmt("the tap left the start tap %d on %d words of the scan", tap0, tap_moves));
    if (tap0 < 20 || tap0 > 30) return miss(fmt("start tap %d, 25 wanted (h1 / step)", tap0));
    if (err_hi - err_lo > 1) return miss(fmt("ERR %d..%d during the scan: not one threshold for every code", err_lo, err_hi));
    if (tap_final_start != tap0) return miss(fmt("the final LMS started from tap %d, not %d", tap_final_start, tap0));
    if (std::abs(b.top->lat_code - b.a.lat_opt) > 1) return miss(fmt("latency code %d, %d wanted", b.top->lat_code, b.a.lat_opt));
    return pass();
}

// T3: the tap chosen by the ones' low tail, not by their median, where gm_summer compresses SUM.
// Forward path x = a_n h0 + a_{n-1} h1 + a_{n-2} h2 + a_{n-3} h3, compressed y = Lc tanh(x / Lc);
// SUM = y - TAP * step * d_{n-1} + offset - trim + noise (the tap current enters after the
// compression, as in gm_summer). The ones' medians after a 1 and after a 0 are near C(h0 + h1) and
// C(h0 - h1): a median balance (the SS-LMS at the ones' level) takes only about (C(h0 + h1) -
// C(h0 - h1)) / 2 off, well below h1; the inner edge of the eye (the ones' low tail, where
// compression is weak) is highest further up. Wanted: the tap where the ones below their 1/8
// quantile are TAP_UP_RATIO (2) times as many after a 1 as after a 0, within 3 codes, computed here
// from the 8 patterns and the noise; and at least 5 codes above the median balance.
Result c_tap_compressed() {
    const double h0 = 60, h1 = 30, h2 = 15, h3 = 8, lc = 60, noise = 1.0, offset = 3.0;
    Bench b(41);
    b.a.noise = noise;
    // the ones by pattern (a_{n-1}, a_{n-2}, a_{n-3}), decisions right: SUM = y - tap * a_{n-1}
    auto ones = [&](double tap, std::vector<double>& mu, std::vector<int>& prev) {
        mu.clear();
        prev.clear();
        for (int p = 0; p < 8; ++p) {
            const int a1 = (p & 1) ? 1 : -1, a2 = (p & 2) ? 1 : -1, a3 = (p & 4) ? 1 : -1;
            mu.push_back(lc * std::tanh((h0 + a1 * h1 + a2 * h2 + a3 * h3) / lc) - tap * a1);
            prev.push_back(a1);
        }
    };
    auto cdf = [&](double z) { return 0.5 * std::erfc(-z / std::sqrt(2.0)); };
    auto below = [&](const std::vector<double>& mu, const std::vector<int>& prev, double q, int which) {
        double s = 0;
        int n = 0;
        for (std::size_t i = 0; i < mu.size(); ++i)
            if (which == 0 || prev[i] == which) { s += cdf((q - mu[i]) / noise); ++n; }
        return s / n;
    };
    auto quantile = [&](const std::vector<double>& mu, const std::vector<int>& prev, double p, int which) {
        double lo = -200, hi = 200;
        for (int it = 0; it < 60; ++it) {
            const double m = 0.5 * (lo + hi);
            (below(mu, prev, m, which) < p ? lo : hi) = m;
        }
        return 0.5 * (lo + hi);
    };
    double t_q = -1, t_med = -1, best_q = 1e9, best_med = 1e9;
    for (double t = 0; t <= 63; t += 0.25) {
        std::vector<double> mu;
        std::vector<int> prev;
        ones(t, mu, prev);
        const double q = quantile(mu, prev, 1.0 / 8, 0);
        const double r = std::fabs(below(mu, prev, q, 1) - 2 * below(mu, prev, q, -1));
        if (r < best_q) { best_q = r; t_q = t; }
        const double d = std::fabs(quantile(mu, prev, 0.5, 1) - quantile(mu, prev, 0.5, -1));
        if (d < best_med) { best_med = d; t_med = t; }
    }
    // the analog of this case, through raw words (decisions feed the loop back)
    int a[4] = {0, 0, 0, 0};   // a_n, a_{n-1}, a_{n-2}, a_{n-3}
    int dprev = -1;
    b.raw = true;
    b.raw_fn = [&]() -> std::uint32_t {
        const Codes c = b.pipe.empty() ? b.now() : b.pipe.front();
        const bool live = b.live_fn(b);
        const double thr = b.a.err0 + c.err * b.a.err_lsb;
        const double offnet = offset - (c.ofs - kOfsZero) * b.a.ofs_lsb;
        std::uint32_t d = 0;
        std::uint8_t e = 0;
        for (int i = 0; i < 32; ++i) {
            a[3] = a[2];
            a[2] = a[1];
            a[1] = a[0];
            a[0] = live ? (b.tx.next() ? 1 : -1) : 0;
            const double x = a[0] * h0 + a[1] * h1 + a[2] * h2 + a[3] * h3;
            const double s = lc * std::tanh(x / lc) - c.tap * b.a.tap_step * dprev + offnet + noise * b.nd(b.rng);
            const int dec = s > 0.0 ? 1 : 0;
            d |= static_cast<std::uint32_t>(dec) << i;
            if ((i % 8) == 0 && s > thr) e |= static_cast<std::uint8_t>(1u << (i / 8));
            dprev = dec ? 1 : -1;
        }
        b.raw_ein = e;
        return d;
    };
    b.reset();
    if (!b.to_mission()) return miss("no MISSION");
    const int tap = b.top->tap_code;
    std::printf("#   compressed ones: trained tap %d; low-tail (1/8 quantile, 2:1) balance %.2f, median balance %.2f "
                "(h1 %.0f mV, step %.1f mV)\n", tap, t_q, t_med, h1, b.a.tap_step);
    if (t_q - t_med < 5) return miss(fmt("the case does not tell the two apart (%.2f against %.2f)", t_q, t_med));
    if (std::fabs(tap - t_q) > 3) return miss(fmt("tap %d, %.1f wanted (the median balance is %.1f)", tap, t_q, t_med));
    if (b.flags() & F_TAP_END) return miss("TAP_END flagged");
    return pass();
}

// T3: the score's threshold is the start threshold, the ones' 1/8 quantile, below their median (the
// ones' level THR), the same for every code; ERR at its integer part, then one code up for the
// fraction's share of the window (one change a window, upward). Codes 18..42 in time.
Result c_score_quantile() {
    Bench b(43);
    b.a.flat_half = 12;     // in time on 18..42 (lat_opt 30)
    std::vector<std::vector<int>> errs(64);
    bool scan_seen_63 = false, scan_over = false, scan_on = false;
    b.monitors.push_back([&](Bench& x) {
        if (x.top->state != S_TAP_TRAIN || scan_over) return;
        const int lat = x.top->lat_code & 63;
        if (lat == 0) scan_on = true;   // the scan starts at code 0 (the start LMS is at another code)
        if (!scan_on) return;
        if (lat == 63) scan_seen_63 = true;
        else if (scan_seen_63) { scan_over = true; return; }
        errs[lat].push_back(x.top->err_code);
    });
    b.reset();
    if (!b.to_mission()) return miss("no MISSION");
    const double level = (b.a.h0 - b.a.err0) / b.a.err_lsb;   // the ones' median, in ERR codes
    const int score_words = 1024;
    std::string s;
    int bad = 0;
    double m_lo = 1e9, m_hi = -1e9;
    for (int k = 20; k <= 40; ++k) {
        const std::vector<int>& e = errs[k];
        if (static_cast<int>(e.size()) < score_words) return miss(fmt("code %d: %zu words seen", k, e.size()));
        double sum = 0;
        int changes = 0;
        bool down = false;
        const std::size_t first = e.size() - score_words;
        for (std::size_t i = first; i < e.size(); ++i) {
            sum += e[i];
            if (i > first && e[i] != e[i - 1]) {
                ++changes;
                if (e[i] != e[i - 1] + 1) down = true;
            }
        }
        const double m = sum / score_words;
        m_lo = std::min(m_lo, m);
        m_hi = std::max(m_hi, m);
        s += fmt(" %.2f", m);
        if (changes > 1 || down) ++bad;
    }
    std::printf("#   score threshold, mean ERR a window on codes 20..40 (the ones' median %.2f, THR %d):%s\n", level,
                b.rd(A_THR), s.c_str());
    if (bad) return miss(fmt("%d of 21 windows with more than one ERR change or a change down", bad));
    if (m_hi - m_lo > 0.01) return miss(fmt("score threshold %.2f..%.2f: not the same for every code", m_lo, m_hi));
    if (!(m_lo < level - 0.4 && m_lo > level - 4.0))
        return miss(fmt("score threshold %.2f, not below the ones' median %.2f by 0.4 to 4 codes", m_lo, level));
    if (std::fabs(b.rd(A_THR) - level) > 1.5) return miss(fmt("THR %d, the ones' median %.2f wanted", b.rd(A_THR), level));
    return pass();
}

// T3: the pick with a deep dip of the score inside the codes in time (the link model at slow, 16 dB:
// about 110-155 hits a window on the codes in time, 8-14 on LAT 42..46 where the feedback lands
// near the sample; a limit taken from the fewest kept that dip alone, LAT 44, 148 ps, 0.12 UI short
// of the widest opening). Codes 13..55 in time, 300 of the ~2048 ones a window dipped on them but
// none on 44..48, mistimed outside (40 mV a code). The pick keeps the centre of 13..55 (34).
Result c_latency_inner_dip() { return latency_dip_case(47, 13, 55, 44, 48, 300.0, "inner dip"); }

// A reset value of rtl/lane_ctrl_mission.svh (CTLE_MISSION or CTLE_HALF), or -1.
int read_ctle_reset(const char* name) {
    std::ifstream f("rtl/lane_ctrl_mission.svh");
    std::string s((std::istreambuf_iterator<char>(f)), std::istreambuf_iterator<char>());
    std::smatch m;
    if (std::regex_search(s, m, std::regex(std::string(name) + "\\s*=\\s*3'd([0-7])"))) return std::stoi(m[1]);
    return -1;
}

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    g_ctle_mission = read_ctle_reset("CTLE_MISSION");
    g_ctle_half = read_ctle_reset("CTLE_HALF");
    if (g_ctle_mission < 0 || g_ctle_half < 0) {
        std::fprintf(stderr, "tb: cannot read CTLE_MISSION and CTLE_HALF from rtl/lane_ctrl_mission.svh\n");
        return 2;
    }
    // hand exploration (not a case): TB_BRINGUP="h0=55,h1=30,noise=2,..." runs one bring-up and prints it
    if (const char* bu = std::getenv("TB_BRINGUP")) {
        Bench b(std::getenv("TB_SEED") ? std::strtoull(std::getenv("TB_SEED"), nullptr, 10) : 1);
        std::stringstream ss(bu);
        std::string kv;
        while (std::getline(ss, kv, ',')) {
            const auto eq = kv.find('=');
            if (eq == std::string::npos) continue;
            const std::string k = kv.substr(0, eq);
            const double v = std::stod(kv.substr(eq + 1));
            if (k == "h0") b.a.h0 = v; else if (k == "h1") b.a.h1 = v; else if (k == "step") b.a.tap_step = v;
            else if (k == "ofs_lsb") b.a.ofs_lsb = v; else if (k == "err_lsb") b.a.err_lsb = v; else if (k == "err0") b.a.err0 = v;
            else if (k == "offset") b.a.offset = v; else if (k == "noise") b.a.noise = v; else if (k == "lat_opt") b.a.lat_opt = static_cast<int>(v);
            else if (k == "flat") b.a.flat_half = static_cast<int>(v); else if (k == "slope") b.a.lat_slope = v; else if (k == "pipe") b.a.pipe = static_cast<int>(v);
            else if (k == "delay") b.partner_delay = static_cast<int>(v);
        }
        int fl = 0;
        b.monitors.push_back([&](Bench& x) {
            if (x.flags() != fl) {
                std::printf("# word %ld: flags %02x in %s (tap %d lat %d err %d ofs %d), wrong decisions so far %ld\n", x.cycle, x.flags(),
                            kStateName[x.top->state & 15], x.top->tap_code, x.top->lat_code, x.top->err_code, x.top->ofs_code, x.dec_err);
                fl = x.flags();
            }
        });
        int lat_seen = -1;
        if (std::getenv("TB_SCAN"))
            b.monitors.push_back([&](Bench& x) {
                if (x.top->state == S_TAP_TRAIN && x.top->lat_code != lat_seen) {
                    std::printf("# lat %d: tap %d err %d at the change\n", lat_seen, x.top->tap_code, x.top->err_code);
                    lat_seen = x.top->lat_code;
                }
            });
        b.reset();
        const bool ok = b.to_mission(400000);
        if (std::getenv("TB_SCAN"))
            for (int i = 0; i < 64; ++i) { b.wr(A_SSEL, i); std::printf("# score %d: %d\n", i, b.rd(A_SVAL)); }
        std::printf("mission %d words %ld trace %s tap %d lat %d err %d ofs %d flags %02x resid_mv %.2f run %d..%d\n", ok, b.train_words(), b.trace().c_str(),
                    b.top->tap_code, b.top->lat_code, b.top->err_code, b.top->ofs_code, b.flags(), b.a.offset - (b.top->ofs_code - kOfsZero) * b.a.ofs_lsb,
                    b.rd(A_RUN) & 63, (b.rd(A_RUN) >> 8) & 63);
        b.wr(A_PRBS, P_CHKEN | P_CLR);
        b.run(1000);
        std::printf("locked %d errors %u bits %llu\n", b.locked(), b.errs(), static_cast<unsigned long long>(b.bits()));
        return 0;
    }
    long train_words = -1;
    struct Case { const char* name; std::function<Result()> fn; };
    std::vector<Case> cases = {
        {"order_1to2", c_order_1to2},
        {"prbs7", [] { return prbs_case(7); }},
        {"prbs31", [] { return prbs_case(31); }},
        {"error_count", c_error_count},
        {"relock", c_relock},
        {"registers", c_registers},
        {"sequencer", [&] { return c_sequencer(train_words); }},
        {"reset_async", c_reset_async},
        {"offset_converge", c_offset_converge},
        {"offset_wide", c_offset_wide},
        {"offset_range_high", c_offset_range_high},
        {"offset_range_low", c_offset_range_low},
        {"live_at_cal", c_live_at_cal},
        {"tap_off_at_cal", c_tap_off_at_cal},
        {"lms_converge", c_lms_converge},
        {"latency_flat", c_latency_flat},
        {"latency_end", c_latency_end},
        {"latency_noisy", c_latency_noisy},
        {"half_speed", c_half_speed},
        {"ctle_live", c_ctle_live},
        {"partner_drop", c_partner_drop},
        {"idle_counts", c_idle_counts},
        {"capture_word_clk", c_capture_word_clk},
        {"idle_wake_runts", [] { return idle_case(true); }},
        {"idle_unseen_runts", [] { return idle_case(false); }},
        {"late_data", c_late_data},
        {"timeouts", c_timeouts},
        {"dead_lane", c_dead_lane},
        {"manual", c_manual},
        {"latency_late_dip", c_latency_late_dip},
        {"scan_same_start", c_scan_same_start},
        {"tap_compressed", c_tap_compressed},
        {"score_quantile", c_score_quantile},
        {"latency_inner_dip", c_latency_inner_dip},
    };
    int failures = 0;
    const char* only = std::getenv("TB_CASE");
    for (auto& c : cases) {
        if (only && std::string(only) != c.name) continue;
        Result r = c.fn();
        if (r.pass) std::printf("# case %s: pass\n", c.name);
        else {
            ++failures;
            std::printf("# case %s: MISS (%s)\n", c.name, r.why.c_str());
        }
        std::fflush(stdout);
    }
    if (train_words >= 0)
        std::printf("# training, reset to MISSION at the defaults: %ld CLKW words (%ld bits, %ld 64-bit words)\n",
                    train_words, train_words * 32, train_words / 2);
    std::printf("cases = %zu\n", cases.size());
    std::printf("failures = %d\n", failures);
    return 0;
}
