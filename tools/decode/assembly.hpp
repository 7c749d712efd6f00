// =============================================================================
// assembly.hpp    Verilated code assembly behind a plain call
// =============================================================================
#pragma once

#include "Vcode_assembly.h"
#include "steps.hpp"

#include <memory>

namespace pewter {

struct Alignment {
    int d1_state = 0;        // ring state entered when the sampled d1 rises
    int d2_position = 0;     // d1-period position where the sampled d2 changes
    bool count_on_fall = false;
};

class CodeAssembly {
public:
    explicit CodeAssembly(const Alignment& alignment) : alignment_(alignment)
    {
        if (alignment.d1_state < 0 || alignment.d1_state > 5)
            throw InputError("d1 state must be 0 to 5");
        if (alignment.d2_position < 0 || alignment.d2_position > 11)
            throw InputError("d2 position must be 0 to 11");
    }

    Decoded decode(unsigned code)
    {
        model_->code = code & 0x7ff;
        model_->d1_state = alignment_.d1_state;
        model_->d2_position = alignment_.d2_position;
        model_->count_on_fall = alignment_.count_on_fall;
        model_->eval();
        return {model_->phase, model_->garbled != 0};
    }

private:
    Alignment alignment_;
    std::unique_ptr<Vcode_assembly> model_ = std::make_unique<Vcode_assembly>();
};

}  // namespace pewter
