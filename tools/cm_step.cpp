// cm_step: the summing node's common mode through a code step (DR29).
//
// The common mode is cm(t) = (p(t) + n(t)) / 2 of two columns (--p, --n), linear between rows;
// with --avg A (default 0: none) the figures below are taken on its centred running mean
// cm_A(t) = mean of cm over [t - A/2, t + A/2], integrated exactly on the piecewise-linear
// waveform (so a ripple of period A, such as the slicers' kickback at the clock, averages out).
// For each step window --step NAME:T:TEND (repeatable; T the step's time, TEND the window's end):
//   ref       = the mean of cm over [T - BEFORE, T] (--before, default 2 ns), integrated exactly:
//               the value before the step;
//   peak      = cm_A(t) - ref at the point of [T, TEND] (its ends and every row inside) where
//               |cm_A - ref| is largest (signed: a dip is negative), printed as
//               NAME_cm_peak_mv, and its size as NAME_cm_excursion_mv; NAME_cm_raw_peak_mv is
//               the same on cm itself (equal to the peak when A = 0);
//   settle    = from T to the last instant in [T, TEND] at which |cm_A - ref| leaves the band
//               of --tol (default 10 mV), found on those points and interpolated to where it
//               re-enters the band; 0 when it never leaves. NAME_cm_settle_ns.
// A window in which the common mode is still outside the band, or re-entered it less than --hold
// (default 1 ns) before TEND, is too short to tell a settling time: that fails. The worst over the
// windows: step_cm_excursion_mv (largest size) and step_cm_settle_ns (longest). The windows must
// lie in the data (the span before each step, and A/2 beyond each end, too) and not overlap.
// Exits 1 with no figures on any problem.
#include "wave.hpp"

#include <cstdio>

static const char* kUsage =
    "usage: cm_step --wave FILE --p COL --n COL --step NAME:T:TEND [--step ...]\n"
    "               [--before T] [--tol V] [--hold T] [--avg A]\n"
    "  cm = (p + n) / 2, taken as its centred mean over A with --avg; for each step:\n"
    "  NAME_cm_ref_v (mean of cm over [T - before, T]), NAME_cm_peak_mv (signed\n"
    "  largest cm - ref in [T, TEND]), NAME_cm_excursion_mv, NAME_cm_raw_peak_mv (on cm\n"
    "  itself), NAME_cm_settle_ns (from T until cm stays within tol of ref); then\n"
    "  step_cm_excursion_mv and step_cm_settle_ns, the worst over the steps.\n"
    "  Defaults: --before 2n --tol 10m --hold 1n --avg 0. Fails if cm is not back\n"
    "  within tol at least hold before TEND.\n";

struct Step {
    std::string name;
    double t, tend;
};

static Step parse_step(const std::string& arg) {
    size_t c1 = arg.find(':'), c2 = c1 == std::string::npos ? c1 : arg.find(':', c1 + 1);
    if (c2 == std::string::npos || arg.find(':', c2 + 1) != std::string::npos)
        throw wave::Error("--step '" + arg + "': want NAME:T:TEND");
    Step s{arg.substr(0, c1), 0, 0};
    if (s.name.empty()) throw wave::Error("--step '" + arg + "': empty name");
    for (char ch : s.name)
        if (!(std::islower(static_cast<unsigned char>(ch)) ||
              std::isdigit(static_cast<unsigned char>(ch)) || ch == '_'))
            throw wave::Error("--step '" + arg + "': name of a-z, 0-9 and _ only");
    if (s.name == "step") throw wave::Error("--step '" + arg + "': the name step is the worst's");
    s.t = wave::parse_number(arg.substr(c1 + 1, c2 - c1 - 1), "--step " + s.name + " T");
    s.tend = wave::parse_number(arg.substr(c2 + 1), "--step " + s.name + " TEND");
    if (!(s.tend > s.t)) throw wave::Error("--step '" + arg + "': TEND must be after T");
    return s;
}

