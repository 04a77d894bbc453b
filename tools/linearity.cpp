// linearity: monotonicity and end-point linearity of a signed multiplier's gain table.
//
// Input: one or more files, each with exactly 31 lines "code gain", codes -15..+15 in order
// (written by benches/mult.sp into its run folder). For each file it prints
//   nonmonotonic_steps = N    steps k-1 -> k (k = -14..+15) that do not rise, where a step
//                             rises only when g(k) - g(k-1) exceeds 2% of the magnitude of the
//                             mean step |g(+15) - g(-15)| / 30
//   linearity_error_pct = X   max_k |g(k) - L(k)| / |g(+15) - g(-15)| * 100, where L is the
//                             straight line through the -15 and +15 end points
// Why 2%: the DC solution is only good to ngspice's reltol (1e-3); on a full-scale gain of
// ~0.5 that is ~5e-4, ~1.5% of one step (1/15 of full scale). A step that rises by less than
// 2% of the mean step cannot be told from a flat step (a missing code), so it counts as not
// rising. This is stricter than "any rise at all", never looser. The threshold is never negative (the magnitude of the mean step), so a table
// that falls (a sign error) still counts every falling step.
// A missing, short, long or garbled file, codes out of order, or a zero span is an error:
// the tool says why on stderr and exits 2 (a check that can't run never passes).
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

namespace {

constexpr int kCodes = 31;   // -15..+15
constexpr int kFirst = -15;
// a step rises only when it exceeds this fraction of the magnitude of the mean step
constexpr double kMinRise = 0.02;

const char kUsage[] =
    "usage: linearity GAINS_FILE [GAINS_FILE ...]\n"
    "Each file: 31 lines 'code gain', codes -15..+15 in order. Prints per file:\n"
    "  nonmonotonic_steps = N   steps k-1 -> k that do not rise; a step rises only when\n"
    "                           g(k) - g(k-1) > 0.02 * |g(+15) - g(-15)| / 30 (2% of the\n"
    "                           mean step): a smaller rise is within the DC solution's own\n"
    "                           tolerance (reltol 1e-3 of a ~0.5 full-scale gain, ~1.5% of\n"
    "                           one step) and cannot be told from a flat step (a missing code)\n"
    "  linearity_error_pct = X  max |g(k) - L(k)| / |g(+15) - g(-15)| * 100, L the line\n"
    "                           through the -15 and +15 end points\n"
    "A missing, short, long or garbled file, codes out of order or a zero span: exit 2.\n";

struct Table {
  std::vector<double> g;  // g[i] is the gain at code i + kFirst
};

bool read_table(const std::string& path, Table& t, std::string& why) {
  std::ifstream in(path);
  if (!in) { why = "cannot open"; return false; }
  std::string line;
  int n = 0;
  while (std::getline(in, line)) {
    if (line.find_first_not_of(" \t\r") == std::string::npos) continue;  // blank line
    std::istringstream ls(line);
    double code = 0.0, gain = 0.0;
    std::string rest;
    if (!(ls >> code >> gain) || (ls >> rest)) {
      why = "line " + std::to_string(n + 1) + " is not 'code gain': " + line;
      return false;
    }
    if (!std::isfinite(gain)) { why = "non-finite gain on line " + std::to_string(n + 1); return false; }
    if (n >= kCodes) { why = "more than 31 codes"; return false; }
    if (code != kFirst + n) {
      why = "code " + std::to_string(kFirst + n) + " expected on line " + std::to_string(n + 1);
      return false;
    }
    t.g.push_back(gain);
    ++n;
  }
  if (n != kCodes) { why = "31 codes expected, found " + std::to_string(n); return false; }
  return true;
}

}  // namespace

int main(int argc, char** argv) {
  if (argc == 2 && (std::string(argv[1]) == "--help" || std::string(argv[1]) == "-h")) {
    std::fputs(kUsage, stdout);
    return 0;
  }
  if (argc < 2) {
    std::fputs(kUsage, stderr);
    return 2;
  }
  int status = 0;
  for (int a = 1; a < argc; ++a) {
    Table t;
    std::string why;
    if (!read_table(argv[a], t, why)) {
      std::fprintf(stderr, "linearity: %s: %s\n", argv[a], why.c_str());
      status = 2;
      continue;
    }
    const std::vector<double>& g = t.g;
    const double span = g[kCodes - 1] - g[0];
    if (span == 0.0) {
      std::fprintf(stderr, "linearity: %s: zero span between codes -15 and +15\n", argv[a]);
      status = 2;
      continue;
    }
    // a step rises only above 2% of the mean step's magnitude (see the header)
    const double min_rise = kMinRise * std::fabs(span) / (kCodes - 1);
    int nonmono = 0;
    for (int i = 1; i < kCodes; ++i)
      if (!(g[i] - g[i - 1] > min_rise)) ++nonmono;
    // end-point line L(i) = g0 + (g30 - g0) * i / 30
    double worst = 0.0;
    for (int i = 0; i < kCodes; ++i) {
      const double line = g[0] + span * i / (kCodes - 1);
      worst = std::fmax(worst, std::fabs(g[i] - line));
    }
    std::printf("linearity of %s\n", argv[a]);
    std::printf("nonmonotonic_steps = %d\n", nonmono);
    std::printf("linearity_error_pct = %.3f\n", 100.0 * worst / std::fabs(span));
  }
  return status;
}
