// =============================================================================
// code_test.cpp    Code assembly against codes from an ideal VCO phase
// =============================================================================
#include "assembly.hpp"

#include <cmath>
#include <cstdio>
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

// -----------------------------------------------------------------------------
// Codes from an ideal VCO phase, in ring-stage codes
// -----------------------------------------------------------------------------

struct Dividers {
    double d1_delay;      // d1 rises this long after p0
    double d2_delay;      // d2 changes this long after d1 rises
    double count_delay;   // q changes this long after the counting d2 edge
    double q2_skew;       // q2 and qn2 change this much later again
    bool count_on_fall;   // the counting edge is d2 falling
};

double wrap(double value, double period)
{
    return value - period * std::floor(value / period);
}

unsigned count_bits(double time)
{
    long count = static_cast<long>(std::floor(time / 24));
    return static_cast<unsigned>(((count % 8) + 8) % 8);
}

unsigned synthesize(double theta, const Dividers& dividers)
{
    static const unsigned johnson[6] = {0b001, 0b011, 0b111, 0b110, 0b100, 0b000};
    unsigned ring = johnson[static_cast<int>(wrap(std::floor(theta), 6))];

    double after_d1 = theta - dividers.d1_delay;
    unsigned d1 = wrap(after_d1, 12) < 6;
    double after_d2 = after_d1 - dividers.d2_delay;
    unsigned d2 = wrap(after_d2, 24) < 12;

    double counting = after_d2 - (dividers.count_on_fall ? 12 : 0);
    unsigned q = 0;
    unsigned qn = 0;
    for (unsigned bit = 0; bit < 3; ++bit) {
        double late = dividers.count_delay + (bit == 2 ? dividers.q2_skew : 0);
        q |= (count_bits(counting - late) >> bit & 1) << bit;
        qn |= (count_bits(counting - 12 - late) >> bit & 1) << bit;
    }
    return qn << 8 | q << 5 | d2 << 4 | d1 << 3 | ring;
}

// -----------------------------------------------------------------------------
// Sweep: the decoded phase must track floor(theta) with a fixed offset, so
// every step is 0 or 1 code and none goes backwards
// -----------------------------------------------------------------------------

struct SweepResult {
    int samples = 0;
    int wrong = 0;
    int garbled = 0;
    int max_step = 0;
    int backwards = 0;
};

SweepResult sweep(const Dividers& dividers, const Alignment& alignment)
{
    CodeAssembly assembly(alignment);
    SweepResult result;
    int offset = 0;
    int last = -1;
    for (double theta = 30; theta < 30 + 4 * codes_per_period; theta += 0.07) {
        Decoded decoded = assembly.decode(synthesize(theta, dividers));
        int ideal = static_cast<int>(std::floor(theta)) % codes_per_period;
        if (result.samples == 0)
            offset = decoded.phase - ideal;
        ++result.samples;
        if (decoded.garbled)
            ++result.garbled;
        if (code_step(ideal + offset, decoded.phase) != 0)
            ++result.wrong;
        if (last >= 0) {
            int step = code_step(last, decoded.phase);
            result.max_step = std::max(result.max_step, std::abs(step));
            if (step < 0)
                ++result.backwards;
        }
        last = decoded.phase;
    }
    return result;
}

bool clean(const SweepResult& result)
{
    return result.wrong == 0 && result.garbled == 0 && result.max_step <= 1 && result.backwards == 0;
}

std::string describe(const std::string& name, const SweepResult& result)
{
    char text[160];
    std::snprintf(text, sizeof text, "%s: %d wrong, %d garbled, largest step %d, %d backwards of %d",
                  name.c_str(), result.wrong, result.garbled, result.max_step, result.backwards,
                  result.samples);
    return text;
}

