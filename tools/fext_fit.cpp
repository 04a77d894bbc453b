// fext_fit: how well a FEXT tap's response cancels the FEXT it is meant for (DR23), at each
// setting of the FEXT path's corner trim ft (DR23), and at the setting that cancels best.
//
// Inputs (benches/fext.sp): step responses at the summing node to one aggressor step at t_step
// (its 50% crossing at the TX pad):
//   x(t):    the FEXT through the victim's path (cursor at +15, the FEXT tap at 0);
//   f_k(t):  the FEXT tap's response at full scale (+15), the cursor at 0, with the trim at
//            ft = k (k = 0, 1, ... in the order the --f options are given; one --f is one setting).
// Each is taken less its level before the step (mean over [t_step - pre, t_step]) and sampled
// every dt on the fit window W = [t_step, t_step + window]. With <a, b> = sum over W of a*b, for
// each tap f = f_k:
//   fext_peak_mv  = max |x| on W
//   fext_rms_mv   = sqrt(<x, x> / N)                      (rms over W, N samples)
//   tap_reach     = max |f| / max |x|                      (full-scale tap over the FEXT)
//   tap_lag_ps    = the L in [-max_lag, max_lag] that maximises |sum x(t) f(t + L)|, refined by a
//                   parabola through the three best samples; positive = the tap comes late:
//                   f(t) = -k x(t - d) gives L = d
//   best_code     = 15 g, g = -<x, f> / <f, f> clipped to [-1, 1] (codes scale the tap linearly:
//                   the multiplier's linearity row holds that to a few tenths of a percent)
//   fext_left_pct = 100 * rms(x + g f) / rms(x), at zero lag (what a code alone can do)
//   fext_left_at_lag_pct = the same with f advanced by tap_lag_ps (what alignment would buy)
// Printed: each setting's figures as ftK_NAME (K = 0, 1, ...), then best_ft = the K with the least
// fext_left_pct (the first of equals), and that setting's figures under their plain names, which
// the rows read. A missing, short or garbled file, a window outside the data, or a response that
// is flat on the window is an error (exit 1, no figure), whichever setting it belongs to.
#include "wave.hpp"

#include <cstdio>

static const char* kUsage =
    "usage: fext_fit --x FILE --f FILE [--f FILE ...] --t-step T [--window 2n] [--pre 500p]\n"
    "                [--max-lag 300p] [--dt 1p] [--xcol x] [--fcol f]\n"
    "  x: the FEXT at the summing node (cursor +15); f: the FEXT tap's response (code +15) to the\n"
    "  same aggressor step at t-step, one file for each setting of the trim ft (ft = 0, 1, ... in\n"
    "  the order given). Files as ngspice's wrdata writes them (header line 'time NAME').\n"
    "  Prints for each setting K: ftK_tap_reach, ftK_tap_lag_ps (positive = tap late), ftK_best_code,\n"
    "  ftK_fext_left_pct (rms left after the best code at zero lag), ftK_fext_left_at_lag_pct; then\n"
    "  best_ft (the least fext_left_pct), fext_peak_mv, fext_rms_mv, and the best setting's tap_reach,\n"
    "  tap_lag_ps, best_code, fext_left_pct and fext_left_at_lag_pct.\n";

namespace {

// samples of column c of tb, less its mean over [t_step - pre, t_step], at t0 + i*dt, i < n
std::vector<double> sampled(const wave::Table& tb, size_t c, double t_step, double pre, double t0,
                            double dt, size_t n) {
    double base = tb.mean(c, t_step - pre, t_step);
    std::vector<double> y(n);
    for (size_t i = 0; i < n; ++i) y[i] = tb.at(c, t0 + static_cast<double>(i) * dt) - base;
    return y;
}

double dot(const std::vector<double>& a, const std::vector<double>& b, size_t off_b = 0) {
    double s = 0.0;
    for (size_t i = 0; i < a.size(); ++i) s += a[i] * b[i + off_b];
    return s;
}

double peak_abs(const std::vector<double>& a) {
    double m = 0.0;
    for (double v : a) m = std::max(m, std::fabs(v));
    return m;
}

// rms of x + g*f[off ..] over x's length, relative to rms(x), in percent
double left_pct(const std::vector<double>& x, const std::vector<double>& f, size_t off, double g) {
    double e = 0.0;
    for (size_t i = 0; i < x.size(); ++i) {
        double r = x[i] + g * f[i + off];
        e += r * r;
    }
    return 100.0 * std::sqrt(e / dot(x, x));
}

// best gain of f[off ..] against x, clipped to the tap's full scale
double best_gain(const std::vector<double>& x, const std::vector<double>& f, size_t off) {
    double ff = 0.0;
    for (size_t i = 0; i < x.size(); ++i) ff += f[i + off] * f[i + off];
    double g = -dot(x, f, off) / ff;
    return std::max(-1.0, std::min(1.0, g));
}

// one setting's fit: the tap's peak, its lag (s), the best gain at zero lag and at the lag, and
// the rms left (%) after each
struct Fit {
    double fpk, lag, g0, left0, left_lag;
};

Fit fit_tap(const std::vector<double>& x, const std::vector<double>& f, size_t n, size_t m, double dt,
            const std::string& fname, const std::string& max_lag_text) {
    const double xpk = peak_abs(x);
    std::vector<double> f0(f.begin() + static_cast<long>(m), f.begin() + static_cast<long>(m + n));
    const double fpk = peak_abs(f0);
    // flat on the window: below a microvolt, or below 1e-6 of the other response's peak
    if (!(xpk > 1e-6 * fpk)) throw wave::Error("the FEXT response is flat on the fit window beside " + fname);
    if (!(fpk > 1e-6) || !(fpk > 1e-6 * xpk))
        throw wave::Error(fname + ": the tap's response is flat on the fit window");

    // cross-correlation over lags -m..m; the largest magnitude, then a parabola on |c|
    std::vector<double> c(2 * m + 1);
    size_t best = 0;
    for (size_t k = 0; k < c.size(); ++k) {
        c[k] = dot(x, f, k);
        if (std::fabs(c[k]) > std::fabs(c[best])) best = k;
    }
    double lag = static_cast<double>(best) - static_cast<double>(m);
    if (best == 0 || best == c.size() - 1)
        throw wave::Error(fname + ": the correlation's peak lies at the end of the lag range (--max-lag " +
                          max_lag_text + "): widen it");
    {
        double y0 = std::fabs(c[best - 1]), y1 = std::fabs(c[best]), y2 = std::fabs(c[best + 1]);
        double den = y0 - 2.0 * y1 + y2;
        if (den < 0) lag += 0.5 * (y0 - y2) / den;
    }
    Fit r;
    r.fpk = fpk;
    r.lag = lag * dt;
    r.g0 = best_gain(x, f, m);
    r.left0 = left_pct(x, f, m, r.g0);
    const double gl = best_gain(x, f, best);
    r.left_lag = left_pct(x, f, best, gl);
    return r;
}

}  // namespace

