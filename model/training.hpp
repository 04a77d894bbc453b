// training: the bundle around the logic, from reset until DONE or FAIL.
//
// rst_n is held low for a few words, then released; word k = 0 is the first word after the
// release, and the words are counted from there. Every word each lane's slicers decide 16 bits (and 8 error bits) on the codes the logic
// drove after the previous word; the logic takes them and drives new codes. The run stops at DONE
// or FAIL, or after `cap` words. train_words = the words from the release to the word at which DONE
// is first seen.
// The model then checks DONE against its own bits: with the final codes held, every lane's
// decisions over `check_words` more words are compared with what its TX sent.
// Watched all along: the largest cd step between consecutive words (DR5), the largest |fl|, |fr| of
// each lane (DR8: taps towards a dead lane hold 0), the flags as last seen.
#pragma once

#include "bundle.hpp"
#include "ctrl.hpp"

#include <array>
#include <cstdio>
#include <cstdlib>
#include <string>
#include <utility>
#include <vector>

namespace gw {

struct TraceRow {
    long word;
    Codes k;
    int state;
};

struct TrainResult {
    bool done = false, fail = false;
    long words = 0;                    // from the release to DONE / FAIL / the cap
    CtrlOut last;
    int max_cd_step = 0;
    long cd_moves = 0;
    std::array<int, kLanes> max_fl{}, max_fr{};
    bool fext_reach_seen = false, timeout_seen = false, no_eye_seen = false;
    std::array<long, kLanes> check_errors{};   // after the end, on the final codes
    long check_bits = 0;                       // per lane
    // the reach probe's read-back at the end (rtl/regs.sv 0x07..0x09): lanes whose left / right
    // FEXT tap was biased outward at its rail, lanes with a probe that did not finish
    uint32_t reach_l = 0, reach_r = 0, reach_und = 0;
    std::vector<TraceRow> trace;               // the victim lane's codes
    std::vector<std::array<int, kLanes>> t_hist;  // every lane's t, every `trace_every` words
    std::vector<std::array<Codes, kLanes>> all;    // every lane's codes, likewise (if asked)
};

struct TrainOptions {
    long cap = 524288;          // words
    int reset_words = 4;
    long check_words = 64;      // 1,024 bits a lane
    long trace_every = 64;
    bool trace_all = false;
    // register writes, one a word from word 4 after the release (the logic's reset synchroniser
    // holds its registers for the first two clk125 edges); the sequencer's RESET step (64 words)
    // is still running then, so start values written here are taken
    std::vector<std::pair<unsigned, unsigned>> regs;
};

inline TrainResult run_training(Bundle& B, Ctrl& ctrl, const TrainOptions& opt) {
    TrainResult r;
    ctrl.reset(opt.reset_words);
    CtrlOut o = ctrl.out();
    for (int i = 0; i < kLanes; ++i) B.codes[i] = o.codes[i];
    int cd_prev = o.codes[0].cd;
    size_t next_reg = 0;
    long k = 0;
    std::array<uint16_t, kLanes> w{};
    std::array<uint8_t, kLanes> e{};
    for (; k < opt.cap; ++k) {
        if (k >= 4 && next_reg < opt.regs.size()) {
            ctrl.write_reg(opt.regs[next_reg].first, opt.regs[next_reg].second);
            ++next_reg;
        }
        for (int i = 0; i < kLanes; ++i) B.word_bits(i, k, w[i], e[i]);
        ctrl.word(w, e);
        o = ctrl.out();
        for (int i = 0; i < kLanes; ++i) {
            B.codes[i] = o.codes[i];
            r.max_fl[i] = std::max(r.max_fl[i], std::abs(o.codes[i].fl));
            r.max_fr[i] = std::max(r.max_fr[i], std::abs(o.codes[i].fr));
        }
        const int step = std::abs(o.codes[0].cd - cd_prev);
        r.max_cd_step = std::max(r.max_cd_step, step);
        if (step) ++r.cd_moves;
        cd_prev = o.codes[0].cd;
        r.fext_reach_seen |= o.fext_reach;
        r.timeout_seen |= o.timeout;
        r.no_eye_seen |= o.no_eye;
        if (opt.trace_every > 0 && k % opt.trace_every == 0) {
            r.trace.push_back({k, o.codes[kVictim], o.state});
            std::array<int, kLanes> th{};
            for (int i = 0; i < kLanes; ++i) th[i] = o.codes[i].t;
            r.t_hist.push_back(th);
            if (opt.trace_all) r.all.push_back(o.codes);
        }
        if (o.done || o.fail) break;
    }
    r.words = k + 1 > opt.cap ? opt.cap : k + 1;
    // read back the reach probe's registers, the last codes held (the logic rests in DONE or FAIL,
    // or is stopped at the cap)
    {
        const unsigned addr[3] = {0x07, 0x08, 0x09};
        uint32_t* dst[3] = {&r.reach_l, &r.reach_r, &r.reach_und};
        for (int q = 0; q < 3; ++q) {
            ctrl.select_reg(addr[q]);
            for (int n = 0; n < 3; ++n) {
                ++k;
                for (int i = 0; i < kLanes; ++i) B.word_bits(i, k, w[i], e[i]);
                ctrl.word(w, e);
            }
            *dst[q] = ctrl.reg_rdata() & 0xffffu;
        }
    }
    r.done = o.done;
    r.fail = o.fail;
    r.last = o;
    r.trace.push_back({r.words, o.codes[kVictim], o.state});
    // the model's own check on the final codes
    r.check_bits = 16 * opt.check_words;
    for (int i = 0; i < kLanes; ++i) r.check_errors[i] = B.errors(i, r.words + 1, opt.check_words);
    return r;
}

}  // namespace gw
