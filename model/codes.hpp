// codes: the lane's codes and the tables that turn them into gains, delays and levels.
//
//   g_k(code)  = G_k(code) / G_k(+15)        multiplier k's 31-code table, code = -15..+15
//   dD(ld)     = dly(ld) - dly(ld_ref)       delay line against the load code s_p was taken at
//   D_clk(cd)  = clk(cd)                     TX clock source's rising 50% to ck rising at the slicers
//   dLev(t)    = ladder(t)                   error slicer's threshold, thp - thn
//   vref(vr)                                  the loaded divider with its trim
//
// The DC level at the summing node with every TX at '0' (the base of the step form):
//   y_dc = yoff + g_c(c) (y0_c - yoff) + g_p(p) (y0_p - yoff)
//          - (vref(vr) - vref(8)) (g_c(c) G_c + g_p(p) G_p),
//   G_k = (y1_k - y0_k) / (pad_hi - pad_lo)   pad-to-sum gain of tap k at +15,
// since vref is the rx_in stage's reference (in = pad - vref) and the levels were taken at vr = 8.
// The FEXT taps add nothing at DC: their inputs come through CR differentiators.
#pragma once

#include "params.hpp"

#include <string>

namespace gw {

// The codes of one lane as the logic drives them. Taps are signed (-15..+15); in the circuit they
// are sign-magnitude, bit 4 = sign (1 = negative).
struct Codes {
    int c = 0, p = 0, fl = 0, fr = 0;  // taps
    int ld = 0;                        // delay-line load, 0..15
    int cd = 16;                       // clock delay (shared by the bundle), 0..31
    int t = 16;                        // ladder, 0..31
    int vr = 8;                        // vref trim, 0..15 (8 = untrimmed)
    int es = 0;                        // error slicer's inputs reversed
    int ft = 2;                        // FEXT trim (shared by the bundle), 0..3 (higher: faster)
    bool operator==(const Codes& o) const {
        return c == o.c && p == o.p && fl == o.fl && fr == o.fr && ld == o.ld && cd == o.cd &&
               t == o.t && vr == o.vr && es == o.es && ft == o.ft;
    }
    bool operator!=(const Codes& o) const { return !(*this == o); }
};

// 5-bit sign-magnitude word -> signed code (a negative zero is 0)
inline int from_sign_magnitude(unsigned w) {
    int mag = static_cast<int>(w & 15u);
    return (w & 16u) ? -mag : mag;
}

inline unsigned to_sign_magnitude(int code) {
    if (code < -15 || code > 15) throw Error("tap code " + std::to_string(code) + " out of -15..15");
    return code < 0 ? (16u | static_cast<unsigned>(-code)) : static_cast<unsigned>(code);
}

inline void check_codes(const Codes& k) {
    auto in = [](int v, int lo, int hi, const char* n) {
        if (v < lo || v > hi)
            throw Error(std::string("code ") + n + " = " + std::to_string(v) + " out of " +
                        std::to_string(lo) + ".." + std::to_string(hi));
    };
    in(k.c, -15, 15, "c");  in(k.p, -15, 15, "p");
    in(k.fl, -15, 15, "fl"); in(k.fr, -15, 15, "fr");
    in(k.ld, 0, 15, "ld");  in(k.cd, 0, 31, "cd");
    in(k.t, 0, 31, "t");    in(k.vr, 0, 15, "vr");
    in(k.es, 0, 1, "es");   in(k.ft, 0, 3, "ft");
}

struct Tables {
    const Params& P;
    explicit Tables(const Params& p) : P(p) {}

    static double g(const CodeTable& tab, int code) { return tab[static_cast<size_t>(code + 15)]; }
    double g_c(int c) const { return g(P.g_c, c); }
    double g_p(int p) const { return g(P.g_p, p); }
    double g_fl(int f) const { return g(P.g_fl, f); }
    double g_fr(int f) const { return g(P.g_fr, f); }

    double dD(int ld) const { return P.dly_ps[ld] - P.dly_ps[P.ld_ref]; }
    double D_clk(int cd) const { return P.clk_ps[cd]; }
    double dLev(int t) const { return P.ladder_mv[t]; }
    double vref(int vr) const { return P.vref_mv[vr]; }

    double G_c() const { return (P.y1_c_mv - P.y0_c_mv) / (P.pad_hi_mv - P.pad_lo_mv); }
    double G_p() const { return (P.y1_p_mv - P.y0_p_mv) / (P.pad_hi_mv - P.pad_lo_mv); }

    double y_dc(const Codes& k) const {
        const double yoff = P.yoff_mv;
        return yoff + g_c(k.c) * (P.y0_c_mv - yoff) + g_p(k.p) * (P.y0_p_mv - yoff) -
               (vref(k.vr) - vref(8)) * (g_c(k.c) * G_c() + g_p(k.p) * G_p());
    }
};

}  // namespace gw
