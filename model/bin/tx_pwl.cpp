// tx_pwl: the bench transmitter of the receiver lane as ngspice PWL sources.
//
//   tx_pwl --pattern P --nbits N [--ui PS] [--seed S] [--edge PS] [--vppd V] [--vdc V]
//          [--t0 PS] [--pulse-at K] [--tail PS] [--pre mid|zero|one] -o TX.inc --bits BITS.txt
//
//   --pattern  prbs7 (x^7 + x^6 + 1) | prbs31 (x^31 + x^28 + 1) | pulse (a single 1 at bit
//              --pulse-at among 0s) | a literal string of 0 and 1 (repeated to N bits)
//   --nbits    number of bits transmitted
//   --ui       unit interval, ps (100)
//   --seed     PRBS initial state, nonzero (all ones if 0 or not given; prbs7 < 2^7, prbs31 < 2^31)
//   --edge     20-80 % edge time, ps (25); edges are linear ramps, 0-100 % in edge/0.6,
//              centred on the bit boundary (the 50 % point is the bit's start time)
//   --vppd     open-circuit differential peak-to-peak swing, V (1.6: 800 mVppd into 100 ohm)
//   --vdc      DC level of each side, V (0; the fixture's AC caps block it)
//   --t0       start time of bit 0 (its 50 % point), ps (200); before it the line holds --pre
//   --pre      level before bit 0: mid (differential 0 = electrical idle, and the mean of a
//              balanced pattern, so that the fixture's AC caps start charged to the data's
//              mean; default for prbs and literal patterns) | zero | one (the 0 or 1 level;
//              zero is the default for --pattern pulse: the pulse response on a run of 0s)
//   --pulse-at bit index of the 1 for --pattern pulse (2)
//   --tail     time the sources hold the last bit after it ends, ps (0)
// Output: TX.inc with "VTXP TXP 0 PWL(...)" and "VTXN TXN 0 PWL(...)" (bit 1: TXP high), for
// the deck's 50 ohm per side; BITS.txt: one line per bit, "index bit start_time_s".
// The PRBS bit sent is the LFSR's feedback bit: b[n] = b[n-6] ^ b[n-7] (prbs7),
// b[n] = b[n-28] ^ b[n-31] (prbs31).
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

namespace {
[[noreturn]] void die(const std::string& m) {
    std::cerr << "tx_pwl: " << m << "\n";
    std::exit(1);
}

std::vector<int> prbs(int order, int tap, std::uint64_t state, long n) {
    const std::uint64_t mask = (std::uint64_t(1) << order) - 1;
    state &= mask;
    if (state == 0) state = mask;  // never the all-zero state
    std::vector<int> out;
    out.reserve(static_cast<std::size_t>(n));
    for (long i = 0; i < n; ++i) {
        // bit k of state = b[n-1-k]
        const int nb = static_cast<int>(((state >> (order - 1)) ^ (state >> (tap - 1))) & 1u);
        state = ((state << 1) | static_cast<std::uint64_t>(nb)) & mask;
        out.push_back(nb);
    }
    return out;
}

std::string ps(double t_s) {
    char b[64];
    std::snprintf(b, sizeof b, "%.6gp", t_s * 1e12);
    return b;
}
std::string volt(double v) {
    char b[64];
    std::snprintf(b, sizeof b, "%.6g", v);
    return b;
}
}  // namespace

