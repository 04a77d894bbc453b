// gwafir_model: the bit-by-bit model of the 16-lane bundle around the Verilated gwafir_ctrl
// (architecture sect. 5). Sub-commands:
//   train --params P --codes-out F [--trace F] [--eyes F] [--seed N]
//         [--perturb-noise-uv X] [--perturb-dc-uv Y] [--perturb-seed M]
//       trains the bundle at neighbour skew 0, sweeps the skew in 1/16 UI with the FEXT taps at 0,
//       trains again at the worst skew, and prints the `model` bench's figures as `name = value`;
//       writes the victim lane's (lane 7) trained codes at the worst skew to F. N draws the
//       slicers' offsets (1; another N is another die). With X or Y (uV rms, and M, both or
//       neither), the parameter file is perturbed first (perturb.hpp: X on every response
//       sample, Y on every DC level and response baseline), the study of doc/training_spread.md.
//   perturb --params P --out F [--perturb-noise-uv X] [--perturb-dc-uv Y] --perturb-seed M
//       writes the parameter file as `train` perturbs it (perturb.hpp), for the other sub-commands.
//   eye --params P --codes F --bits N [--phases 0,42,85] [--first N] [--sum-os-mv X]
//       the summing-node eye of one lane on given codes and skews (the lane bench's bits); X, the
//       lane's summing-node DC offset (mV, DR30; 0), moves the margin about the threshold.
//   logic --case F
//       one case of the logic bench (tests/cases/logic/).
//   fext --params P [--c C]
//       the FEXT tap's reach, lag and the FEXT it leaves (xtalk.hpp), at cursor code C (15): at
//       ft = 2 (the reset value) as fext_*_l / _r, and at each ft as fext_*_l_ftN / _r_ftN.
//   sweep --params P --codes F
//       the victim's eye height at each 1/16-UI skew of its neighbours, FEXT taps at 0; the worst.
//   refs --params P --codes F [--fext-tol-mv X] [--sum-os-mv Y]
//       the logic bench's references on given codes (every lane): eye-centre cd, nominal vr, best
//       FEXT codes at the sampling phase, the FEXT left at the codes' fl, fr; with X, the logic
//       bench's fext_best judgement of fl, fr (logic_case.hpp); the victim's slicer margin at the
//       codes' cd and the most over every cd (margin_at_cd_mv, best_margin_mv, best_margin_cd); at each ft the FEXT left at the
//       samples at the best codes (both sides, rms), and the ft of the least (best_ft); the same
//       over the bundle (every lane on the codes with its own neighbours; best_ft_bundle). Y sets
//       the victim's summing-node DC offset (mV, DR30; 0, as bundle.hpp holds it), which moves its
//       nominal vr.
//   ber --params P --codes F [--seed N] [--noise-mv 2] [--jitter-ps 8]
//       the statistical eye's error rate on given codes (ber.hpp), an estimate.
//   offsets --params P [--seed N]
//       the bundle's drawn offsets for seed N (1): each lane's summing-node DC offset
//       (sum_os_mv_I, DR30; the victim's 0, bundle.hpp) and its three slicers' (slicer_os_mv_I_even,
//       _odd, _err), mV.
// Every fault in the input is an error on stderr with exit status 1; nothing is printed as a
// figure unless all was read and run.
#include "ber.hpp"
#include "bundle.hpp"
#include "codes.hpp"
#include "ctrl.hpp"
#include "eye.hpp"
#include "logic_case.hpp"
#include "params.hpp"
#include "perturb.hpp"
#include "responses.hpp"
#include "training.hpp"
#include "xtalk.hpp"

#include <algorithm>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

