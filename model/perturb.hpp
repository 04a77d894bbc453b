// perturb: the simulator's own spread laid on a characterised parameter file, to see how far the
// training's end moves when its responses move by as little as ngspice can resolve (ngspice's
// vntol, the absolute voltage tolerance of every node, is 1 uV by default). Two kinds, each with
// its own fixed seed, applied after the file is read and before anything is built from it:
//
//   noise (sigma_n, uV rms):  s_x[k] += sigma_n n_x[k]    every sample k of every step response x
//                             (s_c, s_p, s_xl, s_xr, s_fl_0..3, s_fr_0..3, and s50_* if present),
//                             n_x[k] drawn independently from N(0, 1);
//   dc (sigma_d, uV rms):     L += sigma_d n_L              every DC level L (y0_c, y1_c, y0_p, y1_p,
//                             yoff, pad_lo, pad_hi, vref(0..15), ladder(0..31)), one draw each;
//                             s_x[k] += sigma_d n_x         every step response x, one draw for all
//                             its samples (the level before the step, which was subtracted).
//
// The draws come from NormalDraw (slicer.hpp) in the fixed order of the list above, the noise from
// the stream seeded with `seed`, the DC kind from the stream seeded with seed + 2^31, so that each
// kind's draws are the same whether or not the other is asked for. The parameter file's mV are
// the unit: 1 uV is 1e-3 of a file's unit.
#pragma once

#include "params.hpp"
#include "slicer.hpp"

#include <cstdint>
#include <cstdio>
#include <string>
#include <vector>

namespace gw {

struct Perturb {
    double noise_uv = 0;   // rms on every response sample
    double dc_uv = 0;      // rms on every DC level and every response's baseline
    uint32_t seed = 0;     // 0 .. 2^31 - 1
    bool any() const { return noise_uv > 0 || dc_uv > 0; }
};

namespace detail {
// the step responses in the order the draws take them
inline std::vector<std::vector<double>*> responses_of(Params& P) {
    std::vector<std::vector<double>*> r = {&P.s_c, &P.s_p, &P.s_xl, &P.s_xr};
    for (int f = 0; f < Params::kFt; ++f) r.push_back(&P.s_fl[f]);
    for (int f = 0; f < Params::kFt; ++f) r.push_back(&P.s_fr[f]);
    if (P.has_50mm)
        for (auto* v : {&P.s50_c, &P.s50_p, &P.s50_xl, &P.s50_xr, &P.s50_fl, &P.s50_fr}) r.push_back(v);
    return r;
}
}  // namespace detail

inline void apply_perturb(Params& P, const Perturb& q) {
    if (!(q.noise_uv >= 0) || !(q.dc_uv >= 0)) throw Error("perturbation: a negative rms");
    if (q.seed > 0x7fffffffu) throw Error("perturbation: seed beyond 2^31 - 1");
    const double mv_per_uv = 1e-3;
    if (q.noise_uv > 0) {
        NormalDraw nd(q.seed);
        const double sn = q.noise_uv * mv_per_uv;
        for (auto* s : detail::responses_of(P))
            for (double& x : *s) x += sn * nd.next();
    }
    if (q.dc_uv > 0) {
        NormalDraw nd(q.seed + 0x80000000u);
        const double sd = q.dc_uv * mv_per_uv;
        for (double* L : {&P.y0_c_mv, &P.y1_c_mv, &P.y0_p_mv, &P.y1_p_mv, &P.yoff_mv, &P.pad_lo_mv,
                          &P.pad_hi_mv})
            *L += sd * nd.next();
        for (double& L : P.vref_mv) L += sd * nd.next();
        for (double& L : P.ladder_mv) L += sd * nd.next();
        for (auto* s : detail::responses_of(P)) {
            const double b = sd * nd.next();
            for (double& x : *s) x += b;
        }
    }
}

// Writes a parameter file that read_params reads back to the same numbers (17 significant
// digits), every key in the interface's order; `header` lines go first as '#' comments. The
// `perturb` sub-command writes the perturbed file with it, so that any sub-command can take it.
inline void write_params(const Params& P, const std::string& path, const std::vector<std::string>& header) {
    std::FILE* f = std::fopen(path.c_str(), "w");
    if (!f) throw Error(path + ": cannot write the parameter file");
    for (const auto& h : header) std::fprintf(f, "# %s\n", h.c_str());
    auto one = [&](const char* k, double v) { std::fprintf(f, "%s = %.17g\n", k, v); };
    auto list = [&](const std::string& k, const std::vector<double>& v) {
        std::fprintf(f, "%s =", k.c_str());
        for (double x : v) std::fprintf(f, " %.17g", x);
        std::fprintf(f, "\n");
    };
    std::fprintf(f, "corner = %s\n", P.corner.c_str());
    one("vdd_v", P.vdd_v); one("ui_ps", P.ui_ps); one("dt_ps", P.dt_ps);
    std::fprintf(f, "n_resp = %d\n", P.n_resp);
    list("s_c", P.s_c); list("s_p", P.s_p); list("s_xl", P.s_xl); list("s_xr", P.s_xr);
    for (int k = 0; k < Params::kFt; ++k) list("s_fl_" + std::to_string(k), P.s_fl[k]);
    for (int k = 0; k < Params::kFt; ++k) list("s_fr_" + std::to_string(k), P.s_fr[k]);
    if (P.has_50mm) {
        list("s50_c", P.s50_c); list("s50_p", P.s50_p); list("s50_xl", P.s50_xl);
        list("s50_xr", P.s50_xr); list("s50_fl", P.s50_fl); list("s50_fr", P.s50_fr);
    }
    one("y0_c_mv", P.y0_c_mv); one("y1_c_mv", P.y1_c_mv); one("y0_p_mv", P.y0_p_mv);
    one("y1_p_mv", P.y1_p_mv); one("yoff_mv", P.yoff_mv);
    one("pad_lo_mv", P.pad_lo_mv); one("pad_hi_mv", P.pad_hi_mv);
    list("vref_mv", P.vref_mv);
    list("g_c", P.g_c); list("g_p", P.g_p); list("g_fl", P.g_fl); list("g_fr", P.g_fr);
    list("dly_ps", P.dly_ps);
    std::fprintf(f, "ld_ref = %d\n", P.ld_ref);
    list("clk_ps", P.clk_ps);
    one("ckb_ps", P.ckb_ps);
    list("ladder_mv", P.ladder_mv);
    one("slicer_aperture_ps", P.slicer_aperture_ps);
    one("slicer_sigma_mv", P.slicer_sigma_mv);
    if (P.has_sum_sigma) one("sum_sigma_mv", P.sum_sigma_mv);
    if (P.has_tx_delay) { one("tx_delay_v_ps", P.tx_delay_v_ps); one("tx_delay_n_ps", P.tx_delay_n_ps); }
    const bool bad = std::ferror(f) != 0;
    if (std::fclose(f) != 0 || bad) throw Error(path + ": write failed");
}

}  // namespace gw
