// ber: the statistical eye's error rate at the trained sampling phases (an estimate).
//
// Assumed: Gaussian noise of sigma_n = 2 mV rms at the summing node and a Gaussian jitter of
// sigma_j = 8 ps rms on each sampling instant, independent. For a data slicer sampling bit n at
// phase phi (lag L chosen as the one with the most margin), with its drawn offset v_os:
//   P_n = E_delta[ Q( (2 d_v[n] - 1) (y(nT + phi + L T + delta) + v_os) / sigma_n ) ],
//   delta ~ N(0, sigma_j^2), the mean over delta by Gauss-Hermite quadrature (20 points);
//   BER = mean of P_n over the bits of both slicers (even and odd phases, one PRBS7 period each).
// Computed in the log domain, so rates far below 1e-300 still print (log10_ber).
#pragma once

#include "eye.hpp"
#include "slicer.hpp"

#include <cmath>
#include <vector>

namespace gw {

// ln Q(x), Q the standard normal tail, for any x (asymptotic series far out)
inline double log_q(double x) {
    if (x < 30) return std::log(0.5 * std::erfc(x / std::sqrt(2.0)));
    const double x2 = x * x;
    return -0.5 * x2 - std::log(x * std::sqrt(2.0 * 3.14159265358979323846)) +
           std::log(1.0 - 1.0 / x2 + 3.0 / (x2 * x2));
}

// ln(exp(a) + exp(b))
inline double log_add(double a, double b) {
    if (a == -INFINITY) return b;
    if (b == -INFINITY) return a;
    double m = std::max(a, b);
    return m + std::log(std::exp(a - m) + std::exp(b - m));
}

// Gauss-Hermite nodes and weights (physicists'), n = 20, for E[f(delta)] with delta ~ N(0, s^2):
// E = (1/sqrt(pi)) sum w_i f(sqrt(2) s x_i)
inline void gauss_hermite20(std::vector<double>& x, std::vector<double>& w) {
    // Golub-Welsch on the Hermite recurrence: the Jacobi matrix has zero diagonal and
    // off-diagonals sqrt(k/2); its eigenvalues are the nodes. Solved by Newton on H_20 from
    // asymptotic first guesses (the classical method, Numerical Recipes' gauher).
    const int n = 20;
    x.assign(n, 0.0);
    w.assign(n, 0.0);
    const double pim4 = 0.7511255444649425;  // pi^(-1/4)
    double z = 0, z1, pp = 0;
    const int m = (n + 1) / 2;
    for (int i = 0; i < m; ++i) {
        if (i == 0) z = std::sqrt(2.0 * n + 1) - 1.85575 * std::pow(2.0 * n + 1, -0.16667);
        else if (i == 1) z -= 1.14 * std::pow(static_cast<double>(n), 0.426) / z;
        else if (i == 2) z = 1.86 * z - 0.86 * x[0];
        else if (i == 3) z = 1.91 * z - 0.91 * x[1];
        else z = 2.0 * z - x[i - 2];
        for (int it = 0; it < 100; ++it) {
            double p1 = pim4, p2 = 0.0;
            for (int j = 0; j < n; ++j) {
                double p3 = p2;
                p2 = p1;
                p1 = z * std::sqrt(2.0 / (j + 1)) * p2 - std::sqrt(static_cast<double>(j) / (j + 1)) * p3;
            }
            pp = std::sqrt(2.0 * n) * p2;
            z1 = z;
            z = z1 - p1 / pp;
            if (std::fabs(z - z1) <= 1e-14) break;
        }
        x[i] = z;
        x[n - 1 - i] = -z;
        w[i] = 2.0 / (pp * pp);
        w[n - 1 - i] = w[i];
    }
}

inline double log10_ber(const LaneModel& lm, const Codes& k, const Surround& sur, const Tx& v,
                        const Slicers& sl, double sigma_n_mv, double sigma_j_ps) {
    const double T = lm.tab->P.ui_ps;
    const double span = lm.R->c.t_end() + T;
    std::vector<double> gx, gw_;
    gauss_hermite20(gx, gw_);
    const double sqpi = std::sqrt(3.14159265358979323846);
    double lsum = -INFINITY;
    long count = 0;
    const double phis[2] = {lm.phi_even(k.cd), lm.phi_odd(k.cd)};
    const double os[2] = {sl.os_even, sl.os_odd};
    for (int s = 0; s < 2; ++s) {
        // the lag with the most margin at this slicer's phase
        double bestm = -INFINITY, th0 = phis[s];
        for (long L = first_lag(phis[s], T); L * T + phis[s] <= span; ++L) {
            double th = phis[s] + static_cast<double>(L) * T;
            if (th < 0) continue;
            double m = opening_at(lm, k, sur, v, th, 0, 127).margin();
            if (m > bestm) { bestm = m; th0 = th; }
        }
        std::vector<Taps> tps;
        for (size_t q = 0; q < gx.size(); ++q)
            tps.push_back(lm.taps(k, sur, th0 + std::sqrt(2.0) * sigma_j_ps * gx[q]));
        for (long n = 0; n < 127; ++n) {
            const int d = v.bit(n);
            double lp = -INFINITY;
            for (size_t q = 0; q < gx.size(); ++q) {
                double y = LaneModel::y(tps[q], n, v, sur) + os[s];
                double arg = (d ? y : -y) / sigma_n_mv;
                lp = log_add(lp, std::log(gw_[q] / sqpi) + log_q(arg));
            }
            lsum = log_add(lsum, lp);
            ++count;
        }
    }
    return (lsum - std::log(static_cast<double>(count))) / std::log(10.0);
}

}  // namespace gw