int main(int argc, char** argv) {
    return wave::run_main("fext_fit", [&]() -> int {
        wave::Args a(argc, argv,
                     {"x", "f", "t-step", "window", "pre", "max-lag", "dt", "xcol", "fcol"}, {"help"},
                     {"f"});
        if (a.flag("help")) {
            std::fputs(kUsage, stdout);
            return 0;
        }
        const double t_step = a.num("t-step");
        const double window = a.num("window", 2e-9);
        const double pre = a.num("pre", 500e-12);
        const double max_lag = a.num("max-lag", 300e-12);
        const double dt = a.num("dt", 1e-12);
        if (!(window > 0) || !(pre > 0) || !(max_lag >= 0) || !(dt > 0))
            throw wave::Error("--window, --pre and --dt must be positive, --max-lag not negative");
        if (window / dt > 1e6 || max_lag / dt > 1e5)
            throw wave::Error("--window or --max-lag is too many --dt steps");
        if (!(max_lag < window)) throw wave::Error("--max-lag must be shorter than --window");

        wave::Table tx = wave::read_table(a.str("x"), 10);
        size_t cx = tx.column(a.str("xcol", "x"));
        const std::vector<std::string>& fnames = a.v.count("f") ? a.v.at("f") : std::vector<std::string>{};
        if (fnames.empty()) throw wave::Error("option --f is required (see --help)");
        if (fnames.size() > 16) throw wave::Error("at most 16 --f files (one a setting of ft)");

        const size_t n = static_cast<size_t>(std::llround(window / dt)) + 1;
        const size_t m = static_cast<size_t>(std::llround(max_lag / dt));
        // x on the window
        std::vector<double> x = sampled(tx, cx, t_step, pre, t_step, dt, n);
        const double xpk = peak_abs(x);
        if (!(xpk > 1e-6)) throw wave::Error(a.str("x") + ": the FEXT response is flat on the fit window");

        // every setting is read and fitted before anything is printed
        std::vector<Fit> fits;
        for (const std::string& fname : fnames) {
            wave::Table tf = wave::read_table(fname, 10);
            size_t cf = tf.column(a.str("fcol", "f"));
            // f on the window widened by the largest lag on both sides, so that f[i + m + L] is f
            // at (t_step + i*dt + L*dt)
            std::vector<double> f = sampled(tf, cf, t_step, pre, t_step - static_cast<double>(m) * dt,
                                            dt, n + 2 * m);
            fits.push_back(fit_tap(x, f, n, m, dt, fname, a.str("max-lag", "300p")));
        }

        size_t best = 0;
        for (size_t k = 1; k < fits.size(); ++k)
            if (fits[k].left0 < fits[best].left0) best = k;

        for (size_t k = 0; k < fits.size(); ++k) {
            const Fit& r = fits[k];
            std::printf("ft%zu_tap_reach = %.4g\n", k, r.fpk / xpk);
            std::printf("ft%zu_tap_lag_ps = %.4g\n", k, 1e12 * r.lag);
            std::printf("ft%zu_best_code = %.4g\n", k, 15.0 * r.g0);
            std::printf("ft%zu_fext_left_pct = %.4g\n", k, r.left0);
            std::printf("ft%zu_fext_left_at_lag_pct = %.4g\n", k, r.left_lag);
        }
        const Fit& b = fits[best];
        std::printf("best_ft = %zu\n", best);
        std::printf("fext_peak_mv = %.4g\n", 1e3 * xpk);
        std::printf("fext_rms_mv = %.4g\n", 1e3 * std::sqrt(dot(x, x) / static_cast<double>(n)));
        std::printf("tap_reach = %.4g\n", b.fpk / xpk);
        std::printf("tap_lag_ps = %.4g\n", 1e12 * b.lag);
        std::printf("best_code = %.4g\n", 15.0 * b.g0);
        std::printf("fext_left_pct = %.4g\n", b.left0);
        std::printf("fext_left_at_lag_pct = %.4g\n", b.left_lag);
        return 0;
    });
}
