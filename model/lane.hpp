// lane: one receive lane's summing node, sampled, bit by bit.
//
// Architecture sect. 5, in the step form (d in {0, 1}, y about the all-'0' level y_dc):
//   y(t) = y_dc(c, p, vr) + y_os + sum_n [ g_c(c) h_c(t - nT) d_v[n] + g_p(p) h_p(t - nT - dD(ld)) d_v[n]
//          + sum_{a = l, r} ( g_c(c) h_xa(t - nT - s_a) + g_fa(fa) h_fa(t - nT - s_a) ) d_a[n] ]
// with h the ngspice pulse responses at the corner, s_a the neighbour a's skew (its edges s_a
// after the victim's, at the TX pads), d_a its bits (0 for a missing neighbour: edge lanes have one),
// y_os the lane's own summing-node DC offset (DR30: the units' and bleeds' mismatch; Surround).
// The responses are timed from each TX source's 50% crossing: the victim's through sst_drv, the
// neighbour's from a 50 ohm bench source. In the bundle every lane drives through sst_drv, so a
// neighbour's FEXT arrives  dTX = tx_delay_v - tx_delay_n  later than its bench response says:
// h_xa and h_fa are taken at (t - nT - s_a - dTX) (dTX = 0 when the file gives no TX delays).
//
// Sampling: decision j is taken at  t_j = jT + phi_j  after the victim's bit 0 left its TX source,
//   phi_j = D_clk(cd) + t_ap             (j even: ck)
//   phi_j = D_clk(cd) + ckb - T + t_ap   (j odd: ckb, whose delay after ck carries the duty error)
// The forwarded clock's source rises with the victim's even bit boundaries at the TX.
// With m = j - n:   y(t_j) = y_dc + sum_m A_m d_v[j - m] + sum_a sum_m B_am d_a[j - m],
//   A_m  = g_c h_c(mT + phi) + g_p h_p(mT + phi - dD),
//   B_am = g_c h_xa(mT + phi - s_a) + g_fa h_fa(mT + phi - s_a),
// so the sums run over the few m where a response is not yet settled.
#pragma once

#include "codes.hpp"
#include "prbs7.hpp"
#include "responses.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <vector>

namespace gw {

// The summing node's coefficients at one sampling phase (ps after the bit's TX 50% crossing).
struct Taps {
    long m_lo = 0;               // first m
    std::vector<double> A, Bl, Br;  // index m - m_lo
    double y_dc = 0;
};

// The neighbours as one lane sees them, and the lane's own summing-node DC offset.
struct Surround {
    const Tx* left = nullptr;   // nullptr: no neighbour (edge lane)
    const Tx* right = nullptr;
    double s_l = 0, s_r = 0;    // ps: the neighbour's edges after the victim's, at the TX
    double sum_os_mv = 0;       // mV: the lane's summing-node DC offset (DR30), added to y_dc
};

struct LaneModel {
    const Responses* R = nullptr;
    const Tables* tab = nullptr;

    // the coefficients at sampling phase phi (ps)
    Taps taps(const Codes& k, const Surround& sur, double phi) const {
        const double T = R->c.T;
        const double dD = tab->dD(k.ld);
        const double dTX = tab->P.tx_delay_v_ps - tab->P.tx_delay_n_ps;
        const double sl = sur.left ? sur.s_l + dTX : 0.0, sr = sur.right ? sur.s_r + dTX : 0.0;
        const double lo = std::min({0.0, dD, sl, sr}), hi = std::max({0.0, dD, sl, sr});
        const double tend = std::max({R->c.t_end(), R->p.t_end(), R->xl.t_end(), R->xr.t_end(),
                                      R->fl(k.ft).t_end(), R->fr(k.ft).t_end()});
        Taps tp;
        tp.m_lo = static_cast<long>(std::floor((lo - phi) / T));
        long m_hi = static_cast<long>(std::ceil((tend + T + hi - phi) / T));
        const size_t n = static_cast<size_t>(m_hi - tp.m_lo + 1);
        tp.A.assign(n, 0.0);
        tp.Bl.assign(n, 0.0);
        tp.Br.assign(n, 0.0);
        const double gc = tab->g_c(k.c), gp = tab->g_p(k.p);
        const double gfl = tab->g_fl(k.fl), gfr = tab->g_fr(k.fr);
        for (size_t i = 0; i < n; ++i) {
            const double t = static_cast<double>(tp.m_lo + static_cast<long>(i)) * T + phi;
            tp.A[i] = gc * R->c.h(t) + gp * R->p.h(t - dD);
            if (sur.left) tp.Bl[i] = gc * R->xl.h(t - sl) + gfl * R->fl(k.ft).h(t - sl);
            if (sur.right) tp.Br[i] = gc * R->xr.h(t - sr) + gfr * R->fr(k.ft).h(t - sr);
        }
        tp.y_dc = tab->y_dc(k) + sur.sum_os_mv;
        return tp;
    }

    // sampling phases of the even (ck) and odd (ckb) slicers for clock-delay code cd
    double phi_even(int cd) const { return tab->D_clk(cd) + tab->P.slicer_aperture_ps; }
    double phi_odd(int cd) const {
        return tab->D_clk(cd) + tab->P.ckb_ps - tab->P.ui_ps + tab->P.slicer_aperture_ps;
    }

    // sum_i C[i] d[j - m_lo - i] for one TX (its bits repeat every 127: walked in a doubled
    // period table, no division a term)
    static double stream(const std::vector<double>& C, long j, long m_lo, const Tx& t) {
        const size_t n = C.size();
        if (t.stuck >= 0) {
            if (!t.stuck) return 0.0;
            double a = 0;
            for (size_t i = 0; i < n; ++i) a += C[i];
            return a;
        }
        static const std::array<unsigned char, 254> b2 = [] {
            std::array<unsigned char, 254> v{};
            for (size_t q = 0; q < 254; ++q) v[q] = prbs7_period()[q % 127];
            return v;
        }();
        double a = 0;
        long idx = ((t.phase + j - m_lo) % 127 + 127) % 127 + 127;  // bit d[j - m_lo]
        for (size_t i = 0; i < n; ++i) {
            if (b2[static_cast<size_t>(idx)]) a += C[i];
            if (--idx < 127) idx += 127;  // stays in the table's second period
        }
        return a;
    }

    // y at sample j (mV), victim TX v, neighbours as in sur
    static double y(const Taps& tp, long j, const Tx& v, const Surround& sur) {
        double acc = tp.y_dc + stream(tp.A, j, tp.m_lo, v);
        if (sur.left) acc += stream(tp.Bl, j, tp.m_lo, *sur.left);
        if (sur.right) acc += stream(tp.Br, j, tp.m_lo, *sur.right);
        return acc;
    }
};

}  // namespace gw
