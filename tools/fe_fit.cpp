// fe_fit: checks the model's responses against the transistor front end they came from.
//
// From the parameter file's step responses and code tables it predicts the summing node for a
// PRBS7 pattern of the three TX sources, by superposition of steps (the model's equation,
// architecture sect. 5, in its step form with d in {0, 1}):
//
//   y(t) = y_start + sum_k (d_v[k] - d_v[k-1]) * ( g_c(c) s_c + g_p(p) s_p )(t - t_v[k])
//                  + sum_a sum_k (d_a[k] - d_a[k-1]) * ( g_c(c) s_xa + g_fa(fa) s_fa )(t - t_a[k])
//
// t_x[k] = delay_x + k*ui + edge/2 is the 50% crossing of source x's k-th bit (prbs_pwl's
// timing: a ramp of `edge` starting at the bit boundary); d[-1] = 0 (each source sits at '0'
// before its first bit); s(t) = 0 for t < 0 and s(t) = its last sample beyond the response.
// g(code) is the table's entry at code + 15 (the gain over the gain at +15). y_start is the
// transistor waveform's mean over [--base0, --base1], before the first step reaches the node
// (the DC level is characterised on its own; this check is about the responses).
// Compared with the transistor waveform y_tr (one column of a `wrdata` file) every dt over
// [--t0, --t1]:
//   front_end_fit_pct    = rms(y_tr - y) / rms(y_tr - mean(y_tr)) * 100
//   front_end_bias_mv    = mean(y_tr - y)
//   front_end_signal_mv  = rms(y_tr - mean(y_tr))
//   front_end_peak_err_mv = max |y_tr - y|
// --out FILE writes time, y_tr and y (V) for a plot.
#include "wave.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>

static const char* kUsage =
    "usage: fe_fit --params FILE --wave FILE --col NAME --c C --p P --fl FL --fr FR\n"
    "              --ui T --bits N --edge T --v PHASE:DELAY --l PHASE:DELAY --r PHASE:DELAY\n"
    "              --base0 T --base1 T --t0 T --t1 T [--out FILE]\n"
    "  params: reads dt_ps, n_resp, s_c s_p s_xl s_xr s_fl s_fr (mV), g_c g_p g_fl g_fr (31 each)\n"
    "  codes: tap codes -15..15; sources: PRBS7 phase and start of bit 0 (s) of each TX source\n";

namespace {

// The keys this check needs from a parameter file, each exactly once, numbers only.
struct Params {
    std::map<std::string, std::vector<double>> v;
    const std::vector<double>& get(const std::string& k, size_t n) const {
        auto it = v.find(k);
        if (it == v.end()) throw wave::Error("parameter file: no key '" + k + "'");
        if (it->second.size() != n)
            throw wave::Error("parameter file: key '" + k + "' has " +
                              std::to_string(it->second.size()) + " values, want " +
                              std::to_string(n));
        return it->second;
    }
};

Params read_params(const std::string& path, const std::set<std::string>& want) {
    std::ifstream f(path);
    if (!f) throw wave::Error(path + ": cannot open parameter file");
    Params p;
    std::string line;
    size_t lineno = 0;
    while (std::getline(f, line)) {
        ++lineno;
        size_t h = line.find('#');
        if (h != std::string::npos) line.resize(h);
        auto w = wave::split_ws(line);
        if (w.empty()) continue;
        if (w.size() < 3 || w[1] != "=")
            throw wave::Error(path + ":" + std::to_string(lineno) + ": not 'key = value ...'");
        if (!want.count(w[0])) continue;
        if (p.v.count(w[0]))
            throw wave::Error(path + ":" + std::to_string(lineno) + ": key '" + w[0] + "' repeated");
        std::vector<double> vals;
        for (size_t i = 2; i < w.size(); ++i) {
            double x;
            if (!wave::parse_plain(w[i], x))
                throw wave::Error(path + ":" + std::to_string(lineno) + ": '" + w[i] +
                                  "' is not a number");
            vals.push_back(x);
        }
        p.v[w[0]] = vals;
    }
    return p;
}

// A step response sampled every dt from t = 0: zero before, its last value after.
struct Step {
    std::vector<double> s;  // volts
    double dt;
    double at(double t) const {
        if (t <= 0) return 0.0;
        double x = t / dt;
        size_t i = static_cast<size_t>(x);
        if (i + 1 >= s.size()) return s.back();
        return s[i] + (s[i + 1] - s[i]) * (x - i);
    }
};

struct Source {
    long phase;
    double delay;
};

Source parse_source(const std::string& txt, const std::string& what) {
    size_t c = txt.find(':');
    if (c == std::string::npos) throw wave::Error(what + " must be PHASE:DELAY");
    Source s{wave::parse_int(txt.substr(0, c), what + " phase"),
             wave::parse_number(txt.substr(c + 1), what + " delay")};
    if (s.phase < 0) throw wave::Error(what + " phase must be >= 0");
    return s;
}

}  // namespace

