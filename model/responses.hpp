// responses: the channel and front end as ngspice gave them at the corner.
//
// A step response s(t) (mV at the summing node, differential) is known at t = k*dt, k = 0..N-1,
// for a 0->1 step of one TX source whose 50% crossing is at t = 0, the level before the step
// subtracted. Between samples it is linear; before t = 0 it is 0 (nothing has left the TX);
// after the last sample it holds the last value (the response has settled, 20 UI at 2 Gb/s).
//
// The pulse response of one bit is the difference of two steps one UI apart:
//     h(t) = s(t) - s(t - T)
// so a stream d[n] in {0, 1} gives  sum_n h(t - nT) d[n]  about the all-'0' level (step form).
#pragma once

#include "params.hpp"

#include <algorithm>
#include <cmath>
#include <vector>

namespace gw {

struct Step {
    std::vector<double> s;  // mV
    double dt = 1;          // ps
    double T = 500;         // ps, one UI

    Step() = default;
    Step(const std::vector<double>& samples, double dt_ps, double ui_ps)
        : s(samples), dt(dt_ps), T(ui_ps) {}

    double t_end() const { return dt * static_cast<double>(s.size() - 1); }

    // s(t), linear between samples, 0 before the step, the last sample held after it
    double at(double t) const {
        if (t <= 0) return 0.0;  // s(0) is the level before the step: 0 by definition
        double x = t / dt;
        size_t k = static_cast<size_t>(x);
        if (k + 1 >= s.size()) return s.back();
        double f = x - static_cast<double>(k);
        return s[k] + f * (s[k + 1] - s[k]);
    }

    // h(t) = s(t) - s(t - T)
    double h(double t) const { return at(t) - at(t - T); }

    double final_value() const { return s.back(); }
};

// The responses of one channel (25 mm, or the 50 mm stretch channel): the victim's cursor and
// post paths, the FEXT through the victim's path, and the FEXT taps' paths at each code of the
// FEXT trim ft (h_fl(ft), h_fr(ft)).
struct Responses {
    Step c, p, xl, xr;
    Step fl_ft[Params::kFt], fr_ft[Params::kFt];
    const Step& fl(int ft) const { return fl_ft[ft_index(ft)]; }
    const Step& fr(int ft) const { return fr_ft[ft_index(ft)]; }
    static int ft_index(int ft) {
        if (ft < 0 || ft >= Params::kFt) throw Error("FEXT trim ft = " + std::to_string(ft) + " out of 0..3");
        return ft;
    }
};

inline Responses responses_25mm(const Params& P) {
    Responses R;
    R.c = Step(P.s_c, P.dt_ps, P.ui_ps);    R.p = Step(P.s_p, P.dt_ps, P.ui_ps);
    R.xl = Step(P.s_xl, P.dt_ps, P.ui_ps);  R.xr = Step(P.s_xr, P.dt_ps, P.ui_ps);
    for (int f = 0; f < Params::kFt; ++f) {
        R.fl_ft[f] = Step(P.s_fl[f], P.dt_ps, P.ui_ps);
        R.fr_ft[f] = Step(P.s_fr[f], P.dt_ps, P.ui_ps);
    }
    return R;
}

// the 50 mm channel's FEXT taps were taken at one ft: the same responses serve every ft
inline Responses responses_50mm(const Params& P) {
    if (!P.has_50mm) throw Error(P.path + ": no 50 mm responses (s50_*) in this parameter file");
    Responses R;
    R.c = Step(P.s50_c, P.dt_ps, P.ui_ps);    R.p = Step(P.s50_p, P.dt_ps, P.ui_ps);
    R.xl = Step(P.s50_xl, P.dt_ps, P.ui_ps);  R.xr = Step(P.s50_xr, P.dt_ps, P.ui_ps);
    for (int f = 0; f < Params::kFt; ++f) {
        R.fl_ft[f] = Step(P.s50_fl, P.dt_ps, P.ui_ps);
        R.fr_ft[f] = Step(P.s50_fr, P.dt_ps, P.ui_ps);
    }
    return R;
}

}  // namespace gw
