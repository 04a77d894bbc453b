// levels: DC levels of the lane over the compared bits (DR1, DR2).
//
// Over a window of whole PRBS7 periods (64 ones and 63 zeros a period) the pad's mean is
//   mean = V0 + (V1 - V0) * 64/127,
// whatever the channel's ISI and the neighbours' crosstalk (both average to nothing over whole
// periods), so the loaded mid-level is
//   Vmid = (V1 + V0) / 2 = mean - (V1 - V0) / 254,
// where the swing V1 - V0 enters only through that 1/254, and is taken as max - min of the pad
// (crosstalk spikes widen it by ~0.3 V, which moves Vmid by ~1 mV). The reference's error
// against the loaded mid-level is
//   vref_offset = mean(vref) - Vmid.
// The summing node's common mode is the mean of (sump + sumn) / 2 over the window.
// Prints pad_hi_v, pad_lo_v, pad_mid_v, vref_v, vref_offset_mv and sum_cm_v.
#include "wave.hpp"

#include <cstdio>

static const char* kUsage =
    "usage: levels --wave FILE --pad COL --vref COL --p COL --n COL --t0 T --t1 T\n"
    "  pad: the data pad; vref: the receiver's reference; p, n: the summing node.\n"
    "  [t0, t1] must span whole PRBS7 periods (127 UI). pad_hi_v, pad_lo_v = max and min\n"
    "  of the pad; pad_mid_v = mean(pad) - (max - min)/254, the loaded mid-level; vref_v =\n"
    "  mean of vref; vref_offset_mv = vref_v - pad_mid_v; sum_cm_v = mean of (p+n)/2.\n";

int main(int argc, char** argv) {
    return wave::run_main("levels", [&]() -> int {
        wave::Args a(argc, argv, {"wave", "pad", "vref", "p", "n", "t0", "t1"}, {"help"});
        if (a.flag("help")) {
            std::fputs(kUsage, stdout);
            return 0;
        }
        double t0 = a.num("t0"), t1 = a.num("t1");
        if (!(t1 > t0)) throw wave::Error("--t1 must be after --t0");
        wave::Table tb = wave::read_table(a.str("wave"));
        size_t pad = tb.column(a.str("pad")), vref = tb.column(a.str("vref"));
        size_t p = tb.column(a.str("p")), n = tb.column(a.str("n"));
        tb.need_time(t0, "window start");
        tb.need_time(t1, "window end");

        // extremes of the piecewise-linear pad waveform: its rows inside the window and its
        // values at the window's ends
        double hi = tb.at(pad, t0), lo = hi;
        for (double x : {tb.at(pad, t1)}) {
            hi = std::max(hi, x);
            lo = std::min(lo, x);
        }
        const auto& T = tb.t();
        for (size_t i = 0; i < T.size(); ++i) {
            if (T[i] < t0 || T[i] > t1) continue;
            hi = std::max(hi, tb.col[pad][i]);
            lo = std::min(lo, tb.col[pad][i]);
        }
        double mid = tb.mean(pad, t0, t1) - (hi - lo) / 254.0;
        double vr = tb.mean(vref, t0, t1);
        double cm = 0.5 * (tb.mean(p, t0, t1) + tb.mean(n, t0, t1));
        std::printf("pad_hi_v = %.5f\n", hi);
        std::printf("pad_lo_v = %.5f\n", lo);
        std::printf("pad_mid_v = %.5f\n", mid);
        std::printf("vref_v = %.5f\n", vr);
        std::printf("vref_offset_mv = %.2f\n", (vr - mid) * 1e3);
        std::printf("sum_cm_v = %.5f\n", cm);
        return 0;
    });
}
