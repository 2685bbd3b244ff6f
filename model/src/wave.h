// Reader of ngspice `wrdata` files written with `set wr_singlescale` and `set wr_vecnames`:
// one header line of vector names (the first is `time`), then rows of numbers separated by
// white space. The time step of a transient run is not uniform, so every value between two
// rows is a linear interpolation. Names are matched case-insensitively, and `v(x)` and `x`
// name the same column, as do `i(vx)` and `vx#branch`.
#pragma once
#include <cstddef>
#include <string>
#include <vector>

namespace meas {

// Canonical form of a vector name: lower case, no blanks, `v(x)` -> `x`, `x#branch` -> `i(x)`.
std::string canon_name(const std::string& name);

class Wave {
public:
    // Reads FILE; throws std::runtime_error naming the file and line if a row cannot be parsed,
    // has the wrong number of fields, or time goes backwards.
    static Wave read(const std::string& path);

    std::size_t rows() const { return time_.size(); }
    std::size_t columns() const { return names_.size(); }   // signal columns, time excluded
    const std::string& name(std::size_t c) const { return names_[c]; }
    const std::vector<double>& time() const { return time_; }
    const std::vector<double>& col(std::size_t c) const { return cols_[c]; }
    double t_begin() const { return time_.front(); }
    double t_end() const { return time_.back(); }

    // Column index of a name (any accepted form), or -1.
    int find(const std::string& name) const;
    // The first of several names that exists, or -1.
    int find_any(const std::vector<std::string>& names) const;

    // Value of column c at time t, by linear interpolation (held at the ends).
    double at(std::size_t c, double t) const;
    // Time-weighted mean of column c over [t0, t1] (trapezoidal over the rows).
    double mean(std::size_t c, double t0, double t1) const;
    // Time-weighted mean of a*col(c1) + b*col(c2) over [t0, t1].
    double mean2(std::size_t c1, double a, std::size_t c2, double b, double t0, double t1) const;
    // Smallest and largest value of column c over [t0, t1], interpolated ends included.
    void min_max(std::size_t c, double t0, double t1, double& lo, double& hi) const;

    // Replace or add a column (used for differential or derived signals).
    std::size_t add_column(const std::string& name, std::vector<double> values);

private:
    std::vector<std::string> names_;   // as written in the header
    std::vector<std::string> canon_;   // canonical forms
    std::vector<double> time_;
    std::vector<std::vector<double>> cols_;
    std::size_t seg(double t) const;   // index i with time_[i] <= t < time_[i+1] (clamped)
};

// A crossing of a signal through a level, found with hysteresis: the signal must go beyond
// level +/- hyst to count as having changed state, and the crossing time is the last time it
// passed through the level itself (linear interpolation between rows).
struct Crossing {
    double t;
    int dir;   // +1 rising, -1 falling
};

// Crossings of column values v (on times t) through `level` with hysteresis `hyst`, within
// [t0, t1]. A signal that starts inside the hysteresis band takes its first state when it leaves it.
std::vector<Crossing> crossings(const std::vector<double>& t, const std::vector<double>& v,
                                double level, double hyst, double t0, double t1);

}  // namespace meas
