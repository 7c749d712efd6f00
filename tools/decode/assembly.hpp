// =============================================================================
// assembly.hpp    Verilated code assembly behind a plain call
// =============================================================================
#pragma once

#include "Vcode_assembly.h"
#include "steps.hpp"

#include <memory>

namespace pewter {

class CodeAssembly {
public:
    Decoded decode(unsigned code)
    {
        model_->code = code & ((1u << code_bits) - 1);
        model_->eval();
        Decoded decoded;
        decoded.phase = model_->phase;
        decoded.garbled = model_->garbled != 0;
        decoded.used[copy_d1m] = model_->use_d1m != 0;
        decoded.used[copy_d1] = !decoded.used[copy_d1m];
        decoded.used[copy_d2m] = model_->use_d2m != 0;
        decoded.used[copy_d2] = !decoded.used[copy_d2m];
        decoded.used[copy_qn] = model_->count_copy == 1;
        decoded.used[copy_q] = !decoded.used[copy_qn];
        return decoded;
    }

    // Every value of the mid-rail bits is tried. The word counts as read only
    // if all of them give the same phase, that is if no used bit is unread.
    Decoded decode(const Word& word)
    {
        Decoded first = decode(word.bits & ~word.unknown);
        for (unsigned fill = word.unknown; fill; fill = (fill - 1) & word.unknown) {
            Decoded other = decode((word.bits & ~word.unknown) | fill);
            if (other.garbled || other.phase != first.phase || first.garbled)
                first.midrail = true;
        }
        return first;
    }

private:
    std::unique_ptr<Vcode_assembly> model_ = std::make_unique<Vcode_assembly>();
};

}  // namespace pewter
