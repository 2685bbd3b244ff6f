// The SPICE form of the channel: the model's loss fitted, with the pure delay taken out, by a
// cascade of constant-resistance bridged-T sections (R0 = 50 ohm), followed by a lossless T line
// that carries the delay. Connectors and line-card traces keep the model's structure:
//   IN - T(card) - connector - [M loss sections] - T(delay) - connector - T(card) - OUT
// per side of the pair (two single-ended 50 ohm halves referred to node 0).
//
// Each loss section is a bridged T: R0 from input to mid node, R0 from mid node to output,
// Z1 bridging input and output, Z2 = R0^2/Z1 from the mid node to ground. Terminated in R0 it
// is matched at every frequency and passes H = 1/(1 + Z1/R0). Z1 is the series branch of an
// RLGC section with its skin-effect and dielectric loss lumped:
//   Z1(s) = R_a + sum_i R_i * (s/w_i)/(1 + s/w_i) + s*L_e
// (R_a: dc resistance; each R_i || L_i cell, L_i = R_i/w_i, one pole of the skin and
// dielectric loss; L_e: the loss's high-frequency phase). Z2 is its dual: R0^2/R_a in parallel
// with series R-C branches (R0^2/R_i, L_i/R0^2) and a capacitor L_e/R0^2.
#pragma once
#include <iosfwd>
#include <string>
#include <vector>

#include "channel.h"

namespace chan {

struct SpiceChannel {
    double r0 = 50.0;
    int m = 4;                   // number of identical loss sections
    std::vector<double> w;       // pole frequencies w_i (rad/s)
    double ra = 0.0;             // ohm
    std::vector<double> ri;      // ohm
    double le = 0.0;             // H
    double td_main = 0.0;        // s, T line behind the loss sections
    double td_card = 0.0;        // s, each line-card T line
    Connector conn;
    cplx z1(double f) const;
    Abcd abcd(double f) const;
    cplx s21(double f) const { return chan::s21(abcd(f), r0); }
    double loss_db(double f) const;
    int elements_per_side() const;
    // Writes the .subckt channel INP INN OUTP OUTN.
    void write_subckt(std::ostream& os) const;
};

struct FitReport {
    double pulse_error_pct = 0.0;  // |pulse(SPICE form) - pulse(model)| max, % of model peak
    double loss_5ghz_db = 0.0;     // of the SPICE form
    double max_s21_err_db = 0.0;   // |dB difference| max, 10 MHz .. 20 GHz
};

// Fits the SPICE form to the channel (deterministic).
SpiceChannel fit_spice(const Channel& ch, FitReport* rep = nullptr);

}  // namespace chan
