// wave.hpp: shared pieces of the lane's measurement programs.
//
// - Waveform files as ngspice writes them with `set wr_singlescale`, `set wr_vecnames` and
//   `wrdata FILE v(a) v(b) i(vdd) ...`: one header line of column names, the first being
//   `time`, then one row of plain numbers per time point (uneven steps, time non-decreasing).
//   Columns are found by name, case-insensitive, with `v(x)` and `x` taken as the same name
//   and `i(x)` and `x#branch` taken as the same name. Values between rows are linear.
// - Numbers on command lines, with SPICE scale suffixes (f p n u m k meg g t).
// - PRBS7, the one definition shared by prbs_pwl, prbs_compare and eye (see prbs7_bit).
// - A small option parser.
// - The summing node's signal (--diff, or --p and --n) and the eye fold at one lag, shared by
//   eye and margin.
// Every problem throws wave::Error; run_main prints it on stderr and exits 1, so a program
// prints its figures (all at the end) only when everything was read and measured.
#pragma once

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <limits>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace wave {

struct Error : std::runtime_error {
    explicit Error(const std::string& m) : std::runtime_error(m) {}
};

inline std::string lower(std::string s) {
    for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return s;
}

// Strict decimal number: [+-]digits[.digits][(e|E)[+-]digits]; returns the characters used,
// 0 when the text does not start with a number.
inline size_t scan_decimal(const std::string& s) {
    size_t i = 0, n = s.size();
    if (i < n && (s[i] == '+' || s[i] == '-')) ++i;
    size_t d0 = i;
    while (i < n && std::isdigit(static_cast<unsigned char>(s[i]))) ++i;
    size_t digits = i - d0;
    if (i < n && s[i] == '.') {
        ++i;
        size_t f0 = i;
        while (i < n && std::isdigit(static_cast<unsigned char>(s[i]))) ++i;
        digits += i - f0;
    }
    if (digits == 0) return 0;
    if (i < n && (s[i] == 'e' || s[i] == 'E')) {
        size_t j = i + 1;
        if (j < n && (s[j] == '+' || s[j] == '-')) ++j;
        size_t e0 = j;
        while (j < n && std::isdigit(static_cast<unsigned char>(s[j]))) ++j;
        if (j > e0) i = j;
    }
    return i;
}

// A number as written in a waveform file: nothing but the number, and finite.
inline bool parse_plain(const std::string& s, double& v) {
    size_t k = scan_decimal(s);
    if (k == 0 || k != s.size()) return false;
    v = std::strtod(s.c_str(), nullptr);
    return std::isfinite(v);
}

// A number on a command line: decimal with an optional SPICE scale suffix (500p, 2g, 1.8).
inline double parse_number(const std::string& s, const std::string& what) {
    size_t k = scan_decimal(s);
    if (k == 0) throw Error(what + ": '" + s + "' is not a number");
    double v = std::strtod(s.substr(0, k).c_str(), nullptr);
    std::string suf = lower(s.substr(k));
    static const std::map<std::string, double> scale = {
        {"", 1.0},   {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6},
        {"m", 1e-3}, {"k", 1e3},   {"meg", 1e6}, {"g", 1e9},  {"t", 1e12}};
    auto it = scale.find(suf);
    if (it == scale.end()) throw Error(what + ": '" + s + "' has an unknown suffix '" + suf + "'");
    v *= it->second;
    if (!std::isfinite(v)) throw Error(what + ": '" + s + "' is not finite");
    return v;
}

inline long parse_int(const std::string& s, const std::string& what) {
    size_t i = (s.size() > 0 && (s[0] == '-' || s[0] == '+')) ? 1 : 0;
    if (i == s.size()) throw Error(what + ": '" + s + "' is not an integer");
    for (size_t j = i; j < s.size(); ++j)
        if (!std::isdigit(static_cast<unsigned char>(s[j])))
            throw Error(what + ": '" + s + "' is not an integer");
    if (s.size() > 12) throw Error(what + ": '" + s + "' is out of range");
    return std::strtol(s.c_str(), nullptr, 10);
}

// Name as compared: lower case, v(x) -> x, x#branch -> i(x).
inline std::string norm_name(const std::string& raw) {
    std::string s = lower(raw);
    if (s.size() > 3 && s.compare(0, 2, "v(") == 0 && s.back() == ')' &&
        s.find(',') == std::string::npos)
        return s.substr(2, s.size() - 3);
    const std::string br = "#branch";
    if (s.size() > br.size() && s.compare(s.size() - br.size(), br.size(), br) == 0)
        return "i(" + s.substr(0, s.size() - br.size()) + ")";
    return s;
}

struct Table {
    std::string path;
    std::vector<std::string> names;             // as written in the header
    std::vector<std::vector<double>> col;       // col[0] is time

    const std::vector<double>& t() const { return col[0]; }
    double t_first() const { return col[0].front(); }
    double t_last() const { return col[0].back(); }

    size_t column(const std::string& want) const {
        std::string w = norm_name(want);
        std::vector<size_t> hit;
        for (size_t c = 1; c < names.size(); ++c)
            if (norm_name(names[c]) == w) hit.push_back(c);
        if (hit.size() > 1)
            throw Error(path + ": column '" + want + "' appears more than once");
        if (hit.empty()) {
            std::string have;
            for (size_t c = 1; c < names.size(); ++c) have += " " + names[c];
            throw Error(path + ": no column '" + want + "' (columns:" + have + ")");
        }
        return hit[0];
    }

    void need_time(double t, const std::string& what) const {
        if (!(t >= t_first() && t <= t_last())) {
            char b[256];
            std::snprintf(b, sizeof b, "%s: %s at %.6g s is outside the data [%.6g, %.6g] s",
                          path.c_str(), what.c_str(), t, t_first(), t_last());
            throw Error(b);
        }
    }

    // Value of column c at time t (linear between rows; right-continuous at repeated times).
    double at(size_t c, double tt) const {
        need_time(tt, "sample");
        const auto& T = col[0];
        const auto& Y = col[c];
        if (tt >= T.back()) return Y.back();
        size_t i = static_cast<size_t>(std::upper_bound(T.begin(), T.end(), tt) - T.begin());
        double t0 = T[i - 1], t1 = T[i];
        return Y[i - 1] + (Y[i] - Y[i - 1]) * (tt - t0) / (t1 - t0);
    }

    // Mean of column c over [a, b], integrating the piecewise-linear waveform exactly.
    double mean(size_t c, double a, double b) const {
        if (!(b > a)) throw Error(path + ": window end must be after its start");
        need_time(a, "window start");
        need_time(b, "window end");
        const auto& T = col[0];
        double area = 0.0;
        for (size_t i = 1; i < T.size(); ++i) {
            double lo = std::max(a, T[i - 1]), hi = std::min(b, T[i]);
            if (hi <= lo) continue;
            area += (hi - lo) * 0.5 * (on_segment(c, i, lo) + on_segment(c, i, hi));
        }
        return area / (b - a);
    }

  private:
    // Value at time x on segment [row i-1, row i] (T[i] > T[i-1]), so that a step written as
    // two rows at one time point is integrated as a step.
    double on_segment(size_t c, size_t i, double x) const {
        const auto& T = col[0];
        const auto& Y = col[c];
        return Y[i - 1] + (Y[i] - Y[i - 1]) * (x - T[i - 1]) / (T[i] - T[i - 1]);
    }
};

inline std::vector<std::string> split_ws(const std::string& line) {
    std::vector<std::string> out;
    std::istringstream is(line);
    std::string w;
    while (is >> w) out.push_back(w);
    return out;
}

inline Table read_table(const std::string& path, size_t min_rows = 2) {
    std::ifstream f(path);
    if (!f) throw Error(path + ": cannot open waveform file");
    Table tb;
    tb.path = path;
    std::string line;
    size_t lineno = 0;
    while (std::getline(f, line)) {
        ++lineno;
        auto w = split_ws(line);
        if (w.empty()) continue;
        tb.names = w;
        break;
    }
    if (tb.names.empty()) throw Error(path + ": empty file, no header line");
    if (lower(tb.names[0]) != "time")
        throw Error(path + ": first column is '" + tb.names[0] +
                    "', not 'time' (write with set wr_vecnames and set wr_singlescale)");
    for (size_t c = 0; c < tb.names.size(); ++c) {
        double dummy;
        if (parse_plain(tb.names[c], dummy))
            throw Error(path + ": header line holds a number; the column names are missing");
        if (c > 0 && lower(tb.names[c]) == "time")
            throw Error(path + ": several time columns (write with set wr_singlescale)");
    }
    tb.col.assign(tb.names.size(), {});
    while (std::getline(f, line)) {
        ++lineno;
        auto w = split_ws(line);
        if (w.empty()) continue;
        if (w.size() != tb.names.size())
            throw Error(path + ":" + std::to_string(lineno) + ": " + std::to_string(w.size()) +
                        " fields, header has " + std::to_string(tb.names.size()));
        for (size_t c = 0; c < w.size(); ++c) {
            double v;
            if (!parse_plain(w[c], v))
                throw Error(path + ":" + std::to_string(lineno) + ": '" + w[c] +
                            "' is not a number");
            tb.col[c].push_back(v);
        }
        size_t n = tb.col[0].size();
        if (n > 1 && tb.col[0][n - 1] < tb.col[0][n - 2])
            throw Error(path + ":" + std::to_string(lineno) + ": time goes backwards");
    }
    if (tb.col[0].size() < std::max<size_t>(min_rows, 2))
        throw Error(path + ": " + std::to_string(tb.col[0].size()) + " rows, too few");
    if (!(tb.t_last() > tb.t_first())) throw Error(path + ": time does not advance");
    return tb;
}

// PRBS7, x^7 + x^6 + 1, Fibonacci form, as used by every program of the lane:
//   b[0..6] = 1 (seed: register all ones; these seven bits are sent first, b[0] first),
//   b[n]    = b[n-6] XOR b[n-7]  for n >= 7, period 127.
// A generator started at phase p sends b[(p + k) mod 127] as its k-th bit (k = 0 first).
// First 28 bits: 1111111 000000 1 00000 11 0000 1 0 1.
inline const std::vector<int>& prbs7_period() {
    static const std::vector<int> b = [] {
        std::vector<int> v(127);
        for (int n = 0; n < 127; ++n) v[n] = n < 7 ? 1 : (v[n - 6] ^ v[n - 7]);
        return v;
    }();
    return b;
}

inline int prbs7_bit(long index) {
    long m = index % 127;
    if (m < 0) m += 127;
    return prbs7_period()[static_cast<size_t>(m)];
}

// Options: --name value, --name=value, or a flag. Each option may be given once unless
// listed as repeatable; anything else on the line is an error.
struct Args {
    std::map<std::string, std::vector<std::string>> v;
    std::set<std::string> flags;

    Args(int argc, char** argv, const std::set<std::string>& valued,
         const std::set<std::string>& flag_names, const std::set<std::string>& repeatable = {}) {
        for (int i = 1; i < argc; ++i) {
            std::string a = argv[i];
            if (a.size() < 3 || a.compare(0, 2, "--") != 0)
                throw Error("unexpected argument '" + a + "' (see --help)");
            std::string name = a.substr(2), val;
            bool has_eq = false;
            size_t eqp = name.find('=');
            if (eqp != std::string::npos) {
                val = name.substr(eqp + 1);
                name = name.substr(0, eqp);
                has_eq = true;
            }
            if (flag_names.count(name)) {
                if (has_eq) throw Error("option --" + name + " takes no value");
                flags.insert(name);
                continue;
            }
            if (!valued.count(name)) throw Error("unknown option --" + name + " (see --help)");
            if (!has_eq) {
                if (i + 1 >= argc) throw Error("option --" + name + " needs a value");
                val = argv[++i];
            }
            if (v.count(name) && !repeatable.count(name))
                throw Error("option --" + name + " given twice");
            v[name].push_back(val);
        }
    }
    bool has(const std::string& n) const { return v.count(n) > 0; }
    bool flag(const std::string& n) const { return flags.count(n) > 0; }
    const std::string& str(const std::string& n) const {
        auto it = v.find(n);
        if (it == v.end()) throw Error("option --" + n + " is required (see --help)");
        return it->second[0];
    }
    std::string str(const std::string& n, const std::string& def) const {
        return has(n) ? str(n) : def;
    }
    double num(const std::string& n) const { return parse_number(str(n), "--" + n); }
    double num(const std::string& n, double def) const { return has(n) ? num(n) : def; }
    long integer(const std::string& n) const { return parse_int(str(n), "--" + n); }
    long integer(const std::string& n, long def) const { return has(n) ? integer(n) : def; }
};

// The summing node's signal y(t) as eye and margin take it: one differential column
// (--diff COL), or y = p - n of two columns (--p COL --n COL), linear between rows.
// diff_option checks that exactly one of the two ways is given, and says which.
inline bool diff_option(const Args& a) {
    const bool diff = a.has("diff");
    if (diff && (a.has("p") || a.has("n")))
        throw Error("give either --diff or --p and --n, not both");
    if (!diff && !(a.has("p") && a.has("n")))
        throw Error("give --diff COL, or both --p COL and --n COL");
    return diff;
}

struct Signal {
    const Table& tb;
    bool diff;
    size_t cp, cn;  // the columns (cn unused with --diff)

    Signal(const Table& table, const Args& a, bool is_diff)
        : tb(table), diff(is_diff), cp(tb.column(diff ? a.str("diff") : a.str("p"))),
          cn(diff ? 0 : tb.column(a.str("n"))) {}
    double at(double t) const { return tb.at(cp, t) - (diff ? 0.0 : tb.at(cn, t)); }
};

// The eye fold at one lag: each sample y is labelled with the bit sent (for the k-th compared
// sample, prbs7_bit(P + L + k)), and its distance on the right side of 0 V is d = +y for a '1',
// -y for a '0'. Kept: one = min d over the '1's (the lowest '1'), zero = min d over the '0's
// (minus the highest '0'), all = min d over every sample. The eye height is one + zero (the
// lowest '1' minus the highest '0'); the margin about a threshold of 0 V is min(one, zero).
// A class with no sample stays at +infinity.
struct Fold {
    double one = std::numeric_limits<double>::infinity();
    double zero = std::numeric_limits<double>::infinity();
    double all = std::numeric_limits<double>::infinity();

    void add(int bit, double y) {
        const double d = bit ? y : -y;
        if (bit) one = std::min(one, d);
        else zero = std::min(zero, d);
        all = std::min(all, d);
    }
    double height() const { return one + zero; }
    double margin() const { return std::min(one, zero); }
};

// Runs body; a wave::Error or any other exception becomes "NAME: error: ..." and exit 1.
inline int run_main(const char* prog, const std::function<int()>& body) {
    try {
        return body();
    } catch (const std::exception& e) {
        std::fprintf(stderr, "%s: error: %s\n", prog, e.what());
        return 1;
    }
}

}  // namespace wave
