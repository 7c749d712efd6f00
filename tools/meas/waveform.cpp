// =============================================================================
// waveform.cpp    Sampled waveforms, crossings and loop figures
// =============================================================================
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <sstream>

namespace pewter {

// -----------------------------------------------------------------------------
// Tables
// -----------------------------------------------------------------------------

const std::vector<double>& Table::column(const std::string& name) const
{
    auto found = std::find(names.begin(), names.end(), name);
    if (found == names.end())
        throw InputError("no column named '" + name + "'");
    return columns[found - names.begin()];
}

Table read_table(std::istream& in, const std::string& source)
{
    Table table;
    std::string line;
    int number = 0;

    while (std::getline(in, line)) {
        ++number;
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;)
            fields.push_back(word);
        if (fields.empty())
            continue;

        // header
        if (table.names.empty()) {
            table.names = fields;
            table.columns.resize(fields.size());
            continue;
        }

        if (fields.size() != table.names.size())
            throw InputError(source + ":" + std::to_string(number) + ": " + std::to_string(fields.size()) +
                             " fields where the header names " + std::to_string(table.names.size()));
        for (std::size_t k = 0; k < fields.size(); ++k) {
            // strtod, not stod, because ngspice writes denormals that stod refuses as out of range
            char* end = nullptr;
            double value = std::strtod(fields[k].c_str(), &end);
            bool whole = end == fields[k].c_str() + fields[k].size();
            if (!whole || !std::isfinite(value))
                throw InputError(source + ":" + std::to_string(number) + ": '" + fields[k] + "' is not a finite number");
            table.columns[k].push_back(value);
        }
    }

    if (table.names.empty())
        throw InputError(source + ": empty, no header line");
    if (table.rows() < 2)
        throw InputError(source + ": fewer than two rows of data");

    const auto& time = table.columns.front();
    for (std::size_t k = 1; k < time.size(); ++k)
        if (!(time[k] > time[k - 1]))
            throw InputError(source + ": the first column does not rise at row " + std::to_string(k + 1));
    return table;
}

Table read_table_file(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw InputError(path + ": cannot be opened");
    return read_table(in, path);
}

// -----------------------------------------------------------------------------
// Crossings
// -----------------------------------------------------------------------------

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value, double level, Edge edge)
{
    std::vector<double> found;
    for (std::size_t k = 1; k < time.size(); ++k) {
        double before = value[k - 1] - level;
        double after = value[k] - level;
        bool rising = before < 0 && after >= 0;
        bool falling = before > 0 && after <= 0;
        if ((edge == Edge::rising && rising) || (edge == Edge::falling && falling))
            found.push_back(time[k - 1] + (time[k] - time[k - 1]) * before / (before - after));
    }
    return found;
}

double value_at(const std::vector<double>& time, const std::vector<double>& value, double instant)
{
    if (instant < time.front() || instant > time.back())
        throw InputError("instant outside the waveform");
    auto upper = std::lower_bound(time.begin(), time.end(), instant);
    std::size_t k = upper - time.begin();
    if (k == 0)
        return value.front();
    double share = (instant - time[k - 1]) / (time[k] - time[k - 1]);
    return value[k - 1] + share * (value[k] - value[k - 1]);
}

// -----------------------------------------------------------------------------
// Loop figures
// -----------------------------------------------------------------------------

namespace {

double nearest(const std::vector<double>& edges, double instant)
{
    double best = std::numeric_limits<double>::infinity();
    for (double edge : edges)
        if (std::abs(edge - instant) < std::abs(best - instant))
            best = edge;
    return best;
}

double mean_spacing(const std::vector<double>& edges)
{
    return (edges.back() - edges.front()) / double(edges.size() - 1);
}

enum class Level { low, high, undefined };

Level level(double value, double vdd, const LoopSettings& settings)
{
    if (value < settings.low_share * vdd)
        return Level::low;
    if (value > settings.high_share * vdd)
        return Level::high;
    return Level::undefined;
}

}  // namespace

