// linearity: monotonicity and end-point linearity of a signed multiplier's gain table.
//
// Input: one or more files, each with exactly 31 lines "code gain", codes -15..+15 in order
// (written by benches/mult.sp into its run folder). For each file it prints
//   nonmonotonic_steps = N    steps k-1 -> k (k = -14..+15) where the gain does not rise
//   linearity_error_pct = X   max_k |g(k) - L(k)| / |g(+15) - g(-15)| * 100, where L is the
//                             straight line through the -15 and +15 end points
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
  if (argc < 2) {
    std::fprintf(stderr, "usage: linearity GAINS_FILE [GAINS_FILE ...]\n");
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
    int nonmono = 0;
    for (int i = 1; i < kCodes; ++i)
      if (!(g[i] > g[i - 1])) ++nonmono;
    // end-point line L(i) = g0 + (g30 - g0) * i / 30
    const double span = g[kCodes - 1] - g[0];
    if (span == 0.0) {
      std::fprintf(stderr, "linearity: %s: zero span between codes -15 and +15\n", argv[a]);
      status = 2;
      continue;
    }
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
