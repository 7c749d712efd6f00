// =============================================================================
// waveform.hpp    Sampled waveforms, crossings and loop figures
// =============================================================================
#pragma once

#include <istream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace pewter {

// Bad or missing input, reported to the user as it stands
struct InputError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Columns of a table written by ngspice's wrdata (wr_vecnames, wr_singlescale)
struct Table {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;
    std::size_t rows() const { return columns.empty() ? 0 : columns.front().size(); }
};

Table read_table(std::istream& in, const std::string& source);
Table read_table_file(const std::string& path);

enum class Edge { rising, falling };

// Times at which a signal crosses a level, by linear interpolation
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value, double level, Edge edge);

// Value of a signal at one instant, by linear interpolation
double value_at(const std::vector<double>& time, const std::vector<double>& value, double instant);

// -----------------------------------------------------------------------------
// Loop figures
// -----------------------------------------------------------------------------

struct LoopSettings {
    double logic_threshold = 0.6;  // V, half of vdd
    double low_share = 0.2;        // of vdd: a detector output below is low
    double high_share = 0.8;       // of vdd: a detector output above is high
    double settle_limit = 50e-12;  // s
    int last_cycles = 10;          // reference cycles judged at the end
};

struct LoopFigures {
    double phase_error = 0;    // s, largest |fb - ref| over the last cycles
    double phase_offset = 0;   // s, mean fb - ref over the last cycles (fb late is positive)
    double initial_error = 0;  // s, fb - ref at the first reference edge with a feedback edge
    double undershoot = 0;     // s, largest error past zero, against the sign of the initial error
    double cycles_per_ref = 0; // mean VCO period over mean reference period, last cycles
    double settle_time = 0;    // s, from the first compared edge until the error stays under the limit
    bool settled = false;      // the error is under the limit at the last compared edge
    int window_cycles = 0;     // last cycles with early and late both low
    int early_cycles = 0;      // last cycles with early high
    int late_cycles = 0;       // last cycles with late high
    int undefined_cycles = 0;  // last cycles with early or late between low and high
    int compared_cycles = 0;
};

struct LoopSignals {
    std::vector<double> time;
    std::vector<double> ref, fb;    // PFD inputs, CMOS
    std::vector<double> vco;        // differential VCO phase, crosses zero
    std::vector<double> early, late; // window detector outputs, CMOS
};

LoopFigures loop_figures(const LoopSignals& signals, const LoopSettings& settings);

}  // namespace pewter