int main(int argc, char** argv) {
    std::string pattern, out, bitsfile, pre;
    long nbits = 0, pulse_at = 2;
    double ui = 100, edge = 25, vppd = 1.6, vdc = 0.0, t0 = 200, tail = 0;
    std::uint64_t seed = 0;
    std::ostringstream cmd;
    cmd << "tx_pwl";
    for (int i = 1; i < argc; ++i) cmd << " " << argv[i];
    for (int i = 1; i < argc; ++i) {
        const std::string a = argv[i];
        auto val = [&]() -> std::string {
            if (i + 1 >= argc) die("missing value after " + a);
            return argv[++i];
        };
        if (a == "--pattern") pattern = val();
        else if (a == "--nbits") nbits = std::stol(val());
        else if (a == "--ui") ui = std::stod(val());
        else if (a == "--seed") seed = std::stoull(val(), nullptr, 0);
        else if (a == "--edge") edge = std::stod(val());
        else if (a == "--vppd") vppd = std::stod(val());
        else if (a == "--vdc") vdc = std::stod(val());
        else if (a == "--t0") t0 = std::stod(val());
        else if (a == "--pulse-at") pulse_at = std::stol(val());
        else if (a == "--tail") tail = std::stod(val());
        else if (a == "--pre") pre = val();
        else if (a == "-o") out = val();
        else if (a == "--bits") bitsfile = val();
        else if (a == "-h" || a == "--help") {
            std::cout << "usage: tx_pwl --pattern prbs7|prbs31|pulse|01... --nbits N [--ui PS] [--seed S]\n"
                         "       [--edge PS] [--vppd V] [--vdc V] [--t0 PS] [--pulse-at K] [--tail PS]\n"
                         "       [--pre mid|zero|one]\n"
                         "       -o TX.inc --bits BITS.txt\n";
            return 0;
        } else die("unknown argument " + a);
    }
    if (pattern.empty() || nbits <= 0 || out.empty() || bitsfile.empty())
        die("need --pattern, --nbits > 0, -o and --bits (see --help)");
    const double tr = edge / 0.6;  // 0-100 % of the linear edge, ps
    if (ui <= 0 || edge <= 0 || tr > ui) die("edge (0-100 % = edge/0.6) must fit in a UI");
    if (t0 < tr / 2) die("--t0 must leave room for half an edge");

    std::vector<int> bits;
    if (pattern == "prbs7") bits = prbs(7, 6, seed, nbits);
    else if (pattern == "prbs31") bits = prbs(31, 28, seed, nbits);
    else if (pattern == "pulse") {
        if (pulse_at < 0 || pulse_at >= nbits) die("--pulse-at outside the bits");
        bits.assign(static_cast<std::size_t>(nbits), 0);
        bits[static_cast<std::size_t>(pulse_at)] = 1;
    } else {
        for (char c : pattern)
            if (c != '0' && c != '1') die("unknown pattern " + pattern);
        for (long i = 0; i < nbits; ++i) bits.push_back(pattern[static_cast<std::size_t>(i) % pattern.size()] - '0');
    }

    if (pre.empty()) pre = pattern == "pulse" ? "zero" : "mid";
    int pre_level;  // 0, 1, or 2 = mid
    if (pre == "zero") pre_level = 0;
    else if (pre == "one") pre_level = 1;
    else if (pre == "mid") pre_level = 2;
    else die("--pre must be mid, zero or one");

    const double a = vppd / 4.0;  // each side swings +-a around vdc: differential +-2a open circuit
    auto level = [&](int b, int side) {
        return b == 2 ? vdc : vdc + (b ? a : -a) * (side == 0 ? 1.0 : -1.0);
    };
    const double ps2s = 1e-12;

    std::ostringstream pwl[2];
    for (int side = 0; side < 2; ++side) {
        std::ostringstream& o = pwl[side];
        int prev = pre_level;  // the line holds --pre before bit 0
        o << "+ 0 " << volt(level(prev, side)) << "\n";
        for (std::size_t k = 0; k < bits.size(); ++k) {
            if (bits[k] == prev) continue;
            const double tb = (t0 + ui * static_cast<double>(k)) * ps2s;
            o << "+ " << ps(tb - 0.5 * tr * ps2s) << " " << volt(level(prev, side)) << " " << ps(tb + 0.5 * tr * ps2s)
              << " " << volt(level(bits[k], side)) << "\n";
            prev = bits[k];
        }
        const double tend = (t0 + ui * static_cast<double>(bits.size()) + tail) * ps2s;
        o << "+ " << ps(tend) << " " << volt(level(prev, side)) << ")\n";
    }
    std::ofstream f(out);
    if (!f) die("cannot write " + out);
    f << "* Bench TX of the receiver lane, generated by: " << cmd.str() << "\n";
    f << "* " << bits.size() << " bits, UI " << ui << " ps, bit k starts (edge 50 % point) at " << t0
      << " ps + k*UI; linear edges, 20-80 % " << edge << " ps; before bit 0: " << pre << ";\n";
    f << "* open-circuit differential " << vppd << " Vpp (" << vppd / 2 * 1000
      << " mVppd into 100 ohm) around " << vdc << " V; the deck adds 50 ohm per side.\n";
    f << "VTXP TXP 0 PWL(\n" << pwl[0].str();
    f << "VTXN TXN 0 PWL(\n" << pwl[1].str();
    if (!f) die("write failed: " + out);

    std::ofstream g(bitsfile);
    if (!g) die("cannot write " + bitsfile);
    g << "# " << cmd.str() << "\n# index bit start_time_s (50 % point of the bit's start edge)\n";
    for (std::size_t k = 0; k < bits.size(); ++k) {
        char b[96];
        std::snprintf(b, sizeof b, "%zu %d %.6e\n", k, bits[k], (t0 + ui * static_cast<double>(k)) * ps2s);
        g << b;
    }
    if (!g) die("write failed: " + bitsfile);
    return 0;
}
