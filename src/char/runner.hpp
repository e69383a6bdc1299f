#pragma once

#include <string>
#include <vector>

namespace aslew::chr {

struct Job {
    std::string folder;  // emptied and written first
    std::string deck;
};

struct Outcome {
    std::string log;       // ngspice's output
    std::string log_path;
    int status = 0;
};

// runs ngspice -b on each deck in its own folder, at most `jobs` at a time, one thread each
std::vector<Outcome> run_all(const std::vector<Job>& work, int jobs);

}
