// ==============================================================================
// thermal.hpp
// Block tables interpolated in temperature
// ==============================================================================
#pragma once

#include "lufrel/blocks.hpp"

namespace lufrel {

// Two block tables of one corner at two temperatures, every table row and
// every scalar that both hold linear in temperature between them. Entries of
// one alone, such as the levels that bench blocks adds at the corner's own
// temperature, are left out. The order of the two tables does not matter.
// Throws std::runtime_error when the corners differ, the temperatures are
// equal, or a required entry is missing from either.
class ThermalTables {
public:
    ThermalTables(const BlockTable& first, const BlockTable& second);

    double cold_temp() const { return cold_.number("temp"); }
    double hot_temp() const { return hot_.number("temp"); }

    // Throws std::out_of_range outside the two temperatures, because the
    // tables are never extrapolated.
    BlockTable at(double temp) const;

private:
    BlockTable cold_, hot_;
};

}  // namespace lufrel
