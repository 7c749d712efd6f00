// =============================================================================
// steps.cpp    Sampled-code parsing and step statistics of a phase sweep
// =============================================================================
#include "steps.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <numeric>
#include <sstream>

namespace pewter {

Word parse_word(const std::string& text)
{
    if (text.size() != code_bits)
        throw InputError("'" + text + "' is not a 13-bit code");
    Word word;
    for (char bit : text) {
        if (bit != '0' && bit != '1' && bit != '?')
            throw InputError("'" + text + "' is not a 13-bit code");
        word.bits = word.bits << 1 | (bit == '1' ? 1u : 0u);
        word.unknown = word.unknown << 1 | (bit == '?' ? 1u : 0u);
    }
    return word;
}

unsigned parse_code(const std::string& text)
{
    Word word = parse_word(text);
    if (word.unknown)
        throw InputError("'" + text + "' has a mid-rail bit");
    return word.bits;
}

Sample parse_sample(const std::string& line)
{
    std::istringstream fields(line);
    std::string code, time, extra;
    fields >> code;
    Sample sample;
    sample.word = parse_word(code);
    if (fields >> time) {
        char* end = nullptr;
        sample.time_ps = std::strtod(time.c_str(), &end);
        if (*end != '\0' || !std::isfinite(sample.time_ps))
            throw InputError("'" + time + "' is not a sampling instant in ps");
        sample.timed = true;
    }
    if (fields >> extra)
        throw InputError("'" + line + "' has more than a code and an instant");
    return sample;
}

int code_step(int from, int to)
{
    int step = ((to - from) % codes_per_period + codes_per_period) % codes_per_period;
    return step > codes_per_period / 2 ? step - codes_per_period : step;
}

const char* copy_name(int copy)
{
    static const char* names[copies] = {"d1", "d1m", "d2", "d2m", "q", "qn"};
    return copy >= 0 && copy < copies ? names[copy] : "?";
}

StepStats step_stats(const std::vector<Decoded>& sweep)
{
    StepStats stats;
    const Decoded* last = nullptr;
    for (const Decoded& sample : sweep) {
        ++stats.codes;
        if (sample.garbled || sample.midrail) {
            stats.garbled += sample.garbled;
            stats.midrail += sample.midrail;
            continue;
        }
        if (last) {
            int step = code_step(last->phase, sample.phase);
            if (std::abs(step) > stats.max_step)
                stats.max_step = std::abs(step);
            if (step < 0)
                ++stats.nonmonotonic;
        }
        last = &sample;
    }
    return stats;
}

Folded fold_sweep(const std::vector<Decoded>& decoded, const std::vector<Word>& words,
                  const std::vector<double>& time_ps, double stage_ps, int window_codes)
{
    if (decoded.size() != time_ps.size() || decoded.size() != words.size())
        throw InputError("every sample needs its sampling instant");
    if (!(stage_ps > 0) || window_codes <= 0)
        throw InputError("stage delay and window must be positive");

    std::vector<double> position(decoded.size());
    std::vector<long> windows(decoded.size());
    std::vector<Decoded> adjusted(decoded);
    for (size_t i = 0; i < decoded.size(); ++i) {
        double codes = time_ps[i] / stage_ps;
        double whole = std::floor(codes / window_codes);
        position[i] = codes - whole * window_codes;
        windows[i] = static_cast<long>(whole);
        long removed = windows[i] * window_codes % codes_per_period;
        adjusted[i].phase = static_cast<int>(((decoded[i].phase - removed) % codes_per_period + codes_per_period)
                                             % codes_per_period);
    }

    std::vector<size_t> order(decoded.size());
    std::iota(order.begin(), order.end(), 0);
    std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) { return position[a] < position[b]; });
    Folded folded;
    for (size_t i : order) {
        folded.decoded.push_back(adjusted[i]);
        folded.words.push_back(words[i]);
        folded.position.push_back(position[i]);
        folded.windows.push_back(windows[i]);
    }
    return folded;
}

// -----------------------------------------------------------------------------
// Margins
// -----------------------------------------------------------------------------
namespace {

// Value of one copy with the count's own advance removed, or -1 if unread
int copy_value(int copy, const Word& word, long windows)
{
    static const unsigned masks[copies] = {1u << 3, 1u << 11, 1u << 4, 1u << 12, 7u << 5, 7u << 8};
    static const int shifts[copies] = {3, 11, 4, 12, 5, 8};
    if (word.unknown & masks[copy])
        return -1;
    int value = static_cast<int>((word.bits & masks[copy]) >> shifts[copy]);
    if (copy == copy_q || copy == copy_qn)
        value = static_cast<int>(((value - windows) % 8 + 8) % 8);
    return value;
}

double circular_mid(double a, double b, double window)
{
    if (b < a)
        b += window;
    double mid = (a + b) / 2;
    return mid >= window ? mid - window : mid;
}

double circular_distance(double a, double b, double window)
{
    double d = std::fabs(a - b);
    d = std::fmod(d, window);
    return std::min(d, window - d);
}

}  // namespace

Margins sweep_margins(const Folded& folded, int window_codes)
{
    Margins margins;
    std::vector<size_t> valid;
    for (size_t i = 0; i < folded.decoded.size(); ++i)
        if (!folded.decoded[i].garbled && !folded.decoded[i].midrail)
            valid.push_back(i);

    // Each transition and each switch point is known to lie between two
    // neighbouring samples. The margin taken is the bound that those two
    // gaps allow in the unfavourable direction.
    struct Gap {
        double mid;
        double half;
    };
    auto gap = [&](size_t a, size_t b) {
        double from = folded.position[a];
        double to = folded.position[b];
        if (to < from)
            to += window_codes;
        return Gap{circular_mid(from, folded.position[b], window_codes), (to - from) / 2};
    };

    for (int copy = 0; copy < copies; ++copy) {
        margins.copy[copy] = no_margin;
        std::vector<size_t> read;
        for (size_t i : valid)
            if (copy_value(copy, folded.words[i], folded.windows[i]) >= 0)
                read.push_back(i);
        if (read.size() < 2)
            continue;

        std::vector<Gap> switches;
        for (size_t k = 0; k < read.size(); ++k) {
            size_t a = read[k], b = read[(k + 1) % read.size()];
            if (folded.decoded[a].used[copy] != folded.decoded[b].used[copy])
                switches.push_back(gap(a, b));
        }

        for (size_t k = 0; k < read.size(); ++k) {
            size_t a = read[k], b = read[(k + 1) % read.size()];
            // the count copies advance by one where the window wraps
            int before = copy_value(copy, folded.words[a], folded.windows[a]);
            int after = copy_value(copy, folded.words[b], folded.windows[b]);
            if (k + 1 == read.size() && (copy == copy_q || copy == copy_qn))
                after = (after + 1) % 8;
            if (before == after)
                continue;

            bool used = folded.decoded[a].used[copy] || folded.decoded[b].used[copy];
            bool inside = folded.decoded[a].used[copy] && folded.decoded[b].used[copy];
            if (!used && switches.empty())
                continue;
            Gap change = gap(a, b);
            double margin = inside ? -window_codes : window_codes;
            for (const Gap& point : switches) {
                double distance = circular_distance(change.mid, point.mid, window_codes);
                if (inside)
                    margin = std::max(margin, -(distance + change.half + point.half));
                else
                    margin = std::min(margin, std::max(0.0, distance - change.half - point.half));
            }
            margins.copy[copy] = std::min(margins.copy[copy], margin);
        }
        margins.smallest = std::min(margins.smallest, margins.copy[copy]);
    }
    return margins;
}

}  // namespace pewter