int main(int argc, char** argv) {
    return wave::run_main("cm_step", [&]() -> int {
        wave::Args a(argc, argv, {"wave", "p", "n", "step", "before", "tol", "hold", "avg"}, {"help"},
                     {"step"});
        if (a.flag("help")) {
            std::fputs(kUsage, stdout);
            return 0;
        }
        const double before = a.num("before", 2e-9);
        const double tol = a.num("tol", 10e-3);
        const double hold = a.num("hold", 1e-9);
        if (!(before > 0)) throw wave::Error("--before must be > 0");
        if (!(tol > 0)) throw wave::Error("--tol must be > 0");
        if (!(hold >= 0)) throw wave::Error("--hold must be >= 0");
        const double avg = a.num("avg", 0.0);
        if (!(avg >= 0)) throw wave::Error("--avg must be >= 0");
        if (!a.has("step")) throw wave::Error("give at least one --step NAME:T:TEND");
        std::vector<Step> steps;
        for (auto& v : a.v.at("step")) steps.push_back(parse_step(v));
        for (size_t i = 0; i < steps.size(); ++i)
            for (size_t j = 0; j < i; ++j) {
                if (steps[i].name == steps[j].name)
                    throw wave::Error("step name " + steps[i].name + " given twice");
                if (steps[i].t < steps[j].tend && steps[j].t < steps[i].tend)
                    throw wave::Error("steps " + steps[j].name + " and " + steps[i].name +
                                      " overlap");
            }

        wave::Table tb = wave::read_table(a.str("wave"));
        const size_t cp = tb.column(a.str("p")), cn = tb.column(a.str("n"));
        std::vector<double> cm(tb.t().size());
        for (size_t i = 0; i < cm.size(); ++i) cm[i] = 0.5 * (tb.col[cp][i] + tb.col[cn][i]);
        tb.col.push_back(cm);  // the CM as a column of its own (before any reference into col)
        const size_t ccm = tb.col.size() - 1;
        const auto& T = tb.t();
        // cumulative integral of cm at the rows, for the running mean
        std::vector<double> area(T.size(), 0.0);
        for (size_t i = 1; i < T.size(); ++i)
            area[i] = area[i - 1] + 0.5 * (T[i] - T[i - 1]) * (cm[i] + cm[i - 1]);
        auto integral = [&](double x) {  // of cm from T[0] to x (x within the data)
            if (x >= T.back()) return area.back();
            size_t i = static_cast<size_t>(std::upper_bound(T.begin(), T.end(), x) - T.begin());
            const double t0 = T[i - 1], dx = x - t0;
            const double slope = (cm[i] - cm[i - 1]) / (T[i] - t0);
            return area[i - 1] + dx * (cm[i - 1] + 0.5 * slope * dx);
        };
        auto raw_at = [&](double t) { return tb.at(ccm, t); };
        auto cm_at = [&](double t) {
            if (avg <= 0) return raw_at(t);
            return (integral(t + 0.5 * avg) - integral(t - 0.5 * avg)) / avg;
        };

        struct Result { double ref, peak, raw_peak, settle; };
        std::vector<Result> res;
        for (const Step& s : steps) {
            char b[300];
            tb.need_time(s.t - before, "step " + s.name + ": start of the span before it");
            tb.need_time(s.tend, "step " + s.name + ": window end");
            tb.need_time(s.t - 0.5 * avg, "step " + s.name + ": start of the running mean");
            tb.need_time(s.tend + 0.5 * avg, "step " + s.name + ": end of the running mean");
            const double ref = tb.mean(ccm, s.t - before, s.t);
            // the window's points: its ends and every row strictly inside
            std::vector<double> pt{s.t};
            for (size_t i = 0; i < T.size(); ++i)
                if (T[i] > s.t && T[i] < s.tend) pt.push_back(T[i]);
            pt.push_back(s.tend);
            double peak = 0.0, raw_peak = 0.0;
            double out_last = -1.0;  // the last point outside the band, -1 if none
            size_t k_last = 0;
            for (size_t k = 0; k < pt.size(); ++k) {
                const double d = cm_at(pt[k]) - ref, r = raw_at(pt[k]) - ref;
                if (std::fabs(d) > std::fabs(peak)) peak = d;
                if (std::fabs(r) > std::fabs(raw_peak)) raw_peak = r;
                if (std::fabs(d) > tol) {
                    out_last = pt[k];
                    k_last = k;
                }
            }
            double settle = 0.0;
            if (out_last >= 0) {
                if (k_last + 1 >= pt.size()) {
                    std::snprintf(b, sizeof b,
                                  "step %s: the CM is %.2f mV from its value before the step "
                                  "at the window's end (%.6g s), outside the %.2f mV band",
                                  s.name.c_str(), 1e3 * (cm_at(s.tend) - ref), s.tend, 1e3 * tol);
                    throw wave::Error(b);
                }
                // re-entry between the last point outside and the next (inside), interpolated
                const double t0 = pt[k_last], t1 = pt[k_last + 1];
                const double d0 = cm_at(t0) - ref, d1 = cm_at(t1) - ref;
                const double edge = d0 > 0 ? tol : -tol;
                const double f = (d0 == d1) ? 1.0 : (d0 - edge) / (d0 - d1);
                settle = t0 + std::min(1.0, std::max(0.0, f)) * (t1 - t0) - s.t;
            }
            if (s.tend - (s.t + settle) < hold) {
                std::snprintf(b, sizeof b,
                              "step %s: the CM settles %.3f ns after the step, less than the "
                              "hold of %.3f ns before the window's end: the window is too short",
                              s.name.c_str(), 1e9 * settle, 1e9 * hold);
                throw wave::Error(b);
            }
            res.push_back({ref, peak, raw_peak, settle});
        }
        double worst_exc = 0.0, worst_settle = 0.0;
        for (size_t i = 0; i < steps.size(); ++i) {
            const char* nm = steps[i].name.c_str();
            std::printf("%s_cm_ref_v = %.5f\n", nm, res[i].ref);
            std::printf("%s_cm_peak_mv = %.2f\n", nm, 1e3 * res[i].peak);
            std::printf("%s_cm_excursion_mv = %.2f\n", nm, 1e3 * std::fabs(res[i].peak));
            std::printf("%s_cm_raw_peak_mv = %.2f\n", nm, 1e3 * res[i].raw_peak);
            std::printf("%s_cm_settle_ns = %.3f\n", nm, 1e9 * res[i].settle);
            worst_exc = std::max(worst_exc, std::fabs(res[i].peak));
            worst_settle = std::max(worst_settle, res[i].settle);
        }
        std::printf("step_cm_excursion_mv = %.2f\n", 1e3 * worst_exc);
        std::printf("step_cm_settle_ns = %.3f\n", 1e9 * worst_settle);
        return 0;
    });
}
