// margin: the data slicers' sampling margin about their threshold (DR14, `eye_margin_mv`).
//
// The data slicers compare y(t) = p(t) - n(t) with 0 V (thp = thn) and decide an aperture after
// their clock's rising edge: the even slicer on each rising edge of ck, the odd slicer on each
// rising edge of ckb. So the samples are
//   s_k = y(t_k),  t_k = (k-th rising crossing of ck or ckb, in time order) + aperture,
// over the instants t_k in [t0, t1). Sample k is labelled with the bit sent,
// b[(P + L + k) mod 127] (PRBS7 of wave.hpp at the transmitter's phase P), for every lag
// L = 0..126 (the lane's delay in bits is not known here):
//   m1(L) = min over '1' samples of s_k          (how far the lowest '1' lies above 0)
//   m0(L) = -(max over '0' samples of s_k)      (how far the highest '0' lies below 0)
//   m(L)  = min(m1, m0)
// The lag kept is the one with the largest m(L) (no inversion is searched). eye_margin_mv =
// m there, in mV; negative when a bit lies on the wrong side of the threshold. Also printed:
// margin_one_mv = m1, margin_zero_mv = m0, margin_even_mv and margin_odd_mv (m over the ck and
// the ckb samples alone, same lag), margin_samples = the count of samples, margin_lag_bits = L,
// sample_phase_even_ps / sample_phase_odd_ps: where the instants fall in the UI, counted from
// t0 as tools/eye counts its phases (circular mean of (t_k - t0) mod UI), and
// sample_fold_even_ps / sample_fold_odd_ps: the same modulo 2 UI (a fold of two UI from t0, as
// docs/plots/eye.gp draws it).
// The two clocks must alternate, ck, ckb, ck, ..., each instant 0.5 to 1.5 UI after the one
// before: anything else (a missing clock, a runt, a clock at another rate) is an error.
// Windows after [t0, t1) (--window NAME:A:B, repeatable; A >= t1): the instants in [A, B), their
// index k running on from t0's (the clocks checked to alternate all the way), labelled at the lag
// L found in [t0, t1) (never searched again, so a slip shows as a negative margin): NAME_margin_mv
// = min(m1, m0) over them and NAME_margin_samples; each window in the data, holding at least one
// instant, and overlapping no other.
// --lag L (0..126) gives the lag instead of searching it: one found by an earlier run of the same
// deck and sources over the same t0 (so that instant k is the same sent bit in both); [t0, t1) then
// needs one instant, not 127, and its figures and the windows' are taken at L.
#include "wave.hpp"

#include <cstdio>

static const char* kUsage =
    "usage: margin --wave FILE (--diff COL | --p COL --n COL) --ck COL --ckb COL\n"
    "              --clock-threshold V --aperture T --ui T --t0 T --t1 T [--phase P] [--lag L]\n"
    "  FILE: ngspice wrdata (set wr_singlescale, set wr_vecnames), volts; columns by name,\n"
    "  v(x) or x, any case. y = p - n, sliced against 0 V. Samples at each rising crossing\n"
    "  of --clock-threshold by ck (even bits) and ckb (odd bits), plus --aperture (s,\n"
    "  SPICE suffixes allowed), whose instants lie in [t0, t1); at least 127 of them.\n"
    "  --phase: PRBS7 phase the transmitter started at (as prbs_pwl); every lag is searched.\n"
    "  Prints eye_margin_mv, margin_one_mv, margin_zero_mv, margin_even_mv, margin_odd_mv,\n"
    "  margin_samples, margin_lag_bits, sample_phase_even_ps, sample_phase_odd_ps,\n"
    "  sample_fold_even_ps, sample_fold_odd_ps. --window NAME:A:B (A >= t1): the instants in\n"
    "  [A, B) at the lag found in [t0, t1): NAME_margin_mv, NAME_margin_samples.\n"
    "  --lag L (0..126): that lag, not searched ([t0, t1) needs one instant).\n";

struct Span {
    std::string name;
    double a, b;
};

