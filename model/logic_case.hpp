// logic_case: one case of the logic bench (benches/logic.sh; `logic --case F [--trace F]`, the
// trace holding every lane's codes every 64 words): the bundle around the Verilated
// gwafir_ctrl on a committed parameter set, and the checks the case names.
//
// A case file (tests/cases/logic/*.case): '#' comments, one `key = value` a line:
//   params = FILE            the parameter file, relative to the case file
//   skew_ui = S              the bundle's neighbour skew (lane 7 sees both neighbours S late)
//   skews = N                optional, instead of skew_ui: the case runs at every skew k/N UI,
//                            k = 0..N-1, and every check holds at each (a failed check at any skew
//                            counts once for each skew it fails at)
//   seed = N                 the slicer offsets' draw (default 1)
//   dead = LANE LEVEL        optional: that lane's TX stuck at LEVEL (0 or 1)
//   es_offset_mv = X         optional: added to every error slicer's drawn offset
//   sum_sigma_mv = X         optional: the summing-node offsets' sigma for this case's draw (mV,
//                            DR30), in place of the parameter file's sum_sigma_mv (none: the
//                            file's, or no offsets when the file has none)
//   sum_os_mv = LANE X       optional, repeatable: lane LANE's summing-node offset set to X mV in
//                            place of its draw (the victim, lane 7, too)
//   cap_words = N            optional: words before the run is stopped (default 524,288)
//   fext_tol_mv = X          the FEXT-left tolerance of fext_best (required with it), mV rms
//   ft_tol_mv = X            the FEXT-left tolerance of ft_best (required with it), mV rms
//   reg = ADDR DATA          optional, repeatable: register writes right after the reset
//                            (rtl/regs.sv has the map), decimal or 0x hex
//   listed_miss = CHECK K .. optional, repeatable: the check, one of the case's, is a listed miss
//                            at the skews K/N (a `skews = N` case; K = 0..N-1, each once) or, with
//                            no K, at the case's one skew: failed there it prints MISS and counts
//                            in case_misses, not case_failures; passed there it is a failure (the
//                            list is out of date)
//   expect = CHECK ...       the checks, from:
//     done           DONE, and every live lane error-free on the model after it
//     fail           FAIL
//     fext_reach     the flag fext_reach raised          no_fext_reach  never raised
//     timeout        the flag timeout raised
//     cd_step        cd never moved more than one code a word (DR5)
//     cd_centre      the final cd within one code of the eye's centre: the centre of the widest
//                    run of cd codes where every live lane's data slicers have a positive margin
//                    on the final codes (both ends of the range count as closed; DR4)
//     c_band         every live lane's c ends in 12..14 (DR7, DR21)
//     t_settled      every live lane's t reverses its direction at most once in LEVEL's last
//                    8,192 words (a t walking to its place reverses none; a cycling one, many)
//     dead_flagged   the dead lane ends unlocked, its neighbours' taps towards it stayed 0, the
//                    other 15 are error-free on the model (DR8, DR24)
//     vr_nominal     every live lane's vr within one code of the code that centres its eye about
//                    the data threshold (mean of its '1' and '0' levels nearest 0, the lane's
//                    summing-node offset included; DR20, DR30)
//     vr_inside      every live lane's vr inside its range, 1..14: the trim did not end on a
//                    rail, where it would have run out of reach (DR30)
//     fext_best      the victim's fl and fr against the model's best at the sampling phase (DR12):
//                    where the tap's whole range removes more than fext_tol_mv rms of FEXT at the
//                    samples (rms at code 0 - rms at the best), the reference tells codes apart
//                    and the code must be within two codes of the best; where it removes less,
//                    codes differ by less than the tolerance, and the FEXT left at the trained
//                    code must be within fext_tol_mv of the best's (fext_judge)
//     ft_best        the bundle's trained FEXT trim ft against the model's reference for the
//                    bundle (xtalk.hpp, ft_refs_bundle: at each ft the FEXT left at the samples,
//                    every live lane on its final codes with both taps at their best codes there,
//                    rms over the lanes; ft is shared, so the bundle's is the reference): the
//                    best ft, or one whose FEXT left is within ft_tol_mv of the best's. The
//                    victim's own figures are printed beside it
#pragma once

