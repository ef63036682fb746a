// ==============================================================================
// thermal.cpp
// Block tables interpolated in temperature
// ==============================================================================
#include "lufrel/thermal.hpp"

#include <stdexcept>
#include <string>

namespace lufrel {

ThermalTables::ThermalTables(const BlockTable& first, const BlockTable& second)
    : cold_(first.number("temp") <= second.number("temp") ? first : second),
      hot_(first.number("temp") <= second.number("temp") ? second : first) {
    const std::string pair = cold_.path + " and " + hot_.path;
    if (cold_.corner != hot_.corner)
        throw std::runtime_error(pair + " hold different corners");
    if (!(hot_temp() > cold_temp()))
        throw std::runtime_error(pair + " are both at " + std::to_string(cold_temp()) + " C");
    if (cold_.scalars.size() != hot_.scalars.size() || cold_.tables.size() != hot_.tables.size())
        throw std::runtime_error(pair + " hold different entries");
    for (const auto& [name, value] : cold_.scalars)
        if (!hot_.has(name))
            throw std::runtime_error(hot_.path + ": entry " + name + " is missing");
    for (const auto& [name, rows] : cold_.tables)
        if (hot_.table(name).size() != rows.size())
            throw std::runtime_error(pair + " give table " + name + " different lengths");
}

BlockTable ThermalTables::at(double temp) const {
    if (!(temp >= cold_temp() && temp <= hot_temp()))
        throw std::out_of_range("temperature " + std::to_string(temp) + " C lies outside " +
                                std::to_string(cold_temp()) + " to " + std::to_string(hot_temp()) + " C");
    const double weight = (temp - cold_temp()) / (hot_temp() - cold_temp());
    auto between        = [weight](double cold, double hot) { return cold + weight * (hot - cold); };

    BlockTable table = cold_;
    table.path       = cold_.path + " to " + hot_.path + " at " + std::to_string(temp) + " C";
    for (auto& [name, value] : table.scalars)
        value = between(value, hot_.number(name));
    table.scalars["temp"] = temp;
    for (auto& [name, rows] : table.tables) {
        const auto& hot = hot_.table(name);
        for (std::size_t row = 0; row < rows.size(); ++row)
            rows[row] = between(rows[row], hot[row]);
    }
    return table;
}

}  // namespace lufrel
