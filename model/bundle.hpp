// bundle: the 16 lanes and the forwarded clock, around the logic.
//
// Lane i's neighbours are lanes i-1 (left) and i+1 (right); lane 0 has no left, lane 15 no right.
// Each lane's TX sends PRBS7 at its own phase (or is dead, stuck at a level), with its edges tau_i
// after the bundle's reference at the TX pads; lane i sees neighbour a's edges
//     s_a = tau_a - tau_i
// after its own, and its own data is timed against the forwarded clock as the victim of the lane
// bench is (the clock is shared; per-lane deskew is later work, so the bundle's skew enters each
// lane through its neighbours' FEXT, as the lane bench skews its neighbours' sources).
// Phases: lane i starts at P_i = 42 (7 - i) mod 127, so the victim (lane 7) is at 0 and its left and
// right neighbours at 42 and 85, as the lane bench sets them; the 16 phases differ.
//
// Summing-node DC offsets (DR30): lane i's node carries sum_os[i] (mV, differential), drawn once
// per lane from N(0, sum_sigma_mv) with a fixed seed, as the slicers' offsets are, from a stream of
// its own (seeded with seed + 2^30, so that the slicers' draws are those of a file without it), in
// lane order 0..15. The victim (lane 7) draws too, but its offset is then set to 0: its trained
// codes go on to the lane bench's transistor lane, a die without mismatch, whose summing node has
// no offset; a vr trained against a drawn one would be off by it there. A logic case can set any
// lane's offset (the victim's too) in place of its draw.
//
// Word k carries decisions j = 16k .. 16k+15 of every lane (bit 0 of the word is j = 16k, the
// oldest); the error slicer decides with each even j. The codes the logic drives after a word
// serve the next word.
#pragma once

#include "codes.hpp"
#include "ctrl.hpp"
#include "lane.hpp"
#include "params.hpp"
#include "prbs7.hpp"
#include "responses.hpp"
#include "slicer.hpp"

#include <array>
#include <cstdint>
#include <cstdio>
#include <string>
#include <vector>

namespace gw {

constexpr int kVictim = 7;  // the lane whose codes and eyes the model reports (both neighbours)

inline int lane_phase(int i) { return ((42 * (7 - i)) % 127 + 127) % 127; }

struct Bundle {
    const Params& P;
    Responses R;
    Tables tab;
    LaneModel lm;
    std::array<Tx, kLanes> tx{};
    std::array<double, kLanes> tau{};     // ps
    std::array<Slicers, kLanes> sl{};
    std::array<double, kLanes> sum_os{};  // mV: each lane's summing-node DC offset (DR30)
    std::array<Codes, kLanes> codes{};
    double es_extra_mv = 0;               // a case's added error-slicer offset (every lane)

    // per lane: the coefficients at the even and odd phases, for the codes they were made for.
    // Every TX repeats its bits every 127 (PRBS7, or stuck), so while the codes hold, y(j) repeats
    // with j mod 254 (127 bits, even and odd phases): the sums are kept as they are made.
    struct Cache {
        bool valid = false;
        Codes k;
        Taps even, odd;
        std::array<double, 254> y{};
        std::array<bool, 254> have{};
    };
    std::array<Cache, kLanes> cache{};

    Bundle(const Params& p, const Responses& r, uint32_t seed) : P(p), R(r), tab(p) {
        lm.R = &R;
        lm.tab = &tab;
        NormalDraw nd(seed);
        for (int i = 0; i < kLanes; ++i) {
            tx[i].phase = lane_phase(i);
            sl[i] = Slicers::draw(nd, P.slicer_sigma_mv);
        }
        sum_os = draw_sum_os(P.sum_sigma_mv, seed);
    }