#include "bundle.hpp"
#include "eye.hpp"
#include "training.hpp"
#include "xtalk.hpp"

#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

namespace gw {

constexpr int kStateLevel = 2;  // the sequencer's LEVEL state (rtl/seq.sv's encoding)

struct LogicCase {
    std::string path, name, params;
    double skew_ui = 0, es_offset_mv = 0, fext_tol_mv = -1, ft_tol_mv = -1;
    double sum_sigma_mv = -1;         // -1: the parameter file's
    std::vector<std::pair<int, double>> sum_os;  // (lane, mV) set in place of the draw
    int skews = 0;                    // 0: the one skew skew_ui
    uint32_t seed = 1;
    int dead_lane = -1, dead_level = 0;
    long cap = 524288;
    std::vector<std::pair<unsigned, unsigned>> regs;
    std::vector<std::string> expect;
    std::set<std::pair<std::string, int>> listed;   // (check, skew index; -1: the one skew)
};

inline LogicCase read_case(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error(path + ": cannot open the case file");
    LogicCase c;
    c.path = path;
    size_t slash = path.find_last_of('/');
    std::string dir = slash == std::string::npos ? "." : path.substr(0, slash);
    std::string base = slash == std::string::npos ? path : path.substr(slash + 1);
    c.name = base.substr(0, base.find('.'));
    const std::set<std::string> keys = {"params", "skew_ui", "skews", "seed", "dead", "es_offset_mv",
                                        "cap_words", "reg", "expect", "fext_tol_mv", "ft_tol_mv",
                                        "sum_sigma_mv", "sum_os_mv", "listed_miss"};
    const std::set<std::string> checks = {"done", "fail", "fext_reach", "no_fext_reach", "timeout",
                                          "cd_step", "cd_centre", "c_band", "t_settled",
                                          "dead_flagged", "vr_nominal", "vr_inside", "fext_best",
                                          "ft_best"};
    std::set<std::string> seen;
    std::string line;
    int ln = 0;
    auto num = [&](const std::string& s, const std::string& where) {
        double x;
        if (!detail::parse_number(s, x)) throw Error(where + "'" + s + "' is not a number");
        return x;
    };
    auto uint_ = [&](const std::string& s, const std::string& where) {
        char* end = nullptr;
        unsigned long x = std::strtoul(s.c_str(), &end, 0);
        if (s.empty() || *end != '\0' || s[0] == '-') throw Error(where + "'" + s + "' is not a whole number");
        return static_cast<unsigned>(x);
    };
    while (std::getline(in, line)) {
        ++ln;
        size_t h = line.find('#');
        if (h != std::string::npos) line.erase(h);
        std::string s = detail::trim(line);
        if (s.empty()) continue;
        const std::string where = path + ":" + std::to_string(ln) + ": ";
        size_t eq = s.find('=');
        if (eq == std::string::npos) throw Error(where + "not a `key = value` line");
        std::string key = detail::trim(s.substr(0, eq)), val = detail::trim(s.substr(eq + 1));
        if (!keys.count(key)) throw Error(where + "unknown key '" + key + "'");
        if (key != "reg" && key != "sum_os_mv" && key != "listed_miss" && seen.count(key))
            throw Error(where + "key '" + key + "' repeated");
        seen.insert(key);
        if (val.empty()) throw Error(where + "key '" + key + "' has no value");
        std::istringstream ss(val);
        std::vector<std::string> w;
        std::string tok;
        while (ss >> tok) w.push_back(tok);
        auto one = [&]() {
            if (w.size() != 1) throw Error(where + "key '" + key + "' takes one value");
            return w[0];
        };
        if (key == "params") c.params = dir + "/" + one();
        else if (key == "skew_ui") c.skew_ui = num(one(), where);
        else if (key == "seed") c.seed = uint_(one(), where);
        else if (key == "skews") {
            c.skews = static_cast<int>(uint_(one(), where));
            if (c.skews < 2 || c.skews > 64) throw Error(where + "skews must be 2..64");
        }
        else if (key == "es_offset_mv") c.es_offset_mv = num(one(), where);
        else if (key == "sum_sigma_mv") {
            c.sum_sigma_mv = num(one(), where);
            if (!(c.sum_sigma_mv >= 0 && c.sum_sigma_mv <= 100))
                throw Error(where + "sum_sigma_mv must be a sigma in 0..100 mV");
        }
        else if (key == "sum_os_mv") {
            if (w.size() != 2) throw Error(where + "sum_os_mv takes LANE MV");
            const int lane = static_cast<int>(uint_(w[0], where));
            const double mv = num(w[1], where);
            if (lane >= kLanes) throw Error(where + "sum_os_mv: lane 0..15");
            if (!(std::fabs(mv) <= 500)) throw Error(where + "sum_os_mv: an offset within +/-500 mV");
            for (const auto& q : c.sum_os)
                if (q.first == lane) throw Error(where + "sum_os_mv: lane " + w[0] + " given twice");
            c.sum_os.emplace_back(lane, mv);
        }
        else if (key == "fext_tol_mv") {
            c.fext_tol_mv = num(one(), where);
            if (!(c.fext_tol_mv > 0)) throw Error(where + "fext_tol_mv must be > 0");
        }
        else if (key == "ft_tol_mv") {
            c.ft_tol_mv = num(one(), where);
            if (!(c.ft_tol_mv > 0)) throw Error(where + "ft_tol_mv must be > 0");
        }
        else if (key == "cap_words") {
            c.cap = static_cast<long>(uint_(one(), where));
            if (c.cap < 1) throw Error(where + "cap_words must be >= 1");
        } else if (key == "dead") {
            if (w.size() != 2) throw Error(where + "dead takes LANE LEVEL");
            c.dead_lane = static_cast<int>(uint_(w[0], where));
            c.dead_level = static_cast<int>(uint_(w[1], where));
            if (c.dead_lane >= kLanes || c.dead_level > 1)
                throw Error(where + "dead: lane 0..15, level 0 or 1");
        } else if (key == "reg") {
            if (w.size() != 2) throw Error(where + "reg takes ADDR DATA");
            unsigned a = uint_(w[0], where), d = uint_(w[1], where);
            if (a > 255 || d > 65535) throw Error(where + "reg: address 0..255, data 0..65535");
            c.regs.emplace_back(a, d);
        } else if (key == "expect") {
            for (const auto& x : w) {
                if (!checks.count(x)) throw Error(where + "unknown check '" + x + "'");
                c.expect.push_back(x);
            }
        } else if (key == "listed_miss") {
            if (!checks.count(w[0])) throw Error(where + "unknown check '" + w[0] + "'");
            if (w.size() == 1) {
                if (!c.listed.insert({w[0], -1}).second) throw Error(where + "listed_miss: '" + w[0] + "' given twice");
            }
            for (size_t i = 1; i < w.size(); ++i) {
                const int k = static_cast<int>(uint_(w[i], where));
                if (!c.listed.insert({w[0], k}).second)
                    throw Error(where + "listed_miss: " + w[0] + " at skew index " + w[i] + " given twice");
            }
        }
    }
    if (!seen.count("params")) throw Error(path + ": missing key 'params'");
    if (!seen.count("expect")) throw Error(path + ": missing key 'expect'");
    if (seen.count("skews") && seen.count("skew_ui")) throw Error(path + ": give skew_ui or skews, not both");
    for (const auto& q : c.listed) {
        bool there = false;
        for (const auto& x : c.expect) there = there || x == q.first;
        if (!there) throw Error(path + ": listed_miss names '" + q.first + "', which the case does not expect");
        if (c.skews > 0 && q.second < 0)
            throw Error(path + ": listed_miss of a `skews` case names its skews (K of K/N)");
        if (c.skews == 0 && q.second >= 0)
            throw Error(path + ": listed_miss of a one-skew case takes no skew index");
        if (c.skews > 0 && q.second >= c.skews)
            throw Error(path + ": listed_miss: skew index " + std::to_string(q.second) + " out of 0.." +
                        std::to_string(c.skews - 1));
    }
    for (const auto& x : c.expect)
        if (x == "fext_best" && c.fext_tol_mv < 0)
            throw Error(path + ": check fext_best needs its tolerance (key 'fext_tol_mv')");
    for (const auto& x : c.expect)
        if (x == "ft_best" && c.ft_tol_mv < 0)
            throw Error(path + ": check ft_best needs its tolerance (key 'ft_tol_mv')");
    for (const auto& x : c.expect)
        if (x == "dead_flagged" && c.dead_lane < 0)
            throw Error(path + ": check dead_flagged needs a dead lane (key 'dead')");
    return c;
}

// the centre of the widest run of cd codes where every live lane's slicers have a positive
// margin on the final codes; -1 when no code passes
inline int eye_centre_cd(Bundle& B, int dead_lane, std::vector<int>* mask_out = nullptr) {
    std::vector<int> pass(32, 1);
    for (int cd = 0; cd < 32; ++cd) {
        for (int i = 0; i < kLanes && pass[cd]; ++i) {
            if (i == dead_lane) continue;
            Codes k = B.codes[i];
            k.cd = cd;
            Surround s = B.surround(i);
            if (slicer_margin(B.lm, k, s, B.tx[i], 0, 127) <= 0) pass[cd] = 0;
        }
    }
    if (mask_out) *mask_out = pass;
    int best_a = -1, best_len = 0;
    for (int a = 0; a < 32;) {
        if (!pass[a]) { ++a; continue; }
        int b = a;
        while (b + 1 < 32 && pass[b + 1]) ++b;
        if (b - a + 1 > best_len) { best_len = b - a + 1; best_a = a; }
        a = b + 1;
    }
    if (best_a < 0) return -1;
    return best_a + (best_len - 1) / 2;  // the lower middle of an even run
}

// the vr that centres lane i's eye about the data threshold at its even sampling phase
inline int nominal_vr(Bundle& B, int i) {
    int best = 8;
    double bestv = 1e300;
    const double T = B.P.ui_ps;
    for (int vr = 0; vr < 16; ++vr) {
        Codes k = B.codes[i];
        k.vr = vr;
        Surround s = B.surround(i);
        // the lag of the most margin at the even phase
        double phi = B.lm.phi_even(k.cd), th0 = phi, bm = -1e300;
        for (long L = first_lag(phi, T); L * T + phi <= B.R.c.t_end() + T; ++L) {
            double th = phi + static_cast<double>(L) * T;
            if (th < 0) continue;
            double m = opening_at(B.lm, k, s, B.tx[i], th, 0, 127).open();
            if (m > bm) { bm = m; th0 = th; }
        }
        Taps tp = B.lm.taps(k, s, th0);
        double s1 = 0, s0 = 0;
        int n1 = 0, n0 = 0;
        for (long n = 0; n < 127; ++n) {
            double y = LaneModel::y(tp, n, B.tx[i], s);
            if (B.tx[i].bit(n)) { s1 += y; ++n1; } else { s0 += y; ++n0; }
        }
        double centre = 0.5 * (s1 / n1 + s0 / n0);
        if (std::fabs(centre) < bestv) { bestv = std::fabs(centre); best = vr; }
    }
    return best;
}

// fext_best's judgement of one tap: rms[code + 15] the FEXT left at the samples at each code,
// best the code of the least. Decisive (the reference tells codes apart): rms at 0 exceeds the
// best's by more than tol; then |code - best| <= 2. Otherwise rms at the code <= best's + tol.
struct FextJudge {
    bool ok, decisive;
};
inline FextJudge fext_judge(int code, int best, const std::vector<double>& rms, double tol) {
    if (rms.size() != 31 || code < -15 || code > 15 || best < -15 || best > 15 || !(tol > 0))
        throw Error("fext_judge: bad input");
    const double rb = rms[static_cast<size_t>(best + 15)];
    const bool decisive = rms[15] - rb > tol;
    if (decisive) return {std::abs(code - best) <= 2, true};
    return {rms[static_cast<size_t>(code + 15)] <= rb + tol, false};
}

inline int cmd_logic(int argc, char** argv) {
    if (!(argc == 4 || argc == 6) || std::string(argv[2]) != "--case" ||
        (argc == 6 && std::string(argv[4]) != "--trace"))
        throw Error("usage: gwafir_model logic --case FILE [--trace FILE]");
    LogicCase lc = read_case(argv[3]);
    const std::string trace_path = argc == 6 ? argv[5] : "";
    if (lc.skews > 0 && !trace_path.empty()) throw Error("logic: --trace takes a case of one skew");
    Params P = read_params(lc.params);
    Responses R = responses_25mm(P);
    std::vector<double> skews;
    if (lc.skews > 0)
        for (int q = 0; q < lc.skews; ++q) skews.push_back(static_cast<double>(q) / lc.skews);
    else
        skews.push_back(lc.skew_ui);
    int failures = 0, misses = 0;
    long words_max = 0;
    for (size_t ks = 0; ks < skews.size(); ++ks) {
    const double skew_ui = skews[ks];
    const int kidx = lc.skews > 0 ? static_cast<int>(ks) : -1;
    const std::string at = lc.skews > 0 ? " at skew " + std::to_string(skew_ui).substr(0, 6) + " UI" : "";
    Bundle B(P, R, lc.seed);
    B.set_skew(skew_ui * P.ui_ps);
    B.es_extra_mv = lc.es_offset_mv;
    if (lc.sum_sigma_mv >= 0) B.sum_os = Bundle::draw_sum_os(lc.sum_sigma_mv, lc.seed);
    for (const auto& q : lc.sum_os) B.set_sum_os(q.first, q.second);
    if (lc.dead_lane >= 0) B.tx[lc.dead_lane].stuck = lc.dead_level;
    TrainOptions opt;
    opt.cap = lc.cap;
    opt.regs = lc.regs;
    opt.trace_all = !trace_path.empty();
    Ctrl ctrl;
    TrainResult r = run_training(B, ctrl, opt);
    if (!trace_path.empty()) {
        std::FILE* f = std::fopen(trace_path.c_str(), "w");
        if (!f) throw Error(trace_path + ": cannot write");
        std::fprintf(f, "# case %s, every lane's codes every %ld words; written by gwafir_model logic\n"
                        "# word state lane c p fl fr ld cd t vr es ft\n", lc.name.c_str(), opt.trace_every);
        for (size_t q = 0; q < r.all.size(); ++q)
            for (int i = 0; i < kLanes; ++i) {
                const Codes& k = r.all[q][i];
                std::fprintf(f, "%ld %d %d %d %d %d %d %d %d %d %d %d %d\n", r.trace[q].word, r.trace[q].state,
                             i, k.c, k.p, k.fl, k.fr, k.ld, k.cd, k.t, k.vr, k.es, k.ft);
            }
        std::fclose(f);
    }

    auto live = [&](int i) { return i != lc.dead_lane; };
    long live_err = 0;
    for (int i = 0; i < kLanes; ++i)
        if (live(i)) live_err += r.check_errors[i];
    std::fprintf(stderr, "case %s%s: %s after %ld words, state %d, unlocked 0x%04x, flags%s%s%s%s, "
                 "max cd step %d, %ld errors on live lanes\n",
                 lc.name.c_str(), at.c_str(), r.done ? "DONE" : r.fail ? "FAIL" : "stopped", r.words,
                 r.last.state, r.last.unlocked, r.last.fext_reach ? " fext_reach" : "",
                 r.last.no_eye ? " no_eye" : "", r.last.timeout ? " timeout" : "",
                 (r.last.fext_reach || r.last.no_eye || r.last.timeout) ? "" : " none",
                 r.max_cd_step, live_err);
    std::fprintf(stderr, "  reach probe: taps biased outward at their rail: left 0x%04x, right 0x%04x "
                 "(%d taps), unfinished 0x%04x\n", r.reach_l, r.reach_r,
                 __builtin_popcount(r.reach_l) + __builtin_popcount(r.reach_r), r.reach_und);
    for (int i = 0; i < kLanes; ++i) {
        const Codes& k = B.codes[i];
        std::fprintf(stderr, "  lane %2d: c %3d p %3d fl %3d fr %3d ld %2d t %2d vr %2d es %d cd %2d ft %d, "
                     "summing-node offset %+.2f mV, %ld errors in %ld bits\n",
                     i, k.c, k.p, k.fl, k.fr, k.ld, k.t, k.vr, k.es, k.cd, k.ft, B.sum_os[i],
                     r.check_errors[i], r.check_bits);
    }

    words_max = std::max(words_max, r.words);
    auto result = [&](const std::string& name, bool ok, const std::string& detail) {
        const bool listed = lc.listed.count({name, kidx}) > 0;
        if (listed && !ok) {
            std::fprintf(stderr, "MISS %s%s: %s (listed miss)\n", name.c_str(), at.c_str(), detail.c_str());
            ++misses;
        } else if (listed) {
            std::fprintf(stderr, "FAIL %s%s: %s; listed as a miss but met (the case's list is out of date)\n",
                         name.c_str(), at.c_str(), detail.c_str());
            ++failures;
        } else {
            std::fprintf(stderr, "%s %s%s: %s\n", ok ? "ok" : "FAIL", name.c_str(), at.c_str(), detail.c_str());
            if (!ok) ++failures;
        }
    };
    for (const auto& x : lc.expect) {
        if (x == "done") {
            result(x, r.done && live_err == 0,
                   std::string(r.done ? "DONE" : "not DONE") + ", " + std::to_string(live_err) +
                       " errors on the live lanes after it");
        } else if (x == "fail") {
            result(x, r.fail, r.fail ? "FAIL" : "no FAIL");
        } else if (x == "fext_reach") {
            result(x, r.fext_reach_seen, r.fext_reach_seen ? "raised" : "never raised");
        } else if (x == "no_fext_reach") {
            result(x, !r.fext_reach_seen, r.fext_reach_seen ? "raised" : "never raised");
        } else if (x == "timeout") {
            result(x, r.timeout_seen, r.timeout_seen ? "raised" : "never raised");
        } else if (x == "cd_step") {
            result(x, r.max_cd_step <= 1, "largest cd step " + std::to_string(r.max_cd_step) +
                                              " codes a word, " + std::to_string(r.cd_moves) + " moves");
        } else if (x == "cd_centre") {
            std::vector<int> mask;
            int ref = eye_centre_cd(B, lc.dead_lane, &mask);
            std::string m;
            for (int v : mask) m += v ? '1' : '0';
            const int cd = B.codes[0].cd;
            result(x, ref >= 0 && std::abs(cd - ref) <= 1,
                   "cd " + std::to_string(cd) + ", eye centre " + std::to_string(ref) + " (open codes " + m + ")");
        } else if (x == "c_band") {
            bool ok = true;
            std::string d;
            for (int i = 0; i < kLanes; ++i)
                if (live(i) && (B.codes[i].c < 12 || B.codes[i].c > 14)) {
                    ok = false;
                    d += " lane " + std::to_string(i) + " c " + std::to_string(B.codes[i].c);
                }
            result(x, ok, ok ? "every live lane's c in 12..14" : "outside 12..14:" + d);
        } else if (x == "t_settled") {
            // trace rows are every 64 words: LEVEL's last 128 rows are its last 8,192 words; a t
            // that walks one way to its place reverses 0 times, one that cycles many times
            long last = -1;
            for (size_t q = 0; q < r.trace.size() && q < r.t_hist.size(); ++q)
                if (r.trace[q].state == kStateLevel) last = static_cast<long>(q);
            if (last < 0) { result(x, false, "LEVEL never seen in the trace"); continue; }
            long first = std::max(0L, last - 127);
            int worst = 0, wl = 0;
            for (int i = 0; i < kLanes; ++i) {
                if (!live(i)) continue;
                int rev = 0, dir = 0;
                for (long q = first + 1; q <= last; ++q) {
                    int d = r.t_hist[q][i] - r.t_hist[q - 1][i];
                    if (d == 0) continue;
                    int sgn = d > 0 ? 1 : -1;
                    if (dir != 0 && sgn != dir) ++rev;
                    dir = sgn;
                }
                if (rev > worst) { worst = rev; wl = i; }
            }
            result(x, worst <= 1, "most reversals of t in LEVEL's last " + std::to_string((last - first) * 64) +
                                      " words: " + std::to_string(worst) + " (lane " + std::to_string(wl) + ")");
        } else if (x == "dead_flagged") {
            const int d = lc.dead_lane;
            bool flagged = (r.last.unlocked >> d) & 1u;
            bool taps0 = (d == 0 || r.max_fr[d - 1] == 0) && (d == kLanes - 1 || r.max_fl[d + 1] == 0);
            result(x, flagged && taps0 && live_err == 0 && !r.fext_reach_seen,
                   std::string("lane ") + std::to_string(d) + (flagged ? " flagged" : " not flagged") +
                       ", taps towards it " + (taps0 ? "held 0" : "moved") + ", " +
                       std::to_string(live_err) + " errors on the other lanes, fext_reach " +
                       (r.fext_reach_seen ? "raised" : "not raised"));
        } else if (x == "vr_nominal") {
            bool ok = true;
            std::string d;
            for (int i = 0; i < kLanes; ++i) {
                if (!live(i)) continue;
                int nom = nominal_vr(B, i);
                if (std::abs(B.codes[i].vr - nom) > 1) {
                    ok = false;
                    d += " lane " + std::to_string(i) + " vr " + std::to_string(B.codes[i].vr) +
                         " (nominal " + std::to_string(nom) + ")";
                }
            }
            result(x, ok, ok ? "every live lane's vr within one code of its nominal" : d);
        } else if (x == "vr_inside") {
            bool ok = true;
            std::string d;
            for (int i = 0; i < kLanes; ++i) {
                if (!live(i)) continue;
                if (B.codes[i].vr < 1 || B.codes[i].vr > 14) {
                    ok = false;
                    d += " lane " + std::to_string(i) + " vr " + std::to_string(B.codes[i].vr);
                }
            }
            result(x, ok, ok ? "every live lane's vr in 1..14" : "on a rail:" + d);
        } else if (x == "ft_best") {
            std::vector<Codes> lanes;
            std::vector<Surround> surs;
            for (int i = 0; i < kLanes; ++i)
                if (live(i)) { lanes.push_back(B.codes[i]); surs.push_back(B.surround(i)); }
            const int ft = B.codes[kVictim].ft;
            FtRefs frf = ft_refs_bundle(B.lm, lanes, surs);
            FtRefs frv = ft_refs(B.lm, B.codes[kVictim], B.surround(kVictim));
            const bool ok = ft == frf.best || frf.left_mv[ft] <= frf.left_mv[frf.best] + lc.ft_tol_mv;
            char d[500];
            std::snprintf(d, sizeof d,
                          "ft %d (bundle's best %d; FEXT left at the samples at each ft's best codes, "
                          "rms over the live lanes %.2f %.2f %.2f %.2f mV; the victim's %.2f %.2f %.2f "
                          "%.2f mV, best %d); tolerance %.2f mV",
                          ft, frf.best, frf.left_mv[0], frf.left_mv[1], frf.left_mv[2], frf.left_mv[3],
                          frv.left_mv[0], frv.left_mv[1], frv.left_mv[2], frv.left_mv[3], frv.best,
                          lc.ft_tol_mv);
            result(x, ok, d);
        } else if (x == "fext_best") {
            Surround s = B.surround(kVictim);
            const Codes& k = B.codes[kVictim];
            std::vector<double> rl, rr;
            int bl = best_sampled_code(B.lm, k, s, 0, 0, 127, &rl);
            int br = best_sampled_code(B.lm, k, s, 1, 0, 127, &rr);
            FextJudge jl = fext_judge(k.fl, bl, rl, lc.fext_tol_mv);
            FextJudge jr = fext_judge(k.fr, br, rr, lc.fext_tol_mv);
            bool ok = jl.ok && jr.ok;
            char d[400];
            std::snprintf(d, sizeof d,
                          "fl %d (best %d; FEXT left at the samples %.2f mV rms, %.2f at best, %.2f at 0; "
                          "judged by %s), fr %d (best %d; %.2f, %.2f, %.2f mV; judged by %s); tolerance %.2f mV",
                          k.fl, bl, rl[k.fl + 15], rl[bl + 15], rl[15], jl.decisive ? "code" : "rms left",
                          k.fr, br, rr[k.fr + 15], rr[br + 15], rr[15], jr.decisive ? "code" : "rms left",
                          lc.fext_tol_mv);
            result(x, ok, d);
        }
    }
    }  // skews
    std::printf("case = %s\n", lc.name.c_str());
    std::printf("case_checks = %zu\n", lc.expect.size() * skews.size());
    std::printf("case_failures = %d\n", failures);
    std::printf("case_misses = %d\n", misses);
    std::printf("case_words = %ld\n", words_max);
    return 0;
}

}  // namespace gw
