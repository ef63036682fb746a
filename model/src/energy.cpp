// ==============================================================================
// energy.cpp
// Mean supply power from a nonuniform current record
// ==============================================================================
#include "lufrel/energy.hpp"

#include <algorithm>
#include <stdexcept>

namespace lufrel {

namespace {

double interpolate(const std::vector<double>& time, const std::vector<double>& value, std::size_t segment,
                   double t) {
    const double fraction = (t - time[segment]) / (time[segment + 1] - time[segment]);
    return value[segment] + fraction * (value[segment + 1] - value[segment]);
}

}  // namespace

double mean_supply_power(const std::vector<double>& time, const std::vector<double>& current,
                         double vdd, double start, double stop) {
    if (time.size() != current.size() || time.size() < 2)
        throw std::invalid_argument("supply record needs two points or more");
    if (!(stop > start))
        throw std::invalid_argument("energy span is empty");
    if (start < time.front() || stop > time.back())
        throw std::out_of_range("energy span lies outside the supply record");

    double charge = 0.0;
    for (std::size_t i = 0; i + 1 < time.size(); ++i) {
        const double left  = std::max(time[i], start);
        const double right = std::min(time[i + 1], stop);
        if (right <= left)
            continue;
        const double i_left  = interpolate(time, current, i, left);
        const double i_right = interpolate(time, current, i, right);
        charge += 0.5 * (i_left + i_right) * (right - left);
    }
    return -vdd * charge / (stop - start);
}

}  // namespace lufrel
