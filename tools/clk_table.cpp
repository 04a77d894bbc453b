// clk_table: the clock path's delay table from one transient in which the delay code steps through
// its slots (benches/char/clk.sp), and the ckb lag.
//
// Crossings: rising crossings of --vth (linear between rows) of the source, of ck and of ckb.
// The first pairing: D_first = (first ck rising after the source's first rising) - (that source
// rising). Slot k (k = 0 .. codes-1) starts at slot0 + k*slot; its measured source edge is the
// source rising crossing nearest to slot start + launch; its ck edge is the ck rising crossing
// after it whose delay is nearest the previous code's (D_first for k = 0), so a delay beyond one
// clock period keeps its whole periods:
//   clk_ps[k] = t_ck - t_src                (ps)
//   ckb_ps    = mean over slots of (first ckb rising after that ck edge) - t_ck
// Errors (never a shorter table): no source edge within 100 ps of a slot's launch, no ck edge, a
// ck edge that leaves after its slot ends, or a code step larger than --max-step.
// Output: "clk_ps = d0 d1 ...", "ckb_ps = x", and a comment line with the range and extremes.
#include "wave.hpp"

#include <cmath>
#include <cstdio>

static const char* kUsage =
    "usage: clk_table --wave FILE --src COL --ck COL --ckb COL --vth V [--vth-src V]\n"
    "                 --slot0 T --slot T --launch T --codes N [--max-step T]\n"
    "  slot k = [slot0 + k slot, slot0 + (k+1) slot) holds code k; its edge is the source's\n"
    "  rising crossing nearest slot start + launch. --max-step: largest code step (300p)\n";

namespace {
std::vector<double> rising(const wave::Table& tb, size_t c, double vth) {
    std::vector<double> out;
    const auto& T = tb.t();
    const auto& Y = tb.col[c];
    for (size_t i = 1; i < T.size(); ++i)
        if (Y[i - 1] < vth && Y[i] >= vth) {
            double f = (vth - Y[i - 1]) / (Y[i] - Y[i - 1]);
            out.push_back(T[i - 1] + f * (T[i] - T[i - 1]));
        }
    return out;
}
}  // namespace

int main(int argc, char** argv) {
    return wave::run_main("clk_table", [&]() -> int {
        wave::Args a(argc, argv,
                     {"wave", "src", "ck", "ckb", "vth", "vth-src", "slot0", "slot", "launch",
                      "codes", "max-step"},
                     {"help"});
        if (a.flag("help")) {
            std::fputs(kUsage, stdout);
            return 0;
        }
        const double vth = a.num("vth"), vths = a.num("vth-src", vth);
        const double slot0 = a.num("slot0"), slot = a.num("slot"), launch = a.num("launch");
        const double maxstep = a.num("max-step", 300e-12);
        const long codes = a.integer("codes");
        if (!(slot > 0) || !(launch >= 0) || launch >= slot)
            throw wave::Error("need slot > 0 and 0 <= launch < slot");
        if (codes < 1 || codes > 1024) throw wave::Error("--codes must be 1..1024");
        if (!(maxstep > 0)) throw wave::Error("--max-step must be > 0");

        const wave::Table tb = wave::read_table(a.str("wave"));
        tb.need_time(slot0 + codes * slot, "end of the last slot");
        const auto src = rising(tb, tb.column(a.str("src")), vths);
        const auto ck = rising(tb, tb.column(a.str("ck")), vth);
        const auto ckb = rising(tb, tb.column(a.str("ckb")), vth);
        if (src.empty()) throw wave::Error("the source never rises through --vth-src");
        if (ck.empty()) throw wave::Error("ck never rises through --vth");

        double dprev = -1;
        for (double c : ck)
            if (c > src[0]) {
                dprev = c - src[0];
                break;
            }
        if (dprev < 0) throw wave::Error("no ck rising edge after the source's first");

        std::vector<double> d(codes);
        double ckb_sum = 0, ckb_min = 1, ckb_max = -1;
        for (long k = 0; k < codes; ++k) {
            const double start = slot0 + k * slot, want = start + launch;
            double es = -1, best = 1;
            for (double s : src)
                if (std::fabs(s - want) < best) {
                    best = std::fabs(s - want);
                    es = s;
                }
            if (best > 100e-12) {
                char b[160];
                std::snprintf(b, sizeof b, "code %ld: no source edge within 100 ps of %.4g s", k, want);
                throw wave::Error(b);
            }
            double tc = -1, err = 1;
            for (double c : ck)
                if (c > es && std::fabs(c - es - dprev) < err) {
                    err = std::fabs(c - es - dprev);
                    tc = c;
                }
            if (tc < 0) throw wave::Error("code " + std::to_string(k) + ": no ck edge after its source edge");
            if (tc >= start + slot)
                throw wave::Error("code " + std::to_string(k) + ": its ck edge leaves after the slot ends");
            if (k > 0 && std::fabs(tc - es - dprev) > maxstep) {
                char b[160];
                std::snprintf(b, sizeof b, "code %ld: the delay moves %.1f ps from the previous code (> --max-step)",
                              k, (tc - es - dprev) * 1e12);
                throw wave::Error(b);
            }
            d[k] = tc - es;
            dprev = d[k];
            double tb2 = -1;
            for (double c : ckb)
                if (c > tc) {
                    tb2 = c;
                    break;
                }
            if (tb2 < 0) throw wave::Error("code " + std::to_string(k) + ": no ckb edge after ck");
            ckb_sum += tb2 - tc;
            ckb_min = std::min(ckb_min, tb2 - tc);
            ckb_max = std::max(ckb_max, tb2 - tc);
        }
        std::printf("clk_ps =");
        for (double x : d) std::printf(" %.2f", x * 1e12);
        std::printf("\nckb_ps = %.2f\n", ckb_sum / codes * 1e12);
        std::printf("# clk_ps: %.1f ps at code 0, %.1f at code %ld, range %.1f ps; ckb lag %.1f..%.1f ps\n",
                    d.front() * 1e12, d.back() * 1e12, codes - 1, (d.back() - d.front()) * 1e12,
                    ckb_min * 1e12, ckb_max * 1e12);
        return 0;
    });
}
