// Reader of ngspice wrdata files; see wave.h.
#include "wave.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace meas {

std::string canon_name(const std::string& name) {
    std::string s;
    for (char ch : name)
        if (!std::isspace(static_cast<unsigned char>(ch)))
            s += static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
    // v(x) -> x
    if (s.size() > 3 && s[0] == 'v' && s[1] == '(' && s.back() == ')' && s.find(',') == std::string::npos)
        s = s.substr(2, s.size() - 3);
    // x#branch -> i(x)
    const std::string br = "#branch";
    if (s.size() > br.size() && s.compare(s.size() - br.size(), br.size(), br) == 0)
        s = "i(" + s.substr(0, s.size() - br.size()) + ")";
    return s;
}

Wave Wave::read(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw std::runtime_error("cannot open " + path);
    std::stringstream ss;
    ss << in.rdbuf();
    const std::string text = ss.str();

    Wave w;
    std::size_t pos = 0, lineno = 0;
    bool header = false;
    std::size_t ncol = 0;   // fields per row, time included
    while (pos < text.size()) {
        std::size_t eol = text.find('\n', pos);
        if (eol == std::string::npos) eol = text.size();
        const char* p = text.data() + pos;
        const char* end = text.data() + eol;
        pos = eol + 1;
        ++lineno;
        while (p < end && std::isspace(static_cast<unsigned char>(*p))) ++p;
        if (p == end) continue;   // blank line
        if (!header) {
            std::istringstream hs(std::string(p, end));
            std::string tok;
            std::vector<std::string> toks;
            while (hs >> tok) toks.push_back(tok);
            if (toks.empty() || canon_name(toks[0]) != "time")
                throw std::runtime_error(path + ":" + std::to_string(lineno) +
                                         ": header must start with `time` (set wr_vecnames and wr_singlescale)");
            ncol = toks.size();
            for (std::size_t i = 1; i < toks.size(); ++i) {
                w.names_.push_back(toks[i]);
                w.canon_.push_back(canon_name(toks[i]));
            }
            w.cols_.resize(ncol - 1);
            header = true;
            continue;
        }
        std::size_t k = 0;
        double tval = 0;
        while (p < end) {
            while (p < end && std::isspace(static_cast<unsigned char>(*p))) ++p;
            if (p == end) break;
            char* q = nullptr;
            errno = 0;
            double v = std::strtod(p, &q);
            if (q == p || (q < end && !std::isspace(static_cast<unsigned char>(*q))) || !std::isfinite(v))
                throw std::runtime_error(path + ":" + std::to_string(lineno) + ": cannot parse number `" +
                                         std::string(p, std::min<std::size_t>(20, end - p)) + "`");
            if (k >= ncol)
                throw std::runtime_error(path + ":" + std::to_string(lineno) + ": more fields than names (" +
                                         std::to_string(ncol) + ")");
            if (k == 0) tval = v;
            else w.cols_[k - 1].push_back(v);
            ++k;
            p = q;
        }
        if (k != ncol)
            throw std::runtime_error(path + ":" + std::to_string(lineno) + ": " + std::to_string(k) +
                                     " fields, header has " + std::to_string(ncol));
        if (!w.time_.empty() && tval < w.time_.back())
            throw std::runtime_error(path + ":" + std::to_string(lineno) + ": time goes backwards");
        w.time_.push_back(tval);
    }
    if (!header) throw std::runtime_error(path + ": empty file");
    if (w.time_.size() < 2) throw std::runtime_error(path + ": fewer than two rows");
    return w;
}

int Wave::find(const std::string& name) const {
    const std::string c = canon_name(name);
    for (std::size_t i = 0; i < canon_.size(); ++i)
        if (canon_[i] == c) return static_cast<int>(i);
    return -1;
}

int Wave::find_any(const std::vector<std::string>& names) const {
    for (const auto& n : names) {
        int c = find(n);
        if (c >= 0) return c;
    }
    return -1;
}