    // the lanes' summing-node offsets for a sigma and seed (the victim's set to 0, see above)
    static std::array<double, kLanes> draw_sum_os(double sigma_mv, uint32_t seed) {
        std::array<double, kLanes> os{};
        NormalDraw nd(seed + 0x40000000u);
        for (int i = 0; i < kLanes; ++i) {
            const double z = nd.next();
            os[i] = sigma_mv > 0 ? sigma_mv * z : 0.0;  // no -0 from a sigma of 0
        }
        os[kVictim] = 0.0;
        return os;
    }

    // the bundle's skew: odd lanes at 0, even lanes at s (ps), so the victim (lane 7) sees both
    // neighbours s late, and every lane sees its neighbours +s or -s away
    void set_skew(double s_ps) {
        for (int i = 0; i < kLanes; ++i) tau[i] = (i % 2 == 0) ? s_ps : 0.0;
        for (auto& c : cache) c.valid = false;
    }

    // a lane's summing-node offset set in place of its draw (a logic case's)
    void set_sum_os(int i, double mv) {
        sum_os[static_cast<size_t>(i)] = mv;
        cache[static_cast<size_t>(i)].valid = false;
    }

    Surround surround(int i) const {
        Surround s;
        s.sum_os_mv = sum_os[i];
        if (i > 0) { s.left = &tx[i - 1]; s.s_l = tau[i - 1] - tau[i]; }
        if (i < kLanes - 1) { s.right = &tx[i + 1]; s.s_r = tau[i + 1] - tau[i]; }
        return s;
    }

    const Cache& taps(int i) {
        Cache& c = cache[i];
        if (!c.valid || c.k != codes[i]) {
            Surround s = surround(i);
            c.k = codes[i];
            c.even = lm.taps(codes[i], s, lm.phi_even(codes[i].cd));
            c.odd = lm.taps(codes[i], s, lm.phi_odd(codes[i].cd));
            c.have.fill(false);
            c.valid = true;
        }
        return c;
    }

    // lane i's 16 decisions of word k and its 8 error-slicer decisions
    void word_bits(int i, long k, uint16_t& w, uint8_t& e) {
        taps(i);
        Cache& c = cache[i];
        const Surround s = surround(i);
        const Codes& kk = codes[i];
        const double dLev = tab.dLev(kk.t);
        w = 0;
        e = 0;
        for (int b = 0; b < 16; ++b) {
            const long j = 16 * k + b;
            const bool even = (b % 2) == 0;
            const size_t q = static_cast<size_t>(((j % 254) + 254) % 254);
            if (!c.have[q]) {
                c.y[q] = LaneModel::y(even ? c.even : c.odd, j, tx[i], s);
                c.have[q] = true;
            }
            const double y = c.y[q];
            if (Slicers::data(y, even ? sl[i].os_even : sl[i].os_odd)) w |= static_cast<uint16_t>(1u << b);
            if (even && Slicers::error(y, dLev, kk.es, sl[i].os_err + es_extra_mv))
                e |= static_cast<uint8_t>(1u << (b / 2));
        }
    }

    // errors of lane i's decisions over words [k0, k0 + nwords) against its own TX bits, at the
    // latency (in bits, searched over the responses' span) that gives the fewest
    long errors(int i, long k0, long nwords) {
        std::vector<int> q;
        q.reserve(static_cast<size_t>(16 * nwords));
        for (long k = k0; k < k0 + nwords; ++k) {
            uint16_t w;
            uint8_t e;
            word_bits(i, k, w, e);
            for (int b = 0; b < 16; ++b) q.push_back((w >> b) & 1);
        }
        const long Lmax = static_cast<long>(P.n_resp * P.dt_ps / P.ui_ps) + 40;
        long best = -1;
        for (long L = -8; L <= Lmax; ++L) {
            long err = 0;
            for (size_t n = 0; n < q.size(); ++n) {
                const long j = 16 * k0 + static_cast<long>(n);
                if (q[n] != tx[i].bit(j - L)) ++err;
            }
            if (best < 0 || err < best) best = err;
        }
        return best;
    }
};

}  // namespace gw
