// Backplane channel of the receiver lane's bench: an RLGC model of a 20-inch FR-4-style
// differential pair with two connectors, its S21, the fixture around it (bench TX, AC caps,
// pad + ESD, receiver termination) and the pulse response by FFT.
//
// Everything is computed on one half of the differential pair (odd mode, 50 ohm to ground);
// a differential voltage is twice a half's, so a ratio of voltages (S21, transfer) is the same
// for the half and the pair.
#pragma once
#include <complex>
#include <functional>
#include <vector>

namespace chan {

using cplx = std::complex<double>;

// Chain (ABCD) matrix of a two-port: [V1; I1] = [a b; c d] [V2; I2].
struct Abcd {
    cplx a{1.0}, b{0.0}, c{0.0}, d{1.0};
};
Abcd operator*(const Abcd& x, const Abcd& y);
Abcd series(cplx z);                                  // series impedance
Abcd shunt(cplx y);                                   // shunt admittance to ground
Abcd line(cplx z_per_m, cplx y_per_m, double len_m);  // exact uniform line
Abcd lossless_line(double z0, double td, double f);   // ideal line (SPICE T element)
// S21 of a two-port between equal reference resistances r0.
cplx s21(const Abcd& m, double r0);

// Per-unit-length parameters of one side of the pair (a 50 ohm half of the 100 ohm pair).
//   Z(f) = R_dc + R_s*sqrt(f)*(1 + j) + j*w*L
//        the skin term R_s*sqrt(f) carries its equal internal reactance, which makes it causal;
//   Y(f) = j*w*C0*eps(f)/er,   G(f) = Re Y = w*C(f)*tan_d(f)
//        eps(f) is a Djordjevic-Sarkar (wideband Debye) permittivity: eps' = er and
//        tan_d = tand at f_ref, tan_d flat within 1 % from 10 MHz to 100 GHz; causal.
struct Line {
    double z0 = 50.0;      // ohm, one side (100 ohm differential) at f_ref, lossless part
    double er = 4.0;       // relative permittivity at f_ref
    double f_ref = 1e9;    // Hz, where er and tand are given
    double tand = 0.017;   // loss tangent at f_ref (fitted: see fit_loss)
    double rdc = 7.6;      // ohm/m: 127 um x 17.8 um (half-ounce) copper trace
    double rs = 2.2e-3;    // ohm/(m*sqrt(Hz)) skin coefficient (fitted: see fit_loss)
    double f1 = 1e3;       // Hz, lower corner of the Djordjevic-Sarkar band
    double f2 = 1e12;      // Hz, upper corner
    void zy(double f, cplx& z, cplx& y) const;
    double l_per_m() const;   // H/m
    double c0_per_m() const;  // F/m at f_ref
};

// A connector (with its vias): a pi of C/2, series L, C/2 on each side of the pair.
// 0.6 nH / 0.2 pF: about 55 ohm, 11 ps.
struct Connector {
    double l = 0.6e-9;
    double c = 0.2e-12;
    Abcd abcd(double f) const;
};

// The channel: line-card trace, connector, backplane, connector, line-card trace;
// 20 inches of trace in all.
struct Channel {
    Line line;
    Connector conn;
    double card_m = 0.0254;        // 1 inch of line-card trace at each end
    double backplane_m = 0.4572;   // 18 inches between the connectors
    Abcd abcd(double f) const;
    cplx s21(double f) const { return chan::s21(abcd(f), line.z0); }  // 100 ohm diff. terms
    double loss_db(double f) const;                                  // -20 log10 |S21|
    double total_m() const { return 2.0 * card_m + backplane_m; }
};

// Scale R_s and tand together (their ratio kept) so that loss_db(f) = target_db.
// Returns the scale factor applied.
double fit_loss(Channel& ch, double target_db, double f = 5e9);

// The project's channel: nominal values, fitted to 16.0 dB at 5 GHz.
Channel backplane();

// The bench fixture around the channel (values per side of the pair).
struct Fixture {
    double r_tx = 50.0;      // TX source resistance (100 ohm differential)
    double c_ac = 100e-9;    // AC coupling cap per leg (F2)
    double c_pad = 200e-15;  // pad + ESD at the receiver
    double r_term = 50.0;    // receiver termination (100 ohm differential)
};

// Voltage at the receiver termination over the TX open-circuit voltage (differential
// over differential; 0.5 in band for a lossless matched path).
cplx fixture_transfer(const Channel& ch, const Fixture& fx, double f);
// Same with any channel two-port given by its ABCD matrix at f.
cplx fixture_transfer(const Abcd& chan_abcd, const Fixture& fx, double f);

// Spectrum of the TX pulse: one bit of width ui (50 % to 50 %), linear edges of 20-80 % time
// edge2080 (0-100 % in edge2080/0.6), height h, rising edge's 50 % point at t = 0.
cplx tx_pulse_spectrum(double f, double ui, double edge2080, double h);

// Pulse response of a transfer H(f) by FFT. v[i] is at t = i*dt, in absolute time from the
// 50 % point of the TX pulse's rising edge (t = 0). The DC bin uses H_dc (pass the value
// without the AC caps, so the periodic FFT does not spread the caps' microsecond
// droop over the window).
struct Pulse {
    double dt = 1e-12;
    std::vector<double> v;
    std::size_t i_peak = 0;
    double peak() const { return v[i_peak]; }
    double t_peak() const { return dt * static_cast<double>(i_peak); }
    double at(double t) const;  // linear interpolation, 0 outside
};
Pulse pulse_response(const std::function<cplx(double)>& h, cplx h_dc, double ui, double edge2080,
                     double height, double dt = 1e-12, std::size_t n = std::size_t(1) << 17);

// The whole fixture path's pulse (TX source to receiver termination, differential): a single
// 1 among 0s, height = the TX open-circuit differential swing (1.6 V for the bench TX).
Pulse fixture_pulse(const Channel& ch, const Fixture& fx, double ui = 100e-12,
                    double edge2080 = 25e-12, double height = 1.6, double dt = 1e-12,
                    std::size_t n = std::size_t(1) << 17);
// Same with any channel two-port (for the SPICE form of the channel).
Pulse fixture_pulse(const std::function<Abcd(double)>& chan_abcd, const Fixture& fx,
                    double ui = 100e-12, double edge2080 = 25e-12, double height = 1.6,
                    double dt = 1e-12, std::size_t n = std::size_t(1) << 17);

}  // namespace chan
