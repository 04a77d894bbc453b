// step_resp: one step response of the model's parameter file from an ngspice waveform.
//
//   s(k*dt) = y(t50 + k*dt) - y_before,   k = 0 .. n-1
//
// y is one column of a waveform written by `wrdata` (wave.hpp), in volts, linear between rows;
// t50 is the instant at which the stepping TX source crosses 50% (t = 0 of the response);
// y_before is the mean of y over [--base0, --base1], a window before the step has reached the
// node (the level before the step). Values are printed in mV (--scale 1e3, the default).
// Output, on stdout:
//   NAME = s0 s1 ... s(n-1)                      (the parameter file's line)
//   # NAME: final F mV, step peak P mV at T ps, pulse peak Q mV at U ps (pulse = s(t) - s(t - ui))
// With --cross50 it prints instead one line `NAME = T`: the time (ps) from t50 at which the
// response first reaches half its final value (a pad's delay from its source's 50% crossing);
// a response that never gets there is an error.
// With --hold T the waveform is read up to t50 + T only and the response holds its value at T
// after that (a response simulated for T, settled there; the comment line says so). The part
// that is read must lie inside the waveform: a window past its end is an error, never a
// shorter response.
#include "wave.hpp"

#include <cmath>
#include <cstdio>

static const char* kUsage =
    "usage: step_resp --wave FILE --col NAME --t50 T --base0 T --base1 T --dt T --n N\n"
    "                 --name KEY [--ui T] [--scale X] [--hold T]\n"
    "  s(k dt) = (y(t50 + k dt) - mean of y over [base0, base1]) * scale, k = 0..n-1\n"
    "  --ui  spacing of the pulse s(t) - s(t - ui) whose peak the comment line reports (500p)\n"
    "  --scale  factor on the values (default 1e3: volts in the file, mV printed)\n"
    "  --hold   read only up to t50 + T; later samples hold the value at T\n"
    "  --cross50  print only NAME = time (ps) at which s first reaches half its final value\n";

int main(int argc, char** argv) {
    return wave::run_main("step_resp", [&]() -> int {
        wave::Args a(argc, argv,
                     {"wave", "col", "t50", "base0", "base1", "dt", "n", "name", "ui", "scale", "hold"},
                     {"help", "cross50"});
        if (a.flag("help")) {
            std::fputs(kUsage, stdout);
            return 0;
        }
        const std::string name = a.str("name");
        if (name.empty() || name.find_first_of(" \t=#") != std::string::npos)
            throw wave::Error("--name must be one word");
        const double t50 = a.num("t50"), b0 = a.num("base0"), b1 = a.num("base1");
        const double dt = a.num("dt"), ui = a.num("ui", 500e-12), scale = a.num("scale", 1e3);
        const long n = a.integer("n");
        if (!(dt > 0)) throw wave::Error("--dt must be > 0");
        if (n < 2 || n > 1000000) throw wave::Error("--n must be 2..1000000");
        if (!(ui > 0)) throw wave::Error("--ui must be > 0");
        if (!(scale != 0 && std::isfinite(scale))) throw wave::Error("--scale must be non-zero");
        if (!(b1 > b0)) throw wave::Error("--base1 must be after --base0");
        if (b1 > t50) throw wave::Error("the base window must end by t50 (the level before the step)");
        const double span = (n - 1) * dt;
        const double hold = a.num("hold", span);
        if (!(hold > 0 && hold <= span)) throw wave::Error("--hold must be > 0 and within the response");

        wave::Table tb = wave::read_table(a.str("wave"));
        const size_t c = tb.column(a.str("col"));
        tb.need_time(t50 + hold, "end of the part of the response read");
        const double ybefore = tb.mean(c, b0, b1);

        std::vector<double> s(static_cast<size_t>(n));
        for (long k = 0; k < n; ++k) s[k] = (tb.at(c, t50 + std::min(k * dt, hold)) - ybefore) * scale;

        if (a.flag("cross50")) {
            const double half = s.back() / 2;
            if (!(std::fabs(half) > 0)) throw wave::Error("the response ends at 0: no 50% crossing");
            for (size_t k = 1; k < s.size(); ++k)
                if ((half > 0 && s[k] >= half && s[k - 1] < half) || (half < 0 && s[k] <= half && s[k - 1] > half)) {
                    double f = (half - s[k - 1]) / (s[k] - s[k - 1]);
                    std::printf("%s = %.2f\n", name.c_str(), ((k - 1) + f) * dt * 1e12);
                    return 0;
                }
            throw wave::Error("the response never crosses half its final value");
        }

        // figures for the comment line: step peak, and the peak of the UI pulse
        const long m = static_cast<long>(std::lround(ui / dt));
        if (std::fabs(m * dt - ui) > 1e-6 * ui)
            throw wave::Error("--ui must be a whole number of --dt");
        size_t ks = 0, kp = 0;
        std::vector<double> h(s.size());
        for (size_t k = 0; k < s.size(); ++k) {
            h[k] = s[k] - (static_cast<long>(k) >= m ? s[k - m] : 0.0);
            if (std::fabs(s[k]) > std::fabs(s[ks])) ks = k;
            if (std::fabs(h[k]) > std::fabs(h[kp])) kp = k;
        }

        std::printf("%s =", name.c_str());
        for (double v : s) std::printf(" %.5g", v);
        std::printf("\n# %s: final %.4g mV, step peak %.4g mV at %.0f ps, pulse peak %.4g mV at %.0f ps\n",
                    name.c_str(), s.back(), s[ks], ks * dt * 1e12, h[kp], kp * dt * 1e12);
        if (hold < span) std::printf("# %s: simulated for %.0f ps, held at that value after\n", name.c_str(), hold * 1e12);
        return 0;
    });
}