int main(int argc, char** argv) {
    return wave::run_main("fe_fit", [&]() -> int {
        wave::Args a(argc, argv,
                     {"params", "wave", "col", "c", "p", "fl", "fr", "ui", "bits", "edge", "v",
                      "l", "r", "base0", "base1", "t0", "t1", "out"},
                     {"help"});
        if (a.flag("help")) {
            std::fputs(kUsage, stdout);
            return 0;
        }
        const long c = a.integer("c"), p = a.integer("p"), fl = a.integer("fl"), fr = a.integer("fr");
        for (long k : {c, p, fl, fr})
            if (k < -15 || k > 15) throw wave::Error("tap codes must be -15..15");
        const double ui = a.num("ui"), edge = a.num("edge");
        const long bits = a.integer("bits");
        if (!(ui > 0)) throw wave::Error("--ui must be > 0");
        if (!(edge > 0 && edge < ui)) throw wave::Error("--edge must be > 0 and < ui");
        if (bits < 1 || bits > 100000) throw wave::Error("--bits must be 1..100000");
        const Source sv = parse_source(a.str("v"), "--v"), sl = parse_source(a.str("l"), "--l"),
                     sr = parse_source(a.str("r"), "--r");
        const double b0 = a.num("base0"), b1 = a.num("base1"), t0 = a.num("t0"), t1 = a.num("t1");
        if (!(t1 > t0)) throw wave::Error("--t1 must be after --t0");

        const Params P = read_params(a.str("params"),
                                     {"dt_ps", "n_resp", "s_c", "s_p", "s_xl", "s_xr", "s_fl", "s_fr",
                                      "g_c", "g_p", "g_fl", "g_fr"});
        const double dt = P.get("dt_ps", 1)[0] * 1e-12;
        const double nr = P.get("n_resp", 1)[0];
        if (!(dt > 0) || nr < 2 || nr != std::floor(nr)) throw wave::Error("bad dt_ps or n_resp");
        const size_t n = static_cast<size_t>(nr);
        auto step = [&](const std::string& k) {
            Step s{P.get(k, n), dt};
            for (double& x : s.s) x *= 1e-3;  // mV -> V
            return s;
        };
        const Step s_c = step("s_c"), s_p = step("s_p"), s_xl = step("s_xl"), s_xr = step("s_xr"),
                   s_fl = step("s_fl"), s_fr = step("s_fr");
        auto g = [&](const std::string& k, long code) { return P.get(k, 31)[code + 15]; };
        const double gc = g("g_c", c), gp = g("g_p", p), gfl = g("g_fl", fl), gfr = g("g_fr", fr);

        wave::Table tb = wave::read_table(a.str("wave"));
        const size_t col = tb.column(a.str("col"));
        tb.need_time(t0, "comparison window start");
        tb.need_time(t1, "comparison window end");
        const double ystart = tb.mean(col, b0, b1);

        // transitions of one source: (time of the 50% crossing, +1 or -1)
        auto edges = [&](const Source& s) {
            std::vector<std::pair<double, int>> e;
            int prev = 0;
            for (long k = 0; k < bits; ++k) {
                int d = wave::prbs7_bit(s.phase + k);
                if (d != prev) e.push_back({s.delay + k * ui + edge / 2, d - prev});
                prev = d;
            }
            return e;
        };
        const auto ev = edges(sv), el = edges(sl), er = edges(sr);
        auto predict = [&](double t) {
            double y = ystart;
            for (auto& e : ev) y += e.second * (gc * s_c.at(t - e.first) + gp * s_p.at(t - e.first));
            for (auto& e : el) y += e.second * (gc * s_xl.at(t - e.first) + gfl * s_fl.at(t - e.first));
            for (auto& e : er) y += e.second * (gc * s_xr.at(t - e.first) + gfr * s_fr.at(t - e.first));
            return y;
        };

        std::vector<double> ytr, ymo, tt;
        const long nsamp = static_cast<long>(std::floor((t1 - t0) / dt + 1e-6)) + 1;
        for (long i = 0; i < nsamp; ++i) {
            const double t = std::min(t0 + i * dt, t1);
            tt.push_back(t);
            ytr.push_back(tb.at(col, t));
            ymo.push_back(predict(t));
        }
        const size_t m = tt.size();
        if (m < 10) throw wave::Error("comparison window holds fewer than 10 samples");
        double mean_tr = 0, mean_err = 0;
        for (size_t i = 0; i < m; ++i) {
            mean_tr += ytr[i];
            mean_err += ytr[i] - ymo[i];
        }
        mean_tr /= m;
        mean_err /= m;
        double ss = 0, se = 0, pk = 0;
        for (size_t i = 0; i < m; ++i) {
            ss += (ytr[i] - mean_tr) * (ytr[i] - mean_tr);
            double e = ytr[i] - ymo[i];
            se += e * e;
            pk = std::max(pk, std::fabs(e));
        }
        const double rms_s = std::sqrt(ss / m), rms_e = std::sqrt(se / m);
        if (!(rms_s > 0)) throw wave::Error("the transistor waveform does not move in the window");

        if (a.has("out")) {
            std::FILE* o = std::fopen(a.str("out").c_str(), "w");
            if (!o) throw wave::Error("cannot write " + a.str("out"));
            std::fprintf(o, "time y_tr y_model\n");
            for (size_t i = 0; i < m; ++i) std::fprintf(o, "%.6e %.6e %.6e\n", tt[i], ytr[i], ymo[i]);
            std::fclose(o);
        }
        std::printf("front_end_fit_pct = %.4g\n", 100 * rms_e / rms_s);
        std::printf("front_end_bias_mv = %.4g\n", 1e3 * mean_err);
        std::printf("front_end_signal_mv = %.4g\n", 1e3 * rms_s);
        std::printf("front_end_peak_err_mv = %.4g\n", 1e3 * pk);
        return 0;
    });
}
