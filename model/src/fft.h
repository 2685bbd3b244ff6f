// Radix-2 FFT for the channel model (standard library only).
#pragma once
#include <complex>
#include <vector>

namespace fft {

using cplx = std::complex<double>;

// In-place complex FFT of a power-of-two length. Forward: X[k] = sum x[n] e^{-j2pi kn/N}.
// Inverse: x[n] = (1/N) sum X[k] e^{+j2pi kn/N} (scaled by 1/N).
void transform(std::vector<cplx>& a, bool inverse);

// Real signal of length N (power of two) from its one-sided spectrum X[0..N/2]
// (conjugate symmetry assumed; imaginary parts of X[0] and X[N/2] ignored).
std::vector<double> inverse_real(const std::vector<cplx>& half, std::size_t n);

// Smallest power of two >= n.
std::size_t next_pow2(std::size_t n);

}  // namespace fft
