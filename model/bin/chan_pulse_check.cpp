// chan_pulse_check: compares a SPICE transient pulse response with the model's FFT pulse through
// the whole bench fixture (TX 50 ohm per side, 100 nF per leg, channel, 200 fF pad per side,
// 100 ohm termination), in absolute time from the TX edge.
//
//   chan_pulse_check --data PULSE.dat --t0 T0_S [--col K] [--ui PS] [--edge PS] [--height V]
//                    [--csv OUT.csv]
//
//   --data  ngspice wrdata file, written with `set wr_singlescale` and `set wr_vecnames`:
//           a header line, then rows "time v1 v2 ..."
//   --col   which vector (1 = first after time) is the differential voltage at the receiver
//           termination (1)
//   --t0    SPICE time of the 50 % point of the TX pulse's rising edge, s
//   --ui, --edge   bit time and 20-80 % edge, ps (100, 25); --height: TX open-circuit
//           differential step of the pulse, V (1.6)
// Prints "name = value": the model's and SPICE's cursor peak (mV) and its time from the TX edge
// (ns), the model's h-1 and h1 (mV), and pulse_error_pct = max |SPICE - model| over the SPICE
// points, as % of the model's cursor peak.
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "channel.h"
#include "table.h"

namespace {
[[noreturn]] void die(const std::string& m) {
    std::cerr << "chan_pulse_check: " << m << "\n";
    std::exit(1);
}
}  // namespace

int main(int argc, char** argv) {
    std::string data, csv;
    double t0 = -1.0, ui = 100, edge = 25, height = 1.6;
    int col = 1;
    for (int i = 1; i < argc; ++i) {
        const std::string a = argv[i];
        auto val = [&]() -> std::string {
            if (i + 1 >= argc) die("missing value after " + a);
            return argv[++i];
        };
        if (a == "--data") data = val();
        else if (a == "--t0") t0 = std::stod(val());
        else if (a == "--col") col = std::stoi(val());
        else if (a == "--ui") ui = std::stod(val());
        else if (a == "--edge") edge = std::stod(val());
        else if (a == "--height") height = std::stod(val());
        else if (a == "--csv") csv = val();
        else if (a == "-h" || a == "--help") {
            std::cout << "usage: chan_pulse_check --data PULSE.dat --t0 T0_S [--col K] [--ui PS] [--edge PS]"
                         " [--height V] [--csv OUT.csv]\n";
            return 0;
        } else die("unknown argument " + a);
    }
    if (data.empty() || t0 < 0.0 || col < 1) die("need --data and --t0 (see --help)");

    std::vector<std::vector<double>> rows;
    try {
        rows = table::read_rows(data);
    } catch (const std::exception& e) {
        die(e.what());
    }
    std::vector<double> ts, vs;
    for (const auto& r : rows) {
        if (static_cast<int>(r.size()) <= col) die("no column " + std::to_string(col) + " in " + data);
        ts.push_back(r[0]);
        vs.push_back(r[static_cast<std::size_t>(col)]);
    }
    if (ts.size() < 10) die("too few points in " + data);

    const chan::Channel ch = chan::backplane();
    const chan::Pulse p = chan::fixture_pulse(ch, chan::Fixture{}, ui * 1e-12, edge * 1e-12, height);
    const double peak = p.peak();

    double err = 0.0, t_err = 0.0, sp_peak = -1e9, t_sp = 0.0;
    std::ofstream f;
    if (!csv.empty()) {
        f.open(csv);
        if (!f) die("cannot write " + csv);
        f << "t_ns,spice_mv,model_mv\n";
    }
    for (std::size_t i = 0; i < ts.size(); ++i) {
        const double t = ts[i] - t0;  // absolute time from the TX edge
        const double m = t < 0.0 ? 0.0 : p.at(t);
        const double e = std::abs(vs[i] - m);
        if (e > err) err = e, t_err = t;
        if (vs[i] > sp_peak) sp_peak = vs[i], t_sp = t;
        if (f.is_open()) {
            char b[96];
            std::snprintf(b, sizeof b, "%.5f,%.4f,%.4f\n", t * 1e9, vs[i] * 1e3, m * 1e3);
            f << b;
        }
    }
    const double tp = p.t_peak(), u = ui * 1e-12;
    std::printf("model_cursor_peak_mv = %.2f\n", 1e3 * peak);
    std::printf("model_cursor_time_ns = %.4f\n", 1e9 * tp);
    std::printf("model_hm1_mv = %.2f\n", 1e3 * p.at(tp - u));
    std::printf("model_h1_mv = %.2f\n", 1e3 * p.at(tp + u));
    std::printf("model_h2_mv = %.2f\n", 1e3 * p.at(tp + 2 * u));
    std::printf("spice_cursor_peak_mv = %.2f\n", 1e3 * sp_peak);
    std::printf("spice_cursor_time_ns = %.4f\n", 1e9 * t_sp);
    std::printf("pulse_error_time_ns = %.4f\n", 1e9 * t_err);
    std::printf("pulse_error_pct = %.3f\n", 100.0 * err / peak);
    return 0;
}