namespace gw {

// --- command line: --name value pairs, each given once, only the names the sub-command takes
struct Opts {
    std::map<std::string, std::string> v;
    Opts(int argc, char** argv, int first, const std::set<std::string>& names) {
        for (int i = first; i < argc; ++i) {
            std::string a = argv[i];
            if (a.rfind("--", 0) != 0) throw Error("unexpected argument '" + a + "'");
            std::string n = a.substr(2);
            if (!names.count(n)) throw Error("unknown option '" + a + "'");
            if (i + 1 >= argc) throw Error("option '" + a + "' needs a value");
            if (v.count(n)) throw Error("option '" + a + "' given twice");
            v[n] = argv[++i];
        }
    }
    bool has(const std::string& n) const { return v.count(n) > 0; }
    std::string str(const std::string& n) const {
        auto it = v.find(n);
        if (it == v.end()) throw Error("missing option --" + n);
        return it->second;
    }
    long integer(const std::string& n, long def, long lo, long hi) const {
        if (!has(n)) return def;
        const std::string& s = v.at(n);
        char* end = nullptr;
        long x = std::strtol(s.c_str(), &end, 10);
        if (s.empty() || *end != '\0' || x < lo || x > hi)
            throw Error("--" + n + " must be a whole number in " + std::to_string(lo) + ".." +
                        std::to_string(hi) + ", got '" + s + "'");
        return x;
    }
};

void figure(const char* name, double v, const char* fmt = "%.4g") {
    std::printf("%s = ", name);
    std::printf(fmt, v);
    std::printf("\n");
}

// --- the codes file (victim lane's trained codes, read by benches/lane.sh)
struct CodesFile {
    Codes k;
    double skew_l_ui = 0, skew_r_ui = 0;
};

void write_codes(const std::string& path, const Codes& k, double skew_ui, double eye_mv, long bits,
                 const std::string& corner, const std::string& how) {
    std::ofstream f(path);
    if (!f) throw Error(path + ": cannot write the codes file");
    f << "# victim lane's trained codes (lane 7 of the model's bundle, corner " << corner
      << "), written by build/model/gwafir_model train\n# training: " << how << "\n";
    f << "c = " << k.c << "\np = " << k.p << "\nfl = " << k.fl << "\nfr = " << k.fr
      << "\nld = " << k.ld << "\ncd = " << k.cd << "\nft = " << k.ft << "\nt = " << k.t
      << "\nvr = " << k.vr << "\nes = " << k.es << "\n";
    char buf[64];
    std::snprintf(buf, sizeof buf, "%.6g", skew_ui);
    f << "skew_l_ui = " << buf << "\nskew_r_ui = " << buf << "\n";
    std::snprintf(buf, sizeof buf, "%.2f", eye_mv);
    f << "model_eye_mv = " << buf << "\nmodel_bits = " << bits << "\n";
    if (!f) throw Error(path + ": write failed");
}

CodesFile read_codes(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error(path + ": cannot open the codes file");
    const std::set<std::string> need = {"c", "p", "fl", "fr", "ld", "cd", "ft", "t", "vr", "es",
                                        "skew_l_ui", "skew_r_ui"};
    const std::set<std::string> opt = {"model_eye_mv", "model_bits"};
    std::map<std::string, double> v;
    std::string line;
    int ln = 0;
    while (std::getline(in, line)) {
        ++ln;
        size_t h = line.find('#');
        if (h != std::string::npos) line.erase(h);
        std::string s = detail::trim(line);
        if (s.empty()) continue;
        size_t eq = s.find('=');
        const std::string where = path + ":" + std::to_string(ln) + ": ";
        if (eq == std::string::npos) throw Error(where + "not a `key = value` line");
        std::string key = detail::trim(s.substr(0, eq)), val = detail::trim(s.substr(eq + 1));
        if (!need.count(key) && !opt.count(key)) throw Error(where + "unknown key '" + key + "'");
        if (v.count(key)) throw Error(where + "key '" + key + "' repeated");
        double x;
        if (!detail::parse_number(val, x)) throw Error(where + "key '" + key + "': '" + val + "' is not a number");
        v[key] = x;
    }
    for (const auto& k : need)
        if (!v.count(k)) throw Error(path + ": missing key '" + k + "'");
    auto whole = [&](const char* k) {
        double x = v.at(k);
        if (x != std::floor(x)) throw Error(path + ": key '" + std::string(k) + "' must be a whole number");
        return static_cast<int>(x);
    };
    CodesFile cf;
    cf.k.c = whole("c"); cf.k.p = whole("p"); cf.k.fl = whole("fl"); cf.k.fr = whole("fr");
    cf.k.ld = whole("ld"); cf.k.cd = whole("cd"); cf.k.t = whole("t"); cf.k.vr = whole("vr");
    cf.k.es = whole("es");
    cf.k.ft = whole("ft");
    check_codes(cf.k);
    cf.skew_l_ui = v.at("skew_l_ui");
    cf.skew_r_ui = v.at("skew_r_ui");
    return cf;
}

// --- eyes of the victim: quiet (neighbours held at '0'), switching with the given codes
struct VictimView {
    Tx v, l, r;
    Surround sur;
    VictimView(double s_l_ps, double s_r_ps, int pv = 0, int pl = 42, int pr = 85) {
        v.phase = pv;
        l.phase = pl;
        r.phase = pr;
        sur.left = &l;
        sur.right = &r;
        sur.s_l = s_l_ps;
        sur.s_r = s_r_ps;
    }
    VictimView(const VictimView&) = delete;
    void quiet() { l.stuck = 0; r.stuck = 0; }
};

// eye traces over 2 UI about the eye's centre, one block a bit, for doc/plots/xtalk_eye.gp
void write_traces(std::FILE* f, const LaneModel& lm, const Codes& k, const Surround& sur,
                  const Tx& v, double centre, const char* label) {
    const double T = lm.tab->P.ui_ps, dt = lm.tab->P.dt_ps;
    const long nt = static_cast<long>(std::llround(2 * T / dt)) + 1;
    std::vector<std::vector<double>> y(127, std::vector<double>(static_cast<size_t>(nt)));
    for (long i = 0; i < nt; ++i) {
        double th = centre - T + static_cast<double>(i) * dt;
        Taps tp = lm.taps(k, sur, th);
        for (long n = 0; n < 127; ++n) y[n][i] = LaneModel::y(tp, n, v, sur);
    }
    std::fprintf(f, "# %s: time (ps, 0 = eye centre), summing node (mV, differential); one block a bit\n", label);
    for (long n = 0; n < 127; ++n) {
        for (long i = 0; i < nt; ++i)
            std::fprintf(f, "%.1f %.3f\n", -T + static_cast<double>(i) * dt, y[n][i]);
        std::fprintf(f, "\n");
    }
    std::fprintf(f, "\n");
}

// --sum-os-mv X: a lane's summing-node DC offset in mV (DR30), within +/-500; 0 when not given
double sum_os_opt(const Opts& o) {
    if (!o.has("sum-os-mv")) return 0.0;
    double x;
    if (!detail::parse_number(o.str("sum-os-mv"), x) || !(std::fabs(x) <= 500))
        throw Error("--sum-os-mv must be a number of mV within +/-500, got '" + o.str("sum-os-mv") + "'");
    return x;
}

int cmd_eye(int argc, char** argv) {
    Opts o(argc, argv, 2, {"params", "codes", "bits", "phases", "first", "sum-os-mv"});
    Params P = read_params(o.str("params"));
    CodesFile cf = read_codes(o.str("codes"));
    long bits = o.integer("bits", -1, 127, 1000000);
    if (bits < 0) throw Error("missing option --bits");
    long first = o.integer("first", 0, 0, 1000000000);
    int ph[3] = {0, 42, 85};
    if (o.has("phases")) {
        std::string s = o.str("phases");
        for (char& ch : s) if (ch == ',') ch = ' ';
        std::istringstream ss(s);
        std::string tok;
        int n = 0;
        while (ss >> tok) {
            char* end = nullptr;
            long x = std::strtol(tok.c_str(), &end, 10);
            if (*end != '\0' || x < 0 || x > 126 || n >= 3)
                throw Error("--phases takes three PRBS7 phases 0..126: victim,left,right");
            ph[n++] = static_cast<int>(x);
        }
        if (n != 3) throw Error("--phases takes three PRBS7 phases 0..126: victim,left,right");
    }
    Responses R = responses_25mm(P);
    Tables tab(P);
    LaneModel lm{&R, &tab};
    VictimView vv(cf.skew_l_ui * P.ui_ps, cf.skew_r_ui * P.ui_ps, ph[0], ph[1], ph[2]);
    vv.sur.sum_os_mv = sum_os_opt(o);
    Eye e = eye(lm, cf.k, vv.sur, vv.v, first, bits);
    double m = slicer_margin(lm, cf.k, vv.sur, vv.v, first, bits);
    figure("model_eye_mv", e.height_mv, "%.2f");
    figure("model_eye_width_ui", e.width_ui, "%.3f");
    figure("model_margin_mv", m, "%.2f");
    figure("model_bits", static_cast<double>(bits), "%.0f");
    return 0;
}

// the FEXT tap's reach, lag and rms left (xtalk.hpp, side_fext) at FEXT trim ft, both sides:
// fext_reach_l_ftN, fext_lag_ps_l_ftN, fext_left_pct_l_ftN (and _r_)
void print_side_fext_ft(const Responses& R, const Params& P, const Tables& tab, int c, int ft) {
    SideFext l = side_fext(R.xl, R.fl(ft), P.g_fl, tab.g_c(c), P.dt_ps, P.ui_ps);
    SideFext r = side_fext(R.xr, R.fr(ft), P.g_fr, tab.g_c(c), P.dt_ps, P.ui_ps);
    char nm[64];
    const SideFext* sd[2] = {&l, &r};
    const char* side[2] = {"l", "r"};
    for (int q = 0; q < 2; ++q) {
        std::snprintf(nm, sizeof nm, "fext_reach_%s_ft%d", side[q], ft);
        figure(nm, sd[q]->reach, "%.3f");
        std::snprintf(nm, sizeof nm, "fext_lag_ps_%s_ft%d", side[q], ft);
        figure(nm, sd[q]->lag_ps, "%.1f");
        std::snprintf(nm, sizeof nm, "fext_left_pct_%s_ft%d", side[q], ft);
        figure(nm, sd[q]->left_pct, "%.1f");
    }
}

// The two sides in one line each for a row: the worse of the FEXT left after the best code and
// the smaller of the reaches (a row judges the lane by its weaker side).
void print_fext_worst(const SideFext& l, const SideFext& r) {
    figure("fext_left_pct", std::max(l.left_pct, r.left_pct), "%.2f");
    figure("fext_reach", std::min(l.reach, r.reach), "%.3f");
}

// the perturbation's options of `train` (perturb.hpp): an rms in uV, >= 0 and at most 1 mV (a
// figure beyond that is not the simulator's tolerance but a typing slip of mV), and its seed;
// a seed without an rms, or an rms without a seed, is an error
Perturb perturb_opts(const Opts& o) {
    Perturb q;
    auto rms = [&](const char* n, double& x) {
        if (!o.has(n)) return;
        if (!detail::parse_number(o.str(n), x) || !(x >= 0 && x <= 1000))
            throw Error(std::string("--") + n + " must be a number of uV in 0..1000, got '" + o.str(n) + "'");
    };
    rms("perturb-noise-uv", q.noise_uv);
    rms("perturb-dc-uv", q.dc_uv);
    const bool asked = o.has("perturb-noise-uv") || o.has("perturb-dc-uv");
    if (asked && !o.has("perturb-seed"))
        throw Error("--perturb-noise-uv / --perturb-dc-uv need --perturb-seed (the draws are seeded)");
    if (!asked && o.has("perturb-seed"))
        throw Error("--perturb-seed without --perturb-noise-uv or --perturb-dc-uv: nothing to draw");
    q.seed = static_cast<uint32_t>(o.integer("perturb-seed", 0, 0, 2147483647));
    return q;
}

std::string perturb_text(const Perturb& q) {
    char b[160];
    std::snprintf(b, sizeof b, "%.6g uV rms on every response sample, %.6g uV rms on every DC level "
                  "and response baseline, perturbation seed %u", q.noise_uv, q.dc_uv, q.seed);
    return b;
}

// the summing-node offsets a training draws (DR30), on stderr: a file without sum_sigma_mv draws
// none, and the model says so
void note_sum_os(const Params& P, uint32_t seed) {
    if (!P.has_sum_sigma) {
        std::fprintf(stderr, "model: the parameter file gives no sum_sigma_mv: no summing-node "
                             "offsets are drawn (DR30)\n");
        return;
    }
    const auto os = Bundle::draw_sum_os(P.sum_sigma_mv, seed);
    std::fprintf(stderr, "model: summing-node offsets drawn (sigma %.3g mV, seed %u), lanes 0..15:",
                 P.sum_sigma_mv, seed);
    for (double x : os) std::fprintf(stderr, " %.2f", x);
    std::fprintf(stderr, " mV (the victim, lane %d, at 0)\n", kVictim);
}

int cmd_train(int argc, char** argv) {
    Opts o(argc, argv, 2, {"params", "codes-out", "trace", "eyes", "seed", "perturb-noise-uv",
                           "perturb-dc-uv", "perturb-seed"});
    Params P = read_params(o.str("params"));
    const std::string codes_out = o.str("codes-out");
    const uint32_t seed = static_cast<uint32_t>(o.integer("seed", 1, 0, 2147483647));
    const Perturb pq = perturb_opts(o);
    apply_perturb(P, pq);
    const double T = P.ui_ps;
    if (!P.has_tx_delay)
        std::fprintf(stderr, "model: the parameter file gives no TX delays (tx_delay_v_ps, "
                             "tx_delay_n_ps): skews are taken between the TX sources, not the pads\n");
    note_sum_os(P, seed);
    Responses R = responses_25mm(P);
    Tables tab(P);
    LaneModel lm{&R, &tab};
    TrainOptions topt;

    // 1. training at skew 0
    Bundle B0(P, R, seed);
    B0.set_skew(0);
    TrainResult r0;
    {
        Ctrl ctrl;
        r0 = run_training(B0, ctrl, topt);
    }
    auto report_run = [&](const char* what, const TrainResult& r) {
        long errs = 0;
        for (long x : r.check_errors) errs += x;
        std::fprintf(stderr, "model: training at %s: %s after %ld words (state %d, unlocked 0x%04x%s%s%s), "
                     "%ld errors in %ld bits a lane on the final codes\n",
                     what, r.done ? "DONE" : r.fail ? "FAIL" : "neither DONE nor FAIL", r.words,
                     r.last.state, r.last.unlocked, r.last.fext_reach ? ", fext_reach" : "",
                     r.last.no_eye ? ", no_eye" : "", r.last.timeout ? ", timeout" : "", errs,
                     r.check_bits);
        return errs;
    };
    long err0 = report_run("skew 0", r0);
    Codes k0 = B0.codes[kVictim];

    // 2. the worst skew: 1/16-UI sweep, victim on its skew-0 codes with the FEXT taps at 0
    SkewSweep sw = worst_skew(lm, k0, 0, 127);
    const double worst_s = sw.worst_s_ps;
    std::fprintf(stderr, "model: skew sweep on the victim's skew-0 codes (c %d p %d ld %d cd %d t %d vr %d), "
                         "FEXT taps 0, eye height:", k0.c, k0.p, k0.ld, k0.cd, k0.t, k0.vr);
    for (size_t q = 0; q < sw.s_ps.size(); ++q) std::fprintf(stderr, " %zu/16 %.1f", q, sw.height_mv[q]);
    std::fprintf(stderr, " mV\n");

    // 3. training at the worst skew
    Bundle B1(P, R, seed);
    B1.set_skew(worst_s);
    TrainResult r1;
    {
        Ctrl ctrl;
        r1 = run_training(B1, ctrl, topt);
    }
    long err1 = report_run("the worst skew", r1);
    Codes k1 = B1.codes[kVictim];

    const bool ok0 = r0.done && err0 == 0, ok1 = r1.done && err1 == 0;

    // 4. eyes at the worst skew: quiet, uncancelled, cancelled (the victim's summing-node offset,
    // 0 by bundle.hpp's rule, as the bundle holds it)
    VictimView vs(worst_s, worst_s);
    vs.sur.sum_os_mv = B1.sum_os[kVictim];
    Codes ku = k1;
    ku.fl = 0;
    ku.fr = 0;
    Eye e_can = eye(lm, k1, vs.sur, vs.v, 0, 127);
    Eye e_unc = eye(lm, ku, vs.sur, vs.v, 0, 127);
    VictimView vq(worst_s, worst_s);
    vq.sur.sum_os_mv = B1.sum_os[kVictim];
    vq.quiet();
    Eye e_q = eye(lm, k1, vq.sur, vq.v, 0, 127);
    double margin = slicer_margin(lm, k1, vs.sur, vs.v, 0, 127);

    // 5. the canceller's reach, lag and what it leaves (DR23); the best codes at the sampling phase
    SideFext fl = side_fext(R.xl, R.fl(k1.ft), P.g_fl, tab.g_c(k1.c), P.dt_ps, T);
    SideFext fr = side_fext(R.xr, R.fr(k1.ft), P.g_fr, tab.g_c(k1.c), P.dt_ps, T);
    int best_l = best_sampled_code(lm, k1, vs.sur, 0, 0, 127);
    int best_r = best_sampled_code(lm, k1, vs.sur, 1, 0, 127);

    // 6. codes file on the worst skew's training, eye over the lane bench's bits (127)
    write_codes(codes_out, k1, worst_s / T, e_can.height_mv, 127, P.corner,
                (r1.done ? "DONE after " + std::to_string(r1.words) + " words"
                         : std::string(r1.fail ? "FAIL" : "stopped") + " after " + std::to_string(r1.words) +
                               " words: these are the codes it ended on, not trained ones") +
                    (seed != 1 ? "; slicer offsets drawn with seed " + std::to_string(seed) : "") +
                    (pq.any() ? "; on a perturbed parameter file (" + perturb_text(pq) + "), not the characterised one" : ""));

    if (o.has("trace")) {
        std::FILE* f = std::fopen(o.str("trace").c_str(), "w");
        if (!f) throw Error(o.str("trace") + ": cannot write");
        std::fprintf(f, "# training trace of the victim lane (lane 7), corner %s, skew %.4g UI, model;"
                        " written by gwafir_model train\n# word c p fl fr ld cd t vr es state\n",
                     P.corner.c_str(), worst_s / T);
        for (const auto& tr : r1.trace)
            std::fprintf(f, "%ld %d %d %d %d %d %d %d %d %d %d\n", tr.word, tr.k.c, tr.k.p, tr.k.fl,
                         tr.k.fr, tr.k.ld, tr.k.cd, tr.k.t, tr.k.vr, tr.k.es, tr.state);
        std::fclose(f);
    }
    if (o.has("eyes")) {
        std::FILE* f = std::fopen(o.str("eyes").c_str(), "w");
        if (!f) throw Error(o.str("eyes") + ": cannot write");
        std::fprintf(f, "# victim lane's eyes at the worst skew (%.4g UI), corner %s, 127 PRBS7 bits, "
                        "model; written by gwafir_model train\n# index 0 quiet, 1 uncancelled, 2 cancelled\n",
                     worst_s / T, P.corner.c_str());
        write_traces(f, lm, k1, vq.sur, vq.v, e_q.centre_ps, "quiet neighbours");
        write_traces(f, lm, ku, vs.sur, vs.v, e_unc.centre_ps, "switching, FEXT taps 0");
        write_traces(f, lm, k1, vs.sur, vs.v, e_can.centre_ps, "switching, trained taps");
        std::fclose(f);
    }

    // 7. stretch rows
    Bundle Bv(P, R, seed);  // the victim's drawn slicer offsets
    double lber = log10_ber(lm, k1, vs.sur, vs.v, Bv.sl[kVictim], 2.0, 8.0);

    // --- figures
    if (pq.any()) {
        figure("perturb_noise_uv", pq.noise_uv, "%.6g");
        figure("perturb_dc_uv", pq.dc_uv, "%.6g");
        figure("perturb_seed", pq.seed, "%.0f");
    }
    if (ok0 && ok1) figure("train_words", static_cast<double>(std::max(r0.words, r1.words)), "%.0f");
    else
        std::fprintf(stderr, "model: train_words not printed: training did not end DONE with "
                             "error-free PRBS on all 16 lanes at %s\n",
                     !ok0 ? "skew 0" : "the worst skew");
    // words run from reset to DONE, FAIL or the cap, whichever came first (train_words above is the
    // row's figure, printed only for a DONE with every lane error-free)
    figure("words_run_skew0", static_cast<double>(r0.words), "%.0f");
    figure("words_run_worst", static_cast<double>(r1.words), "%.0f");
    figure("train_done", (r0.done && r1.done) ? 1 : 0, "%.0f");
    figure("train_check_errors", static_cast<double>(err0 + err1), "%.0f");
    figure("train_check_bits", static_cast<double>(r0.check_bits * kLanes * 2), "%.0f");
    figure("worst_skew_ui", worst_s / T, "%.4f");
    figure("quiet_eye_mv", e_q.height_mv, "%.2f");
    figure("uncancelled_eye_mv", e_unc.height_mv, "%.2f");
    figure("cancelled_eye_mv", e_can.height_mv, "%.2f");
    figure("quiet_eye_width_ui", e_q.width_ui, "%.3f");
    figure("uncancelled_eye_width_ui", e_unc.width_ui, "%.3f");
    figure("cancelled_eye_width_ui", e_can.width_ui, "%.3f");
    // the cancelled eye needs trained taps: the crosstalk share only on a training that ended
    // DONE with every lane error-free
    if (!ok1)
        std::fprintf(stderr, "model: xtalk_eye_pct and log10_ber not printed: the training at the "
                             "worst skew did not end DONE error-free, so there are no trained taps\n");
    else if (e_q.height_mv <= 0)
        std::fprintf(stderr, "model: xtalk_eye_pct not printed: the quiet eye is closed (%.2f mV)\n",
                     e_q.height_mv);
    else {
        figure("xtalk_eye_pct", 100.0 * e_can.height_mv / e_q.height_mv, "%.2f");
        figure("uncancelled_xtalk_eye_pct", 100.0 * e_unc.height_mv / e_q.height_mv, "%.2f");
    }
    figure("model_margin_mv", margin, "%.2f");
    figure("model_bits", 127, "%.0f");
    figure("fext_reach_l", fl.reach, "%.3f");
    figure("fext_reach_r", fr.reach, "%.3f");
    figure("fext_lag_ps_l", fl.lag_ps, "%.1f");
    figure("fext_lag_ps_r", fr.lag_ps, "%.1f");
    figure("fext_rms_mv_l", fl.rms_mv, "%.3f");
    figure("fext_rms_mv_r", fr.rms_mv, "%.3f");
    figure("fext_left_pct_l", fl.left_pct, "%.1f");
    figure("fext_left_pct_r", fr.left_pct, "%.1f");
    print_fext_worst(fl, fr);      // at the trained ft (k1.ft)
    figure("fext_best_rms_code_l", fl.best_rms, "%.0f");
    figure("fext_best_rms_code_r", fr.best_rms, "%.0f");
    figure("fext_best_sampled_code_l", best_l, "%.0f");
    figure("fext_best_sampled_code_r", best_r, "%.0f");
    // the same at each ft (the trained one above), on the trained cursor code
    for (int f = 0; f < Params::kFt; ++f) print_side_fext_ft(R, P, tab, k1.c, f);
    figure("ft", k1.ft, "%.0f");
    figure("victim_c", k1.c, "%.0f");
    figure("victim_p", k1.p, "%.0f");
    figure("victim_fl", k1.fl, "%.0f");
    figure("victim_fr", k1.fr, "%.0f");
    figure("victim_ld", k1.ld, "%.0f");
    figure("victim_cd", k1.cd, "%.0f");
    figure("victim_ft", k1.ft, "%.0f");
    figure("victim_t", k1.t, "%.0f");
    figure("victim_vr", k1.vr, "%.0f");
    if (ok1) figure("log10_ber", lber, "%.2f");  // an estimate: 2 mV rms noise, 8 ps rms jitter (ber.hpp)
    else figure("untrained_log10_ber", lber, "%.2f");
    if (!P.has_50mm)
        std::fprintf(stderr, "model: errors_50mm not printed: the parameter file has no 50 mm "
                             "responses (s50_*)\n");
    else {
        Responses R50 = responses_50mm(P);
        Bundle B5(P, R50, seed);
        B5.set_skew(worst_s);
        Ctrl ctrl;
        TrainResult r5 = run_training(B5, ctrl, topt);
        long e5 = 0;
        for (long x : r5.check_errors) e5 += x;
        std::fprintf(stderr, "model: 50 mm: %s after %ld words\n", r5.done ? "DONE" : "not DONE", r5.words);
        figure("errors_50mm", static_cast<double>(e5), "%.0f");
        figure("bits_50mm", static_cast<double>(r5.check_bits * kLanes), "%.0f");
    }
    return 0;
}

int cmd_offsets(int argc, char** argv) {
    Opts o(argc, argv, 2, {"params", "seed"});
    Params P = read_params(o.str("params"));
    const uint32_t seed = static_cast<uint32_t>(o.integer("seed", 1, 0, 2147483647));
    if (!P.has_sum_sigma)
        throw Error(P.path + ": no sum_sigma_mv: the parameter file draws no summing-node offsets");
    Responses R = responses_25mm(P);
    Bundle B(P, R, seed);
    char nm[64];
    for (int i = 0; i < kLanes; ++i) {
        std::snprintf(nm, sizeof nm, "sum_os_mv_%d", i);
        figure(nm, B.sum_os[i], "%.6f");
    }
    for (int i = 0; i < kLanes; ++i) {
        std::snprintf(nm, sizeof nm, "slicer_os_mv_%d_even", i);
        figure(nm, B.sl[i].os_even, "%.6f");
        std::snprintf(nm, sizeof nm, "slicer_os_mv_%d_odd", i);
        figure(nm, B.sl[i].os_odd, "%.6f");
        std::snprintf(nm, sizeof nm, "slicer_os_mv_%d_err", i);
        figure(nm, B.sl[i].os_err, "%.6f");
    }
    return 0;
}

int cmd_perturb(int argc, char** argv) {
    Opts o(argc, argv, 2, {"params", "out", "perturb-noise-uv", "perturb-dc-uv", "perturb-seed"});
    Params P = read_params(o.str("params"));
    const std::string out = o.str("out");
    const Perturb pq = perturb_opts(o);
    if (!pq.any()) throw Error("perturb: give --perturb-noise-uv or --perturb-dc-uv above 0");
    apply_perturb(P, pq);
    write_params(P, out, {"gwafir model parameters, corner " + P.corner + ": " + P.path +
                              " perturbed by build/model/gwafir_model perturb (model/perturb.hpp): " +
                              perturb_text(pq) + "; not a characterised file"});
    figure("perturb_noise_uv", pq.noise_uv, "%.6g");
    figure("perturb_dc_uv", pq.dc_uv, "%.6g");
    figure("perturb_seed", pq.seed, "%.0f");
    return 0;
}

int cmd_sweep(int argc, char** argv) {
    Opts o(argc, argv, 2, {"params", "codes"});
    Params P = read_params(o.str("params"));
    CodesFile cf = read_codes(o.str("codes"));
    Responses R = responses_25mm(P);
    Tables tab(P);
    LaneModel lm{&R, &tab};
    SkewSweep sw = worst_skew(lm, cf.k, 0, 127);
    for (size_t q = 0; q < sw.s_ps.size(); ++q)
        std::printf("eye_mv_skew_%zu = %.2f\n", q, sw.height_mv[q]);
    figure("worst_skew_ui", sw.worst_s_ps / P.ui_ps, "%.4f");
    return 0;
}

// the references the logic bench's checks hold the logic to (logic_case.hpp), every lane of the
// bundle on the given codes and skew: the eye's centre cd, lane 7's nominal vr and best FEXT codes
int cmd_refs(int argc, char** argv) {
    Opts o(argc, argv, 2, {"params", "codes", "fext-tol-mv", "sum-os-mv"});
    double tol = -1;
    if (o.has("fext-tol-mv")) {
        if (!detail::parse_number(o.str("fext-tol-mv"), tol) || !(tol > 0))
            throw Error("--fext-tol-mv must be a number > 0, got '" + o.str("fext-tol-mv") + "'");
    }
    Params P = read_params(o.str("params"));
    CodesFile cf = read_codes(o.str("codes"));
    if (cf.skew_l_ui != cf.skew_r_ui)
        throw Error("refs: the bundle has one skew: skew_l_ui and skew_r_ui must be equal");
    Responses R = responses_25mm(P);
    Bundle B(P, R, 1);
    B.set_skew(cf.skew_l_ui * P.ui_ps);
    for (auto& k : B.codes) k = cf.k;
    B.set_sum_os(kVictim, sum_os_opt(o));
    std::vector<int> mask;
    int centre = eye_centre_cd(B, -1, &mask);
    std::string m;
    for (int v : mask) m += v ? '1' : '0';
    std::fprintf(stderr, "refs: open cd codes %s\n", m.c_str());
    Surround s = B.surround(kVictim);
    figure("eye_centre_cd", centre, "%.0f");
    // the victim's slicer margin (eye.hpp, slicer_margin: its data slicers at their sampling
    // instants, the smaller side) at each cd with its other codes held: at the codes' cd, and the
    // most over cd = 0..31 (the lowest such cd on a tie); their difference is what the clock
    // search's choice costs the margin on these codes
    {
        double m_at = 0, m_best = -1e300;
        int cd_best = 0;
        for (int cd = 0; cd < 32; ++cd) {
            Codes k = cf.k;
            k.cd = cd;
            const double m = slicer_margin(B.lm, k, s, B.tx[kVictim], 0, 127);
            if (cd == cf.k.cd) m_at = m;
            if (m > m_best + 1e-9) { m_best = m; cd_best = cd; }
        }
        figure("margin_at_cd_mv", m_at, "%.2f");
        figure("best_margin_mv", m_best, "%.2f");
        figure("best_margin_cd", cd_best, "%.0f");
    }
    figure("nominal_vr", nominal_vr(B, kVictim), "%.0f");
    std::vector<double> rl, rr;
    const int bl = best_sampled_code(B.lm, cf.k, s, 0, 0, 127, &rl);
    const int br = best_sampled_code(B.lm, cf.k, s, 1, 0, 127, &rr);
    figure("best_sampled_code_l", bl, "%.0f");
    figure("best_sampled_code_r", br, "%.0f");
    // the FEXT left at the samples (mV rms) at the codes' fl, fr, and the logic bench's
    // fext_best judgement of them with the tolerance given (logic_case.hpp, fext_judge)
    figure("fext_left_mv_l", rl[static_cast<size_t>(cf.k.fl + 15)], "%.4f");
    figure("fext_left_mv_r", rr[static_cast<size_t>(cf.k.fr + 15)], "%.4f");
    // at each ft: the FEXT left at the samples with both taps at their best codes there
    FtRefs frf = ft_refs(B.lm, cf.k, s);
    for (int f = 0; f < Params::kFt; ++f) {
        char nm[64];
        std::snprintf(nm, sizeof nm, "ft%d_fext_left_mv", f);
        figure(nm, frf.left_mv[f], "%.4f");
    }
    figure("best_ft", frf.best, "%.0f");
    // the bundle's (ft is shared): every lane on these codes with its own neighbours
    std::vector<Codes> lanes;
    std::vector<Surround> surs;
    for (int i = 0; i < kLanes; ++i) { lanes.push_back(cf.k); surs.push_back(B.surround(i)); }
    FtRefs frb = ft_refs_bundle(B.lm, lanes, surs);
    for (int f = 0; f < Params::kFt; ++f) {
        char nm[64];
        std::snprintf(nm, sizeof nm, "ft%d_bundle_fext_left_mv", f);
        figure(nm, frb.left_mv[f], "%.4f");
    }
    figure("best_ft_bundle", frb.best, "%.0f");
    // the victim's eye at the codes' skew at each ft, both taps at their best codes there and the
    // other codes as given: what each ft costs the eye with the rest of the training held
    int best_eye = 0;
    double eyes[Params::kFt];
    for (int f = 0; f < Params::kFt; ++f) {
        Codes k = cf.k;
        k.ft = f;
        k.fl = best_sampled_code(B.lm, k, s, 0, 0, 127);
        k.fr = best_sampled_code(B.lm, k, s, 1, 0, 127);
        eyes[f] = eye(B.lm, k, s, B.tx[kVictim], 0, 127).height_mv;
        if (eyes[f] > eyes[best_eye] + 1e-9) best_eye = f;
        char nm[64];
        std::snprintf(nm, sizeof nm, "ft%d_eye_mv", f);
        figure(nm, eyes[f], "%.2f");
    }
    figure("best_ft_eye", best_eye, "%.0f");
    if (tol > 0) {
        FextJudge jl = fext_judge(cf.k.fl, bl, rl, tol), jr = fext_judge(cf.k.fr, br, rr, tol);
        figure("fext_decisive_l", jl.decisive, "%.0f");
        figure("fext_best_ok_l", jl.ok, "%.0f");
        figure("fext_decisive_r", jr.decisive, "%.0f");
        figure("fext_best_ok_r", jr.ok, "%.0f");
    }
    return 0;
}

int cmd_fext(int argc, char** argv) {
    Opts o(argc, argv, 2, {"params", "c"});
    Params P = read_params(o.str("params"));
    const int c = static_cast<int>(o.integer("c", 15, -15, 15));
    Responses R = responses_25mm(P);
    Tables tab(P);
    const int ft0 = Codes{}.ft;   // the reset value
    SideFext fl = side_fext(R.xl, R.fl(ft0), P.g_fl, tab.g_c(c), P.dt_ps, P.ui_ps);
    SideFext fr = side_fext(R.xr, R.fr(ft0), P.g_fr, tab.g_c(c), P.dt_ps, P.ui_ps);
    figure("fext_reach_l", fl.reach, "%.3f");
    figure("fext_reach_r", fr.reach, "%.3f");
    figure("fext_lag_ps_l", fl.lag_ps, "%.1f");
    figure("fext_lag_ps_r", fr.lag_ps, "%.1f");
    figure("fext_rms_mv_l", fl.rms_mv, "%.3f");
    figure("fext_rms_mv_r", fr.rms_mv, "%.3f");
    figure("fext_left_pct_l", fl.left_pct, "%.2f");
    figure("fext_left_pct_r", fr.left_pct, "%.2f");
    figure("fext_best_rms_code_l", fl.best_rms, "%.0f");
    figure("fext_best_rms_code_r", fr.best_rms, "%.0f");
    print_fext_worst(fl, fr);      // at the reset ft
    for (int f = 0; f < Params::kFt; ++f) print_side_fext_ft(R, P, tab, c, f);
    return 0;
}

int cmd_ber(int argc, char** argv) {
    Opts o(argc, argv, 2, {"params", "codes", "seed", "noise-mv", "jitter-ps"});
    Params P = read_params(o.str("params"));
    CodesFile cf = read_codes(o.str("codes"));
    const uint32_t seed = static_cast<uint32_t>(o.integer("seed", 1, 0, 2147483647));
    double sn = 2.0, sj = 8.0;
    if (o.has("noise-mv") && (!detail::parse_number(o.str("noise-mv"), sn) || !(sn > 0)))
        throw Error("--noise-mv must be a number > 0");
    if (o.has("jitter-ps") && (!detail::parse_number(o.str("jitter-ps"), sj) || !(sj >= 0)))
        throw Error("--jitter-ps must be a number >= 0");
    Responses R = responses_25mm(P);
    Tables tab(P);
    LaneModel lm{&R, &tab};
    VictimView vv(cf.skew_l_ui * P.ui_ps, cf.skew_r_ui * P.ui_ps);
    Bundle B(P, R, seed);  // the victim's drawn slicer offsets
    figure("log10_ber", log10_ber(lm, cf.k, vv.sur, vv.v, B.sl[kVictim], sn, sj), "%.2f");
    figure("noise_mv", sn, "%.3g");
    figure("jitter_ps", sj, "%.3g");
    return 0;
}

}  // namespace gw

