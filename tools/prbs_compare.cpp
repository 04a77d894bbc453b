// prbs_compare: bits at the demux outputs against the PRBS7 that was sent.
//
// Each crossing of the word clock's threshold on the chosen edge (rise or fall; the crossing
// time is interpolated between rows) gives one word, sampled --delay later: each word column
// is '1' where its value >= --threshold. Words are joined into the received serial stream,
// w0 first (w0 is the oldest bit in time), after skipping --skip words (settling). The
// stream r[j] is compared with b[(P + L + j) mod 127] for every lag L = 0..126 and nothing
// else (no inversion); the lag with the fewest errors is kept. prbs_lag = L is the index,
// counted from the transmitted phase P, of the sent bit matched by the first compared bit.
// It fails (no figures) when fewer than 127 bits are compared or the best lag's error rate
// is above 10 %: then nothing aligns, and a count of errors would mean nothing.
#include "wave.hpp"

#include <cstdio>

static const char* kUsage =
    "usage: prbs_compare --wave FILE --clock COL --edge rise|fall --threshold V\n"
    "                    [--clock-threshold V] --delay T --words \"W0 W1 ... W7\"\n"
    "                    [--skip N] [--phase P]\n"
    "  FILE: ngspice wrdata (set wr_singlescale, set wr_vecnames); columns by name,\n"
    "  v(x) or x, any case. --words: word columns, oldest bit first (space or comma).\n"
    "  --delay: sampling time after each clock crossing (s, SPICE suffixes allowed).\n"
    "  --phase: PRBS7 phase the transmitter started at (as prbs_pwl). Prints\n"
    "  bits_compared, bit_errors, prbs_lag; exits 1 with no figures if < 127 bits\n"
    "  or the best lag has more than 10% errors.\n";

int main(int argc, char** argv) {
    return wave::run_main("prbs_compare", [&]() -> int {
        wave::Args a(argc, argv,
                     {"wave", "clock", "edge", "threshold", "clock-threshold", "delay", "words",
                      "skip", "phase"},
                     {"help"});
        if (a.flag("help")) {
            std::fputs(kUsage, stdout);
            return 0;
        }
        std::string edge = wave::lower(a.str("edge"));
        if (edge != "rise" && edge != "fall") throw wave::Error("--edge must be rise or fall");
        const bool rise = edge == "rise";
        double th = a.num("threshold");
        double cth = a.num("clock-threshold", th);
        double delay = a.num("delay");
        if (!(delay >= 0)) throw wave::Error("--delay must be >= 0");
        long skip = a.integer("skip", 0);
        if (skip < 0) throw wave::Error("--skip must be >= 0");
        long phase = a.integer("phase", 0);
        if (phase < 0) throw wave::Error("--phase must be >= 0");
        std::string wl = a.str("words");
        for (auto& c : wl)
            if (c == ',') c = ' ';
        auto wnames = wave::split_ws(wl);
        if (wnames.empty()) throw wave::Error("--words names no column");

        wave::Table tb = wave::read_table(a.str("wave"));
        size_t ck = tb.column(a.str("clock"));
        std::vector<size_t> wc;
        for (auto& w : wnames) wc.push_back(tb.column(w));

        // Clock crossings on the chosen edge.
        const auto& T = tb.t();
        const auto& C = tb.col[ck];
        std::vector<double> edges;
        for (size_t i = 1; i < T.size(); ++i) {
            bool hit = rise ? (C[i - 1] < cth && C[i] >= cth) : (C[i - 1] >= cth && C[i] < cth);
            if (!hit) continue;
            double f = (cth - C[i - 1]) / (C[i] - C[i - 1]);
            edges.push_back(T[i - 1] + f * (T[i] - T[i - 1]));
        }

        // Received stream: one word per edge whose sampling instant lies in the data.
        std::vector<int> r;
        long words = 0;
        for (double te : edges) {
            double ts = te + delay;
            if (ts > tb.t_last()) break;
            if (words++ < skip) continue;
            for (size_t c : wc) r.push_back(tb.at(c, ts) >= th ? 1 : 0);
        }
        const long n = static_cast<long>(r.size());
        if (n < 127)
            throw wave::Error(std::to_string(n) + " bits after skipping " +
                              std::to_string(skip) + " of " + std::to_string(words) +
                              " words; at least 127 are needed to align with PRBS7");

        long best_lag = -1, best_err = n + 1;
        for (long lag = 0; lag < 127; ++lag) {
            long e = 0;
            for (long j = 0; j < n; ++j) e += r[j] != wave::prbs7_bit(phase + lag + j);
            if (e < best_err) {
                best_err = e;
                best_lag = lag;
            }
        }
        if (10 * best_err > n) {
            char b[200];
            std::snprintf(b, sizeof b,
                          "nothing aligns: best lag %ld has %ld errors in %ld bits (%.1f%%, "
                          "above 10%%)",
                          best_lag, best_err, n, 100.0 * best_err / n);
            throw wave::Error(b);
        }
        std::printf("bits_compared = %ld\n", n);
        std::printf("bit_errors = %ld\n", best_err);
        std::printf("prbs_lag = %ld\n", best_lag);
        return 0;
    });
}
