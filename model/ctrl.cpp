// ctrl: see ctrl.hpp. The Verilated gwafir_ctrl's ports with their widths: w (128 bits) and the
// 80-bit code vectors are VlWide arrays of 32-bit words; the 64-bit ones are QData.
#include "ctrl.hpp"

#include "Vgwafir_ctrl.h"
#include "verilated.h"

#include <cstdint>
#include <type_traits>

namespace gw {

namespace {

// bits [lsb, lsb+width) of a port, whatever Verilator made of it
template <typename T>
unsigned field(const T& sig, int lsb, int width) {
    if constexpr (std::is_integral_v<T>) {
        return static_cast<unsigned>((static_cast<uint64_t>(sig) >> lsb) & ((1ull << width) - 1));
    } else {
        unsigned v = 0;
        for (int b = 0; b < width; ++b) {
            int bit = lsb + b;
            v |= ((sig[bit / 32] >> (bit % 32)) & 1u) << b;
        }
        return v;
    }
}

template <typename T>
void set_field(T& sig, int lsb, int width, unsigned v) {
    if constexpr (std::is_integral_v<T>) {
        uint64_t mask = ((1ull << width) - 1) << lsb;
        uint64_t x = (static_cast<uint64_t>(sig) & ~mask) | ((static_cast<uint64_t>(v) << lsb) & mask);
        sig = static_cast<T>(x);
    } else {
        for (int b = 0; b < width; ++b) {
            int bit = lsb + b;
            uint32_t m = 1u << (bit % 32);
            if ((v >> b) & 1u) sig[bit / 32] |= m;
            else sig[bit / 32] &= ~m;
        }
    }
}

}  // namespace

struct Ctrl::Impl {
    VerilatedContext ctx;
    Vgwafir_ctrl top;
    bool pending_we = false;
    unsigned pending_addr = 0, pending_data = 0;
    Impl() : top(&ctx, "gwafir_ctrl") {}

    void eval() { top.eval(); }
    // drive the lanes' demux outputs for one clk250 cycle
    void drive(const std::array<uint16_t, kLanes>& w16, const std::array<uint8_t, kLanes>& e8,
               int half) {
        for (int i = 0; i < kLanes; ++i) {
            set_field(top.w, 8 * i, 8, (w16[i] >> (8 * half)) & 0xffu);
            set_field(top.e, 4 * i, 4, (e8[i] >> (4 * half)) & 0xfu);
        }
    }
};

Ctrl::Ctrl() : d(new Impl) {
    d->top.clk125 = 0;
    d->top.clk250 = 0;
    d->top.rst_n = 0;
    d->top.reg_we = 0;
    d->top.reg_addr = 0;
    d->top.reg_wdata = 0;
    d->eval();
}

Ctrl::~Ctrl() { d->top.final(); }

void Ctrl::reset(int words) {
    std::array<uint16_t, kLanes> w{};
    std::array<uint8_t, kLanes> e{};
    d->top.rst_n = 0;
    d->eval();
    for (int k = 0; k < words; ++k) word(w, e);
    d->top.rst_n = 1;
    d->eval();
}

void Ctrl::write_reg(unsigned addr, unsigned data) {
    d->pending_we = true;
    d->pending_addr = addr;
    d->pending_data = data;
}

void Ctrl::select_reg(unsigned addr) {
    d->pending_we = false;
    d->pending_addr = addr;
    d->pending_data = 0;
}

void Ctrl::word(const std::array<uint16_t, kLanes>& w16, const std::array<uint8_t, kLanes>& e8) {
    auto& t = d->top;
    // register write, if any, for this word's clk125 edge
    t.reg_we = d->pending_we;
    t.reg_addr = static_cast<uint8_t>(d->pending_addr);
    t.reg_wdata = static_cast<uint16_t>(d->pending_data);
    // clk250 and clk125 rise together: the first half-word follows
    t.clk250 = 1;
    t.clk125 = 1;
    d->eval();
    d->pending_we = false;
    t.reg_we = 0;
    d->drive(w16, e8, 0);
    d->eval();
    t.clk250 = 0;
    d->eval();
    // second clk250 rise, clk125 falls: the second half-word follows
    t.clk250 = 1;
    t.clk125 = 0;
    d->eval();
    d->drive(w16, e8, 1);
    d->eval();
    t.clk250 = 0;
    d->eval();
}

CtrlOut Ctrl::out() const {
    const auto& t = d->top;
    CtrlOut o;
    const int cd = static_cast<int>(field(t.cd, 0, 5));
    const int ft = static_cast<int>(field(t.ft, 0, 2));
    for (int i = 0; i < kLanes; ++i) {
        Codes& k = o.codes[static_cast<size_t>(i)];
        k.c = from_sign_magnitude(field(t.c, 5 * i, 5));
        k.p = from_sign_magnitude(field(t.p, 5 * i, 5));
        k.fl = from_sign_magnitude(field(t.fl, 5 * i, 5));
        k.fr = from_sign_magnitude(field(t.fr, 5 * i, 5));
        k.ld = static_cast<int>(field(t.ld, 4 * i, 4));
        k.t = static_cast<int>(field(t.t, 5 * i, 5));
        k.es = static_cast<int>(field(t.es, i, 1));
        k.vr = static_cast<int>(field(t.vr, 4 * i, 4));
        k.cd = cd;
        k.ft = ft;
    }
    o.unlocked = field(t.unlocked, 0, kLanes);
    o.fext_reach = t.fext_reach;
    o.no_eye = t.no_eye;
    o.timeout = t.timeout;
    o.done = t.done;
    o.fail = t.fail;
    o.state = static_cast<int>(t.state);
    return o;
}

unsigned Ctrl::reg_rdata() const { return d->top.reg_rdata; }

}  // namespace gw
