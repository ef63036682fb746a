// ==============================================================================
// thermal.cpp
// Block tables interpolated in temperature
// ==============================================================================
#include "lufrel/thermal.hpp"

#include <iterator>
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
    require_entries(cold_);
    require_entries(hot_);
    for (auto entry = cold_.scalars.begin(); entry != cold_.scalars.end();)
        entry = hot_.has(entry->first) ? std::next(entry) : cold_.scalars.erase(entry);
    for (auto entry = cold_.tables.begin(); entry != cold_.tables.end();)
        entry = hot_.tables.count(entry->first) != 0 && hot_.tables.at(entry->first).size() == entry->second.size()
                    ? std::next(entry)
                    : cold_.tables.erase(entry);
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
