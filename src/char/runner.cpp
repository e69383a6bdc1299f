#include "char/runner.hpp"

#include "char/deck.hpp"
#include "util/error.hpp"

#include <atomic>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <mutex>
#include <sstream>
#include <sys/wait.h>
#include <thread>

namespace aslew::chr {

namespace {

void write(const std::string& path, const std::string& text) {
    std::ofstream out(path);
    out << text;
    if (!out) throw Error(path, 0, "cannot write");
}

std::string quoted(const std::string& path) {
    std::string out = "'";
    for (char c : path) out += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return out + "'";
}

Outcome run_one(const Job& job) {
    namespace fs = std::filesystem;
    fs::remove_all(job.folder);
    fs::create_directories(job.folder);
    write(job.folder + "/deck.sp", job.deck);
    write(job.folder + "/.spiceinit", spiceinit());
    Outcome outcome;
    outcome.log_path = job.folder + "/ngspice.log";
    const std::string command = "cd " + quoted(job.folder) + " && OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1";
    const int raw = std::system(command.c_str());
    outcome.status = raw == -1 ? -1 : WIFEXITED(raw) ? WEXITSTATUS(raw) : 128 + WTERMSIG(raw);
    std::ifstream in(outcome.log_path);
    std::ostringstream text;
    text << in.rdbuf();
    outcome.log = text.str();
    return outcome;
}

}

std::vector<Outcome> run_all(const std::vector<Job>& work, int jobs) {
    std::vector<Outcome> outcomes(work.size());
    std::vector<std::string> errors(work.size());
    std::atomic<size_t> next{0};
    auto worker = [&]() {
        for (size_t i = next++; i < work.size(); i = next++) {
            try {
                outcomes[i] = run_one(work[i]);
            } catch (const std::exception& e) {
                errors[i] = e.what();
            }
        }
    };
    std::vector<std::thread> threads;
    const int count = std::max(1, std::min<int>(jobs, static_cast<int>(work.size())));
    for (int i = 0; i < count; ++i) threads.emplace_back(worker);
    for (auto& t : threads) t.join();
    for (size_t i = 0; i < work.size(); ++i) {
        if (!errors[i].empty()) throw Error(work[i].folder, 0, errors[i]);
        if (outcomes[i].status != 0) {
            throw Error(outcomes[i].log_path, 0, "ngspice exited with status " + std::to_string(outcomes[i].status));
        }
    }
    return outcomes;
}

}
