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
// The phase is 0 where p0 crosses upwards, so ring state 1 starts at 1. The
// sampler takes the ring phases through its phase buffers, so the sampled d1
// rises in ring state 0, about half a code before state 1 starts.

struct Dividers {
    double d1_rise = -0.6;      // sampled d1 rises this late after ring state 1 starts
    double d1_fall = -0.1;      // and falls this late after it starts again
    double d1m_lead = 2.7;      // d1m leads d1
    double d2_at = 1.0;         // d2 changes this long after the d1 rise
    double d2m_lead = 5.7;      // d2m leads d2
    double count_at = 11.5;     // q changes this long after the d1 rise before the d2 rise
    double q2_skew = 0.5;       // q2 and qn2 change this much later again
    double copy_delay = 12.0;   // qn changes this long after q
};

double wrap(double value, double period)
{
    return value - period * std::floor(value / period);
}

unsigned d1_at(double theta, const Dividers& dividers)
{
    double after_rise = wrap(theta - 1 - dividers.d1_rise, 12);
    return after_rise < 6 + dividers.d1_fall - dividers.d1_rise;
}

unsigned d2_at(double theta, const Dividers& dividers)
{
    double in_period = wrap(theta - 1 - dividers.d2_at, 24);
    return in_period < 12;
}

unsigned count_at(double theta)
{
    long count = static_cast<long>(std::floor(theta / 24));
    return static_cast<unsigned>(((count % 8) + 8) % 8);
}

