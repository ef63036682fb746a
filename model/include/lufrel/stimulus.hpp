// ==============================================================================
// stimulus.hpp
// PWL data sources for the lane's 2:1 latch muxes
// ==============================================================================
#pragma once

#include <iosfwd>
#include <vector>

#include "lufrel/symbols.hpp"

namespace lufrel {

struct StimulusTiming {
    double period       = 0.0;  // clk_half period (s)
    double first_launch = 0.0;  // launch of cycle 0 (s)
    double late         = 0.0;  // extra delay on odd cycles (s)
    double edge         = 0.0;  // rise and fall time (s)
    double vdd          = 0.0;  // high level (V)
};

constexpr int kSymbolsPerCycle = 8;
constexpr int kLatchMuxes      = 4;

// Throws std::invalid_argument when the PWL times would not increase.
void check_timing(const StimulusTiming& timing);

double launch_time(const StimulusTiming& timing, std::size_t cycle);

// Bit of one latch mux input in a cycle. Plane 1 is the MSB and slot 1 is d1.
int mux_bit(const std::vector<Symbol>& symbols, std::size_t cycle, int plane, int mux, int slot);

void write_stimulus(std::ostream& out, const std::vector<Symbol>& symbols, const StimulusTiming& timing);

}  // namespace lufrel
