// =============================================================================
// steps.hpp    Sampled-code parsing and step statistics of a phase sweep
// =============================================================================
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace pewter {

constexpr int codes_per_period = 192;
constexpr int code_bits = 13;

struct InputError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// One sampled code, 13 characters, d2m first and r0 last. A '?' marks a bit
// that was read at mid-rail.
struct Word {
    unsigned bits = 0;
    unsigned unknown = 0;
};
Word parse_word(const std::string& text);

// The same without mid-rail bits
unsigned parse_code(const std::string& text);

// A line of a sweep: the code, optionally followed by its sampling instant in ps
struct Sample {
    Word word;
    double time_ps = 0;
    bool timed = false;
};
Sample parse_sample(const std::string& line);

// Signed step from one phase to the next, modulo one period, in -95 to 96
int code_step(int from, int to);

// Copy of each divider bit that the assembly used
enum Copy { copy_d1, copy_d1m, copy_d2, copy_d2m, copy_q, copy_qn, copies };
const char* copy_name(int copy);

struct Decoded {
    int phase = 0;
    bool garbled = false;
    bool midrail = false;         // a bit the phase depends on was read at mid-rail
    bool used[copies] = {};
};

struct StepStats {
    int codes = 0;
    int garbled = 0;
    int midrail = 0;
    int max_step = 0;       // largest step magnitude between valid neighbours
    int nonmonotonic = 0;   // steps that go backwards
};

// Statistics of a sweep in which the sampling instant only moves forward.
// A garbled or mid-rail code is counted and skipped; its neighbours are compared.
StepStats step_stats(const std::vector<Decoded>& sweep);

// A sweep read once per sample on successive cycles, put in order of each
// sample's position within a window of whole codes (stage_ps each, phase 0 at
// time 0). The whole windows elapsed are removed from each phase, so the
// samples become one forward sweep through the window.
struct Folded {
    std::vector<Decoded> decoded;
    std::vector<Word> words;
    std::vector<double> position;   // codes, 0 to window
    std::vector<long> windows;      // whole windows removed
};
Folded fold_sweep(const std::vector<Decoded>& decoded, const std::vector<Word>& words,
                  const std::vector<double>& time_ps, double stage_ps, int window_codes);

// Smallest distance, in codes, from a transition of each copy to the nearest
// switch point where the assembly starts or stops using it; negative where a
// copy is used across its own transition. Copies never used, or never
// changing, report no_margin.
constexpr double no_margin = 1e9;
struct Margins {
    double copy[copies];
    double smallest = no_margin;
};
Margins sweep_margins(const Folded& folded, int window_codes);

}  // namespace pewter
