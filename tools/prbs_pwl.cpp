// prbs_pwl: an ngspice PWL voltage source carrying PRBS7 NRZ data, or the bits as text.
//
// PRBS7 is the one definition of wave.hpp (x^7 + x^6 + 1, Fibonacci, seed all ones,
// b[n] = b[n-6] XOR b[n-7], b[0] sent first); at phase p the k-th bit sent is b[(p+k) mod 127],
// so a victim and its two neighbours can carry the same sequence at different phases.
//
// Timing: bit k occupies [delay + k*UI, delay + (k+1)*UI). Where it differs from bit k-1,
// a linear ramp of --edge (0-100 %, so the 20-80 % time is 0.6 * edge) starts at the bit's
// start: the 50 % crossing lies edge/2 after the boundary. Before `delay` the source sits at
// the '0' level (idle line), and it holds the last bit's level after the last bit.
// The source is ideal: the bench puts it behind the driver's real source impedance.
//
// Form: `--form pwl` (default) writes an independent PWL voltage source (name starting with v);
// `--form bsrc` writes the same corner points as an ngspice B source, V = pwl(time, t0, v0, ...)
// (name starting with b). The waveform is the same; the difference is in the simulator: each
// corner of a PWL source is a breakpoint, where ngspice cuts the next step to a tenth and restarts
// at first order, while a B source sets none and its corners are taken by the truncation-error
// control like any other edge (the lane bench: a third fewer time points).
#include "wave.hpp"

#include <cstdio>

static const char* kUsage =
    "usage: prbs_pwl --bits N [--phase P] --text\n"
    "       prbs_pwl --ui T --bits N [--phase P] --lo V0 --hi V1 --edge T [--delay T]\n"
    "                [--name vdata] --nodes \"np nn\" [--form pwl|bsrc] [--out FILE]\n"
    "  PRBS7 x^7+x^6+1, Fibonacci, seed all ones: b[0..6]=1, b[n]=b[n-6]^b[n-7],\n"
    "  b[0] first; bit k sent = b[(P+k) mod 127].\n"
    "  --text   print the N bits as one line of 0/1 (no source)\n"
    "  --lo/--hi  levels of '0' and '1' (V); --edge  0-100% linear ramp (s), < UI,\n"
    "  starting at the bit boundary; --delay  start of bit 0 (s), '0' level before it.\n"
    "  --form  pwl: a PWL voltage source (default, name v...); bsrc: the same points\n"
    "  as a B source V = pwl(time, ...) (name b...), which sets no breakpoints.\n"
    "  Numbers take SPICE suffixes (500p, 40p). Output: a comment line and the source.\n";

int main(int argc, char** argv) {
    return wave::run_main("prbs_pwl", [&]() -> int {
        wave::Args a(argc, argv,
                     {"ui", "bits", "phase", "lo", "hi", "edge", "delay", "name", "nodes", "out", "form"},
                     {"help", "text"});
        if (a.flag("help")) {
            std::fputs(kUsage, stdout);
            return 0;
        }
        long n = a.integer("bits");
        if (n < 1 || n > 1000000) throw wave::Error("--bits must be 1..1000000");
        long phase = a.integer("phase", 0);
        if (phase < 0) throw wave::Error("--phase must be >= 0");

        if (a.flag("text")) {
            for (const char* o : {"ui", "lo", "hi", "edge", "delay", "name", "nodes", "out", "form"})
                if (a.has(o)) throw wave::Error(std::string("--text takes no --") + o);
            std::string s;
            for (long k = 0; k < n; ++k) s += static_cast<char>('0' + wave::prbs7_bit(phase + k));
            std::printf("%s\n", s.c_str());
            return 0;
        }

        double ui = a.num("ui"), lo = a.num("lo"), hi = a.num("hi"), edge = a.num("edge");
        double delay = a.num("delay", 0.0);
        std::string form = a.str("form", "pwl");
        if (form != "pwl" && form != "bsrc") throw wave::Error("--form must be pwl or bsrc");
        const bool bsrc = form == "bsrc";
        std::string name = a.str("name", bsrc ? "bdata" : "vdata"), nodes = a.str("nodes");
        if (!(ui > 0)) throw wave::Error("--ui must be > 0");
        if (!(edge > 0 && edge < ui)) throw wave::Error("--edge must be > 0 and < UI");
        if (!(delay >= 0)) throw wave::Error("--delay must be >= 0");
        if (lo == hi) throw wave::Error("--lo and --hi are equal");
        if (!bsrc && (name.empty() || (name[0] != 'v' && name[0] != 'V')))
            throw wave::Error("--name must name a voltage source (start with v)");
        if (bsrc && (name.empty() || (name[0] != 'b' && name[0] != 'B')))
            throw wave::Error("--form bsrc: --name must name a B source (start with b)");
        if (wave::split_ws(nodes).size() != 2) throw wave::Error("--nodes needs two node names");

        // Corner points of the waveform, time strictly increasing.
        std::vector<std::pair<double, double>> pt;
        auto add = [&](double t, double v) {
            if (!pt.empty() && t <= pt.back().first) return;  // same instant, same level
            pt.emplace_back(t, v);
        };
        add(0.0, lo);
        double prev = lo;
        for (long k = 0; k < n; ++k) {
            double tb = delay + static_cast<double>(k) * ui;
            double cur = wave::prbs7_bit(phase + k) ? hi : lo;
            if (cur != prev) {
                add(tb, prev);
                add(tb + edge, cur);
            }
            prev = cur;
        }
        add(delay + static_cast<double>(n) * ui, prev);

        std::FILE* out = stdout;
        std::string path = a.str("out", "");
        if (!path.empty()) {
            out = std::fopen(path.c_str(), "w");
            if (!out) throw wave::Error(path + ": cannot write");
        }
        std::fprintf(out,
                     "* written by tools/prbs_pwl: PRBS7 (x^7+x^6+1, seed all ones) phase %ld, "
                     "%ld bits, UI %.10g s, edge 0-100%% %.10g s, delay %.10g s, '0' %.6g V, "
                     "'1' %.6g V%s\n",
                     phase, n, ui, edge, delay, lo, hi, bsrc ? ", as a B source" : "");
        if (bsrc)
            std::fprintf(out, "%s %s V = pwl(time\n", name.c_str(), nodes.c_str());
        else
            std::fprintf(out, "%s %s PWL(\n", name.c_str(), nodes.c_str());
        // the B source's arguments are separated by commas: "time, t0, v0, t1, v1, ..."
        const char* sep = bsrc ? ", " : " ";
        for (size_t i = 0; i < pt.size(); i += 4) {
            std::fprintf(out, "+");
            for (size_t j = i; j < pt.size() && j < i + 4; ++j)
                std::fprintf(out, "%s%.12g%s%.8g", sep, pt[j].first, sep, pt[j].second);
            std::fprintf(out, "\n");
        }
        std::fprintf(out, "+ )\n");
        if (out != stdout && std::fclose(out) != 0) throw wave::Error(path + ": write failed");
        return 0;
    });
}