Span parse_span(const std::string& arg) {
    size_t c1 = arg.find(':'), c2 = c1 == std::string::npos ? c1 : arg.find(':', c1 + 1);
    if (c2 == std::string::npos || arg.find(':', c2 + 1) != std::string::npos)
        throw wave::Error("--window '" + arg + "': want NAME:A:B");
    Span w{arg.substr(0, c1), 0, 0};
    if (w.name.empty()) throw wave::Error("--window '" + arg + "': empty name");
    for (char ch : w.name)
        if (!(std::islower(static_cast<unsigned char>(ch)) ||
              std::isdigit(static_cast<unsigned char>(ch)) || ch == '_'))
            throw wave::Error("--window '" + arg + "': name of a-z, 0-9 and _ only");
    w.a = wave::parse_number(arg.substr(c1 + 1, c2 - c1 - 1), "--window " + w.name + " A");
    w.b = wave::parse_number(arg.substr(c2 + 1), "--window " + w.name + " B");
    if (!(w.b > w.a)) throw wave::Error("--window '" + arg + "': B must be after A");
    return w;
}

namespace {

// Rising crossings of th by column c, interpolated between rows.
std::vector<double> rising(const wave::Table& tb, size_t c, double th) {
    const auto& T = tb.t();
    const auto& V = tb.col[c];
    std::vector<double> out;
    for (size_t i = 1; i < T.size(); ++i)
        if (V[i - 1] < th && V[i] >= th) {
            double f = (th - V[i - 1]) / (V[i] - V[i - 1]);
            out.push_back(T[i - 1] + f * (T[i] - T[i - 1]));
        }
    return out;
}

struct Sample {
    double t;
    int odd;  // 0: ck (even bit), 1: ckb (odd bit)
};

// Circular mean of (t - t0) mod ui over the samples of one clock, in [0, ui).
double phase_of(const std::vector<Sample>& s, int odd, double t0, double ui) {
    // (ui is the period of the fold: UI, or 2 UI)
    const double two_pi = 2.0 * std::acos(-1.0);
    double cx = 0, cy = 0;
    for (const auto& x : s)
        if (x.odd == odd) {
            double a = two_pi * std::fmod(x.t - t0, ui) / ui;
            cx += std::cos(a);
            cy += std::sin(a);
        }
    double a = std::atan2(cy, cx);
    if (a < 0) a += two_pi;
    double p = a / two_pi * ui;
    return p >= ui ? p - ui : p;
}

}  // namespace

