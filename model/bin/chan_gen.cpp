// chan_gen: writes the SPICE channel (.subckt channel INP INN OUTP OUTN) fitted to the C++ RLGC
// model, and tables of the channel loss.
//
//   chan_gen [-o CHANNEL.sp] [--model-csv FILE] [--ac SPICE_AC.dat --csv MERGED.csv]
//
//   -o FILE          write the subcircuit (the committed copy is tests/cases/channel.sp)
//   --model-csv FILE write f_GHz, model S21 dB, SPICE-form S21 dB (computed here), 10 MHz..30 GHz
//   --ac FILE        read an ngspice wrdata file of the SPICE channel's S21 in dB (columns:
//                    frequency [, imag], s21db [, imag]); prints spice_loss_5ghz_db
//   --csv FILE       with --ac: write f_GHz, model S21 dB, ngspice S21 dB at the file's points
// Always prints the model's figures as "name = value" lines.
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "chan_spice.h"
#include "channel.h"
#include "table.h"

namespace {
[[noreturn]] void die(const std::string& m) {
    std::cerr << "chan_gen: " << m << "\n";
    std::exit(1);
}

std::vector<std::vector<double>> read_table(const std::string& path) {
    try {
        return table::read_rows(path);
    } catch (const std::exception& e) {
        die(e.what());
    }
}
}  // namespace

int main(int argc, char** argv) {
    std::string out, model_csv, ac, csv;
    for (int i = 1; i < argc; ++i) {
        const std::string a = argv[i];
        auto val = [&]() -> std::string {
            if (i + 1 >= argc) die("missing value after " + a);
            return argv[++i];
        };
        if (a == "-o") out = val();
        else if (a == "--model-csv") model_csv = val();
        else if (a == "--ac") ac = val();
        else if (a == "--csv") csv = val();
        else if (a == "-h" || a == "--help") {
            std::cout << "usage: chan_gen [-o CHANNEL.sp] [--model-csv FILE] [--ac SPICE_AC.dat --csv MERGED.csv]\n";
            return 0;
        } else die("unknown argument " + a);
    }

    const chan::Channel ch = chan::backplane();
    chan::FitReport rep;
    const chan::SpiceChannel sc = chan::fit_spice(ch, &rep);
    const chan::Pulse p = chan::fixture_pulse(ch, chan::Fixture{});

    if (!out.empty()) {
        std::ostringstream os;
        char b[2048];
        os << "* GENERATED FILE, do not edit: `make model && build/bin/chan_gen -o tests/cases/channel.sp`"
              " (model/bin/chan_gen.cpp, model/src/chan_spice.cpp)\n";
        os << "* Bench channel of the receiver lane: 20-inch FR-4-style differential backplane, two connectors.\n";
        std::snprintf(b, sizeof b,
                      "* C++ RLGC model (model/src/channel.cpp), per side of the pair: Z0 = %.0f ohm (100 ohm diff.),\n"
                      "*   er = %.2f and tand = %.4f at %.0f GHz (Djordjevic-Sarkar), R_dc = %.2f ohm/m,\n"
                      "*   R_s = %.4g ohm/(m sqrt(Hz)); 1 in card + connector + 18 in backplane + connector + 1 in card;\n"
                      "*   connector = %.2g pF/2, %.2g nH, %.2g pF/2. Loss between 100 ohm terminations at 5 GHz: %.2f dB.\n",
                      ch.line.z0, ch.line.er, ch.line.tand, ch.line.f_ref / 1e9, ch.line.rdc, ch.line.rs,
                      ch.conn.c * 1e12, ch.conn.l * 1e9, ch.conn.c * 1e12, ch.loss_db(5e9));
        os << b;
        std::snprintf(b, sizeof b,
                      "* This netlist: two 50 ohm halves referred to node 0 (INP->OUTP, INN->OUTN); each loss section's\n"
                      "*   DC shunt is drawn line to line, so no DC path leads from the lines to ground.\n"
                      "*   The loss with the pure delay taken out is %d constant-resistance bridged-T sections\n"
                      "*   (skin effect and dielectric loss as R||L cells in the bridge, R-C branches in the shunt),\n"
                      "*   and a lossless T line behind them carries the delay (%.4g ns). %d elements per side.\n"
                      "*   Fit: S21 at 5 GHz %.3f dB; pulse through the bench fixture within %.2f %% of the model's\n"
                      "*   cursor peak (ABCD/FFT); fitted 10 MHz - 30 GHz.\n",
                      sc.m, sc.td_main * 1e9, sc.elements_per_side(), sc.loss_db(5e9), rep.pulse_error_pct);
        os << b;
        os << "* Use (lane deck): TX 50 ohm per side, 100 nF AC cap per leg, X... CHP CHN PADP PADN channel,\n"
              "*   200 fF pad+ESD per side at PADP/PADN, then the receiver's 100 ohm termination.\n";
        sc.write_subckt(os);
        std::ofstream f(out);
        if (!f) die("cannot write " + out);
        f << os.str();
        if (!f) die("write failed: " + out);
    }

    if (!model_csv.empty()) {
        std::ofstream f(model_csv);
        if (!f) die("cannot write " + model_csv);
        f << "f_ghz,model_s21_db,spice_form_s21_db\n";
        for (double fr = 10e6; fr <= 30e9 + 1.0; fr += 10e6) {
            char b[128];
            std::snprintf(b, sizeof b, "%.4f,%.4f,%.4f\n", fr / 1e9, -ch.loss_db(fr), -sc.loss_db(fr));
            f << b;
        }
    }

    std::printf("model_loss_5ghz_db = %.3f\n", ch.loss_db(5e9));
    std::printf("spice_form_loss_5ghz_db = %.3f\n", sc.loss_db(5e9));
    std::printf("spice_form_pulse_error_pct = %.3f\n", rep.pulse_error_pct);
    std::printf("rs_ohm_per_m_sqrt_hz = %.5g\n", ch.line.rs);
    std::printf("tand = %.5f\n", ch.line.tand);
    std::printf("t_delay_main_ns = %.4f\n", sc.td_main * 1e9);
    std::printf("elements_per_side = %d\n", sc.elements_per_side());
    std::printf("model_cursor_peak_mv = %.2f\n", 1e3 * p.peak());
    std::printf("model_cursor_time_ns = %.4f\n", 1e9 * p.t_peak());

    if (!ac.empty()) {
        const auto rows = read_table(ac);
        if (rows.empty()) die("no data in " + ac);
        const std::size_t nc = rows[0].size();
        // wrdata of an ac plot: frequency (re, im) then the vector (re, im), or without imaginary parts
        const std::size_t jf = 0, jv = nc >= 4 ? 2 : 1;
        std::ofstream f;
        if (!csv.empty()) {
            f.open(csv);
            if (!f) die("cannot write " + csv);
            f << "f_ghz,model_s21_db,spice_s21_db\n";
        }
        double best = 1e99, loss5 = 0.0;
        for (const auto& r : rows) {
            if (r.size() <= jv) die("short row in " + ac);
            const double fr = r[jf];
            if (std::abs(fr - 5e9) < best) best = std::abs(fr - 5e9), loss5 = -r[jv];
            if (f.is_open()) {
                char b[128];
                std::snprintf(b, sizeof b, "%.4f,%.4f,%.4f\n", fr / 1e9, -ch.loss_db(fr), r[jv]);
                f << b;
            }
        }
        if (best > 1e6) die("no 5 GHz point in " + ac);
        std::printf("spice_loss_5ghz_db = %.3f\n", loss5);
    }
    return 0;
}