std::size_t Wave::seg(double t) const {
    if (t <= time_.front()) return 0;
    if (t >= time_.back()) return time_.size() - 2;
    auto it = std::upper_bound(time_.begin(), time_.end(), t);
    std::size_t i = static_cast<std::size_t>(it - time_.begin());
    return i == 0 ? 0 : std::min(i - 1, time_.size() - 2);
}

double Wave::at(std::size_t c, double t) const {
    const auto& v = cols_[c];
    if (t <= time_.front()) return v.front();
    if (t >= time_.back()) return v.back();
    std::size_t i = seg(t);
    double dt = time_[i + 1] - time_[i];
    if (dt <= 0) return v[i + 1];
    return v[i] + (v[i + 1] - v[i]) * (t - time_[i]) / dt;
}

double Wave::mean2(std::size_t c1, double a, std::size_t c2, double b, double t0, double t1) const {
    t0 = std::max(t0, time_.front());
    t1 = std::min(t1, time_.back());
    if (!(t1 > t0)) return a * at(c1, t0) + b * at(c2, t0);
    auto f = [&](double t) { return a * at(c1, t) + b * at(c2, t); };
    auto fi = [&](std::size_t i) { return a * cols_[c1][i] + b * cols_[c2][i]; };
    double acc = 0, tp = t0, vp = f(t0);
    std::size_t i = seg(t0) + 1;
    for (; i < time_.size() && time_[i] < t1; ++i) {
        acc += 0.5 * (vp + fi(i)) * (time_[i] - tp);
        tp = time_[i];
        vp = fi(i);
    }
    acc += 0.5 * (vp + f(t1)) * (t1 - tp);
    return acc / (t1 - t0);
}

double Wave::mean(std::size_t c, double t0, double t1) const { return mean2(c, 1.0, c, 0.0, t0, t1); }

void Wave::min_max(std::size_t c, double t0, double t1, double& lo, double& hi) const {
    t0 = std::max(t0, time_.front());
    t1 = std::min(t1, time_.back());
    lo = hi = at(c, t0);
    double e = at(c, t1);
    lo = std::min(lo, e);
    hi = std::max(hi, e);
    for (std::size_t i = seg(t0) + 1; i < time_.size() && time_[i] < t1; ++i) {
        lo = std::min(lo, cols_[c][i]);
        hi = std::max(hi, cols_[c][i]);
    }
}

std::size_t Wave::add_column(const std::string& name, std::vector<double> values) {
    if (values.size() != time_.size()) throw std::runtime_error("add_column: wrong length for " + name);
    int c = find(name);
    if (c >= 0) {
        cols_[c] = std::move(values);
        return static_cast<std::size_t>(c);
    }
    names_.push_back(name);
    canon_.push_back(canon_name(name));
    cols_.push_back(std::move(values));
    return cols_.size() - 1;
}

std::vector<Crossing> crossings(const std::vector<double>& t, const std::vector<double>& v,
                                double level, double hyst, double t0, double t1) {
    std::vector<Crossing> out;
    int state = 0;          // -1 below level - hyst, +1 above level + hyst, 0 not yet known
    double tc = NAN;        // last time the signal passed through the level
    for (std::size_t i = 0; i < v.size(); ++i) {
        if (i > 0) {
            double a = v[i - 1] - level, b = v[i] - level;
            if ((a < 0 && b >= 0) || (a >= 0 && b < 0)) {
                double dt = t[i] - t[i - 1];
                tc = (b == a) ? t[i] : t[i - 1] + dt * (-a) / (b - a);
            }
        }
        int now = v[i] > level + hyst ? 1 : (v[i] < level - hyst ? -1 : 0);
        if (now == 0 || now == state) continue;
        if (state != 0 && std::isfinite(tc) && tc >= t0 && tc <= t1) out.push_back({tc, now});
        state = now;
    }
    return out;
}

}  // namespace meas
