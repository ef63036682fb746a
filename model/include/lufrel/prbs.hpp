// ==============================================================================
// prbs.hpp
// PRBS7 and PRBS15 generators in Fibonacci form
// ==============================================================================
#pragma once

#include <cstddef>
#include <cstdint>
#include <vector>

namespace lufrel {

// The register shifts towards its MSB and takes the feedback into bit 0. The
// bit sent is the MSB before the shift, so the first bits of a fresh generator
// are its start state, MSB first.
class Prbs {
public:
    explicit Prbs(int order);
    Prbs(int order, std::uint32_t state);

    int next();
    std::vector<int> bits(std::size_t count);

    int order() const { return order_; }
    std::uint32_t state() const { return state_; }
    std::uint32_t period() const { return (1u << order_) - 1u; }

private:
    int order_;
    std::uint32_t state_;
    std::uint32_t mask_;
};

}  // namespace lufrel
