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
// --count N compares exactly the first N words after the skipped ones (fewer in the data fails),
// so that what follows them in the run does not enter these figures.
//
// Step windows (--step NAME:FROM:TO, repeatable; needs --count): the words read after the
// compared ones, whose sampling instants lie in [FROM, TO), are compared at the lag that the
// compared words found, the stream's bit index running on over every word read (a word between
// windows is read and not compared), so a bit lost or repeated shows as errors, never as a new
// alignment. Each window prints NAME_bits_compared and NAME_bit_errors; the step windows together
// print step_bits_compared and step_bit_errors. --window NAME:FROM:TO is the same comparison,
// printed alone and left out of the step sums. A window must start at or after the last compared
// word's sampling instant, end within the data, hold at least one word and overlap no other.
// --lag L (0..126) gives the lag instead of searching it: a lag found by an earlier comparison of
// the same stream (another run of the same deck and sources, words skipped alike, so that stream
// bit j is the same sent bit in both). With --count N the N words are compared at L (no least
// count and no 10 % gate: at a known lag every error counts) and prbs_lag prints L; without
// --count nothing but the windows is compared and printed (at least one window then).
#include "wave.hpp"

#include <cstdio>

static const char* kUsage =
    "usage: prbs_compare --wave FILE --clock COL --edge rise|fall --threshold V\n"
    "                    [--clock-threshold V] --delay T --words \"W0 W1 ... W7\"\n"
    "                    [--skip N] [--phase P] [--count N] [--lag L]\n"
    "                    [--step NAME:FROM:TO ...] [--window NAME:FROM:TO ...]\n"
    "  FILE: ngspice wrdata (set wr_singlescale, set wr_vecnames); columns by name,\n"
    "  v(x) or x, any case. --words: word columns, oldest bit first (space or comma).\n"
    "  --delay: sampling time after each clock crossing (s, SPICE suffixes allowed).\n"
    "  --phase: PRBS7 phase the transmitter started at (as prbs_pwl). Prints\n"
    "  bits_compared, bit_errors, prbs_lag; exits 1 with no figures if < 127 bits\n"
    "  or the best lag has more than 10% errors. --count N: exactly N words compared.\n"
    "  --step / --window (with --count): the words read in [FROM, TO) compared at the\n"
    "  compared words' lag: NAME_bits_compared, NAME_bit_errors; the --step windows'\n"
    "  sums as step_bits_compared, step_bit_errors.\n"
    "  --lag L (0..126): that lag, not searched; with --count the N words at L (no\n"
    "  least count or 10% gate), without it the windows alone.\n";

struct Span {
    std::string name;
    double from, to;
    bool step;  // summed into step_*
};

// NAME:FROM:TO, NAME of [a-z0-9_], FROM < TO (SPICE suffixes allowed)
static Span parse_span(const std::string& arg, bool step) {
    const std::string opt = step ? "--step" : "--window";
    size_t c1 = arg.find(':'), c2 = c1 == std::string::npos ? c1 : arg.find(':', c1 + 1);
    if (c2 == std::string::npos || arg.find(':', c2 + 1) != std::string::npos)
        throw wave::Error(opt + " '" + arg + "': want NAME:FROM:TO");
    Span s{arg.substr(0, c1), 0, 0, step};
    if (s.name.empty()) throw wave::Error(opt + " '" + arg + "': empty name");
    for (char ch : s.name)
        if (!(std::islower(static_cast<unsigned char>(ch)) ||
              std::isdigit(static_cast<unsigned char>(ch)) || ch == '_'))
            throw wave::Error(opt + " '" + arg + "': name of a-z, 0-9 and _ only");
    if (s.name == "step") throw wave::Error(opt + " '" + arg + "': the name step is the sums'");
    s.from = wave::parse_number(arg.substr(c1 + 1, c2 - c1 - 1), opt + " " + s.name + " FROM");
    s.to = wave::parse_number(arg.substr(c2 + 1), opt + " " + s.name + " TO");
    if (!(s.to > s.from)) throw wave::Error(opt + " '" + arg + "': TO must be after FROM");
    return s;
}

