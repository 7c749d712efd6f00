// =============================================================================
// decode.cpp    Decode sampled codes and summarise a phase sweep
// =============================================================================
// Reads one 11-bit code per line (qn2 first), optionally followed by its
// sampling instant in ps, and prints its phase and a garbled flag, or with
// --steps the step statistics of the whole sweep. With --window CODES the
// samples are first folded into one forward sweep through that window.
#include "assembly.hpp"

#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <string>
#include <vector>

using namespace pewter;

namespace {

void usage()
{
    std::fprintf(stderr,
                 "usage: decode [--d1-state N] [--d2-position N] [--count-on-fall]\n"
                 "              [--steps [--window CODES --stage-ps PS]] < codes\n");
    std::exit(2);
}

double real(const char* text)
{
    char* end = nullptr;
    double value = std::strtod(text, &end);
    if (*text == '\0' || *end != '\0')
        throw InputError(std::string("'") + text + "' is not a number");
    return value;
}

int number(const char* text)
{
    char* end = nullptr;
    long value = std::strtol(text, &end, 10);
    if (*text == '\0' || *end != '\0')
        throw InputError(std::string("'") + text + "' is not a whole number");
    return static_cast<int>(value);
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        Alignment alignment;
        bool steps = false;
        int window = 0;
        double stage_ps = 0;
        for (int i = 1; i < argc; ++i) {
            std::string option = argv[i];
            if (option == "--d1-state" && i + 1 < argc)
                alignment.d1_state = number(argv[++i]);
            else if (option == "--d2-position" && i + 1 < argc)
                alignment.d2_position = number(argv[++i]);
            else if (option == "--count-on-fall")
                alignment.count_on_fall = true;
            else if (option == "--steps")
                steps = true;
            else if (option == "--window" && i + 1 < argc)
                window = number(argv[++i]);
            else if (option == "--stage-ps" && i + 1 < argc)
                stage_ps = real(argv[++i]);
            else
                usage();
        }

        if (window && !steps)
            usage();
        CodeAssembly assembly(alignment);
        std::vector<Decoded> sweep;
        std::vector<double> times;
        std::string line;
        while (std::getline(std::cin, line)) {
            if (line.empty())
                continue;
            Sample sample = parse_sample(line);
            if (window && !sample.timed)
                throw InputError("'" + line + "' has no sampling instant");
            Decoded decoded = assembly.decode(sample.code);
            sweep.push_back(decoded);
            times.push_back(sample.time_ps);
            if (!steps)
                std::printf("%d %d\n", decoded.phase, decoded.garbled ? 1 : 0);
        }
        if (sweep.empty())
            throw InputError("no codes on the input");

        if (steps) {
            if (window)
                sweep = fold_sweep(sweep, times, stage_ps, window);
            StepStats stats = step_stats(sweep);
            std::printf("codes = %d\n", stats.codes);
            std::printf("garbled_codes = %d\n", stats.garbled);
            std::printf("max_code_step = %d\n", stats.max_step);
            std::printf("nonmonotonic_steps = %d\n", stats.nonmonotonic);
        }
    } catch (const InputError& error) {
        std::fprintf(stderr, "decode: %s\n", error.what());
        return 1;
    }
    return 0;
}
