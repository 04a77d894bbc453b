// params: the model's parameter file, one a corner (written by the characterisation step of
// benches/model.sh as params.txt; the logic bench's cases in tests/cases/logic/ use the same format).
//
// Plain text: '#' starts a comment; one `key = value` or `key = v0 v1 ...` a line; numbers in the
// units that the key names (mV, ps). Every key below is required, except the 50 mm stretch
// channel's six responses (s50_*), which come all together or not at all, and the TX delays
// (tx_delay_v_ps, tx_delay_n_ps: the victim's source to its TX pad through sst_drv, a neighbour's
// 50 ohm bench source to its pad), which come together or not at all, and the summing node's
// offset sigma (sum_sigma_mv, DR30: each lane's summing-node DC offset is drawn from it; a file
// without it draws none, and the model says so on stderr). An unknown, missing,
// repeated or unparsable key, a list of the wrong length, or a value out of its range is an error
// that names the file, the line and the key: the model never runs on a half-read corner.
// The FEXT paths' responses come once for each code of the bundle's FEXT trim ft (DR23):
// s_fl_0..s_fl_3 and s_fr_0..s_fr_3; a file with the single s_fl / s_fr of before is an error
// that says so. The 50 mm stretch channel's s50_fl / s50_fr stay one each (taken at one ft; the
// model uses them at every ft).
#pragma once

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace gw {

struct Error : std::runtime_error {
    explicit Error(const std::string& m) : std::runtime_error(m) {}
};

// One multiplier's code table: G(code)/G(+15) for code = -15..+15 (31 values).
using CodeTable = std::vector<double>;

struct Params {
    std::string path;    // where it was read from (for messages)
    std::string corner;  // signoff's corner name
    double vdd_v = 0, ui_ps = 0, dt_ps = 0;
    int n_resp = 0;
    // step responses at the summing node (mV, differential), s[k] at t = k * dt_ps after the TX
    // source's 50% crossing, the level before the step subtracted
    static constexpr int kFt = 4;                      // FEXT trim codes ft = 0..3
    std::vector<double> s_c, s_p, s_xl, s_xr;
    std::vector<double> s_fl[kFt], s_fr[kFt];           // at ft = 0..3
    bool has_50mm = false;
    std::vector<double> s50_c, s50_p, s50_xl, s50_xr, s50_fl, s50_fr;
    // DC levels at the summing node (mV): victim TX at '0' / '1', cursor or post at +15 alone
    double y0_c_mv = 0, y1_c_mv = 0, y0_p_mv = 0, y1_p_mv = 0, yoff_mv = 0;
    double pad_lo_mv = 0, pad_hi_mv = 0;
    std::vector<double> vref_mv;  // vr = 0..15
    CodeTable g_c, g_p, g_fl, g_fr;
    std::vector<double> dly_ps;    // ld = 0..15
    int ld_ref = 0;
    std::vector<double> clk_ps;    // cd = 0..31
    double ckb_ps = 0;
    std::vector<double> ladder_mv; // t = 0..31
    double slicer_aperture_ps = 0, slicer_sigma_mv = 0;
    // optional: sigma of each lane's summing-node DC offset (mV, differential), the units' and
    // bleeds' mismatch (DR30); drawn once per lane with a fixed seed (bundle.hpp)
    bool has_sum_sigma = false;
    double sum_sigma_mv = 0;
    // optional: each TX source's delay to its TX pad (victim through sst_drv, a neighbour's bench
    // source); the responses are timed from the sources, the skews from the pads (0 if not given)
    bool has_tx_delay = false;
    double tx_delay_v_ps = 0, tx_delay_n_ps = 0;
};

namespace detail {

inline std::string trim(const std::string& s) {
    size_t a = s.find_first_not_of(" \t\r");
    if (a == std::string::npos) return "";
    size_t b = s.find_last_not_of(" \t\r");
    return s.substr(a, b - a + 1);
}

// A plain decimal number and nothing else (no unit suffix: the key names the unit), finite.
inline bool parse_number(const std::string& tok, double& v) {
    if (tok.empty()) return false;
    char* end = nullptr;
    v = std::strtod(tok.c_str(), &end);
    if (end != tok.c_str() + tok.size()) return false;
    // strtod takes "inf", "nan" and hex: the file holds decimals only
    for (char ch : tok)
        if (!(std::isdigit(static_cast<unsigned char>(ch)) || ch == '.' || ch == '-' || ch == '+' ||
              ch == 'e' || ch == 'E'))
            return false;
    return std::isfinite(v);
}

}  // namespace detail

// Reads and checks a parameter file; throws gw::Error with file:line and key on any fault.
inline Params read_params(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error(path + ": cannot open the parameter file");
    Params P;
    P.path = path;

    // key -> (expected count; 0 = a string, -1 = n_resp values). Counts per the interface.
    const std::map<std::string, int> count = {
        {"corner", 0},          {"vdd_v", 1},          {"ui_ps", 1},           {"dt_ps", 1},
        {"n_resp", 1},          {"s_c", -1},           {"s_p", -1},            {"s_xl", -1},
        {"s_xr", -1},           {"s_fl_0", -1},        {"s_fl_1", -1},         {"s_fl_2", -1},
        {"s_fl_3", -1},         {"s_fr_0", -1},        {"s_fr_1", -1},         {"s_fr_2", -1},
        {"s_fr_3", -1},         {"y0_c_mv", 1},
        {"y1_c_mv", 1},         {"y0_p_mv", 1},        {"y1_p_mv", 1},         {"yoff_mv", 1},
        {"pad_lo_mv", 1},       {"pad_hi_mv", 1},      {"vref_mv", 16},        {"g_c", 31},
        {"g_p", 31},            {"g_fl", 31},          {"g_fr", 31},           {"dly_ps", 16},
        {"ld_ref", 1},          {"clk_ps", 32},        {"ckb_ps", 1},          {"ladder_mv", 32},
        {"slicer_aperture_ps", 1}, {"slicer_sigma_mv", 1},
        {"s50_c", -1},          {"s50_p", -1},         {"s50_xl", -1},         {"s50_xr", -1},
        {"s50_fl", -1},         {"s50_fr", -1},        {"tx_delay_v_ps", 1},   {"tx_delay_n_ps", 1},
        {"sum_sigma_mv", 1}};
    const std::set<std::string> optional = {"s50_c", "s50_p", "s50_xl", "s50_xr", "s50_fl", "s50_fr",
                                            "tx_delay_v_ps", "tx_delay_n_ps", "sum_sigma_mv"};

    std::map<std::string, std::vector<double>> num;
    std::map<std::string, int> line_of;
    std::string line;
    int ln = 0;
    while (std::getline(in, line)) {
        ++ln;
        size_t hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        line = detail::trim(line);
        if (line.empty()) continue;
        const std::string where = path + ":" + std::to_string(ln) + ": ";
        size_t eq = line.find('=');
        if (eq == std::string::npos) throw Error(where + "not a `key = value` line: '" + line + "'");
        std::string key = detail::trim(line.substr(0, eq));
        std::string rest = detail::trim(line.substr(eq + 1));
        auto it = count.find(key);
        if (key == "s_fl" || key == "s_fr")
            throw Error(where + key + ": replaced by " + key + "_0.." + key + "_3 (the responses at "
                        "each code of the FEXT trim ft)");
        if (it == count.end()) throw Error(where + "unknown key '" + key + "'");
        if (line_of.count(key))
            throw Error(where + "key '" + key + "' repeated (first on line " +
                        std::to_string(line_of[key]) + ")");
        line_of[key] = ln;
        if (rest.empty()) throw Error(where + "key '" + key + "' has no value");
        if (it->second == 0) {
            if (rest.find_first_of(" \t") != std::string::npos)
                throw Error(where + "key '" + key + "' takes one word, got '" + rest + "'");
            P.corner = rest;
            continue;
        }
        std::istringstream ss(rest);
        std::string tok;
        std::vector<double> v;
        while (ss >> tok) {
            double x;
            if (!detail::parse_number(tok, x))
                throw Error(where + "key '" + key + "': '" + tok + "' is not a number");
            v.push_back(x);
        }
        num[key] = v;
    }
    if (in.bad()) throw Error(path + ": read error");

    for (const auto& kv : count) {
        if (optional.count(kv.first)) continue;
        if (!line_of.count(kv.first)) throw Error(path + ": missing key '" + kv.first + "'");
    }
    int n50 = 0;
    for (const auto& k : optional)
        if (k.rfind("s50_", 0) == 0) n50 += line_of.count(k) ? 1 : 0;
    if (n50 != 0 && n50 != 6)
        throw Error(path + ": the 50 mm responses s50_c s50_p s50_xl s50_xr s50_fl s50_fr come all "
                           "together or not at all (" + std::to_string(n50) + " of 6 given)");
    P.has_50mm = n50 == 6;
    const int ntx = static_cast<int>(line_of.count("tx_delay_v_ps") + line_of.count("tx_delay_n_ps"));
    if (ntx == 1)
        throw Error(path + ": tx_delay_v_ps and tx_delay_n_ps come together or not at all");
    P.has_tx_delay = ntx == 2;

    auto scalar = [&](const std::string& k) {
        const auto& v = num.at(k);
        if (v.size() != 1)
            throw Error(path + ":" + std::to_string(line_of[k]) + ": key '" + k +
                        "' takes one number, got " + std::to_string(v.size()));
        return v[0];
    };
    auto integer = [&](const std::string& k, long lo, long hi) {
        double x = scalar(k);
        if (x != std::floor(x) || x < lo || x > hi)
            throw Error(path + ":" + std::to_string(line_of[k]) + ": key '" + k +
                        "' must be a whole number in " + std::to_string(lo) + ".." +
                        std::to_string(hi));
        return static_cast<int>(x);
    };
    P.n_resp = integer("n_resp", 16, 1000000);
    auto list = [&](const std::string& k) {
        const auto& v = num.at(k);
        int want = count.at(k) < 0 ? P.n_resp : count.at(k);
        if (static_cast<int>(v.size()) != want)
            throw Error(path + ":" + std::to_string(line_of[k]) + ": key '" + k + "' needs " +
                        std::to_string(want) + " values, got " + std::to_string(v.size()));
        return v;
    };
    auto positive = [&](const std::string& k) {
        double x = scalar(k);
        if (!(x > 0))
            throw Error(path + ":" + std::to_string(line_of[k]) + ": key '" + k + "' must be > 0");
        return x;
    };

    P.vdd_v = positive("vdd_v");
    P.ui_ps = positive("ui_ps");
    P.dt_ps = positive("dt_ps");
    if (P.n_resp * P.dt_ps < 4 * P.ui_ps)
        throw Error(path + ": the responses span " + std::to_string(P.n_resp * P.dt_ps) +
                    " ps, less than 4 UI");
    P.s_c = list("s_c");   P.s_p = list("s_p");
    P.s_xl = list("s_xl"); P.s_xr = list("s_xr");
    for (int f = 0; f < Params::kFt; ++f) {
        P.s_fl[f] = list("s_fl_" + std::to_string(f));
        P.s_fr[f] = list("s_fr_" + std::to_string(f));
    }
    if (P.has_50mm) {
        P.s50_c = list("s50_c");   P.s50_p = list("s50_p");
        P.s50_xl = list("s50_xl"); P.s50_xr = list("s50_xr");
        P.s50_fl = list("s50_fl"); P.s50_fr = list("s50_fr");
    }
    P.y0_c_mv = scalar("y0_c_mv"); P.y1_c_mv = scalar("y1_c_mv");
    P.y0_p_mv = scalar("y0_p_mv"); P.y1_p_mv = scalar("y1_p_mv");
    P.yoff_mv = scalar("yoff_mv");
    P.pad_lo_mv = scalar("pad_lo_mv"); P.pad_hi_mv = scalar("pad_hi_mv");
    if (!(P.pad_hi_mv > P.pad_lo_mv))
        throw Error(path + ": pad_hi_mv must be above pad_lo_mv");
    if (!(P.y1_c_mv > P.y0_c_mv))
        throw Error(path + ": y1_c_mv must be above y0_c_mv (cursor at +15 is a positive gain)");
    P.vref_mv = list("vref_mv");
    P.g_c = list("g_c");   P.g_p = list("g_p");
    P.g_fl = list("g_fl"); P.g_fr = list("g_fr");
    for (const char* k : {"g_c", "g_p", "g_fl", "g_fr"}) {
        // a table normalised to its own +15 entry: that entry is 1 by definition
        double g15 = num.at(k)[30];
        if (std::fabs(g15 - 1.0) > 1e-3)
            throw Error(path + ":" + std::to_string(line_of[k]) + ": key '" + k +
                        "': the +15 entry is " + std::to_string(g15) +
                        ", not 1 (gains over the gain at +15)");
    }
    P.dly_ps = list("dly_ps");
    P.ld_ref = integer("ld_ref", 0, 15);
    P.clk_ps = list("clk_ps");
    P.ckb_ps = scalar("ckb_ps");
    if (!(P.ckb_ps > 0 && P.ckb_ps < 2 * P.ui_ps))
        throw Error(path + ": ckb_ps must lie between 0 and one clock period (2 UI)");
    P.ladder_mv = list("ladder_mv");
    P.slicer_aperture_ps = scalar("slicer_aperture_ps");
    P.slicer_sigma_mv = scalar("slicer_sigma_mv");
    if (P.slicer_sigma_mv < 0) throw Error(path + ": slicer_sigma_mv must be >= 0");
    P.has_sum_sigma = line_of.count("sum_sigma_mv") > 0;
    if (P.has_sum_sigma) {
        P.sum_sigma_mv = scalar("sum_sigma_mv");
        // a sigma, so >= 0; above 100 mV it is no summing-node offset but a slip of unit (V, uV)
        if (!(P.sum_sigma_mv >= 0 && P.sum_sigma_mv <= 100))
            throw Error(path + ":" + std::to_string(line_of["sum_sigma_mv"]) +
                        ": key 'sum_sigma_mv' must be a sigma in 0..100 mV");
    }
    if (P.has_tx_delay) {
        P.tx_delay_v_ps = scalar("tx_delay_v_ps");
        P.tx_delay_n_ps = scalar("tx_delay_n_ps");
        if (std::fabs(P.tx_delay_v_ps) > P.ui_ps || std::fabs(P.tx_delay_n_ps) > P.ui_ps)
            throw Error(path + ": a TX delay (tx_delay_v_ps, tx_delay_n_ps) beyond one UI");
    }
    return P;
}

}  // namespace gw
