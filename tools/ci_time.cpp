// ci_time: where a CI run's time goes, bench by bench (architecture sect. 7, the CI budget).
//
//   ci_time sample --root DIR --out FILE [--every-ms N]
//       Every N ms (default 2000) reads /proc and keeps, for each process whose working folder
//       lies under DIR and each of their descendants (signoff runs a fault in a copy elsewhere),
//       its user + system CPU seconds as last seen and its SIGNOFF_DIR; rewrites FILE
//       (whole, through a temporary file) on every pass, and runs until it is stopped (SIGTERM,
//       SIGINT). FILE's lines: pid, start tick, first and last time seen (Unix s), CPU s, command
//       name, working folder, SIGNOFF_DIR ('-' when unset), tab-separated. A process that lives
//       less than N ms may be missed, and the CPU of one that ends between two passes counts up to
//       its last pass: the sum is a lower bound, to within one pass a process.
//   ci_time table RUNDIR [--procs FILE] [--time FILE] [--load FILE]
//       RUNDIR is a signoff run's folder (build/signoff/NAME): every folder under it holding a
//       run.log.cmd (a deck run) or a command.log.cmd (a command bench) is one run. A run's start is
//       its .cmd file's time, its end the latest of its run.log, command.log and post.log; wall =
//       end - start ('-' for a run whose log is empty and has no post.log: it never ended). Its CPU seconds: with --procs (FILE from `sample`), the sum over the processes
//       whose working folder or SIGNOFF_DIR lies in the run's folder (the deepest run folder that
//       holds it); otherwise what the run's log records of itself (the lane bench's `times` lines
//       after "CPU time of the bench", the logic bench's "logic_cpu_s"), else none ('-').
//       The part (spec, or faults/NAME), bench and run (corner or sample) come from the path:
//       .../spec/BENCH/RUN/; a fault's folder faults/NAME/ (its run.log.cmd: the fault's signoff run)
//       is a line of its own, bench "(fault)", from its patch to its run's end, holding the CPU of the
//       fault's processes that are in none of its runs. Prints one line a run, then one a bench and part (runs, CPU s, the
//       chain: first start to last end), then the processes outside every run (the build, the tests,
//       signoff itself), and the whole run: with --time (GNU time -v records of CI's steps, one
//       after another, summed) its wall and
//       CPU minutes, with --load (lines "UNIX_S LOAD1 ...") the machine's 1-minute load, mean and
//       largest, over the run.
// Exits 1 with a message on stderr, printing nothing on stdout, when RUNDIR holds no run, a run has a
// .cmd file and no log, or a given file is missing or has a line it cannot read.
#include <sys/stat.h>
#include <unistd.h>

#include <algorithm>
#include <cerrno>
#include <csignal>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <ctime>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;

