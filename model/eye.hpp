// eye: the summing node's eye as the lane bench defines it (architecture sect. 6), on the model.
//
// The differential summing node y(t) folded at 2 GHz over the bits n = n0 .. n0+N-1: at each delay
// theta after a bit left its TX (a grid of dt_ps, over the responses' whole span, so every lag of
// the lane bench's fold is one theta), the samples y(nT + theta) labelled with the bit d_v[n] give
//     open(theta) = min over '1' bits - max over '0' bits;
// eye_height = the largest open(theta); eye_width = the span of consecutive thetas with a positive
// opening that holds the tallest one, in UI (a closed eye has width 0 and a negative height).
//
// The margin about the data slicers' threshold (DR14) at the sampling phases of code cd: for the
// even slicer at theta = phi_even(cd) + L T, the smaller of (min '1') and (- max '0'), at the lag L
// that gives the most; likewise the odd slicer; the smaller of the two (offsets not included).
#pragma once

#include "lane.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <vector>

namespace gw {

struct Opening {
    double min1 = std::numeric_limits<double>::infinity();
    double max0 = -std::numeric_limits<double>::infinity();
    double open() const { return min1 - max0; }
    double margin() const { return std::min(min1, -max0); }
};

// the first lag L at which a sampling phase phi lands on or after its bit's start: phi + L T >= 0
// (phi, the clock path's delay, spans several UI)
inline long first_lag(double phi, double T) { return -static_cast<long>(std::floor(phi / T)); }

// the samples at delay theta over bits n0..n0+N-1 (both neighbours as in sur)
inline Opening opening_at(const LaneModel& lm, const Codes& k, const Surround& sur, const Tx& v,
                          double theta, long n0, long N) {
    Taps tp = lm.taps(k, sur, theta);
    Opening o;
    for (long n = n0; n < n0 + N; ++n) {
        double y = LaneModel::y(tp, n, v, sur);
        if (v.bit(n)) o.min1 = std::min(o.min1, y);
        else o.max0 = std::max(o.max0, y);
    }
    return o;
}

struct Eye {
    double height_mv = 0, width_ui = 0, theta_ps = 0;  // theta: delay of the tallest opening
    double centre_ps = 0;                                // middle of the open run
    std::vector<double> theta, open;                     // the scan (for plots)
};

inline Eye eye(const LaneModel& lm, const Codes& k, const Surround& sur, const Tx& v, long n0,
               long N) {
    const double dt = lm.tab->P.dt_ps, T = lm.tab->P.ui_ps;
    const double span = lm.R->c.t_end() + T;
    Eye e;
    const long nth = static_cast<long>(std::floor(span / dt)) + 1;
    e.theta.resize(static_cast<size_t>(nth));
    e.open.resize(static_cast<size_t>(nth));
    long best = 0;
    for (long i = 0; i < nth; ++i) {
        e.theta[i] = static_cast<double>(i) * dt;
        Opening o = opening_at(lm, k, sur, v, e.theta[i], n0, N);
        bool have1 = std::isfinite(o.min1), have0 = std::isfinite(o.max0);
        if (!have1 || !have0) throw Error("eye: the bits hold only one level (no '1' or no '0')");
        e.open[i] = o.open();
        if (e.open[i] > e.open[best]) best = i;
    }
    // a flat top: the middle of the run of equal heights
    long b0 = best, b1 = best;
    while (b1 + 1 < nth && e.open[b1 + 1] == e.open[best]) ++b1;
    best = (b0 + b1) / 2;
    e.height_mv = e.open[best];
    e.theta_ps = e.theta[best];
    if (e.height_mv > 0) {
        long a = best, b = best;
        while (a - 1 >= 0 && e.open[a - 1] > 0) --a;
        while (b + 1 < nth && e.open[b + 1] > 0) ++b;
        e.width_ui = static_cast<double>(b - a + 1) * dt / T;
        e.centre_ps = 0.5 * (e.theta[a] + e.theta[b]);
    } else {
        e.width_ui = 0;
        e.centre_ps = e.theta_ps;
    }
    return e;
}

// the smaller margin about 0 of the even and odd data slicers at clock-delay code cd
inline double slicer_margin(const LaneModel& lm, const Codes& k, const Surround& sur, const Tx& v,
                            long n0, long N) {
    const double T = lm.tab->P.ui_ps;
    const double span = lm.R->c.t_end() + T;
    double worst = std::numeric_limits<double>::infinity();
    for (double phi : {lm.phi_even(k.cd), lm.phi_odd(k.cd)}) {
        double m = -std::numeric_limits<double>::infinity();
        for (long L = first_lag(phi, T); L * T + phi <= span; ++L) {
            double th = phi + static_cast<double>(L) * T;
            if (th < 0) continue;
            m = std::max(m, opening_at(lm, k, sur, v, th, n0, N).margin());
        }
        worst = std::min(worst, m);
    }
    return worst;
}

}  // namespace gw
