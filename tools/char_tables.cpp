// char_tables: the code tables of the model's parameter file from the characterisation runs'
// tables (benches/model.sh).
//
//   char_tables gain FILE      FILE holds "code gain" for code -15..15 in order (31 lines);
//                              prints g(code) = G(code) / G(+15), 31 values, and "# G(+15) = x"
//   char_tables column FILE N COL
//                              FILE holds N lines of numbers (a leading '#' line is skipped);
//                              prints column COL (1 = first) of each, in order
//   char_tables nearest FILE TARGET
//                              FILE holds "code value" lines; prints the code whose value is
//                              nearest TARGET (the first of equals)
//   char_tables interp "CODES" "VALUES" N
//                              VALUES measured at the increasing CODES (the first 0, the last N-1);
//                              prints N values, code 0..N-1, linear between measured neighbours
// Every malformed table (a wrong count, a code out of order, a word that is not a number, a zero
// gain at +15) is an error: nothing is printed then.
#include "wave.hpp"

#include <cmath>
#include <cstdio>
#include <cstring>
#include <fstream>

static const char* kUsage =
    "usage: char_tables gain FILE | column FILE N COL | nearest FILE TARGET | interp \"CODES\" \"VALUES\" N\n";

namespace {

std::vector<std::vector<double>> read_rows(const std::string& path) {
    std::ifstream f(path);
    if (!f) throw wave::Error(path + ": cannot open table");
    std::vector<std::vector<double>> rows;
    std::string line;
    size_t ln = 0;
    while (std::getline(f, line)) {
        ++ln;
        auto w = wave::split_ws(line);
        if (w.empty() || w[0][0] == '#') continue;
        std::vector<double> r;
        for (auto& x : w) {
            double v;
            if (!wave::parse_plain(x, v))
                throw wave::Error(path + ":" + std::to_string(ln) + ": '" + x + "' is not a number");
            r.push_back(v);
        }
        rows.push_back(r);
    }
    return rows;
}

std::vector<double> numbers(const std::string& txt, const std::string& what) {
    std::vector<double> out;
    for (auto& w : wave::split_ws(txt)) {
        double v;
        if (!wave::parse_plain(w, v)) throw wave::Error(what + ": '" + w + "' is not a number");
        out.push_back(v);
    }
    return out;
}

// Prints the values with fmt; a value that rounds to zero prints as 0, never as -0.
void print_list(const std::vector<double>& v, const char* fmt) {
    for (size_t i = 0; i < v.size(); ++i) {
        if (i) std::fputc(' ', stdout);
        char buf[64];
        std::snprintf(buf, sizeof buf, fmt, v[i]);
        if (buf[0] == '-' && std::strspn(buf + 1, "0.") == std::strlen(buf + 1)) {
            std::fputs(buf + 1, stdout);
            continue;
        }
        std::fputs(buf, stdout);
    }
    std::fputc('\n', stdout);
}

}  // namespace

int main(int argc, char** argv) {
    return wave::run_main("char_tables", [&]() -> int {
        if (argc < 2) throw wave::Error(std::string("no command\n") + kUsage);
        const std::string cmd = argv[1];
        if (cmd == "--help") {
            std::fputs(kUsage, stdout);
            return 0;
        }
        if (cmd == "gain") {
            if (argc != 3) throw wave::Error("gain takes one file");
            auto rows = read_rows(argv[2]);
            if (rows.size() != 31) throw wave::Error(std::string(argv[2]) + ": " + std::to_string(rows.size()) + " codes, want 31");
            std::vector<double> g;
            for (size_t i = 0; i < rows.size(); ++i) {
                if (rows[i].size() != 2 || rows[i][0] != static_cast<double>(static_cast<int>(i) - 15))
                    throw wave::Error(std::string(argv[2]) + ": line " + std::to_string(i + 1) + " is not code " +
                                      std::to_string(static_cast<int>(i) - 15) + " and a gain");
                g.push_back(rows[i][1]);
            }
            const double g15 = g.back();
            if (!(std::fabs(g15) > 0)) throw wave::Error("the gain at +15 is zero");
            for (double& x : g) x /= g15;
            print_list(g, "%.5f");
            std::printf("# G(+15) = %.5g\n", g15);
            return 0;
        }
        if (cmd == "column") {
            if (argc != 5) throw wave::Error("column takes FILE N COL");
            auto rows = read_rows(argv[2]);
            const long n = wave::parse_int(argv[3], "N"), col = wave::parse_int(argv[4], "COL");
            if (static_cast<long>(rows.size()) != n)
                throw wave::Error(std::string(argv[2]) + ": " + std::to_string(rows.size()) + " lines, want " + std::to_string(n));
            std::vector<double> v;
            for (auto& r : rows) {
                if (col < 1 || col > static_cast<long>(r.size())) throw wave::Error("a line has no column " + std::to_string(col));
                v.push_back(r[col - 1]);
            }
            print_list(v, "%.4f");
            return 0;
        }
        if (cmd == "nearest") {
            if (argc != 4) throw wave::Error("nearest takes FILE TARGET");
            auto rows = read_rows(argv[2]);
            const double target = wave::parse_number(argv[3], "TARGET");
            if (rows.empty()) throw wave::Error(std::string(argv[2]) + ": empty table");
            size_t best = 0;
            for (size_t i = 0; i < rows.size(); ++i) {
                if (rows[i].size() < 2) throw wave::Error(std::string(argv[2]) + ": a line without code and value");
                if (std::fabs(rows[i][1] - target) < std::fabs(rows[best][1] - target)) best = i;
            }
            std::printf("%.0f\n", rows[best][0]);
            return 0;
        }
        if (cmd == "interp") {
            if (argc != 5) throw wave::Error("interp takes \"CODES\" \"VALUES\" N");
            auto c = numbers(argv[2], "CODES"), v = numbers(argv[3], "VALUES");
            const long n = wave::parse_int(argv[4], "N");
            if (c.size() < 2 || c.size() != v.size()) throw wave::Error("need as many values as codes, at least two");
            if (c.front() != 0 || c.back() != n - 1) throw wave::Error("the codes must run from 0 to N-1");
            for (size_t i = 1; i < c.size(); ++i)
                if (!(c[i] > c[i - 1]) || c[i] != std::floor(c[i])) throw wave::Error("the codes must be whole and increasing");
            std::vector<double> out;
            size_t j = 0;
            for (long k = 0; k < n; ++k) {
                while (j + 2 < c.size() && k > c[j + 1]) ++j;
                out.push_back(v[j] + (v[j + 1] - v[j]) * (k - c[j]) / (c[j + 1] - c[j]));
            }
            print_list(out, "%.2f");
            return 0;
        }
        throw wave::Error("unknown command '" + cmd + "'\n" + kUsage);
    });
}