namespace {

[[noreturn]] void die(const std::string& m) {
    std::fprintf(stderr, "ci_time: %s\n", m.c_str());
    std::exit(1);
}

bool to_num(const std::string& s, double& v) {
    if (s.empty()) return false;
    char* e = nullptr;
    errno = 0;
    v = std::strtod(s.c_str(), &e);
    return errno == 0 && e && *e == '\0';
}

// ---------------------------------------------------------------- sample
volatile std::sig_atomic_t stop = 0;
void on_signal(int) { stop = 1; }

struct Proc {
    long pid = 0;
    std::string tick, comm, cwd, sdir;
    double first = 0, last = 0, cpu = 0;
};

bool under(const std::string& path, const std::string& root) {
    return path == root || (path.size() > root.size() && path.compare(0, root.size(), root) == 0 &&
                            path[root.size()] == '/');
}

std::string read_file(const std::string& p) {
    std::ifstream f(p, std::ios::binary);
    if (!f) return "";
    std::ostringstream s;
    s << f.rdbuf();
    return s.str();
}

int sample(int argc, char** argv) {
    std::string root, out;
    long every = 2000;
    for (int i = 2; i < argc; ++i) {
        std::string a = argv[i];
        if (a == "--root" && i + 1 < argc) root = argv[++i];
        else if (a == "--out" && i + 1 < argc) out = argv[++i];
        else if (a == "--every-ms" && i + 1 < argc) {
            double v;
            if (!to_num(argv[++i], v) || v < 10 || v > 60000) die("--every-ms wants 10..60000");
            every = static_cast<long>(v);
        } else die("sample: unexpected argument '" + a + "'");
    }
    if (root.empty() || out.empty()) die("sample: --root DIR and --out FILE are required");
    std::error_code ec;
    root = fs::canonical(root, ec).string();
    if (ec) die("sample: no folder " + root);
    std::signal(SIGTERM, on_signal);
    std::signal(SIGINT, on_signal);
    const double hz = static_cast<double>(sysconf(_SC_CLK_TCK));
    std::map<std::string, Proc> seen;  // key: pid/start tick
    std::set<std::string> ours;         // keys of the clone's processes seen so far
    while (true) {
        const double now = static_cast<double>(std::time(nullptr));
        // every process's parent, start tick and working folder; the clone's processes are those
        // that work in it and their descendants (signoff's faults run in copies elsewhere)
        struct Cur { std::string key, cwd, st; long ppid; };
        std::map<long, Cur> cur;
        for (const auto& e : fs::directory_iterator("/proc", ec)) {
            const std::string name = e.path().filename().string();
            if (name.empty() || name.find_first_not_of("0123456789") != std::string::npos) continue;
            const std::string base = "/proc/" + name;
            const std::string st = read_file(base + "/stat");
            const size_t rp = st.rfind(')');
            if (rp == std::string::npos || rp + 2 > st.size()) continue;
            std::istringstream f(st.substr(rp + 2));
            std::vector<std::string> v;
            std::string w;
            while (f >> w) v.push_back(w);
            if (v.size() < 20) continue;  // fields from 3 (state): ppid 4, utime 14, stime 15, start 22
            std::error_code ec2;
            const std::string cwd = fs::read_symlink(base + "/cwd", ec2).string();
            if (ec2) continue;
            cur[std::atol(name.c_str())] = {name + "/" + v[19], cwd, st, std::atol(v[1].c_str())};
        }
        std::set<long> mine;
        for (const auto& [pid, c] : cur)
            if (under(c.cwd, root) || ours.count(c.key)) mine.insert(pid);
        for (bool grew = true; grew;) {
            grew = false;
            for (const auto& [pid, c] : cur)
                if (!mine.count(pid) && mine.count(c.ppid)) { mine.insert(pid); grew = true; }
        }
        for (long pid : mine) {
            const Cur& c = cur[pid];
            ours.insert(c.key);
            const std::string base = "/proc/" + std::to_string(pid);
            // its SIGNOFF_DIR says which run a command bench's process belongs to
            std::string sdir = "-";
            const std::string env = read_file(base + "/environ");
            for (size_t p = 0; p < env.size();) {
                size_t q = env.find('\0', p);
                if (q == std::string::npos) q = env.size();
                if (env.compare(p, 11, "SIGNOFF_DIR") == 0 && p + 11 < env.size() && env[p + 11] == '=')
                    sdir = env.substr(p + 12, q - p - 12);
                p = q + 1;
            }
            const std::string& st = c.st;
            const size_t rp = st.rfind(')');
            const size_t lp = st.find('(');
            std::istringstream f(st.substr(rp + 2));
            std::vector<std::string> v;
            std::string w;
            while (f >> w) v.push_back(w);
            const double cpu = (std::atof(v[11].c_str()) + std::atof(v[12].c_str())) / hz;
            Proc& pr = seen[c.key];
            if (pr.pid == 0) {
                pr.pid = pid;
                pr.tick = v[19];
                pr.first = now;
                pr.comm = st.substr(lp + 1, rp - lp - 1);
                for (char& ch : pr.comm) if (ch == '\t' || ch == ' ') ch = '_';
            }
            pr.cwd = c.cwd;
            pr.sdir = sdir;
            pr.last = now;
            pr.cpu = std::max(pr.cpu, cpu);
        }
        const std::string tmp = out + ".tmp";
        FILE* o = std::fopen(tmp.c_str(), "w");
        if (!o) die("sample: cannot write " + tmp);
        for (const auto& [k, p] : seen)
            std::fprintf(o, "%ld\t%s\t%.0f\t%.0f\t%.2f\t%s\t%s\t%s\n", p.pid, p.tick.c_str(), p.first, p.last, p.cpu,
                         p.comm.c_str(), p.cwd.c_str(), p.sdir.c_str());
        std::fclose(o);
        if (std::rename(tmp.c_str(), out.c_str()) != 0) die("sample: cannot rename " + tmp);
        if (stop) break;
        for (long t = 0; t < every && !stop; t += 10) usleep(10000);
    }
    return 0;
}

// ---------------------------------------------------------------- table
struct Run {
    std::string dir, part, bench, where;
    double start = 0, end = 0, cpu = -1;
    bool ended = true;
    std::string cpu_from = "-";
};

double mtime(const fs::path& p) {
    struct stat s;
    if (stat(p.c_str(), &s) != 0) return -1;
    return static_cast<double>(s.st_mtim.tv_sec) + 1e-9 * static_cast<double>(s.st_mtim.tv_nsec);
}

// "1m2.5s" -> 62.5
bool shell_time(const std::string& w, double& v) {
    const size_t m = w.find('m');
    if (m == std::string::npos || w.size() < m + 3 || w.back() != 's') return false;
    double a, b;
    if (!to_num(w.substr(0, m), a) || !to_num(w.substr(m + 1, w.size() - m - 2), b)) return false;
    v = 60 * a + b;
    return true;
}

// what a run's own log records of its CPU (see the header); -1 when nothing
double log_cpu(const fs::path& log, std::string& from) {
    std::ifstream f(log);
    std::string line;
    std::vector<std::string> lines;
    while (std::getline(f, line)) lines.push_back(line);
    for (size_t i = 0; i < lines.size(); ++i) {
        const std::string& l = lines[i];
        if (l.find("CPU time of the bench") != std::string::npos) {
            if (i + 2 >= lines.size()) die(log.string() + ": 'CPU time of the bench' without its two `times` lines");
            double sum = 0;
            for (size_t k = i + 1; k <= i + 2; ++k) {
                std::istringstream s(lines[k]);
                std::string a, b, extra;
                double x, y;
                if (!(s >> a >> b) || (s >> extra) || !shell_time(a, x) || !shell_time(b, y))
                    die(log.string() + ": unreadable `times` line '" + lines[k] + "'");
                sum += x + y;
            }
            from = "log (times)";
            return sum;
        }
        const std::string key = "logic: logic_cpu_s ";
        if (l.compare(0, key.size(), key) == 0) {
            std::istringstream s(l.substr(key.size()));
            std::string w;
            double v;
            if (!(s >> w) || !to_num(w, v) || v < 0) die(log.string() + ": unreadable line '" + l + "'");
            from = "log (logic_cpu_s)";
            return v;
        }
    }
    return -1;
}

struct ProcRec {
    std::string cwd, sdir, comm;
    double cpu, first, last;
};

std::vector<ProcRec> read_procs(const std::string& path) {
    std::ifstream f(path);
    if (!f) die("no process record " + path);
    std::vector<ProcRec> v;
    std::string line;
    int n = 0;
    while (std::getline(f, line)) {
        ++n;
        std::vector<std::string> c;
        std::string w;
        std::istringstream s(line);
        while (std::getline(s, w, '\t')) c.push_back(w);
        double pid, first, last, cpu;
        if (c.size() != 8 || !to_num(c[0], pid) || !to_num(c[2], first) || !to_num(c[3], last) || !to_num(c[4], cpu) ||
            cpu < 0 || last < first || c[6].empty() || c[6][0] != '/')
            die(path + ":" + std::to_string(n) + ": not a process line (pid, tick, first, last, cpu, name, folder, SIGNOFF_DIR)");
        v.push_back({c[6], c[7], c[5], cpu, first, last});
    }
    if (v.empty()) die(path + " holds no process");
    return v;
}

// GNU time -v (one record or several appended with -a, one command after another): wall s and
// user + system s, summed over the records; each record must give all three lines
void read_time(const std::string& path, double& wall, double& cpu) {
    std::ifstream f(path);
    if (!f) die("no time record " + path);
    std::string line;
    int nu = 0, ns = 0, nw = 0;
    wall = 0;
    cpu = 0;
    while (std::getline(f, line)) {
        const size_t c = line.rfind(": ");
        if (c == std::string::npos) continue;
        const std::string val = line.substr(c + 2);
        double v;
        if (line.find("User time (seconds)") != std::string::npos) {
            if (!to_num(val, v) || v < 0) die(path + ": unreadable '" + line + "'");
            cpu += v;
            ++nu;
        } else if (line.find("System time (seconds)") != std::string::npos) {
            if (!to_num(val, v) || v < 0) die(path + ": unreadable '" + line + "'");
            cpu += v;
            ++ns;
        } else if (line.find("Elapsed (wall clock) time") != std::string::npos) {
            // h:mm:ss or m:ss(.ss)
            std::vector<double> parts;
            std::istringstream s(val);
            std::string w;
            while (std::getline(s, w, ':')) {
                if (!to_num(w, v) || v < 0) die(path + ": unreadable '" + line + "'");
                parts.push_back(v);
            }
            if (parts.size() == 2) wall += 60 * parts[0] + parts[1];
            else if (parts.size() == 3) wall += 3600 * parts[0] + 60 * parts[1] + parts[2];
            else die(path + ": unreadable '" + line + "'");
            ++nw;
        }
    }
    if (nu == 0 || nu != ns || nu != nw) die(path + " lacks GNU time's user, system or elapsed line in a record");
}

int table(int argc, char** argv) {
    std::string rundir, procs, timef, loadf;
    for (int i = 2; i < argc; ++i) {
        std::string a = argv[i];
        if (a == "--procs" && i + 1 < argc) procs = argv[++i];
        else if (a == "--time" && i + 1 < argc) timef = argv[++i];
        else if (a == "--load" && i + 1 < argc) loadf = argv[++i];
        else if (!a.empty() && a[0] != '-' && rundir.empty()) rundir = a;
        else die("table: unexpected argument '" + a + "'");
    }
    if (rundir.empty()) die("table: RUNDIR is required");
    std::error_code ec;
    const fs::path root = fs::canonical(rundir, ec);
    if (ec || !fs::is_directory(root)) die("no run folder " + rundir);

    std::vector<Run> runs;
    for (auto it = fs::recursive_directory_iterator(root, ec); it != fs::recursive_directory_iterator(); it.increment(ec)) {
        if (ec) die("cannot read " + rundir);
        if (!it->is_directory()) continue;
        const fs::path d = it->path();
        fs::path cmd, log;
        if (fs::exists(d / "run.log.cmd")) { cmd = d / "run.log.cmd"; log = d / "run.log"; }
        else if (fs::exists(d / "command.log.cmd")) { cmd = d / "command.log.cmd"; log = d / "command.log"; }
        else continue;
        if (!fs::exists(log)) die(d.string() + ": " + cmd.filename().string() + " and no " + log.filename().string());
        Run r;
        r.dir = d.string();
        r.start = mtime(cmd);
        r.end = std::max(mtime(log), mtime(d / "post.log"));
        // an empty log with no post.log: the run never ended (killed at its time-out, say)
        r.ended = fs::file_size(log, ec) > 0 || fs::exists(d / "post.log");
        // .../[faults/NAME/...]spec/BENCH/RUN
        const fs::path rel = fs::relative(d, root);
        std::vector<std::string> p;
        for (const auto& x : rel) p.push_back(x.string());
        if (p.size() == 2 && p[0] == "faults") {
            // a fault's own folder: its patch, build and signoff run, from the patch to the run's end
            r.part = "faults/" + p[1];
            r.bench = "(fault)";
            r.where = "whole";
            for (const char* f : {"patch.log.cmd", "build.log.cmd"})
                if (fs::exists(d / f)) r.start = std::min(r.start, mtime(d / f));
            runs.push_back(r);
            continue;
        }
        if (p.size() < 3 || p[p.size() - 3] != "spec")
            die(d.string() + ": a run outside .../spec/BENCH/RUN/ and faults/NAME/");
        r.bench = p[p.size() - 2];
        r.where = p[p.size() - 1];
        if (p.size() == 3) r.part = "spec";
        else if (p[0] == "faults" && p.size() >= 5) r.part = "faults/" + p[1];
        else r.part = rel.parent_path().parent_path().parent_path().string();
        if (cmd.filename() == "command.log.cmd") r.cpu = log_cpu(log, r.cpu_from);
        runs.push_back(r);
    }
    if (runs.empty()) die(rundir + " holds no run (no run.log.cmd or command.log.cmd under it)");
    std::sort(runs.begin(), runs.end(), [](const Run& a, const Run& b) {
        return a.start != b.start ? a.start < b.start : a.dir < b.dir;
    });

    double other_cpu = -1;
    std::map<std::string, double> other;  // command name -> CPU s, processes in no run
    if (!procs.empty()) {
        const std::vector<ProcRec> pv = read_procs(procs);
        std::vector<double> sum(runs.size(), 0);
        std::vector<int> cnt(runs.size(), 0);
        other_cpu = 0;
        for (const auto& p : pv) {
            int best = -1;
            size_t blen = 0;
            for (size_t i = 0; i < runs.size(); ++i) {
                const std::string& d = runs[i].dir;
                if ((under(p.cwd, d) || (p.sdir != "-" && under(p.sdir, d))) && d.size() > blen) {
                    best = static_cast<int>(i);
                    blen = d.size();
                }
            }
            if (best >= 0) { sum[best] += p.cpu; ++cnt[best]; }
            else { other_cpu += p.cpu; other[p.comm] += p.cpu; }
        }
        for (size_t i = 0; i < runs.size(); ++i)
            if (cnt[i] > 0) { runs[i].cpu = sum[i]; runs[i].cpu_from = "procs (" + std::to_string(cnt[i]) + ")"; }
    }

    const double t0 = runs.front().start;
    double all_end = -1e300, spec_end = -1e300;
    for (const auto& r : runs) {
        all_end = std::max(all_end, r.end);
        if (r.part == "spec") spec_end = std::max(spec_end, r.end);
    }
    // the files given are read before anything is printed: a bad one prints nothing
    double ci_wall = -1, ci_cpu = -1;
    if (!timef.empty()) read_time(timef, ci_wall, ci_cpu);
    double load_sum = 0, load_max = 0;
    int load_n = 0;
    if (!loadf.empty()) {
        std::ifstream f(loadf);
        if (!f) die("no load record " + loadf);
        std::string line;
        int ln = 0;
        while (std::getline(f, line)) {
            ++ln;
            std::istringstream is(line);
            std::string a, b;
            double t, l;
            if (!(is >> a >> b) || !to_num(a, t) || !to_num(b, l) || l < 0)
                die(loadf + ":" + std::to_string(ln) + ": not a line 'UNIX_S LOAD1 ...'");
            if (t < t0 - 1 || t > all_end + 1) continue;
            load_sum += l;
            load_max = std::max(load_max, l);
            ++load_n;
        }
        if (load_n == 0) die(loadf + " holds no load reading within the runs' span");
    }
    std::printf("# ci_time table of %s: one line a run; times in s from the first run's start\n", root.c_str());
    std::printf("# %-22s %-12s %-14s %8s %8s %9s  %s\n", "part", "bench", "run", "start_s", "wall_s", "cpu_s", "cpu from");
    for (const auto& r : runs) {
        char cpu[32];
        if (r.cpu >= 0) std::snprintf(cpu, sizeof cpu, "%.1f", r.cpu); else std::snprintf(cpu, sizeof cpu, "-");
        char wall[32];
        if (r.ended) std::snprintf(wall, sizeof wall, "%.0f", r.end - r.start); else std::snprintf(wall, sizeof wall, "-");
        std::printf("run %-22s %-12s %-14s %8.0f %8s %9s  %s%s\n", r.part.c_str(), r.bench.c_str(), r.where.c_str(),
                    r.start - t0, wall, cpu, r.cpu_from.c_str(), r.ended ? "" : "; its log is empty: it never ended");
    }
    struct Tot { int n = 0, known = 0, unended = 0; double cpu = 0, first = 1e300, last = -1e300, longest = 0; };
    std::map<std::pair<std::string, std::string>, Tot> tot;
    for (const auto& r : runs) {
        Tot& t = tot[{r.part, r.bench}];
        ++t.n;
        if (r.cpu >= 0) { ++t.known; t.cpu += r.cpu; }
        t.first = std::min(t.first, r.start);
        if (!r.ended) { ++t.unended; continue; }
        t.last = std::max(t.last, r.end);
        t.longest = std::max(t.longest, r.end - r.start);
    }
    std::printf("# %-22s %-12s %5s %9s %8s %8s %8s\n", "part", "bench", "runs", "cpu_s", "cpu_min", "chain_s", "longest");
    double cpu_runs = 0;
    for (const auto& [k, t] : tot) {
        char cpu[32], mins[32];
        if (t.known == t.n) {
            std::snprintf(cpu, sizeof cpu, "%.0f", t.cpu);
            std::snprintf(mins, sizeof mins, "%.1f", t.cpu / 60);
        } else if (t.known > 0) {
            std::snprintf(cpu, sizeof cpu, ">=%.0f", t.cpu);
            std::snprintf(mins, sizeof mins, "%d/%d", t.known, t.n);
        } else {
            std::snprintf(cpu, sizeof cpu, "-");
            std::snprintf(mins, sizeof mins, "-");
        }
        cpu_runs += t.cpu;
        std::printf("bench %-22s %-12s %5d %9s %8s %8.0f %8.0f%s\n", k.first.c_str(), k.second.c_str(), t.n, cpu, mins,
                    t.last - t.first, t.longest, t.unended ? "  (runs that never ended left out of the chain)" : "");
    }
    if (other_cpu >= 0) {
        std::printf("# processes in no run (build, tests, signoff), CPU s by command name\n");
        std::vector<std::pair<double, std::string>> o;
        for (const auto& [n, c] : other) o.push_back({c, n});
        std::sort(o.rbegin(), o.rend());
        for (size_t i = 0; i < o.size() && i < 12; ++i) std::printf("other %-16s %9.1f\n", o[i].second.c_str(), o[i].first);
        std::printf("other_cpu_s = %.1f\n", other_cpu);
    }
    std::printf("runs = %zu\n", runs.size());
    std::printf("runs_cpu_s = %.1f\n", cpu_runs);
    std::printf("spec_span_s = %.0f\n", spec_end - t0);
    std::printf("all_runs_span_s = %.0f\n", all_end - t0);
    if (ci_wall >= 0) {
        std::printf("ci_wall_min = %.2f\n", ci_wall / 60);
        std::printf("ci_cpu_min = %.1f\n", ci_cpu / 60);
    }
    if (load_n > 0) {
        std::printf("load_mean = %.1f\n", load_sum / load_n);
        std::printf("load_max = %.1f\n", load_max);
        std::printf("load_readings = %d\n", load_n);
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) die("usage: ci_time sample --root DIR --out FILE [--every-ms N] | ci_time table RUNDIR [--procs F] [--time F] [--load F]");
    const std::string sub = argv[1];
    if (sub == "sample") return sample(argc, argv);
    if (sub == "table") return table(argc, argv);
    die("unknown subcommand '" + sub + "'");
}
