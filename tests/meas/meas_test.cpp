// =============================================================================
// meas_test.cpp    Known-answer tests of the loop measurement code
// =============================================================================
#include "waveform.hpp"

#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using namespace pewter;

namespace {

int failures = 0;

void expect(bool good, const std::string& what)
{
    if (!good) {
        ++failures;
        std::printf("FAIL %s\n", what.c_str());
    }
}

void expect_near(double value, double wanted, double tolerance, const std::string& what)
{
    char text[96];
    std::snprintf(text, sizeof text, ": %.6g against %.6g", value, wanted);
    expect(std::abs(value - wanted) <= tolerance, what + text);
}

void expect_input_error(const std::function<void()>& action, const std::string& what)
{
    try {
        action();
        expect(false, what + ": no error raised");
    } catch (const InputError&) {
    }
}

// -----------------------------------------------------------------------------
// Synthetic waveforms
// -----------------------------------------------------------------------------

constexpr double step = 2e-12;
constexpr double ref_period = 10e-9;
constexpr double edge_time = 50e-12;
constexpr double high = 1.2;
constexpr double first_edge = 6e-9;

// Trapezoid clock with rising edges (crossing high/2) at the given instants
double clock_level(double t, const std::vector<double>& rises, double high_time)
{
    for (double rise : rises) {
        double start = rise - edge_time / 2;
        double fall = rise + high_time;
        if (t < start - edge_time || t > fall + edge_time)
            continue;
        if (t < start)
            continue;
        if (t < start + edge_time)
            return high * (t - start) / edge_time;
        if (t < fall - edge_time / 2)
            return high;
        if (t < fall + edge_time / 2)
            return high * (1 - (t - (fall - edge_time / 2)) / edge_time);
    }
    return 0;
}

struct Scenario {
    std::vector<double> errors;        // fb - ref at each reference edge
    double vco_frequency = 3.2e9;
    std::vector<bool> early_cycles;    // cycles with early high while ref is high
    std::vector<bool> late_cycles;     // cycles with late high while ref is high
    std::map<std::size_t, double> early_held;  // level held in a cycle, in place of the flag
    std::map<std::size_t, double> late_held;
    double ref_duty = 0.3;             // unequal duties expose a falling-edge slip
    double fb_duty = 0.7;
};

LoopSignals make_signals(const Scenario& scenario)
{
    std::vector<double> ref_rises, fb_rises;
    for (std::size_t k = 0; k < scenario.errors.size(); ++k) {
        ref_rises.push_back(first_edge + k * ref_period);
        fb_rises.push_back(ref_rises.back() + scenario.errors[k]);
    }
    double end = ref_rises.back() + ref_period * 0.9;

    LoopSignals signals;
    for (double t = 0; t <= end; t += step) {
        signals.time.push_back(t);
        signals.ref.push_back(clock_level(t, ref_rises, scenario.ref_duty * ref_period));
        signals.fb.push_back(clock_level(t, fb_rises, scenario.fb_duty * ref_period));
        signals.vco.push_back(0.3 * std::sin(2 * M_PI * scenario.vco_frequency * t + 0.4));
        // The detector holds its sample while ref is high and tracks, here the
        // opposite level, while ref is low, so a reading in the wrong half fails.
        double since = std::max(0.0, t - first_edge);
        std::size_t cycle = std::size_t(since / ref_period);
        bool holding = since - cycle * ref_period < scenario.ref_duty * ref_period;
        auto detector = [&](const std::vector<bool>& flags, const std::map<std::size_t, double>& held) {
            auto found = held.find(cycle);
            if (found != held.end())
                return holding ? found->second : high - found->second;
            bool set = cycle < flags.size() && flags[cycle];
            return set == holding ? high : 0.0;
        };
        signals.early.push_back(detector(scenario.early_cycles, scenario.early_held));
        signals.late.push_back(detector(scenario.late_cycles, scenario.late_held));
    }
    return signals;
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

void test_known_errors()
{
    Scenario scenario;
    scenario.errors = {420e-12, 260e-12, 150e-12, 90e-12, 61e-12, 40e-12, 22e-12, 12e-12, 6e-12, 3e-12,
                       -8e-12, 17e-12, -37e-12, 11e-12, 4e-12, -2e-12, 9e-12, 13e-12, -5e-12, 7e-12};
    LoopFigures figures = loop_figures(make_signals(scenario), LoopSettings{});

    expect_near(figures.phase_error, 37e-12, 0.3e-12, "largest error of the last ten");
    expect_near(figures.phase_offset, 0.9e-12, 0.3e-12, "mean error of the last ten");
    expect_near(figures.initial_error, 420e-12, 0.3e-12, "initial error");
    expect_near(figures.settle_time, 50e-9, 1e-12, "settling time");
    expect(figures.settled, "settled");
    expect_near(figures.cycles_per_ref, 32.0, 1e-3, "cycles per reference cycle");
    expect(figures.compared_cycles == 20, "twenty compared cycles");
}

void test_sign()
{
    Scenario late, early;
    for (int k = 0; k < 14; ++k) {
        late.errors.push_back(30e-12 + k * 1e-12);
        early.errors.push_back(-30e-12 - k * 1e-12);
    }
    double late_offset = loop_figures(make_signals(late), LoopSettings{}).phase_offset;
    double early_offset = loop_figures(make_signals(early), LoopSettings{}).phase_offset;
    expect_near(late_offset, 38.5e-12, 0.3e-12, "fb late gives a positive offset");
    expect_near(early_offset, -38.5e-12, 0.3e-12, "fb early gives a negative offset");
}

void test_worst_in_both_orders()
{
    std::vector<double> rising = {5e-12, 8e-12, 11e-12, 14e-12, 17e-12, 20e-12, 23e-12, 26e-12, 29e-12, 45e-12};
    std::vector<double> falling(rising.rbegin(), rising.rend());
    for (auto* errors : {&rising, &falling}) {
        Scenario scenario;
        scenario.errors = {300e-12, 100e-12};
        scenario.errors.insert(scenario.errors.end(), errors->begin(), errors->end());
        LoopFigures figures = loop_figures(make_signals(scenario), LoopSettings{});
        expect_near(figures.phase_error, 45e-12, 0.3e-12, "worst error wherever it lies");
    }

    Scenario negative;
    negative.errors = {300e-12, 100e-12, 5e-12, -44e-12, 8e-12, 30e-12, 2e-12, 1e-12, -3e-12, 6e-12, 12e-12, 9e-12};
    expect_near(loop_figures(make_signals(negative), LoopSettings{}).phase_error, 44e-12, 0.3e-12, "a negative worst error counts");
}

void test_settling_with_late_miss()
{
    Scenario scenario;
    scenario.errors = {400e-12, 200e-12, 100e-12, 60e-12, 49e-12, 30e-12, 55e-12, 20e-12, 10e-12, 5e-12,
                       4e-12, 3e-12, 2e-12, 2e-12, 1e-12, 1e-12};
    LoopFigures figures = loop_figures(make_signals(scenario), LoopSettings{});
    expect_near(figures.settle_time, 70e-9, 1e-12, "settling waits for the last miss");

    scenario.errors.back() = 80e-12;
    figures = loop_figures(make_signals(scenario), LoopSettings{});
    expect(!figures.settled, "a miss at the last edge is not settled");
}

void test_frequency()
{
    Scenario scenario;
    scenario.errors.assign(13, 0.0);
    scenario.vco_frequency = 3.216e9;
    expect_near(loop_figures(make_signals(scenario), LoopSettings{}).cycles_per_ref, 32.16, 2e-3, "off-frequency VCO");
    scenario.vco_frequency = 1.6e9;
    expect_near(loop_figures(make_signals(scenario), LoopSettings{}).cycles_per_ref, 16.0, 2e-3, "half-frequency VCO");
}

void test_window()
{
    Scenario scenario;
    scenario.errors.assign(15, 10e-12);
    scenario.early_cycles.assign(15, false);
    scenario.early_cycles[6] = scenario.early_cycles[9] = scenario.early_cycles[14] = true;
    scenario.early_cycles[2] = true;  // before the last ten, not counted
    LoopFigures figures = loop_figures(make_signals(scenario), LoopSettings{});
    expect(figures.window_cycles == 7, "window cycles: " + std::to_string(figures.window_cycles) + " against 7");
    expect(figures.early_cycles == 3, "early cycles: " + std::to_string(figures.early_cycles) + " against 3");
    expect(figures.late_cycles == 0, "late cycles: " + std::to_string(figures.late_cycles) + " against 0");
    expect(figures.undefined_cycles == 0, "no undefined cycles");

    // late alone, then late and early on the same cycle; unequal counts catch
    // early and late swapped
    Scenario late;
    late.errors.assign(15, -10e-12);
    late.late_cycles.assign(15, false);
    late.late_cycles[5] = late.late_cycles[11] = late.late_cycles[13] = true;
    late.early_cycles.assign(15, false);
    late.early_cycles[11] = true;
    figures = loop_figures(make_signals(late), LoopSettings{});
    expect(figures.window_cycles == 7, "window cycles with late: " + std::to_string(figures.window_cycles) + " against 7");
    expect(figures.late_cycles == 3, "late cycles: " + std::to_string(figures.late_cycles) + " against 3");
    expect(figures.early_cycles == 1, "early cycles with late: " + std::to_string(figures.early_cycles) + " against 1");
}

void test_window_levels()
{
    // Levels between 20 and 80 % of vdd are neither low nor high: 0.6 V and
    // 0.3 V are undefined, 0.2 V is low, 1.0 and 1.1 V are high (vdd 1.2 V)
    Scenario scenario;
    scenario.errors.assign(15, 10e-12);
    scenario.early_held = {{6, 0.6}, {8, 0.2}, {12, 1.0}};
    scenario.late_held = {{9, 0.3}, {10, 1.1}};
    LoopFigures figures = loop_figures(make_signals(scenario), LoopSettings{});
    expect(figures.undefined_cycles == 2, "undefined cycles: " + std::to_string(figures.undefined_cycles) + " against 2");
    expect(figures.window_cycles == 6, "window cycles with mid-rail levels: " + std::to_string(figures.window_cycles) + " against 6");
    expect(figures.early_cycles == 1, "early cycles with mid-rail levels: " + std::to_string(figures.early_cycles) + " against 1");
    expect(figures.late_cycles == 1, "late cycles with mid-rail levels: " + std::to_string(figures.late_cycles) + " against 1");

    // every level scaled to a 1.5 V supply gives the same answer, which a
    // fixed 1.2 V supply would not (0.25 V is low at 1.5 V, not at 1.2 V)
    LoopSettings wider;
    wider.logic_threshold = 0.75;
    LoopSignals signals = make_signals(scenario);
    for (auto* column : {&signals.ref, &signals.fb, &signals.early, &signals.late})
        for (double& value : *column)
            value *= 1.25;
    figures = loop_figures(signals, wider);
    expect(figures.undefined_cycles == 2, "undefined cycles at 1.5 V: " + std::to_string(figures.undefined_cycles) + " against 2");
    expect(figures.window_cycles == 6, "window cycles at 1.5 V: " + std::to_string(figures.window_cycles) + " against 6");
}

void test_undershoot()
{
    // fb late at the start, then early by up to 37 ps; the 61 ps on the way
    // down has the start's sign and is not an undershoot
    Scenario late_start;
    late_start.errors = {420e-12, 260e-12, 61e-12, -12e-12, -37e-12, -21e-12, -5e-12, 3e-12, 1e-12, -2e-12, 0.0, 1e-12};
    expect_near(loop_figures(make_signals(late_start), LoopSettings{}).undershoot, 37e-12, 0.3e-12, "undershoot after a late start");

    // the mirror image, with the largest excursion last
    Scenario early_start;
    early_start.errors = {-311e-12, -146e-12, 31e-12, 12e-12, 4e-12, -3e-12, 2e-12, 5e-12, 9e-12, 14e-12, 22e-12, 48e-12};
    expect_near(loop_figures(make_signals(early_start), LoopSettings{}).undershoot, 48e-12, 0.3e-12, "undershoot after an early start");

    // no crossing of zero
    Scenario creeping;
    creeping.errors = {-311e-12, -200e-12, -120e-12, -80e-12, -60e-12, -50e-12, -45e-12, -44e-12, -43e-12, -42e-12, -41e-12};
    expect_near(loop_figures(make_signals(creeping), LoopSettings{}).undershoot, 0.0, 1e-15, "no undershoot without a crossing");
}

void test_bad_input()
{
    auto parse = [](const std::string& text) {
        std::istringstream in(text);
        return read_table(in, "case");
    };
    expect_input_error([&] { parse(""); }, "empty input");
    expect_input_error([&] { parse("time ref\n"); }, "header only");
    expect_input_error([&] { parse("time ref\n0 1\n1e-9 1.2.3\n"); }, "garbled number");
    expect_input_error([&] { parse("time ref\n0 1\n1e-9 nan\n"); }, "nan");
    expect_near(parse("time ref\n0 1\n1e-9 -2.05e-308\n").column("ref")[1], 0.0, 1e-300, "denormal read as a number");
    expect_input_error([&] { parse("time ref\n0 1\n1e-9\n"); }, "missing field");
    expect_input_error([&] { parse("time ref\n0 1\n0 1\n"); }, "time that does not rise");
    expect_input_error([&] { parse("time ref\n0 1\n1e-9 1\n").column("fb"); }, "missing column");
    expect_input_error([&] { read_table_file("/nonexistent/trace.txt"); }, "missing file");

    Scenario short_run;
    short_run.errors.assign(6, 0.0);
    expect_input_error([&] { loop_figures(make_signals(short_run), LoopSettings{}); }, "too few cycles");

    Scenario no_feedback;
    no_feedback.errors.assign(14, 0.0);
    LoopSignals signals = make_signals(no_feedback);
    signals.fb.assign(signals.fb.size(), 0.0);
    expect_input_error([&] { loop_figures(signals, LoopSettings{}); }, "no feedback edges");
}

void test_crossings()
{
    std::vector<double> time = {0, 1, 2, 3, 4};
    std::vector<double> value = {0, 1, 0, 1, 0};
    auto rising = crossings(time, value, 0.25, Edge::rising);
    auto falling = crossings(time, value, 0.25, Edge::falling);
    expect(rising.size() == 2 && falling.size() == 2, "two crossings each way");
    expect_near(rising[0], 0.25, 1e-12, "first rising crossing");
    expect_near(falling[0], 1.75, 1e-12, "first falling crossing");
    expect_near(value_at(time, value, 2.5), 0.5, 1e-12, "interpolated value");
}

}  // namespace

int main()
{
    test_crossings();
    test_known_errors();
    test_sign();
    test_worst_in_both_orders();
    test_settling_with_late_miss();
    test_frequency();
    test_window();
    test_window_levels();
    test_undershoot();
    test_bad_input();

    if (failures) {
        std::printf("meas_test: %d failures\n", failures);
        return 1;
    }
    std::printf("meas_test: all passed\n");
    return 0;
}
