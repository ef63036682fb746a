// ==============================================================================
// stimulus.cpp
// PWL data sources for the lane's 2:1 latch muxes
// ==============================================================================
#include "lufrel/stimulus.hpp"

#include <cmath>
#include <iomanip>
#include <ostream>
#include <sstream>
#include <stdexcept>

namespace lufrel {

void check_timing(const StimulusTiming& timing) {
    const auto finite = [](double value) { return std::isfinite(value); };
    if (!finite(timing.period) || !finite(timing.first_launch) || !finite(timing.late) ||
        !finite(timing.edge) || !finite(timing.vdd))
        throw std::invalid_argument("stimulus timing holds a value that is not finite");
    if (timing.period <= 0.0)
        throw std::invalid_argument("period must be positive");
    if (timing.edge <= 0.0)
        throw std::invalid_argument("edge time must be positive");
    if (timing.late < 0.0)
        throw std::invalid_argument("late launch delay must not be negative");
    if (timing.first_launch <= 0.0)
        throw std::invalid_argument("first launch must be after time zero");
    if (timing.edge + timing.late >= timing.period)
        throw std::invalid_argument("edge plus late delay must be shorter than the period");
    if (timing.vdd <= 0.0)
        throw std::invalid_argument("vdd must be positive");
}

double launch_time(const StimulusTiming& timing, std::size_t cycle) {
    const double late = (cycle % 2 == 1) ? timing.late : 0.0;
    return timing.first_launch + double(cycle) * timing.period + late;
}

int mux_bit(const std::vector<Symbol>& symbols, std::size_t cycle, int plane, int mux, int slot) {
    const std::size_t index = cycle * kSymbolsPerCycle + std::size_t(mux) + std::size_t(slot) * kLatchMuxes;
    if (index >= symbols.size())
        throw std::out_of_range("symbol " + std::to_string(index) + " is past the stream");
    return (symbols[index].level >> plane) & 1;
}

void write_stimulus(std::ostream& out, const std::vector<Symbol>& symbols, const StimulusTiming& timing) {
    check_timing(timing);
    if (symbols.empty() || symbols.size() % kSymbolsPerCycle != 0)
        throw std::invalid_argument("symbol count must be a non-zero multiple of 8");
    const std::size_t cycles = symbols.size() / kSymbolsPerCycle;

    std::ostringstream number;
    number << std::setprecision(12);
    const auto text = [&number](double value) {
        number.str("");
        number << value;
        return number.str();
    };

    out << "* lufrel-stimulus: " << symbols.size() << " symbols, " << cycles << " clk_half cycles, period "
        << text(timing.period) << " s, first launch " << text(timing.first_launch) << " s, late "
        << text(timing.late) << " s, edge " << text(timing.edge) << " s, high " << text(timing.vdd) << " V\n";

    for (int plane = 1; plane >= 0; --plane) {
        const char plane_name = plane == 1 ? 'm' : 'l';
        for (int mux = 0; mux < kLatchMuxes; ++mux) {
            for (int slot = 0; slot < 2; ++slot) {
                out << "Vd" << plane_name << mux << '_' << slot << " src_d" << plane_name << mux << '_' << slot
                    << " vss_bench PWL(0 0";

                // breakpoints only where the bit changes
                int previous = 0;
                int pairs    = 1;
                for (std::size_t cycle = 0; cycle < cycles; ++cycle) {
                    const int bit = mux_bit(symbols, cycle, plane, mux, slot);
                    if (bit == previous)
                        continue;
                    const double start = launch_time(timing, cycle);
                    if (pairs % 3 == 1)
                        out << "\n+";
                    out << ' ' << text(start) << ' ' << text(previous * timing.vdd) << ' '
                        << text(start + timing.edge) << ' ' << text(bit * timing.vdd);
                    ++pairs;
                    previous = bit;
                }

                // Hold to the end of the last cycle, so that a line that never switches
                // still has the two points a PWL needs.
                const double end = launch_time(timing, cycles - 1) + timing.period;
                out << ' ' << text(end) << ' ' << text(previous * timing.vdd) << ")\n";
            }
        }
    }
}

}  // namespace lufrel
