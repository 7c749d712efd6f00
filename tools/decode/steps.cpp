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

unsigned parse_code(const std::string& text)
{
    if (text.size() != 11)
        throw InputError("'" + text + "' is not an 11-bit code");
    unsigned code = 0;
    for (char bit : text) {
        if (bit != '0' && bit != '1')
            throw InputError("'" + text + "' is not an 11-bit code");
        code = code << 1 | static_cast<unsigned>(bit - '0');
    }
    return code;
}

Sample parse_sample(const std::string& line)
{
    std::istringstream fields(line);
    std::string code, time, extra;
    fields >> code;
    Sample sample;
    sample.code = parse_code(code);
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

StepStats step_stats(const std::vector<Decoded>& sweep)
{
    StepStats stats;
    const Decoded* last = nullptr;
    for (const Decoded& sample : sweep) {
        ++stats.codes;
        if (sample.garbled) {
            ++stats.garbled;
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

std::vector<Decoded> fold_sweep(const std::vector<Decoded>& decoded, const std::vector<double>& time_ps,
                                double stage_ps, int window_codes)
{
    if (decoded.size() != time_ps.size())
        throw InputError("every sample needs its sampling instant");
    if (!(stage_ps > 0) || window_codes <= 0)
        throw InputError("stage delay and window must be positive");

    std::vector<double> position(decoded.size());
    std::vector<Decoded> adjusted(decoded.size());
    for (size_t i = 0; i < decoded.size(); ++i) {
        double codes = time_ps[i] / stage_ps;
        double windows = std::floor(codes / window_codes);
        position[i] = codes - windows * window_codes;
        long removed = static_cast<long>(windows) * window_codes % codes_per_period;
        int phase = static_cast<int>(((decoded[i].phase - removed) % codes_per_period + codes_per_period)
                                     % codes_per_period);
        adjusted[i] = {phase, decoded[i].garbled};
    }

    std::vector<size_t> order(decoded.size());
    std::iota(order.begin(), order.end(), 0);
    std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) { return position[a] < position[b]; });
    std::vector<Decoded> folded;
    for (size_t i : order)
        folded.push_back(adjusted[i]);
    return folded;
}

}  // namespace pewter