void test_sweeps()
{
    struct Case {
        const char* name;
        Dividers dividers;
        Alignment alignment;
    };
    const Case cases[] = {
        {"count 3.5, d2 0.4", {0, 0.4, 3.5, 0.5, false}, {0, 0, false}},
        {"count 9.6, d2 0.4", {0, 0.4, 9.6, 0.5, false}, {0, 0, false}},
        {"count 3.5, d2 1.6", {0, 1.6, 3.5, 0.5, false}, {0, 1, false}},
        {"count 9.6, d2 1.6", {0, 1.6, 9.6, 0.5, false}, {0, 2, false}},
        {"count 9.6, d2 1.6 taken at 1", {0, 1.6, 9.6, 0.5, false}, {0, 1, false}},
        {"count 3.5, d2 -0.6", {0, -0.6, 3.5, 0.5, false}, {0, 11, false}},
        {"count 9.6, d2 -0.6", {0, -0.6, 9.6, 0.5, false}, {0, 11, false}},
        {"count 3.5 on d2 fall", {0, 0.4, 3.5, 0.5, true}, {0, 0, true}},
        {"count 9.6 on d2 fall", {0, 0.4, 9.6, 0.5, true}, {0, 0, true}},
        {"d1 one state late, count 3.5", {1, 0.4, 3.5, 0.5, false}, {1, 0, false}},
        {"d1 four states late, count 9.6", {4, 0.4, 9.6, 0.5, false}, {4, 0, false}},
    };
    for (const Case& test : cases) {
        SweepResult result = sweep(test.dividers, test.alignment);
        expect(clean(result), describe(test.name, result));
    }
}

// The sweep check must see a misaligned decoder
void test_sweep_check_bites()
{
    const Dividers dividers = {0, 0.4, 3.5, 0.5, false};
    expect(!clean(sweep(dividers, {3, 0, false})), "d1 state off by 3 passed the sweep");
    expect(!clean(sweep(dividers, {1, 0, false})), "d1 state off by 1 passed the sweep");
    expect(!clean(sweep(dividers, {0, 6, false})), "d2 position off by 6 passed the sweep");
    expect(!clean(sweep(dividers, {0, 0, true})), "counting edge swapped passed the sweep");
}

// -----------------------------------------------------------------------------
// Known answers and garbled codes
// -----------------------------------------------------------------------------

void test_known_codes()
{
    CodeAssembly assembly({0, 0, false});
    // qn 2, q 3, d2 0, d1 1, ring state 2: just after d2, copies differ
    Decoded decoded = assembly.decode(parse_code("01001101111"));
    expect(!decoded.garbled && decoded.phase == 3 * 24 + 14, "count 3 ahead of its copy, state 2");
    // qn 3, q 3, d2 1, d1 0, ring state 5: just before d2, copies equal
    decoded = assembly.decode(parse_code("01101110000"));
    expect(!decoded.garbled && decoded.phase == 3 * 24 + 23, "count 3 with its copy, state 5");
    // qn 3, q 3, d2 1, d1 1, ring state 4: d2 decides, count from qn + 1
    decoded = assembly.decode(parse_code("01101111100"));
    expect(!decoded.garbled && decoded.phase == 4 * 24 + 4, "count 4 from the copy, state 4");
}

void test_garbled_codes()
{
    CodeAssembly assembly({0, 0, false});
    expect(assembly.decode(parse_code("01001101010")).garbled, "ring 010 not flagged");
    expect(assembly.decode(parse_code("01001101101")).garbled, "ring 101 not flagged");
    expect(assembly.decode(parse_code("01010001111")).garbled, "q two ahead of qn not flagged");
    expect(assembly.decode(parse_code("01101001111")).garbled, "q behind qn not flagged");
    expect(!assembly.decode(parse_code("01101101111")).garbled, "equal copies flagged");
}

// -----------------------------------------------------------------------------
// Step statistics and parsing
// -----------------------------------------------------------------------------

std::vector<Decoded> phases(std::initializer_list<int> values)
{
    std::vector<Decoded> out;
    for (int value : values)
        out.push_back({value < 0 ? 0 : value, value < 0});
    return out;
}

