// Iterative radix-2 decimation-in-time FFT.
#include "fft.h"

#include <cmath>
#include <stdexcept>

namespace fft {

std::size_t next_pow2(std::size_t n) {
    std::size_t p = 1;
    while (p < n) p <<= 1;
    return p;
}

void transform(std::vector<cplx>& a, bool inverse) {
    const std::size_t n = a.size();
    if (n == 0 || (n & (n - 1)) != 0) throw std::invalid_argument("fft: length not a power of two");
    // bit-reversal permutation
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1) j ^= bit;
        j ^= bit;
        if (i < j) std::swap(a[i], a[j]);
    }
    const double sgn = inverse ? 1.0 : -1.0;
    for (std::size_t len = 2; len <= n; len <<= 1) {
        const double ang = sgn * 2.0 * M_PI / static_cast<double>(len);
        const std::size_t half = len / 2;
        // twiddles computed directly (not by recurrence) to keep rounding small
        std::vector<cplx> w(half);
        for (std::size_t k = 0; k < half; ++k) w[k] = std::polar(1.0, ang * static_cast<double>(k));
        for (std::size_t i = 0; i < n; i += len) {
            for (std::size_t k = 0; k < half; ++k) {
                const cplx u = a[i + k];
                const cplx v = a[i + k + half] * w[k];
                a[i + k] = u + v;
                a[i + k + half] = u - v;
            }
        }
    }
    if (inverse) {
        const double s = 1.0 / static_cast<double>(n);
        for (auto& x : a) x *= s;
    }
}

std::vector<double> inverse_real(const std::vector<cplx>& half, std::size_t n) {
    if (half.size() != n / 2 + 1) throw std::invalid_argument("fft: one-sided spectrum size");
    std::vector<cplx> a(n);
    a[0] = cplx(half[0].real(), 0.0);
    a[n / 2] = cplx(half[n / 2].real(), 0.0);
    for (std::size_t k = 1; k < n / 2; ++k) {
        a[k] = half[k];
        a[n - k] = std::conj(half[k]);
    }
    transform(a, true);
    std::vector<double> x(n);
    for (std::size_t i = 0; i < n; ++i) x[i] = a[i].real();
    return x;
}

}  // namespace fft
