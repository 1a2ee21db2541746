// =============================================================================
// runner.cpp : ngspice worker pool and measurement reader
// =============================================================================
#include "spice/runner.hpp"

#include <sched.h>
#include <spawn.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <fcntl.h>

#include <atomic>
#include <cstdlib>
#include <fstream>
#include <mutex>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <thread>

extern char** environ;

namespace zurad::spice {

namespace fs = std::filesystem;

namespace {

// PSP is loaded from the kit's OSDI files, which ngspice reads from a
// .spiceinit in the folder it starts in.
std::string spiceinit() {
    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr || *root == '\0') throw std::runtime_error("PDK_ROOT is not set");
    const std::string osdi = std::string(root) + "/ihp-sg13g2/libs.tech/ngspice/osdi/";
    for (const char* name : {"psp103.osdi", "psp103_nqs.osdi"}) {
        if (!fs::exists(osdi + name)) throw std::runtime_error("missing " + osdi + name);
    }
    return "* written by zurad\nset num_threads=1\nosdi " + osdi + "psp103.osdi\nosdi " + osdi + "psp103_nqs.osdi\n";
}

std::string read_text(const fs::path& path) {
    std::ifstream file(path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

// ngspice -b deck.sp in the job's folder, output to run.log. Returns the exit
// status, kSpawnFailed, or the negative signal number that killed it, and
// adds the process's CPU time to cpu_seconds.
constexpr int kSpawnFailed = -1000;

int run_ngspice(const fs::path& folder, double* cpu_seconds) {
    posix_spawn_file_actions_t actions;
    posix_spawn_file_actions_init(&actions);
    posix_spawn_file_actions_addchdir_np(&actions, folder.c_str());
    posix_spawn_file_actions_addopen(&actions, 1, "run.log", O_WRONLY | O_CREAT | O_TRUNC, 0644);
    posix_spawn_file_actions_adddup2(&actions, 1, 2);
    posix_spawn_file_actions_addopen(&actions, 0, "/dev/null", O_RDONLY, 0);

    char program[] = "ngspice";
    char batch[] = "-b";
    char deck[] = "deck.sp";
    char* argv[] = {program, batch, deck, nullptr};
    pid_t pid = 0;
    const int spawned = posix_spawnp(&pid, program, &actions, nullptr, argv, environ);
    posix_spawn_file_actions_destroy(&actions);
    if (spawned != 0) return kSpawnFailed;

    int status = 0;
    struct rusage usage {};
    if (wait4(pid, &status, 0, &usage) < 0) return kSpawnFailed;
    *cpu_seconds += static_cast<double>(usage.ru_utime.tv_sec + usage.ru_stime.tv_sec) +
                    static_cast<double>(usage.ru_utime.tv_usec + usage.ru_stime.tv_usec) * 1e-6;
    if (WIFSIGNALED(status)) return -WTERMSIG(status);
    return WIFEXITED(status) ? WEXITSTATUS(status) : kSpawnFailed;
}

// the first line that reports an error, or an empty string
std::string error_line(const std::string& log) {
    static const std::regex error(R"(^\s*(Error|ERROR|error:)|Simulation interrupted|doAnalyses:|Timestep too small|timestep too small)");
    std::istringstream lines(log);
    for (std::string line; std::getline(lines, line);) {
        if (std::regex_search(line, error)) return line;
    }
    return "";
}

// why a wanted figure is missing: never printed, or printed in a form not read
std::string missing_reason(const std::string& log, const std::string& figure) {
    std::istringstream lines(log);
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string first;
        words >> first;
        if (first == figure) return "figure '" + figure + "' is unreadable: " + line;
    }
    return "figure '" + figure + "' was not printed";
}

}  // namespace

std::map<std::string, double> read_figures(const std::string& output) {
    static const std::regex line(R"(^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$))");
    std::map<std::string, double> figures;
    std::istringstream lines(output);
    std::string text;
    while (std::getline(lines, text)) {
        std::smatch match;
        // strtod, because stod throws on a denormal such as a level of 3e-312 V
        if (std::regex_search(text, match, line)) figures[match[1].str()] = std::strtod(match[2].str().c_str(), nullptr);
    }
    return figures;
}

double cpu_seconds(const std::vector<Result>& results) {
    double total = 0;
    for (const auto& result : results) total += result.cpu_seconds;
    return total;
}

unsigned available_cores() {
    cpu_set_t set;
    CPU_ZERO(&set);
    if (sched_getaffinity(0, sizeof set, &set) == 0 && CPU_COUNT(&set) > 0) return static_cast<unsigned>(CPU_COUNT(&set));
    const unsigned cores = std::thread::hardware_concurrency();
    return cores == 0 ? 1 : cores;
}

int default_workers() {
    if (const char* jobs = std::getenv("ZURAD_JOBS"); jobs != nullptr && *jobs != '\0') {
        const int value = std::atoi(jobs);
        if (value < 1) throw std::invalid_argument(std::string("ZURAD_JOBS is not a count: ") + jobs);
        return value;
    }
    return static_cast<int>(available_cores());
}

Result run_job(const Job& job, const fs::path& runs) {
    const fs::path folder = runs / job.name;
    try {
        fs::remove_all(folder);
        fs::create_directories(folder);
        std::ofstream(folder / ".spiceinit") << spiceinit();
        std::ofstream(folder / "deck.sp") << job.deck;

        double cpu = 0;
        const int status = run_ngspice(folder, &cpu);
        const std::string log = read_text(folder / "run.log");
        if (status == kSpawnFailed) throw std::runtime_error("ngspice could not be started (is it on PATH?)");
        if (status < 0) throw std::runtime_error("ngspice was killed by signal " + std::to_string(-status));
        if (status != 0) throw std::runtime_error("ngspice ended with status " + std::to_string(status));
        if (const std::string line = error_line(log); !line.empty()) {
            throw std::runtime_error("ngspice reported an error: " + line);
        }

        Result result;
        result.name = job.name;
        result.folder = folder;
        result.figures = read_figures(log);
        result.cpu_seconds = cpu;
        for (const auto& figure : job.wanted) {
            if (!result.figures.count(figure)) throw std::runtime_error(missing_reason(log, figure));
        }
        return result;
    } catch (const std::exception& error) {
        throw std::runtime_error(job.name + ": " + error.what() + " (" + (folder / "run.log").string() + ")");
    }
}

std::vector<Result> run_jobs(const std::vector<Job>& jobs, const fs::path& runs, int workers) {
    if (workers < 1) throw std::invalid_argument("at least one worker is needed");
    spiceinit();
    std::vector<Result> results(jobs.size());
    std::vector<std::string> failures(jobs.size());
    std::atomic<std::size_t> next{0};

    auto work = [&]() {
        for (std::size_t index = next++; index < jobs.size(); index = next++) {
            try {
                results[index] = run_job(jobs[index], runs);
            } catch (const std::exception& error) {
                failures[index] = error.what();
            }
        }
    };

    std::vector<std::thread> pool;
    const std::size_t count = std::min<std::size_t>(static_cast<std::size_t>(workers), jobs.size());
    for (std::size_t i = 0; i < count; ++i) pool.emplace_back(work);
    for (auto& thread : pool) thread.join();

    for (const auto& failure : failures) {
        if (!failure.empty()) throw std::runtime_error(failure);
    }
    return results;
}

}  // namespace zurad::spice
