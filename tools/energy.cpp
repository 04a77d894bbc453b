// energy: energy per bit of the lane's supplies over the compared bits.
//
// Each supply is NAME=COLUMN:VOLTS, COLUMN being the branch current of the voltage source
// that feeds the supply, as ngspice writes it (i(vtx) or vtx#branch). ngspice counts a
// source's current positive from its + node through the source to its - node, so a source
// that delivers power has a negative current: the power it delivers is
//   P = -V * mean(i)  over [t0, t1]  (mean of the piecewise-linear waveform, integrated),
// and its energy per bit is P / bit rate. A supply whose mean power comes out negative
// (the source takes power in) is an error: the column is not a supply current with
// ngspice's sign. energy_pj_per_bit is the sum over the supplies.
#include "wave.hpp"

#include <cctype>
#include <cstdio>

static const char* kUsage =
    "usage: energy --wave FILE --supply NAME=COL:VOLTS [--supply ...] --t0 T --t1 T\n"
    "              --rate R\n"
    "  COL: ngspice branch current of the supply's source (i(vtx) or vtx#branch),\n"
    "  negative when the source delivers power: P = -VOLTS * mean(i) over [t0, t1].\n"
    "  --rate: bit rate in b/s (2e9 or 2g). Prints energy_pj_per_bit and, per supply,\n"
    "  share_NAME_pj_per_bit. The window must lie inside the data.\n";

struct Supply {
    std::string name, colname;
    double volts;
    size_t col;
};

static Supply parse_supply(const std::string& s) {
    size_t eq = s.find('='), colon = s.rfind(':');
    if (eq == std::string::npos || colon == std::string::npos || colon < eq)
        throw wave::Error("--supply '" + s + "' is not NAME=COLUMN:VOLTS");
    Supply p;
    p.name = s.substr(0, eq);
    p.colname = s.substr(eq + 1, colon - eq - 1);
    if (p.name.empty()) throw wave::Error("--supply '" + s + "' has no name");
    for (char c : p.name)
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_'))
            throw wave::Error("--supply name '" + p.name + "' must be letters, digits or _");
    if (p.colname.empty()) throw wave::Error("--supply '" + s + "' has no column");
    p.volts = wave::parse_number(s.substr(colon + 1), "--supply " + p.name + " voltage");
    if (!(p.volts > 0)) throw wave::Error("--supply " + p.name + ": voltage must be > 0");
    p.col = 0;
    return p;
}

int main(int argc, char** argv) {
    return wave::run_main("energy", [&]() -> int {
        wave::Args a(argc, argv, {"wave", "supply", "t0", "t1", "rate"}, {"help"}, {"supply"});
        if (a.flag("help")) {
            std::fputs(kUsage, stdout);
            return 0;
        }
        if (!a.has("supply")) throw wave::Error("at least one --supply is required");
        std::vector<Supply> sup;
        for (const auto& s : a.v.at("supply")) {
            sup.push_back(parse_supply(s));
            for (size_t j = 0; j + 1 < sup.size(); ++j)
                if (wave::lower(sup[j].name) == wave::lower(sup.back().name))
                    throw wave::Error("--supply " + sup.back().name + " given twice");
        }
        double t0 = a.num("t0"), t1 = a.num("t1"), rate = a.num("rate");
        if (!(rate > 0)) throw wave::Error("--rate must be > 0");
        if (!(t1 > t0)) throw wave::Error("--t1 must be after --t0");

        wave::Table tb = wave::read_table(a.str("wave"));
        for (auto& p : sup) p.col = tb.column(p.colname);

        double total = 0.0;
        std::vector<double> e_pj;
        for (const auto& p : sup) {
            double i_mean = tb.mean(p.col, t0, t1);
            double power = -p.volts * i_mean;
            if (power < 0) {
                char b[240];
                std::snprintf(b, sizeof b,
                              "supply %s: mean current %+.6g A is positive, the source takes "
                              "power in; %s is not a supply current with ngspice's sign",
                              p.name.c_str(), i_mean, p.colname.c_str());
                throw wave::Error(b);
            }
            e_pj.push_back(power / rate * 1e12);
            total += e_pj.back();
        }
        std::printf("energy_pj_per_bit = %.4f\n", total);
        for (size_t j = 0; j < sup.size(); ++j)
            std::printf("share_%s_pj_per_bit = %.4f\n", sup[j].name.c_str(), e_pj[j]);
        return 0;
    });
}
