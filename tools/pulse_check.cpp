// pulse_check: compare a channel's transient 1-UI pulse response with the one built from its S21.
//
// The reference port is a 50 ohm system: a source of open-circuit voltage Vs(t) behind 50 ohm
// drives the TX end, the RX end is loaded by 50 ohm, so the received voltage is
//     V(f) = S21(f) * Vs(f) / 2.
// The source is the bench's trapezoidal pulse: amplitude A, 0 until t0, linear 0-100% edges of
// tr, 50% points UI apart. Its spectrum is
//     Vs(f) = A * UI * sinc(f*UI) * sinc(f*tr) * exp(-j*2*pi*f*(t0 + tr/2 + UI/2)),
// sinc(x) = sin(pi*x)/(pi*x). On a uniform grid f_k = k*df (k = 0..N-1, f_0 = 0) the inverse
// transform, evaluated at every time point of the transient file, is
//     v_ref(t) = df * [ V_0 + 2 * sum_{k>=1} w_k * Re( V_k * exp(j*2*pi*f_k*t) ) ],
// with w_k = 1/2 at the last point (trapezoid), else 1.
// Printed:  pulse_error_pct = 100 * max_t |v_tran(t) - v_ref(t)| / max_t |v_ref(t)|
//
// Inputs are ngspice wrdata files written with wr_singlescale and wr_vecnames: one header line
// of names, then rows of numbers. S21 file: columns frequency, <s21>_re, <s21>_im. Pulse file:
// columns time, <v>. Any missing file, column, option, garbled or short row, non-uniform grid or
// non-increasing time makes it exit 2 with a message; it never prints a figure then.
//
// Usage: pulse_check S21FILE PULSEFILE --amp A --t0 T0 --edge TR --ui UI
//                    [--s21 NAME (default s21)] [--v NAME (default v_pulse)] [--max PCT]
// With --max, an error above PCT exits 1 after printing the figure.

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

struct Table {
    std::vector<std::string> names;
    std::vector<std::vector<double>> cols;
    std::size_t column(const std::string& name, const std::string& file) const {
        for (std::size_t i = 0; i < names.size(); ++i)
            if (names[i] == name) return i;
        throw std::runtime_error(file + ": no column '" + name + "'");
    }
};

bool parse_double(const std::string& s, double& v) {
    const char* b = s.c_str();
    char* e = nullptr;
    v = std::strtod(b, &e);
    return e != b && *e == '\0' && std::isfinite(v);
}

Table read_table(const std::string& file) {
    std::ifstream in(file);
    if (!in) throw std::runtime_error(file + ": cannot open");
    Table t;
    std::string line;
    std::size_t lineno = 0;
    while (std::getline(in, line)) {
        ++lineno;
        std::istringstream ss(line);
        std::vector<std::string> tok;
        std::string w;
        while (ss >> w) tok.push_back(w);
        if (tok.empty()) continue;
        if (t.names.empty()) {
            double dummy;
            for (const auto& n : tok)
                if (parse_double(n, dummy))
                    throw std::runtime_error(file + ": line " + std::to_string(lineno) +
                                             ": header of names expected");
            t.names = tok;
            t.cols.assign(tok.size(), {});
            continue;
        }
        if (tok.size() != t.names.size())
            throw std::runtime_error(file + ": line " + std::to_string(lineno) + ": " +
                                     std::to_string(tok.size()) + " fields, header has " +
                                     std::to_string(t.names.size()));
        for (std::size_t i = 0; i < tok.size(); ++i) {
            double v;
            if (!parse_double(tok[i], v))
                throw std::runtime_error(file + ": line " + std::to_string(lineno) +
                                         ": not a number: '" + tok[i] + "'");
            t.cols[i].push_back(v);
        }
    }
    if (t.names.empty()) throw std::runtime_error(file + ": empty");
    if (t.cols[0].size() < 3) throw std::runtime_error(file + ": fewer than 3 rows");
    return t;
}

double sinc(double x) {
    if (std::fabs(x) < 1e-12) return 1.0;
    const double px = M_PI * x;
    return std::sin(px) / px;
}