LoopFigures loop_figures(const LoopSignals& signals, const LoopSettings& settings)
{
    const auto& time = signals.time;
    auto ref_edges = crossings(time, signals.ref, settings.logic_threshold, Edge::rising);
    auto fb_edges = crossings(time, signals.fb, settings.logic_threshold, Edge::rising);
    auto vco_edges = crossings(time, signals.vco, 0.0, Edge::rising);
    int wanted = settings.last_cycles;

    if (int(ref_edges.size()) < wanted + 1)
        throw InputError("only " + std::to_string(ref_edges.size()) + " reference edges, " + std::to_string(wanted + 1) + " needed");
    if (fb_edges.empty())
        throw InputError("the feedback clock never rises");
    double ref_period = mean_spacing(ref_edges);

    // Compare each reference edge that has half a period of trace on both sides
    std::vector<double> compared_ref, error;
    for (double edge : ref_edges) {
        if (edge - ref_period / 2 < time.front() || edge + ref_period / 2 > time.back())
            continue;
        double partner = nearest(fb_edges, edge);
        if (std::abs(partner - edge) > ref_period / 2)
            continue;
        compared_ref.push_back(edge);
        error.push_back(partner - edge);
    }
    if (int(compared_ref.size()) < wanted)
        throw InputError("only " + std::to_string(compared_ref.size()) + " reference edges have a feedback edge within half a period, " +
                         std::to_string(wanted) + " needed");

    LoopFigures figures;
    figures.compared_cycles = int(compared_ref.size());
    figures.initial_error = error.front();
    double against = figures.initial_error < 0 ? 1.0 : -1.0;
    for (double value : error)
        figures.undershoot = std::max(figures.undershoot, against * value);

    // Last cycles
    std::size_t first = compared_ref.size() - wanted;
    double sum = 0;
    for (std::size_t k = first; k < error.size(); ++k) {
        figures.phase_error = std::max(figures.phase_error, std::abs(error[k]));
        sum += error[k];
    }
    figures.phase_offset = sum / wanted;

    // Settling: the first edge after the last one that misses the limit
    std::size_t settled = 0;
    for (std::size_t k = 0; k < error.size(); ++k)
        if (std::abs(error[k]) >= settings.settle_limit)
            settled = k + 1;
    figures.settled = settled < compared_ref.size();
    double end = figures.settled ? compared_ref[settled] : compared_ref.back() + ref_period;
    figures.settle_time = end - compared_ref.front();

    // VCO cycles per reference cycle over the same span
    double span_start = compared_ref[first];
    double span_end = compared_ref.back();
    std::vector<double> vco_span;
    for (double edge : vco_edges)
        if (edge >= span_start && edge <= span_end)
            vco_span.push_back(edge);
    if (vco_span.size() < 2)
        throw InputError("the VCO signal has fewer than two rising zero crossings in the last cycles");
    double ref_span_period = (span_end - span_start) / double(wanted - 1);
    figures.cycles_per_ref = ref_span_period / mean_spacing(vco_span);

    // Lock window, read in the middle of the half in which the detector holds
    // its sample: from each rising reference edge to the falling one after it
    if (!signals.early.empty()) {
        auto ref_falls = crossings(time, signals.ref, settings.logic_threshold, Edge::falling);
        double vdd = 2 * settings.logic_threshold;
        for (std::size_t k = first; k < compared_ref.size(); ++k) {
            auto fall = std::upper_bound(ref_falls.begin(), ref_falls.end(), compared_ref[k]);
            if (fall == ref_falls.end() || *fall - compared_ref[k] > ref_period)
                throw InputError("the trace ends before the window detector of the last cycle can be read");
            double instant = (compared_ref[k] + *fall) / 2;
            Level early = level(value_at(time, signals.early, instant), vdd, settings);
            Level late = level(value_at(time, signals.late, instant), vdd, settings);
            if (early == Level::undefined || late == Level::undefined) {
                ++figures.undefined_cycles;
                continue;
            }
            figures.early_cycles += early == Level::high;
            figures.late_cycles += late == Level::high;
            figures.window_cycles += early == Level::low && late == Level::low;
        }
    }
    return figures;
}

}  // namespace pewter
