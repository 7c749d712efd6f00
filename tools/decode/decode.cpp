// =============================================================================
// decode.cpp    Decode sampled codes and summarise a phase sweep
// =============================================================================
// Reads one 13-bit code per line (d2m first), optionally followed by its
// sampling instant in ps, and prints its phase and a garbled flag, or with
// --steps the step statistics of the whole sweep. With --window CODES the
// samples are first folded into one forward sweep through that window, and
// the margins of the used copies are printed as well.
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
    std::fprintf(stderr, "usage: decode [--steps [--window CODES --stage-ps PS]] < codes\n");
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
        bool steps = false;
        int window = 0;
        double stage_ps = 0;
        for (int i = 1; i < argc; ++i) {
            std::string option = argv[i];
            if (option == "--steps")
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

        CodeAssembly assembly;
        std::vector<Decoded> sweep;
        std::vector<Word> words;
        std::vector<double> times;
        std::string line;
        while (std::getline(std::cin, line)) {
            if (line.empty())
                continue;
            Sample sample = parse_sample(line);
            if (window && !sample.timed)
                throw InputError("'" + line + "' has no sampling instant");
            Decoded decoded = assembly.decode(sample.word);
            sweep.push_back(decoded);
            words.push_back(sample.word);
            times.push_back(sample.time_ps);
            if (!steps)
                std::printf("%d %d %d\n", decoded.phase, decoded.garbled ? 1 : 0, decoded.midrail ? 1 : 0);
        }
        if (sweep.empty())
            throw InputError("no codes on the input");

        if (steps) {
            Folded folded;
            if (window)
                folded = fold_sweep(sweep, words, times, stage_ps, window);
            StepStats stats = step_stats(window ? folded.decoded : sweep);
            std::printf("codes = %d\n", stats.codes);
            std::printf("garbled_codes = %d\n", stats.garbled);
            std::printf("midrail_codes = %d\n", stats.midrail);
            std::printf("max_code_step = %d\n", stats.max_step);
            std::printf("nonmonotonic_steps = %d\n", stats.nonmonotonic);
            if (window) {
                Margins margins = sweep_margins(folded, window);
                for (int copy = 0; copy < copies; ++copy)
                    if (margins.copy[copy] < no_margin)
                        std::printf("margin_%s_codes = %.3f\n", copy_name(copy), margins.copy[copy]);
                if (margins.smallest < no_margin)
                    std::printf("margin_codes = %.3f\n", margins.smallest);
            }
        }
    } catch (const InputError& error) {
        std::fprintf(stderr, "decode: %s\n", error.what());
        return 1;
    }
    return 0;
}
