// ==============================================================================
// prbs.cpp
// PRBS7 and PRBS15 generators in Fibonacci form
// ==============================================================================
#include "lufrel/prbs.hpp"

#include <stdexcept>
#include <string>

namespace lufrel {

Prbs::Prbs(int order) : Prbs(order, (order > 0 && order < 32) ? (1u << order) - 1u : 1u) {}

Prbs::Prbs(int order, std::uint32_t state) : order_(order), state_(state) {
    if (order != 7 && order != 15)
        throw std::invalid_argument("PRBS order " + std::to_string(order) + " is not 7 or 15");
    mask_ = (1u << order) - 1u;
    if (state == 0)
        throw std::invalid_argument("PRBS start state must not be zero");
    if ((state & ~mask_) != 0)
        throw std::invalid_argument("PRBS" + std::to_string(order) + " start state " + std::to_string(state) +
                                    " is wider than " + std::to_string(order) + " bits");
}

int Prbs::next() {
    // taps x^n and x^(n-1) sit in the two top register bits
    const std::uint32_t msb  = (state_ >> (order_ - 1)) & 1u;
    const std::uint32_t tap2 = (state_ >> (order_ - 2)) & 1u;
    state_ = ((state_ << 1) | (msb ^ tap2)) & mask_;
    return static_cast<int>(msb);
}

std::vector<int> Prbs::bits(std::size_t count) {
    std::vector<int> out(count);
    for (auto& bit : out)
        bit = next();
    return out;
}

}  // namespace lufrel
