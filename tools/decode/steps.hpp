// =============================================================================
// steps.hpp    Sampled-code parsing and step statistics of a phase sweep
// =============================================================================
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace pewter {

constexpr int codes_per_period = 192;

struct InputError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// One sampled code, 11 characters of 0 and 1, qn2 first and r0 last
unsigned parse_code(const std::string& text);

// A line of a sweep: the code, optionally followed by its sampling instant in ps
struct Sample {
    unsigned code = 0;
    double time_ps = 0;
    bool timed = false;
};
Sample parse_sample(const std::string& line);

// Signed step from one phase to the next, modulo one period, in -95 to 96
int code_step(int from, int to);

struct Decoded {
    int phase;
    bool garbled;
};

struct StepStats {
    int codes = 0;
    int garbled = 0;
    int max_step = 0;       // largest step magnitude between valid neighbours
    int nonmonotonic = 0;   // steps that go backwards
};

// Statistics of a sweep in which the sampling instant only moves forward.
// A garbled code is counted and skipped; its neighbours are compared.
StepStats step_stats(const std::vector<Decoded>& sweep);

// Puts samples taken at scattered instants in order of their position within
// a window of whole codes (stage_ps each, phase 0 at time 0), and removes the
// whole windows elapsed from each phase, so that a sweep read on many cycles
// becomes one forward sweep through the window.
std::vector<Decoded> fold_sweep(const std::vector<Decoded>& decoded, const std::vector<double>& time_ps,
                                double stage_ps, int window_codes);

}  // namespace pewter