int main(int argc, char** argv) {
    return wave::run_main("prbs_compare", [&]() -> int {
        wave::Args a(argc, argv,
                     {"wave", "clock", "edge", "threshold", "clock-threshold", "delay", "words",
                      "skip", "phase", "count", "lag", "step", "window"},
                     {"help"}, {"step", "window"});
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
        const bool counted = a.has("count");
        long count = a.integer("count", 0);
        if (counted && count < 1) throw wave::Error("--count must be >= 1");
        std::vector<Span> spans;
        for (const char* o : {"step", "window"})
            if (a.has(o))
                for (auto& v : a.v.at(o)) spans.push_back(parse_span(v, std::string(o) == "step"));
        const bool given = a.has("lag");
        long glag = a.integer("lag", 0);
        if (given && (glag < 0 || glag > 126)) throw wave::Error("--lag must be 0..126");
        if (!spans.empty() && !counted && !given)
            throw wave::Error("--step and --window need --count or --lag (the compared words end "
                              "first, or the lag is given)");
        if (given && !counted && spans.empty())
            throw wave::Error("--lag without --count compares the windows alone: give one");
        for (size_t i = 0; i < spans.size(); ++i)
            for (size_t j = 0; j < i; ++j) {
                if (spans[i].name == spans[j].name)
                    throw wave::Error("window name " + spans[i].name + " given twice");
                if (spans[i].from < spans[j].to && spans[j].from < spans[i].to)
                    throw wave::Error("windows " + spans[j].name + " and " + spans[i].name +
                                      " overlap");
            }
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

        // Received stream: one word per edge whose sampling instant lies in the data; after
        // the skipped ones, word k of the stream holds bits k*W .. k*W + W - 1 (W columns).
        std::vector<int> all;        // every word read after the skipped ones
        std::vector<double> when;    // its sampling instant
        long words = 0;
        for (double te : edges) {
            double ts = te + delay;
            if (ts > tb.t_last()) break;
            if (words++ < skip) continue;
            for (size_t c : wc) all.push_back(tb.at(c, ts) >= th ? 1 : 0);
            when.push_back(ts);
        }
        const long W = static_cast<long>(wc.size());
        const long read = static_cast<long>(when.size());
        if (counted && read < count)
            throw wave::Error(std::to_string(read) + " words after skipping " +
                              std::to_string(skip) + "; --count asks for " +
                              std::to_string(count));
        const long ncmp = counted ? count : (given ? 0 : read);
        std::vector<int> r(all.begin(), all.begin() + ncmp * W);
        const long n = static_cast<long>(r.size());
        if (n < 127 && !given)
            throw wave::Error(std::to_string(n) + " bits after skipping " +
                              std::to_string(skip) + " of " + std::to_string(words) +
                              " words; at least 127 are needed to align with PRBS7");

        long best_lag = -1, best_err = n + 1;
        for (long lag = given ? glag : 0; lag < (given ? glag + 1 : 127); ++lag) {
            long e = 0;
            for (long j = 0; j < n; ++j) e += r[j] != wave::prbs7_bit(phase + lag + j);
            if (e < best_err) {
                best_err = e;
                best_lag = lag;
            }
        }
        if (!given && 10 * best_err > n) {
            char b[200];
            std::snprintf(b, sizeof b,
                          "nothing aligns: best lag %ld has %ld errors in %ld bits (%.1f%%, "
                          "above 10%%)",
                          best_lag, best_err, n, 100.0 * best_err / n);
            throw wave::Error(b);
        }
        // The windows, at the compared words' lag; all checked before anything is printed.
        struct Count { long bits = 0, errors = 0; };
        std::vector<Count> got(spans.size());
        const double last_cmp = ncmp > 0 ? when[ncmp - 1] : tb.t_first();
        for (size_t i = 0; i < spans.size(); ++i) {
            const Span& s = spans[i];
            char b[300];
            if (s.from < last_cmp) {
                std::snprintf(b, sizeof b,
                              "window %s starts at %.6g s, before the last compared word's "
                              "sampling instant %.6g s",
                              s.name.c_str(), s.from, last_cmp);
                throw wave::Error(b);
            }
            if (s.to > tb.t_last()) {
                std::snprintf(b, sizeof b, "window %s ends at %.6g s, after the data (%.6g s)",
                              s.name.c_str(), s.to, tb.t_last());
                throw wave::Error(b);
            }
            for (long k = ncmp; k < read; ++k) {
                if (when[k] < s.from || when[k] >= s.to) continue;
                for (long i2 = 0; i2 < W; ++i2) {
                    const long j = k * W + i2;
                    got[i].errors += all[j] != wave::prbs7_bit(phase + best_lag + j);
                    ++got[i].bits;
                }
            }
            if (got[i].bits == 0)
                throw wave::Error("window " + s.name + " holds no word");
        }
        if (ncmp > 0) {
            std::printf("bits_compared = %ld\n", n);
            std::printf("bit_errors = %ld\n", best_err);
            std::printf("prbs_lag = %ld\n", best_lag);
        }
        Count sum;
        bool any_step = false;
        for (size_t i = 0; i < spans.size(); ++i) {
            std::printf("%s_bits_compared = %ld\n", spans[i].name.c_str(), got[i].bits);
            std::printf("%s_bit_errors = %ld\n", spans[i].name.c_str(), got[i].errors);
            if (spans[i].step) {
                any_step = true;
                sum.bits += got[i].bits;
                sum.errors += got[i].errors;
            }
        }
        if (any_step) {
            std::printf("step_bits_compared = %ld\n", sum.bits);
            std::printf("step_bit_errors = %ld\n", sum.errors);
        }
        return 0;
    });
}
