// =============================================================================
// runner.hpp : ngspice runs in their own folders, side by side
// =============================================================================
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace zurad::spice {

struct Job {
    std::string name;                 // folder under the runs folder
    std::string deck;                 // whole deck text, title line first
    std::vector<std::string> wanted;  // figures the deck must print
};

struct Result {
    std::string name;
    std::filesystem::path folder;  // runs/NAME, which holds any file the deck wrote
    std::map<std::string, double> figures;
    double cpu_seconds = 0;        // user and system time of the ngspice process
};

// CPU seconds of every run, summed
double cpu_seconds(const std::vector<Result>& results);

// "name = number" lines as ngspice's meas and echo print them. A figure
// printed twice keeps its last value.
std::map<std::string, double> read_figures(const std::string& output);

// Runs one job in runs/NAME with one thread, on the calling thread. Throws
// std::runtime_error as run_jobs does.
Result run_job(const Job& job, const std::filesystem::path& runs);

// Runs every job in runs/NAME with one thread each, on up to `workers`
// processes at a time, and returns the results in the order of the jobs.
// Throws std::runtime_error naming the job and its log when ngspice is
// missing or fails, prints an error, or leaves a wanted figure unread.
std::vector<Result> run_jobs(const std::vector<Job>& jobs, const std::filesystem::path& runs, int workers);

// Cores this process may run on (its affinity mask, as nproc counts them)
unsigned available_cores();

// The number of workers: ZURAD_JOBS when set, else the available cores
int default_workers();

}  // namespace zurad::spice