double option(const std::map<std::string, std::string>& opt, const std::string& key) {
    auto it = opt.find(key);
    if (it == opt.end()) throw std::runtime_error("missing option " + key);
    double v;
    if (!parse_double(it->second, v)) throw std::runtime_error("bad value for " + key);
    return v;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        std::vector<std::string> pos;
        std::map<std::string, std::string> opt;
        for (int i = 1; i < argc; ++i) {
            std::string a = argv[i];
            if (a.rfind("--", 0) == 0) {
                if (i + 1 >= argc) throw std::runtime_error("option " + a + " needs a value");
                opt[a] = argv[++i];
            } else {
                pos.push_back(a);
            }
        }
        for (const auto& kv : opt)
            if (kv.first != "--amp" && kv.first != "--t0" && kv.first != "--edge" &&
                kv.first != "--ui" && kv.first != "--s21" && kv.first != "--v" &&
                kv.first != "--max")
                throw std::runtime_error("unknown option " + kv.first);
        if (pos.size() != 2)
            throw std::runtime_error(
                "usage: pulse_check S21FILE PULSEFILE --amp A --t0 T0 --edge TR --ui UI "
                "[--s21 NAME] [--v NAME] [--max PCT]");
        const double amp = option(opt, "--amp");
        const double t0 = option(opt, "--t0");
        const double tr = option(opt, "--edge");
        const double ui = option(opt, "--ui");
        if (!(ui > 0) || !(tr >= 0) || amp == 0)
            throw std::runtime_error("need ui > 0, edge >= 0, amp != 0");
        const std::string s21name = opt.count("--s21") ? opt["--s21"] : "s21";
        const std::string vname = opt.count("--v") ? opt["--v"] : "v_pulse";

        const Table s = read_table(pos[0]);
        const auto& f = s.cols[s.column("frequency", pos[0])];
        const auto& hr = s.cols[s.column(s21name + "_re", pos[0])];
        const auto& hi = s.cols[s.column(s21name + "_im", pos[0])];
        const Table p = read_table(pos[1]);
        const auto& t = p.cols[p.column("time", pos[1])];
        const auto& vt = p.cols[p.column(vname, pos[1])];

        // uniform grid from DC
        const std::size_t n = f.size();
        const double df = f[1] - f[0];
        if (f[0] != 0.0) throw std::runtime_error(pos[0] + ": grid must start at 0 Hz");
        if (!(df > 0)) throw std::runtime_error(pos[0] + ": frequency not increasing");
        for (std::size_t k = 0; k < n; ++k)
            if (std::fabs(f[k] - k * df) > 1e-6 * df)
                throw std::runtime_error(pos[0] + ": frequency grid not uniform at row " +
                                         std::to_string(k + 1));
        for (std::size_t i = 1; i < t.size(); ++i)
            if (t[i] < t[i - 1])
                throw std::runtime_error(pos[1] + ": time decreases at row " +
                                         std::to_string(i + 1));
        if (t.back() - t.front() > 0.5 / df)
            throw std::runtime_error("transient longer than half the DFT period 1/df");

        // V_k = S21_k * Vs_k / 2
        const double tc = t0 + tr / 2 + ui / 2;
        std::vector<double> vr(n), vi(n);
        for (std::size_t k = 0; k < n; ++k) {
            const double mag = amp * ui * sinc(f[k] * ui) * sinc(f[k] * tr) / 2;
            const double ph = -2 * M_PI * f[k] * tc;
            const double pr = mag * std::cos(ph), pi_ = mag * std::sin(ph);
            const double h_im = (k == 0) ? 0.0 : hi[k];  // S21 is real at DC
            vr[k] = hr[k] * pr - h_im * pi_;
            vi[k] = hr[k] * pi_ + h_im * pr;
        }
        double peak = 0, worst = 0, t_worst = 0;
        std::vector<double> ref(t.size());
        for (std::size_t i = 0; i < t.size(); ++i) {
            double acc = vr[0];
            for (std::size_t k = 1; k < n; ++k) {
                const double w = (k == n - 1) ? 1.0 : 2.0;
                const double ph = 2 * M_PI * f[k] * t[i];
                acc += w * (vr[k] * std::cos(ph) - vi[k] * std::sin(ph));
            }
            ref[i] = df * acc;
            peak = std::max(peak, std::fabs(ref[i]));
        }
        if (!(peak > 0)) throw std::runtime_error("pulse built from S21 is zero");
        for (std::size_t i = 0; i < t.size(); ++i) {
            const double d = std::fabs(vt[i] - ref[i]);
            if (d > worst) {
                worst = d;
                t_worst = t[i];
            }
        }
        const double pct = 100 * worst / peak;
        std::printf("pulse_peak_v = %.6g\n", peak);
        std::printf("pulse_error_at_ps = %.6g\n", t_worst * 1e12);
        std::printf("pulse_error_pct = %.6g\n", pct);
        if (opt.count("--max") && !(pct <= option(opt, "--max"))) {
            std::fprintf(stderr, "pulse_check: error %.3g%% above %s%%\n", pct,
                         opt["--max"].c_str());
            return 1;
        }
        return 0;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "pulse_check: %s\n", e.what());
        return 2;
    }
}
