// ==============================================================================
// test_energy.cpp
// Mean supply power over nonuniform steps
// ==============================================================================
#include <stdexcept>
#include <vector>

#include "check.hpp"
#include "lufrel/energy.hpp"

int main() {
    // ramp from 1 mA to 3 mA drawn over uneven steps
    const std::vector<double> time = {0.0, 0.1e-9, 0.15e-9, 0.4e-9, 0.9e-9, 1.0e-9};
    std::vector<double> current;
    for (double t : time)
        current.push_back(-(1e-3 + 2e-3 * t / 1e-9));

    CHECK(check::near(lufrel::mean_supply_power(time, current, 0.7, 0.0, 1.0e-9), 0.7 * 2e-3, 1e-12));

    // span cut inside segments: mean current 1.5 mA from 0.05 ns to 0.45 ns
    CHECK(check::near(lufrel::mean_supply_power(time, current, 0.7, 0.05e-9, 0.45e-9), 0.7 * 1.5e-3, 1e-12));

    // current into the source reads as negative power
    std::vector<double> reversed;
    for (double i : current)
        reversed.push_back(-i);
    CHECK(lufrel::mean_supply_power(time, reversed, 0.7, 0.0, 1.0e-9) < 0.0);

    // span outside the record
    bool outside = false, empty = false;
    try { lufrel::mean_supply_power(time, current, 0.7, 0.0, 1.1e-9); } catch (const std::out_of_range&) { outside = true; }
    try { lufrel::mean_supply_power(time, current, 0.7, 0.5e-9, 0.5e-9); } catch (const std::invalid_argument&) { empty = true; }
    CHECK(outside);
    CHECK(empty);

    return check::finish("test_energy");
}
