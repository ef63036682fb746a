// ==============================================================================
// energy.hpp
// Mean supply power from a nonuniform current record
// ==============================================================================
#pragma once

#include <vector>

namespace lufrel {

// Mean of vdd * (-i) from start to stop by the trapezoidal rule. A source
// delivering power shows a negative current in ngspice.
double mean_supply_power(const std::vector<double>& time, const std::vector<double>& current,
                         double vdd, double start, double stop);

}  // namespace lufrel