int main(int argc, char** argv) {
    static const char* usage =
        "usage: gwafir_model train --params P --codes-out F [--trace F] [--eyes F] [--seed N]\n"
        "         [--perturb-noise-uv X] [--perturb-dc-uv Y] [--perturb-seed M]\n"
        "       gwafir_model perturb --params P --out F [--perturb-noise-uv X] [--perturb-dc-uv Y] --perturb-seed M\n"
        "       gwafir_model eye --params P --codes F --bits N [--phases V,L,R] [--first N]\n"
        "       gwafir_model logic --case F\n"
        "       gwafir_model fext --params P [--c C]\n"
        "       gwafir_model sweep --params P --codes F\n"
        "       gwafir_model refs --params P --codes F [--fext-tol-mv X]\n"
        "       gwafir_model ber --params P --codes F [--seed N] [--noise-mv X] [--jitter-ps X]\n"
        "       gwafir_model offsets --params P [--seed N]\n";
    try {
        if (argc < 2) throw gw::Error(std::string("no sub-command\n") + usage);
        std::string cmd = argv[1];
        if (cmd == "train") return gw::cmd_train(argc, argv);
        if (cmd == "eye") return gw::cmd_eye(argc, argv);
        if (cmd == "perturb") return gw::cmd_perturb(argc, argv);
        if (cmd == "logic") return gw::cmd_logic(argc, argv);
        if (cmd == "fext") return gw::cmd_fext(argc, argv);
        if (cmd == "sweep") return gw::cmd_sweep(argc, argv);
        if (cmd == "refs") return gw::cmd_refs(argc, argv);
        if (cmd == "ber") return gw::cmd_ber(argc, argv);
        if (cmd == "offsets") return gw::cmd_offsets(argc, argv);
        if (cmd == "--help" || cmd == "help") { std::fputs(usage, stdout); return 0; }
        throw gw::Error("unknown sub-command '" + cmd + "'\n" + usage);
    } catch (const std::exception& e) {
        std::fprintf(stderr, "gwafir_model: %s\n", e.what());
        return 1;
    }
}
