// xtalk: the FEXT and the canceller's hold on it (DR12, DR23).
//
// On the pulse responses of one side a (left or right), on the grid t = i dt, 0 <= t <= t_end + T:
//   reach_a = g_fa(15) peak|h_fa| / peak|h_xa|      (>= 2 asked: full scale twice the FEXT; g(15) = 1)
//   lag_a   = the tau of the largest |R(tau)|, R(tau) = sum_t h_xa(t) h_fa(t + tau), |tau| <= 2 UI
//             (> 0: the FEXT tap's response comes after the FEXT)
// The FEXT waveform of the aggressor's PRBS7 (one period, 127 bits) at cursor code c:
//   F_a(t) = sum_n g_c(c) h_xa(t - nT) d_a[n],   W_a(t) = sum_n h_fa(t - nT) d_a[n],
// each with its mean removed (the level is the offset loop's, not the canceller's):
//   left_a  = min over codes f of rms(F_a + g_fa(f) W_a) / rms(F_a)   (best_rms_a: that f)
// These do not depend on the skew (one period of a periodic pattern, shifted as a whole).
// At the sampling phases (skew, c, p, ld, cd of the lane as trained), the best code is the one
// that leaves the least mean square of the FEXT, mean removed, at the even and odd samples:
//   best_a = argmin_f  sum_j ( r_j - mean r )^2,  r_j = sum_m B_am(f) d_a[j - m]
// (what SS-LMS on the aggressor's transitions at the sampling phase aims at).
// The worst skew (DR12): both neighbours s = q T / 16 late (q = 0..15), the FEXT taps at 0, the
// victim's other codes as given; the s of the lowest eye height (the first, if two are equal).
#pragma once

#include "eye.hpp"
#include "lane.hpp"

#include <algorithm>
#include <cmath>
#include <vector>

