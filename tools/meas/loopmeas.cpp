// =============================================================================
// loopmeas.cpp    Closed-loop figures from a loop bench trace
// =============================================================================
#include "waveform.hpp"

#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <string>

namespace {

int usage()
{
    std::cerr << "usage: loopmeas TRACE [--threshold VOLTS] [--cycles N]\n"
                 "TRACE holds the columns time ref fb vco, and early late if the detector is traced\n"
                 "The threshold is half of vdd; early and late between 20 and 80 % of vdd are undefined\n";
    return 2;
}

}  // namespace

int main(int argc, char** argv)
{
    using namespace pewter;

    std::string path;
    LoopSettings settings;
    for (int k = 1; k < argc; ++k) {
        std::string word = argv[k];
        if (word == "--threshold" && k + 1 < argc)
            settings.logic_threshold = std::atof(argv[++k]);
        else if (word == "--cycles" && k + 1 < argc)
            settings.last_cycles = std::atoi(argv[++k]);
        else if (!word.empty() && word[0] != '-' && path.empty())
            path = word;
        else
            return usage();
    }
    if (path.empty() || settings.logic_threshold <= 0 || settings.last_cycles < 2)
        return usage();

    try {
        Table table = read_table_file(path);
        LoopSignals signals;
        signals.time = table.column("time");
        signals.ref = table.column("ref");
        signals.fb = table.column("fb");
        signals.vco = table.column("vco");
        bool traced = false;
        for (const auto& name : table.names)
            traced |= name == "early";
        if (traced) {
            signals.early = table.column("early");
            signals.late = table.column("late");
        }

        LoopFigures figures = loop_figures(signals, settings);
        std::printf("phase_error_ps = %.3f\n", figures.phase_error * 1e12);
        std::printf("phase_offset_ps = %.3f\n", figures.phase_offset * 1e12);
        std::printf("initial_error_ps = %.3f\n", figures.initial_error * 1e12);
        std::printf("undershoot_ps = %.3f\n", figures.undershoot * 1e12);
        std::printf("cycles_per_ref = %.5f\n", figures.cycles_per_ref);
        std::printf("settle_ns = %.2f\n", figures.settle_time * 1e9);
        std::printf("settled = %d\n", figures.settled ? 1 : 0);
        std::printf("compared_cycles = %d\n", figures.compared_cycles);
        if (traced) {
            std::printf("window_cycles = %d\n", figures.window_cycles);
            std::printf("early_cycles = %d\n", figures.early_cycles);
            std::printf("late_cycles = %d\n", figures.late_cycles);
            std::printf("window_undefined = %d\n", figures.undefined_cycles);
        }
    } catch (const InputError& error) {
        std::cerr << "loopmeas: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
