// ==============================================================================
// thermal.hpp
// Block tables interpolated in temperature
// ==============================================================================
#pragma once

#include "lufrel/blocks.hpp"

namespace lufrel {

// Two block tables of one corner at two temperatures, every table row and
// every scalar linear in temperature between them. The order of the two
// tables does not matter. Throws std::runtime_error when the corners differ,
// the temperatures are equal, or an entry of one is missing from the other.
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