void test_step_stats()
{
    StepStats stats = step_stats(phases({5, 6, 6, 7}));
    expect(stats.max_step == 1 && stats.nonmonotonic == 0 && stats.codes == 4, "steady sweep");
    stats = step_stats(phases({190, 191, 0, 1}));
    expect(stats.max_step == 1 && stats.nonmonotonic == 0, "wrap from 191 to 0");
    stats = step_stats(phases({7, 6}));
    expect(stats.max_step == 1 && stats.nonmonotonic == 1, "one step back");
    stats = step_stats(phases({0, 3, 4}));
    expect(stats.max_step == 3, "worst step first");
    stats = step_stats(phases({0, 1, 4}));
    expect(stats.max_step == 3, "worst step last");
    stats = step_stats(phases({10, 34}));
    expect(stats.max_step == 24 && stats.nonmonotonic == 0, "a count slip forward");
    stats = step_stats(phases({34, 10}));
    expect(stats.max_step == 24 && stats.nonmonotonic == 1, "a count slip back");
    stats = step_stats(phases({4, -1, 5}));
    expect(stats.garbled == 1 && stats.max_step == 1 && stats.codes == 3, "garbled code skipped");
}

// A sweep read once per sample on successive cycles, with the two edges of
// the reference placed unevenly, must fold into one forward sweep
void test_fold()
{
    const double stage_ps = 312.5 / 6;
    const Dividers dividers = {0, 0.4, 9.6, 0.5, false};
    CodeAssembly assembly({0, 0, false});
    std::vector<Decoded> decoded;
    std::vector<double> times;
    for (int i = 0; i < 250; ++i) {
        double time = 10000 + i * 1255.0 + (i % 2 ? -48.0 : 0.0);
        decoded.push_back(assembly.decode(synthesize(time / stage_ps, dividers)));
        times.push_back(time);
    }
    StepStats folded = step_stats(fold_sweep(decoded, times, stage_ps, 24));
    expect(folded.max_step == 1 && folded.nonmonotonic == 0 && folded.garbled == 0,
           "folded sweep: largest step " + std::to_string(folded.max_step) + ", " +
               std::to_string(folded.nonmonotonic) + " backwards");
    StepStats raw = step_stats(decoded);
    expect(raw.max_step >= 24, "the unfolded sweep should step by a whole window");

    // the same samples in reverse order fold to the same sweep
    std::vector<Decoded> reversed(decoded.rbegin(), decoded.rend());
    std::vector<double> reversed_times(times.rbegin(), times.rend());
    StepStats again = step_stats(fold_sweep(reversed, reversed_times, stage_ps, 24));
    expect(again.max_step == folded.max_step && again.nonmonotonic == 0, "fold depends on input order");

    for (auto bad : {std::make_pair(0.0, 24), std::make_pair(stage_ps, 0)}) {
        try {
            fold_sweep(decoded, times, bad.first, bad.second);
            expect(false, "fold accepted a zero stage or window");
        } catch (const InputError&) {
        }
    }
    try {
        fold_sweep(decoded, std::vector<double>(3, 0.0), stage_ps, 24);
        expect(false, "fold accepted samples without instants");
    } catch (const InputError&) {
    }
}

void test_parse()
{
    expect(parse_code("00000000001") == 1 && parse_code("10000000000") == 1024, "bit order");
    for (const char* bad : {"", "0101", "010101010101", "0101010101x", "01010 10101"}) {
        try {
            parse_code(bad);
            expect(false, std::string("'") + bad + "' parsed");
        } catch (const InputError&) {
        }
    }
    Sample sample = parse_sample("01001101111 1234.5");
    expect(sample.timed && sample.time_ps == 1234.5 && sample.code == 0b01001101111, "timed sample");
    expect(!parse_sample("01001101111").timed, "untimed sample");
    for (const char* bad : {"01001101111 12x", "01001101111 1 2", "01001101111 nan"}) {
        try {
            parse_sample(bad);
            expect(false, std::string("'") + bad + "' parsed");
        } catch (const InputError&) {
        }
    }
    try {
        CodeAssembly assembly({6, 0, false});
        expect(false, "d1 state 6 accepted");
    } catch (const InputError&) {
    }
}

}  // namespace

int main()
{
    test_sweeps();
    test_sweep_check_bites();
    test_known_codes();
    test_garbled_codes();
    test_step_stats();
    test_fold();
    test_parse();
    if (failures) {
        std::printf("code_test: %d failures\n", failures);
        return 1;
    }
    std::printf("code_test: all passed\n");
    return 0;
}