int main(int argc, char** argv) {
    return wave::run_main("margin", [&]() -> int {
        wave::Args a(argc, argv,
                     {"wave", "diff", "p", "n", "ck", "ckb", "clock-threshold", "aperture", "ui",
                      "t0", "t1", "phase", "lag", "window"},
                     {"help"}, {"window"});
        if (a.flag("help")) {
            std::fputs(kUsage, stdout);
            return 0;
        }
        const bool diff = wave::diff_option(a);
        const double ui = a.num("ui"), t0 = a.num("t0"), t1 = a.num("t1");
        const double th = a.num("clock-threshold"), ap = a.num("aperture");
        const long phase = a.integer("phase", 0);
        if (phase < 0) throw wave::Error("--phase must be >= 0");
        const bool given = a.has("lag");
        const long glag = a.integer("lag", 0);
        if (given && (glag < 0 || glag > 126)) throw wave::Error("--lag must be 0..126");
        if (!(ui > 0)) throw wave::Error("--ui must be > 0");
        if (!(t1 > t0)) throw wave::Error("--t1 must be after --t0");
        if (!(std::fabs(ap) < ui)) throw wave::Error("--aperture must lie within one UI");

        const wave::Table tb = wave::read_table(a.str("wave"));
        const wave::Signal sig(tb, a, diff);
        const size_t cck = tb.column(a.str("ck")), cckb = tb.column(a.str("ckb"));
        if (cck == cckb) throw wave::Error("--ck and --ckb name the same column");
        tb.need_time(t0, "window start --t0");
        tb.need_time(t1, "window end --t1");
        std::vector<Span> wins;
        if (a.has("window"))
            for (auto& v : a.v.at("window")) wins.push_back(parse_span(v));
        double tend = t1;
        for (size_t i = 0; i < wins.size(); ++i) {
            if (wins[i].a < t1) throw wave::Error("window " + wins[i].name + " starts before --t1");
            tb.need_time(wins[i].b, "window " + wins[i].name + "'s end");
            tend = std::max(tend, wins[i].b);
            for (size_t j = 0; j < i; ++j) {
                if (wins[i].name == wins[j].name)
                    throw wave::Error("window name " + wins[i].name + " given twice");
                if (wins[i].a < wins[j].b && wins[j].a < wins[i].b)
                    throw wave::Error("windows " + wins[j].name + " and " + wins[i].name +
                                      " overlap");
            }
        }

        // every instant in [t0, tend); the first K, those in [t0, t1), find the lag
        std::vector<Sample> s;
        for (double t : rising(tb, cck, th))
            if (t + ap >= t0 && t + ap < tend) s.push_back({t + ap, 0});
        for (double t : rising(tb, cckb, th))
            if (t + ap >= t0 && t + ap < tend) s.push_back({t + ap, 1});
        std::sort(s.begin(), s.end(), [](const Sample& x, const Sample& y) { return x.t < y.t; });
        const long KA = static_cast<long>(s.size());
        long K = 0;
        while (K < KA && s[K].t < t1) ++K;
        if (given && K < 1)
            throw wave::Error("no sampling instant in the window [t0, t1) (is the clock running?)");
        if (!given && K < 127)
            throw wave::Error(std::to_string(K) + " sampling instants in the window; at least 127 "
                              "are needed to find the lag (is the clock running?)");
        for (long k = 1; k < KA; ++k) {
            double d = s[k].t - s[k - 1].t;
            if (s[k].odd == s[k - 1].odd || d < 0.5 * ui || d > 1.5 * ui) {
                char b[240];
                std::snprintf(b, sizeof b,
                              "the clocks do not alternate one UI apart: a %s instant at %.6g s "
                              "follows a %s instant %.4g UI earlier",
                              s[k].odd ? "ckb" : "ck", s[k].t, s[k - 1].odd ? "ckb" : "ck",
                              d / ui);
                throw wave::Error(b);
            }
        }
        std::vector<double> y(static_cast<size_t>(KA));
        for (long k = 0; k < KA; ++k)
            y[k] = sig.at(s[k].t);

        // the eye fold (wave.hpp) at one lag: every sample, and the ck and the ckb samples alone
        struct M {
            wave::Fold both, even, odd;
        };
        auto at_lag = [&](long L) {
            M r;
            for (long k = 0; k < K; ++k) {
                const int bit = wave::prbs7_bit(phase + L + k);
                r.both.add(bit, y[k]);
                (s[k].odd ? r.odd : r.even).add(bit, y[k]);
            }
            return r;
        };
        long bL = given ? glag : 0;
        M best = at_lag(bL);
        for (long L = 1; L < 127 && !given; ++L) {
            M r = at_lag(L);
            if (r.both.margin() > best.both.margin()) {
                best = r;
                bL = L;
            }
        }
        // the windows at that lag, checked before anything is printed
        std::vector<wave::Fold> wf(wins.size());
        std::vector<long> wn(wins.size(), 0);
        for (size_t i = 0; i < wins.size(); ++i) {
            for (long k = K; k < KA; ++k)
                if (s[k].t >= wins[i].a && s[k].t < wins[i].b) {
                    wf[i].add(wave::prbs7_bit(phase + bL + k), y[k]);
                    ++wn[i];
                }
            if (wn[i] == 0)
                throw wave::Error("window " + wins[i].name + " holds no sampling instant");
        }
        std::printf("eye_margin_mv = %.3f\n", best.both.margin() * 1e3);
        std::printf("margin_one_mv = %.3f\n", best.both.one * 1e3);
        std::printf("margin_zero_mv = %.3f\n", best.both.zero * 1e3);
        std::printf("margin_even_mv = %.3f\n", best.even.all * 1e3);
        std::printf("margin_odd_mv = %.3f\n", best.odd.all * 1e3);
        std::printf("margin_samples = %ld\n", K);
        std::printf("margin_lag_bits = %ld\n", bL);
        const std::vector<Sample> s0(s.begin(), s.begin() + K);  // [t0, t1) alone
        std::printf("sample_phase_even_ps = %.2f\n", phase_of(s0, 0, t0, ui) * 1e12);
        std::printf("sample_phase_odd_ps = %.2f\n", phase_of(s0, 1, t0, ui) * 1e12);
        std::printf("sample_fold_even_ps = %.2f\n", phase_of(s0, 0, t0, 2 * ui) * 1e12);
        std::printf("sample_fold_odd_ps = %.2f\n", phase_of(s0, 1, t0, 2 * ui) * 1e12);
        for (size_t i = 0; i < wins.size(); ++i) {
            std::printf("%s_margin_mv = %.3f\n", wins[i].name.c_str(), wf[i].margin() * 1e3);
            std::printf("%s_margin_samples = %ld\n", wins[i].name.c_str(), wn[i]);
        }
        return 0;
    });
}
