// ==============================================================================
// test_prbs.cpp
// PRBS7 and PRBS15 period, recurrence and seeding
// ==============================================================================
#include <stdexcept>

#include "check.hpp"
#include "lufrel/prbs.hpp"

namespace {

void check_order(int order, std::uint32_t period) {
    lufrel::Prbs prbs(order);
    CHECK(prbs.period() == period);
    const std::uint32_t start = prbs.state();
    CHECK(start == period);

    // first state repeats after exactly one period
    const auto bits = prbs.bits(2 * period);
    CHECK(prbs.state() == start);
    lufrel::Prbs again(order);
    std::uint32_t steps = 0;
    do {
        again.next();
        ++steps;
    } while (again.state() != start && steps <= period);
    CHECK(steps == period);

    // recurrence on the bits sent
    std::size_t broken = 0;
    for (std::size_t n = std::size_t(order); n < bits.size(); ++n)
        broken += bits[n] != (bits[n - std::size_t(order)] ^ bits[n - std::size_t(order) + 1]);
    CHECK(broken == 0);

    std::size_t ones = 0;
    for (std::uint32_t n = 0; n < period; ++n)
        ones += std::size_t(bits[n]);
    CHECK(ones == (period + 1) / 2);
    CHECK(bits[period] == bits[0] && bits[period + 5] == bits[5]);
}

}  // namespace

int main() {
    check_order(7, 127);
    check_order(15, 32767);

    // first bits are the start state, MSB first
    lufrel::Prbs seeded(7, 0x45);
    const auto head = seeded.bits(7);
    const int expected[7] = {1, 0, 0, 0, 1, 0, 1};
    for (int i = 0; i < 7; ++i)
        CHECK(head[std::size_t(i)] == expected[i]);

    // bad seeds and orders
    bool zero = false, wide = false, order = false;
    try { lufrel::Prbs bad(7, 0); } catch (const std::invalid_argument&) { zero = true; }
    try { lufrel::Prbs bad(7, 128); } catch (const std::invalid_argument&) { wide = true; }
    try { lufrel::Prbs bad(9); } catch (const std::invalid_argument&) { order = true; }
    CHECK(zero);
    CHECK(wide);
    CHECK(order);

    return check::finish("test_prbs");
}