unsigned synthesize(double theta, const Dividers& dividers)
{
    static const unsigned johnson[6] = {0b001, 0b011, 0b111, 0b110, 0b100, 0b000};
    unsigned ring = johnson[static_cast<int>(wrap(std::floor(theta), 6))];
    unsigned d1 = d1_at(theta, dividers);
    unsigned d1m = d1_at(theta + dividers.d1m_lead, dividers);
    unsigned d2 = d2_at(theta, dividers);
    unsigned d2m = d2_at(theta + dividers.d2m_lead, dividers);

    unsigned q = 0;
    unsigned qn = 0;
    for (unsigned bit = 0; bit < 3; ++bit) {
        double late = 1 + dividers.count_at + (bit == 2 ? dividers.q2_skew : 0);
        q |= (count_at(theta - late) >> bit & 1) << bit;
        qn |= (count_at(theta - late - dividers.copy_delay) >> bit & 1) << bit;
    }
    return d2m << 12 | d1m << 11 | qn << 8 | q << 5 | d2 << 4 | d1 << 3 | ring;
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

using Swap = unsigned (*)(unsigned);

unsigned no_swap(unsigned code)
{
    return code;
}

unsigned swap_bits(unsigned code, int a, int b, int width)
{
    unsigned mask = (1u << width) - 1;
    unsigned first = code >> a & mask;
    unsigned second = code >> b & mask;
    code &= ~(mask << a) & ~(mask << b);
    return code | first << b | second << a;
}

unsigned swap_d1(unsigned code)
{
    return swap_bits(code, 3, 11, 1);
}

unsigned swap_d2(unsigned code)
{
    return swap_bits(code, 4, 12, 1);
}

unsigned swap_count(unsigned code)
{
    return swap_bits(code, 5, 8, 3);
}

SweepResult sweep(const Dividers& dividers, Swap swap = no_swap)
{
    CodeAssembly assembly;
    SweepResult result;
    int offset = 0;
    int last = -1;
    for (double theta = 30; theta < 30 + 4 * codes_per_period; theta += 0.07) {
        Decoded decoded = assembly.decode(swap(synthesize(theta, dividers)));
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

// Each copy at both ends of the window that the switch points allow, with
// the counter 3.5 and 9.6 codes after a ck4 edge that follows d2 by 3 codes
void test_sweeps()
{
    struct Case {
        const char* name;
        Dividers dividers;
    };
    auto with = [](auto change) {
        Dividers dividers;
        change(dividers);
        return dividers;
    };
    const Case cases[] = {
        {"nominal", Dividers()},
        {"counter 3.5 after ck4", with([](Dividers& d) { d.count_at = 1 + 3 + 3.5; })},
        {"counter 9.6 after ck4", with([](Dividers& d) { d.count_at = 1 + 3 + 9.6; })},
        {"q early", with([](Dividers& d) { d.count_at = 6.3; })},
        {"q late", with([](Dividers& d) { d.count_at = 15.7; })},
        {"qn 11 codes after q", with([](Dividers& d) { d.copy_delay = 11; })},
        {"qn 13 codes after q", with([](Dividers& d) { d.copy_delay = 13; })},
        {"d1 rise early, fall late", with([](Dividers& d) { d.d1_rise = -0.5; d.d1_fall = 0.5; })},
        {"d1 rise late, fall early", with([](Dividers& d) { d.d1_rise = 0.5; d.d1_fall = -0.5; })},
        {"d1m lead 2.2", with([](Dividers& d) { d.d1m_lead = 2.2; })},
        {"d1m lead 3.3", with([](Dividers& d) { d.d1m_lead = 3.3; })},
        {"d2 at 0.2", with([](Dividers& d) { d.d2_at = 0.2; })},
        {"d2 at 2.5", with([](Dividers& d) { d.d2_at = 2.5; })},
        {"d2m lead 4.5", with([](Dividers& d) { d.d2m_lead = 4.5; })},
        {"d2m lead 6.5", with([](Dividers& d) { d.d2m_lead = 6.5; })},
    };
    for (const Case& test : cases) {
        SweepResult result = sweep(test.dividers);
        expect(clean(result), describe(test.name, result));
    }
}

// The sweep check must see a swapped copy and a copy outside its window
void test_sweep_check_bites()
{
    const Dividers nominal;
    expect(!clean(sweep(nominal, swap_d1)), "d1 and d1m swapped passed the sweep");
    expect(!clean(sweep(nominal, swap_d2)), "d2 and d2m swapped passed the sweep");
    expect(!clean(sweep(nominal, swap_count)), "q and qn swapped passed the sweep");

    Dividers late = nominal;
    late.d2_at = 4.5;
    expect(!clean(sweep(late)), "d2 inside its used span passed the sweep");
    late = nominal;
    late.count_at = 18.5;
    expect(!clean(sweep(late)), "q inside its used span passed the sweep");
    late = nominal;
    late.d1m_lead = 0.5;
    expect(!clean(sweep(late)), "d1m without its lead passed the sweep");
}

// -----------------------------------------------------------------------------
// Known answers, each with its copies swapped
// -----------------------------------------------------------------------------

void test_known_codes()
{
    CodeAssembly assembly;
    struct Known {
        const char* name;
        const char* code;
        int phase;
        const char* swapped;
        int swapped_phase;
    };
    const Known cases[] = {
        // six codes after the d1 rise, d1m already in the next half
        {"d1m from the next half", "1001001011001", 77, "1101001010001", 71},
        // ten codes after the d1 rise, d2m already in the next half
        {"d2m from the next half", "0101001010000", 82, "1101001000000", 70},
        // 13 codes into ck4, q already counted and qn not yet
        {"qn + 1 between the changes", "0101001101111", 85, "0101101001111", 109},
        // 20 codes into ck4, after both changes
        {"q after both changes", "1001001100110", 92, "1001101000110", 68},
    };
    for (const Known& known : cases) {
        Decoded decoded = assembly.decode(parse_code(known.code));
        expect(!decoded.garbled && decoded.phase == known.phase,
               std::string(known.name) + ": got " + std::to_string(decoded.phase));
        decoded = assembly.decode(parse_code(known.swapped));
        expect(!decoded.garbled && decoded.phase == known.swapped_phase,
               std::string(known.name) + ", swapped: got " + std::to_string(decoded.phase));
    }
}

void test_garbled_codes()
{
    CodeAssembly assembly;
    expect(assembly.decode(parse_code("0101001010010")).garbled, "ring 010 not flagged");
    expect(assembly.decode(parse_code("0101001010101")).garbled, "ring 101 not flagged");
    expect(!assembly.decode(parse_code("0101001010100")).garbled, "ring 100 flagged");
}

// A mid-rail bit matters only where it is used
void test_midrail()
{
    CodeAssembly assembly;
    Decoded decoded = assembly.decode(parse_word("01010011?1111"));
    expect(!decoded.midrail && decoded.phase == 85, "unused d2 at mid-rail");
    decoded = assembly.decode(parse_word("?101001101111"));
    expect(decoded.midrail, "used d2m at mid-rail not flagged");
    decoded = assembly.decode(parse_word("01010?1101111"));
    expect(!decoded.midrail && decoded.phase == 85, "unused q2 at mid-rail");
    decoded = assembly.decode(parse_word("010?001101111"));
    expect(decoded.midrail, "used qn1 at mid-rail not flagged");
    decoded = assembly.decode(parse_word("010100110111?"));
    expect(decoded.midrail, "ring bit at mid-rail not flagged");
}

// -----------------------------------------------------------------------------
// Step statistics, folding, margins and parsing
// -----------------------------------------------------------------------------

std::vector<Decoded> phases(std::initializer_list<int> values)
{
    std::vector<Decoded> out;
    for (int value : values) {
        Decoded decoded;
        decoded.phase = value < 0 ? 0 : value;
        decoded.garbled = value == -1;
        decoded.midrail = value == -2;
        out.push_back(decoded);
    }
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
    stats = step_stats(phases({4, -2, 5}));
    expect(stats.midrail == 1 && stats.garbled == 0 && stats.max_step == 1, "mid-rail code skipped");
}

// Samples a quarter code apart on successive cycles, as the sweep bench takes them
Folded walk(const Dividers& dividers, double step_codes, int samples)
{
    const double stage_ps = 312.5 / 6;
    CodeAssembly assembly;
    std::vector<Decoded> decoded;
    std::vector<Word> words;
    std::vector<double> times;
    for (int i = 0; i < samples; ++i) {
        double time = 10000 + i * (48 + step_codes) * stage_ps;
        Word word;
        word.bits = synthesize(time / stage_ps, dividers);
        words.push_back(word);
        decoded.push_back(assembly.decode(word));
        times.push_back(time);
    }
    return fold_sweep(decoded, words, times, stage_ps, 24);
}

void test_fold()
{
    Folded folded = walk(Dividers(), 0.25, 100);
    StepStats stats = step_stats(folded.decoded);
    expect(stats.max_step == 1 && stats.nonmonotonic == 0 && stats.garbled == 0,
           "folded sweep: largest step " + std::to_string(stats.max_step) + ", " +
               std::to_string(stats.nonmonotonic) + " backwards");
    bool ordered = true;
    for (size_t i = 1; i < folded.position.size(); ++i)
        ordered = ordered && folded.position[i] >= folded.position[i - 1];
    expect(ordered && folded.position.front() >= 0 && folded.position.back() < 24, "fold positions");

    std::vector<Decoded> decoded(3);
    std::vector<Word> words(3);
    for (auto bad : {std::make_pair(0.0, 24), std::make_pair(52.0, 0)}) {
        try {
            fold_sweep(decoded, words, {0, 1, 2}, bad.first, bad.second);
            expect(false, "fold accepted a zero stage or window");
        } catch (const InputError&) {
        }
    }
    try {
        fold_sweep(decoded, words, {0, 1}, 52.0, 24);
        expect(false, "fold accepted samples without instants");
    } catch (const InputError&) {
    }
}

// Expected margins. Each is taken as a lower bound from quarter-code samples,
// up to half a code low: d1 changes at 0.4 and 6.9 and is used in states 2 to
// 4, from 2 to 5 (1.1), d1m changes at 3.7 and 4.2 and is used in states 5,
// 0 and 1 (0.8), d2 at 2 and is used from 5 to 11 (3.0), d2m at 8.3 and is
// used from 11 to 17 (2.7), q at 12.5 and 13 and is used from 19 to 31 (5.5),
// qn 12 codes later and is used from 7 to 19 (5.5).
bool near_below(double margin, double expected)
{
    return margin <= expected + 1e-9 && margin >= expected - 0.5;
}

void test_margins()
{
    Margins margins = sweep_margins(walk(Dividers(), 0.25, 100), 24);
    const double expected[copies] = {1.1, 0.8, 3.0, 2.7, 5.5, 5.5};
    for (int copy = 0; copy < copies; ++copy)
        expect(near_below(margins.copy[copy], expected[copy]),
               std::string(copy_name(copy)) + " margin " + std::to_string(margins.copy[copy]) + ", " +
                   std::to_string(expected[copy]) + " expected");
    expect(margins.smallest == margins.copy[copy_d1m], "smallest margin is not d1m's");

    Dividers late;
    late.d2_at = 5.0;
    margins = sweep_margins(walk(late, 0.25, 100), 24);
    expect(margins.copy[copy_d2] <= -1.0 && margins.copy[copy_d2] > -1.3,
           "d2 used across its change: margin " + std::to_string(margins.copy[copy_d2]) + ", -1 expected");
    expect(margins.smallest <= margins.copy[copy_d2], "smallest margin above d2's");

    // an early rise comes closer to the end of the span that uses d1
    Dividers early;
    early.d1_rise = -1.44;
    margins = sweep_margins(walk(early, 0.25, 100), 24);
    expect(near_below(margins.copy[copy_d1], 0.56), "d1 margin of an early rise: " + std::to_string(margins.copy[copy_d1]));
    Dividers fall;
    fall.d1_fall = -1.44;
    margins = sweep_margins(walk(fall, 0.25, 100), 24);
    expect(near_below(margins.copy[copy_d1], 0.56), "d1 margin of an early fall: " + std::to_string(margins.copy[copy_d1]));
}

void test_parse()
{
    expect(parse_code("0000000000001") == 1 && parse_code("1000000000000") == 4096, "bit order");
    for (const char* bad : {"", "0101", "01010101010101", "010101010101x", "010101 010101", "01010101010?1"}) {
        try {
            parse_code(bad);
            expect(false, std::string("'") + bad + "' parsed");
        } catch (const InputError&) {
        }
    }
    Word word = parse_word("1?00000000001");
    expect(word.bits == 4097 && word.unknown == 2048, "mid-rail bit");
    Sample sample = parse_sample("0101001100111 1234.5");
    expect(sample.timed && sample.time_ps == 1234.5 && sample.word.bits == 0b0101001100111, "timed sample");
    expect(!parse_sample("0101001100111").timed, "untimed sample");
    for (const char* bad : {"0101001100111 12x", "0101001100111 1 2", "0101001100111 nan"}) {
        try {
            parse_sample(bad);
            expect(false, std::string("'") + bad + "' parsed");
        } catch (const InputError&) {
        }
    }
}

}  // namespace

int main()
{
    test_sweeps();
    test_sweep_check_bites();
    test_known_codes();
    test_garbled_codes();
    test_midrail();
    test_step_stats();
    test_fold();
    test_margins();
    test_parse();
    if (failures) {
        std::printf("code_test: %d failures\n", failures);
        return 1;
    }
    std::printf("code_test: all passed\n");
    return 0;
}
