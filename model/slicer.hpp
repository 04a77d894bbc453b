// slicer: the StrongARM slicers of one lane, untrimmed.
//
// Each slicer decides at its clock's rising 50% plus the aperture (slicer_aperture_ps), on the
// summing node y (mV, differential) plus its own input-referred offset v_os, drawn once per slicer
// from N(0, slicer_sigma_mv) with a fixed seed (the architecture's untrimmed 8 mV budget):
//   data slicer (thp = thn):   q = [ y + v_os > 0 ]
//   error slicer, es = 0:      e = [ (y - dLev(t)) + v_os > 0 ]         ('1' test: y above +dLev)
//   error slicer, es = 1:      e = [ (-y - dLev(t)) + v_os > 0 ]        ('0' test: y below -dLev)
// (es reverses the signal inputs ahead of the pair, so v_os keeps its place in the pair and moves
// the two tests' thresholds in opposite directions: their mean is free of it, DR20).
// The decision is ideal beyond that: no metastability and no noise (the slicer's sensitivity is
// not a key of the parameter file).
#pragma once

#include <cmath>
#include <cstdint>
#include <random>

namespace gw {

// A normal draw from std::mt19937 by Box-Muller, so that every library gives the same numbers
// for a seed (std::normal_distribution is implementation-defined).
struct NormalDraw {
    std::mt19937 rng;
    explicit NormalDraw(uint32_t seed) : rng(seed) {}
    double uniform01() {  // (0, 1]
        return (static_cast<double>(rng()) + 1.0) / 4294967296.0;
    }
    double next() {
        const double kPi = 3.14159265358979323846;
        double u1 = uniform01(), u2 = uniform01();
        return std::sqrt(-2.0 * std::log(u1)) * std::cos(2.0 * kPi * u2);
    }
};

struct Slicers {
    double os_even = 0, os_odd = 0, os_err = 0;  // mV

    static Slicers draw(NormalDraw& nd, double sigma_mv) {
        Slicers s;
        s.os_even = sigma_mv * nd.next();
        s.os_odd = sigma_mv * nd.next();
        s.os_err = sigma_mv * nd.next();
        return s;
    }

    static int data(double y, double v_os) { return y + v_os > 0 ? 1 : 0; }
    static int error(double y, double dLev, int es, double v_os) {
        double in = es ? -y : y;
        return in - dLev + v_os > 0 ? 1 : 0;
    }
};

}  // namespace gw
