// prbs7: the bits every TX of the bundle sends.
//
// PRBS7, x^7 + x^6 + 1, Fibonacci, seed all ones (the one definition of the project's benches,
// tools/prbs_pwl):  b[0..6] = 1,  b[n] = b[n-6] XOR b[n-7],  period 127.
// A lane at phase P sends  d[n] = b[(P + n) mod 127]  for every n, negative too (the bundle has been
// running long before the window the model looks at, so there is no start-up transient).
#pragma once

#include <array>

namespace gw {

inline const std::array<unsigned char, 127>& prbs7_period() {
    static const std::array<unsigned char, 127> b = [] {
        std::array<unsigned char, 127> v{};
        for (int n = 0; n < 127; ++n)
            v[n] = n < 7 ? 1 : static_cast<unsigned char>(v[n - 6] ^ v[n - 7]);
        return v;
    }();
    return b;
}

inline int prbs7_bit(long index) {
    long m = index % 127;
    if (m < 0) m += 127;
    return prbs7_period()[static_cast<size_t>(m)];
}

// One TX: PRBS7 at a phase, or stuck at a level (a dead lane: an unpowered TX or a broken line).
struct Tx {
    int phase = 0;
    int stuck = -1;  // -1: sends PRBS7; 0 or 1: held at that level
    int bit(long n) const { return stuck >= 0 ? stuck : prbs7_bit(phase + n); }
};

}  // namespace gw
