// eye: eye height and width of the summing node against the bits that were sent.
//
// y(t) = p(t) - n(t) (or one differential column), linear between the file's rows.
// Over the compared bits k = 0..K-1, K = floor((t1 - t0) / UI), each sampling phase
// phi = i * step in [0, UI) gives samples y(t0 + k*UI + phi), each labelled with the bit
// sent, b[(P + L + k) mod 127] (PRBS7 of wave.hpp at the transmitter's phase P), for every
// lag L = 0..126 (channel and receiver delay are not known in bits):
//   h(L, phi) = min over '1' samples - max over '0' samples.
// The lag kept is the one whose largest h is largest (no inversion is searched: a swapped
// p/n gives a closed eye). eye_height_mv = that largest h, in mV (the file is in volts).
// eye_phase_ps = its phase (for a flat top, the middle of the run of equal heights).
// eye_width_ui = the run of consecutive phases with h > 0 that holds that phase, as a
// fraction of UI; the run wraps around the UI in time: past phase UI - step it goes on at
// phase 0 of the next bit, which is the same instant at lag L - 1 (and before phase 0 at
// phase UI - step, lag L + 1). A closed eye prints its negative height and width 0.
#include "wave.hpp"

#include <cstdio>

static const char* kUsage =
    "usage: eye --wave FILE (--diff COL | --p COL --n COL) --ui T --t0 T --t1 T\n"
    "           [--phase P] --step T\n"
    "  FILE: ngspice wrdata (set wr_singlescale, set wr_vecnames), volts; columns by name,\n"
    "  v(x) or x, any case. y = p - n. [t0, t1]: the compared bits, at least 127 of them.\n"
    "  --phase: PRBS7 phase the transmitter started at (as prbs_pwl); every lag is searched.\n"
    "  --step: phase step, UI must be a whole number of steps. Prints eye_height_mv,\n"
    "  eye_width_ui, eye_phase_ps, eye_lag_bits.\n";

int main(int argc, char** argv) {
    return wave::run_main("eye", [&]() -> int {
        wave::Args a(argc, argv, {"wave", "diff", "p", "n", "ui", "t0", "t1", "phase", "step"},
                     {"help"});
        if (a.flag("help")) {
            std::fputs(kUsage, stdout);
            return 0;
        }
        const bool diff = wave::diff_option(a);
        double ui = a.num("ui"), t0 = a.num("t0"), t1 = a.num("t1"), step = a.num("step");
        long phase = a.integer("phase", 0);
        if (phase < 0) throw wave::Error("--phase must be >= 0");
        if (!(ui > 0)) throw wave::Error("--ui must be > 0");
        if (!(step > 0 && step < ui)) throw wave::Error("--step must be > 0 and < UI");
        const long n = std::lround(ui / step);
        if (std::fabs(n * step - ui) > 1e-6 * ui)
            throw wave::Error("UI is not a whole number of phase steps");
        if (!(t1 > t0)) throw wave::Error("--t1 must be after --t0");
        const long K = static_cast<long>(std::floor((t1 - t0) / ui + 1e-9));
        if (K < 127)
            throw wave::Error("window holds " + std::to_string(K) +
                              " bits; at least 127 are needed to find the lag");

        const wave::Table tb = wave::read_table(a.str("wave"));
        const wave::Signal sig(tb, a, diff);
        tb.need_time(t0, "window start --t0");
        tb.need_time(t1, "window end --t1");

        // y[k * n + i]: sample of bit k at phase i.
        std::vector<double> y(static_cast<size_t>(K * n));
        for (long k = 0; k < K; ++k)
            for (long i = 0; i < n; ++i) {
                double t = t0 + k * ui + i * step;
                y[k * n + i] = sig.at(t);
            }

        // h[L * n + i]: the eye fold's height (wave.hpp) of phase i at lag L
        std::vector<double> h(static_cast<size_t>(127 * n));
        for (long L = 0; L < 127; ++L)
            for (long i = 0; i < n; ++i) {
                wave::Fold f;
                for (long k = 0; k < K; ++k) f.add(wave::prbs7_bit(phase + L + k), y[k * n + i]);
                h[L * n + i] = f.height();
            }

        long bL = 0, bi = 0;
        for (long L = 0; L < 127; ++L)
            for (long i = 0; i < n; ++i)
                if (h[L * n + i] > h[bL * n + bi]) {
                    bL = L;
                    bi = i;
                }
        const double hmax = h[bL * n + bi];

        // Flat top: the middle of the run of phases (at this lag) equal to the largest height.
        const double tie = 1e-9;
        long e = bi;
        while (e + 1 < n && h[bL * n + e + 1] >= hmax - tie) ++e;
        const long best = bi + (e - bi) / 2;

        long count = 0;
        if (hmax > 0) {
            count = 1;
            long L = bL, i = best;
            while (count < n) {  // right, into later bits
                if (++i == n) {
                    i = 0;
                    L = (L + 126) % 127;
                }
                if (!(h[L * n + i] > 0)) break;
                ++count;
            }
            L = bL;
            i = best;
            while (count < n) {  // left, into earlier bits
                if (--i < 0) {
                    i = n - 1;
                    L = (L + 1) % 127;
                }
                if (!(h[L * n + i] > 0)) break;
                ++count;
            }
        }
        std::printf("eye_height_mv = %.3f\n", hmax * 1e3);
        std::printf("eye_width_ui = %.4f\n", static_cast<double>(count) / n);
        std::printf("eye_phase_ps = %.3f\n", best * step * 1e12);
        std::printf("eye_lag_bits = %ld\n", bL);
        return 0;
    });
}