namespace gw {

struct SideFext {
    double reach = 0, lag_ps = 0, left_pct = 0, rms_mv = 0;
    int best_rms = 0;
};

inline SideFext side_fext(const Step& hx, const Step& hf, const CodeTable& g_f, double g_c,
                          double dt, double T) {
    SideFext r;
    const double span = std::max(hx.t_end(), hf.t_end()) + T;
    const long n = static_cast<long>(std::floor(span / dt)) + 1;
    std::vector<double> x(static_cast<size_t>(n)), f(static_cast<size_t>(n));
    double px = 0, pf = 0;
    for (long i = 0; i < n; ++i) {
        x[i] = hx.h(static_cast<double>(i) * dt);
        f[i] = hf.h(static_cast<double>(i) * dt);
        px = std::max(px, std::fabs(x[i]));
        pf = std::max(pf, std::fabs(f[i]));
    }
    if (!(px > 0)) throw Error("xtalk: the FEXT pulse h_x is zero (no coupling in the responses)");
    if (!(pf > 0)) throw Error("xtalk: the FEXT tap's pulse h_f is zero");
    r.reach = Tables::g(g_f, 15) * pf / px;
    const long lmax = static_cast<long>(std::floor(2 * T / dt));
    double bestR = -1;
    for (long l = -lmax; l <= lmax; ++l) {
        double R = 0;
        for (long i = 0; i < n; ++i) {
            long j = i + l;
            if (j >= 0 && j < n) R += x[i] * f[j];
        }
        if (std::fabs(R) > bestR) { bestR = std::fabs(R); r.lag_ps = static_cast<double>(l) * dt; }
    }
    // waveforms over one PRBS7 period
    const long per = static_cast<long>(std::llround(127 * T / dt));
    std::vector<double> F(static_cast<size_t>(per), 0.0), W(static_cast<size_t>(per), 0.0);
    const long nb = static_cast<long>(std::ceil(span / T)) + 1;
    for (long i = 0; i < per; ++i) {
        const double t = static_cast<double>(i) * dt + 127 * T * 2;  // steady state
        const long nlast = static_cast<long>(std::floor(t / T));
        for (long nn = nlast - nb; nn <= nlast; ++nn) {
            if (!prbs7_bit(nn)) continue;
            const double u = t - static_cast<double>(nn) * T;
            F[i] += g_c * hx.h(u);
            W[i] += hf.h(u);
        }
    }
    auto demean = [](std::vector<double>& v) {
        double m = 0;
        for (double a : v) m += a;
        m /= static_cast<double>(v.size());
        for (double& a : v) a -= m;
    };
    demean(F);
    demean(W);
    auto rms = [](const std::vector<double>& v) {
        double s = 0;
        for (double a : v) s += a * a;
        return std::sqrt(s / static_cast<double>(v.size()));
    };
    r.rms_mv = rms(F);
    double best = -1;
    std::vector<double> e(F.size());
    for (int code = -15; code <= 15; ++code) {
        const double g = Tables::g(g_f, code);
        for (size_t i = 0; i < F.size(); ++i) e[i] = F[i] + g * W[i];
        double v = rms(e);
        if (best < 0 || v < best) { best = v; r.best_rms = code; }
    }
    r.left_pct = r.rms_mv > 0 ? 100.0 * best / r.rms_mv : 0.0;
    return r;
}

// The code of side a (0 = left, 1 = right) that leaves the least FEXT at the lane's sampling
// phases, the other codes as in k; bits n0..n0+N-1.
// rms_out (optional): the residual's rms (mV) at each code -15..15 (31 values)
inline int best_sampled_code(const LaneModel& lm, Codes k, const Surround& sur, int side, long n0,
                             long N, std::vector<double>* rms_out = nullptr) {
    const Tx* agg = side == 0 ? sur.left : sur.right;
    if (rms_out) rms_out->assign(31, 0.0);
    if (!agg) return 0;
    int bestc = 0;
    double bestv = -1;
    for (int code = -15; code <= 15; ++code) {
        if (side == 0) k.fl = code; else k.fr = code;
        std::vector<double> r;
        for (double phi : {lm.phi_even(k.cd), lm.phi_odd(k.cd)}) {
            Taps tp = lm.taps(k, sur, phi);
            const std::vector<double>& B = side == 0 ? tp.Bl : tp.Br;
            for (long j = n0; j < n0 + N; ++j) {
                double acc = 0;
                for (size_t i = 0; i < B.size(); ++i)
                    if (agg->bit(j - (tp.m_lo + static_cast<long>(i)))) acc += B[i];
                r.push_back(acc);
            }
        }
        double m = 0;
        for (double a : r) m += a;
        m /= static_cast<double>(r.size());
        double v = 0;
        for (double a : r) v += (a - m) * (a - m);
        if (rms_out) (*rms_out)[static_cast<size_t>(code + 15)] = std::sqrt(v / static_cast<double>(r.size()));
        if (bestv < 0 || v < bestv - 1e-12) { bestv = v; bestc = code; }
    }
    return bestc;
}

// The FEXT trim's reference (DR23): at each ft, both FEXT taps at their best codes at the
// sampling phase (best_sampled_code), the FEXT left at the samples, rms over both sides:
//     left(ft) = sqrt(rms_l(ft, best_l)^2 + rms_r(ft, best_r)^2)
// and the ft of the least (the lower one on a tie).
struct FtRefs {
    double left_mv[Params::kFt] = {};
    int best = 0;
};

inline FtRefs ft_refs(const LaneModel& lm, Codes k, const Surround& sur) {
    FtRefs r;
    for (int f = 0; f < Params::kFt; ++f) {
        k.ft = f;
        std::vector<double> rl, rr;
        const int bl = best_sampled_code(lm, k, sur, 0, 0, 127, &rl);
        const int br = best_sampled_code(lm, k, sur, 1, 0, 127, &rr);
        const double a = sur.left ? rl[static_cast<size_t>(bl + 15)] : 0.0;
        const double b = sur.right ? rr[static_cast<size_t>(br + 15)] : 0.0;
        r.left_mv[f] = std::sqrt(a * a + b * b);
        if (r.left_mv[f] < r.left_mv[r.best] - 1e-12) r.best = f;
    }
    return r;
}

// The bundle's: ft is shared, so its reference is the FEXT left at the samples over every lane,
// each with its own codes and neighbours (lanes[i], surrounds[i]) and both taps at their best
// codes at each ft: left(ft) = sqrt(mean over lanes of left_i(ft)^2).
inline FtRefs ft_refs_bundle(const LaneModel& lm, const std::vector<Codes>& lanes,
                             const std::vector<Surround>& surrounds) {
    if (lanes.empty() || lanes.size() != surrounds.size()) throw Error("ft_refs_bundle: bad input");
    FtRefs r;
    for (size_t i = 0; i < lanes.size(); ++i) {
        FtRefs li = ft_refs(lm, lanes[i], surrounds[i]);
        for (int f = 0; f < Params::kFt; ++f) r.left_mv[f] += li.left_mv[f] * li.left_mv[f];
    }
    for (int f = 0; f < Params::kFt; ++f) {
        r.left_mv[f] = std::sqrt(r.left_mv[f] / static_cast<double>(lanes.size()));
        if (r.left_mv[f] < r.left_mv[r.best] - 1e-12) r.best = f;
    }
    return r;
}

struct SkewSweep {
    double worst_s_ps = 0;
    std::vector<double> s_ps, height_mv;
};

inline SkewSweep worst_skew(const LaneModel& lm, Codes k, long n0, long N) {
    k.fl = 0;
    k.fr = 0;
    const double T = lm.tab->P.ui_ps;
    SkewSweep r;
    double worst = 0;
    for (int q = 0; q < 16; ++q) {
        const double s = q * T / 16.0;
        Tx v, l, rr;
        v.phase = 0;
        l.phase = 42;
        rr.phase = 85;
        Surround sur;
        sur.left = &l;
        sur.right = &rr;
        sur.s_l = s;
        sur.s_r = s;
        double h = eye(lm, k, sur, v, n0, N).height_mv;
        r.s_ps.push_back(s);
        r.height_mv.push_back(h);
        if (q == 0 || h < worst) { worst = h; r.worst_s_ps = s; }
    }
    return r;
}

}  // namespace gw
