// ctrl: the Verilated gwafir_ctrl (rtl/gwafir_ctrl.sv), driven word by word.
//
// One word is one clk125 cycle (8 ns): two clk250 cycles, each carrying one 8-bit demux word per
// lane (w0 oldest; even bits from ck, odd from ckb) and its four error-slicer bits (e(m) taken with
// w(2m)). clk125 rises with every other clk250 rise, as clk_buf divides them; the demux's w and e
// change just after clk250 rises (cells/demux.spice), so the model sets them right after each
// clk250 rising edge. The codes that the logic drives after a word's clk125 edge serve the next
// word's bits. Only this file sees Verilator's headers.
#pragma once

#include <array>
#include <cstdint>
#include <memory>

#include "codes.hpp"

namespace gw {

constexpr int kLanes = 16;

struct CtrlOut {
    std::array<Codes, kLanes> codes;  // per lane; cd is the bundle's, copied into every lane
    uint32_t unlocked = 0;            // bit i: lane i's checker not locked
    bool fext_reach = false, no_eye = false, timeout = false, done = false, fail = false;
    int state = 0;
};

class Ctrl {
public:
    Ctrl();
    ~Ctrl();
    Ctrl(const Ctrl&) = delete;
    Ctrl& operator=(const Ctrl&) = delete;

    // rst_n low for `words` clk125 cycles (clocks running, inputs 0), then released
    void reset(int words);
    // queue a register write for the next word's clk125 edge (reg_we for that one cycle)
    void write_reg(unsigned addr, unsigned data);
    // address a register for reading, from the next word's clk125 edge: reg_rdata holds it two
    // words later (rtl/regs.sv registers the address, then the read data)
    void select_reg(unsigned addr);
    // one word: w16[i] lane i's 16 bits (bit 0 oldest), e8[i] its 8 error bits (bit m with bit 2m)
    void word(const std::array<uint16_t, kLanes>& w16, const std::array<uint8_t, kLanes>& e8);
    // the outputs now (after the last word's clk125 edge)
    CtrlOut out() const;
    unsigned reg_rdata() const;

private:
    struct Impl;
    std::unique_ptr<Impl> d;
};

}  // namespace gw
