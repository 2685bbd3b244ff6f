// wave_stats: statistics of one column of an ngspice wrdata file, for block runs.
//
//   wave_stats --wave FILE --col NAME [--minus NAME2] [--from S] [--to S]
//              [--cross-after S --level V [--hyst V]]
//
// Prints `mean`, `min`, `max`, `pp` (time-weighted mean over [--from, --to], in the column's
// units) and, with --cross-after, `cross_s` (first crossing of --level after that time, either
// direction) and `cross_dir` (+1 rising, -1 falling). --minus takes the difference of two columns.
// Exit 1 on usage, 2 on an unreadable file or missing column, 3 if no crossing was found.
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <stdexcept>
#include <string>
#include <vector>

#include "wave.h"

using namespace meas;

static double num(const std::string& opt, const std::string& s) {
    char* end = nullptr;
    double v = std::strtod(s.c_str(), &end);
    if (end == s.c_str() || *end != '\0' || !std::isfinite(v))
        throw std::invalid_argument("cannot parse " + opt + " value `" + s + "`");
    return v;
}

int main(int argc, char** argv) {
    std::string path, col, minus;
    double from = -INFINITY, to = INFINITY, after = NAN, level = NAN, hyst = 0;
    try {
        for (int i = 1; i < argc; ++i) {
            std::string a = argv[i];
            auto val = [&]() -> std::string {
                if (i + 1 >= argc) throw std::invalid_argument(a + " needs a value");
                return argv[++i];
            };
            if (a == "--wave") path = val();
            else if (a == "--col") col = val();
            else if (a == "--minus") minus = val();
            else if (a == "--from") from = num(a, val());
            else if (a == "--to") to = num(a, val());
            else if (a == "--cross-after") after = num(a, val());
            else if (a == "--level") level = num(a, val());
            else if (a == "--hyst") hyst = num(a, val());
            else throw std::invalid_argument("unknown option " + a);
        }
        if (path.empty() || col.empty()) throw std::invalid_argument("--wave and --col are required");
        if (std::isfinite(after) != std::isfinite(level))
            throw std::invalid_argument("--cross-after and --level go together");
    } catch (const std::exception& e) {
        std::fprintf(stderr, "wave_stats: %s\nusage: wave_stats --wave FILE --col NAME [--minus NAME2] "
                             "[--from S --to S] [--cross-after S --level V [--hyst V]]\n", e.what());
        return 1;
    }
    Wave w;
    try {
        w = Wave::read(path);
    } catch (const std::exception& e) {
        std::fprintf(stderr, "wave_stats: %s\n", e.what());
        return 2;
    }
    int c = w.find(col);
    if (c < 0) {
        std::fprintf(stderr, "wave_stats: %s: no column %s\n", path.c_str(), col.c_str());
        return 2;
    }
    if (!minus.empty()) {
        int c2 = w.find(minus);
        if (c2 < 0) {
            std::fprintf(stderr, "wave_stats: %s: no column %s\n", path.c_str(), minus.c_str());
            return 2;
        }
        std::vector<double> d(w.rows());
        for (std::size_t i = 0; i < d.size(); ++i) d[i] = w.col(c)[i] - w.col(c2)[i];
        c = static_cast<int>(w.add_column("__diff", d));
    }
    const double t0 = std::max(from, w.t_begin()), t1 = std::min(to, w.t_end());
    if (!(t1 >= t0)) {
        std::fprintf(stderr, "wave_stats: empty window\n");
        return 1;
    }
    double lo, hi;
    w.min_max(c, t0, t1, lo, hi);
    std::printf("# %s: %s%s%s over %.6g .. %.6g s\n", path.c_str(), col.c_str(), minus.empty() ? "" : " - ",
                minus.c_str(), t0, t1);
    std::printf("mean = %.9g\nmin = %.9g\nmax = %.9g\npp = %.9g\n", w.mean(c, t0, t1), lo, hi, hi - lo);
    if (std::isfinite(after)) {
        auto xs = crossings(w.time(), w.col(c), level, hyst, after, t1);
        if (xs.empty()) {
            std::printf("# no crossing of %g after %g s\n", level, after);
            return 3;
        }
        std::printf("cross_s = %.9g\ncross_dir = %d\n", xs.front().t, xs.front().dir);
    }
    return 0;
}
