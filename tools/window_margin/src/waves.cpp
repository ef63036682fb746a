// ==============================================================================
// waves.cpp
// Waveform table and threshold crossings
// ==============================================================================
#include "waves.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace window_margin {

namespace {

std::vector<std::string> split(const std::string& line) {
  std::istringstream stream(line);
  std::vector<std::string> fields;
  std::string field;
  while (stream >> field) fields.push_back(field);
  return fields;
}

double parse_number(const std::string& text, const std::string& path, std::size_t line,
                    const std::string& name) {
  errno = 0;
  char* end = nullptr;
  const double value = std::strtod(text.c_str(), &end);
  if (end == text.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value)) {
    throw Failure(path + " line " + std::to_string(line) + ": column " + name + " holds '" + text +
                  "', not a number");
  }
  return value;
}

}  // namespace

Table Table::read(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw Failure("cannot open " + path);

  Table table;
  std::string line;
  std::size_t number = 0;
  while (table.names_.empty() && std::getline(file, line)) {
    ++number;
    table.names_ = split(line);
  }
  if (table.names_.empty()) throw Failure(path + " is empty");
  if (table.names_.front() != "time") {
    throw Failure(path + " does not start with a time column (wrdata needs wr_vecnames and wr_singlescale)");
  }
  table.columns_.resize(table.names_.size());

  while (std::getline(file, line)) {
    ++number;
    const auto fields = split(line);
    if (fields.empty()) continue;
    if (fields.size() != table.names_.size()) {
      throw Failure(path + " line " + std::to_string(number) + " has " + std::to_string(fields.size()) +
                    " fields, the header names " + std::to_string(table.names_.size()));
    }
    for (std::size_t index = 0; index < fields.size(); ++index) {
      table.columns_[index].push_back(parse_number(fields[index], path, number, table.names_[index]));
    }
    const auto& time = table.columns_.front();
    if (time.size() > 1 && time[time.size() - 1] < time[time.size() - 2]) {
      throw Failure(path + " line " + std::to_string(number) + ": time runs backwards");
    }
  }
  if (table.columns_.front().size() < 2) throw Failure(path + " holds fewer than two time points");
  return table;
}

const std::vector<double>& Table::column(const std::string& name) const {
  const auto found = std::find(names_.begin(), names_.end(), name);
  if (found == names_.end()) throw Failure("column " + name + " is missing");
  return columns_[static_cast<std::size_t>(found - names_.begin())];
}

Swing swing(const std::vector<double>& time, const std::vector<double>& values, double start,
            const std::string& name) {
  Swing result{INFINITY, -INFINITY};
  for (std::size_t index = 0; index < time.size(); ++index) {
    if (time[index] < start) continue;
    result.low = std::min(result.low, values[index]);
    result.high = std::max(result.high, values[index]);
  }
  if (!(result.high - result.low > 1e-3)) throw Failure("column " + name + " never switches after the start time");
  return result;
}

std::vector<Crossing> crossings(const std::vector<double>& time, const std::vector<double>& values,
                                double level, double start) {
  std::vector<Crossing> found;
  for (std::size_t index = 1; index < time.size(); ++index) {
    if (time[index] < start) continue;
    const double before = values[index - 1] - level;
    const double after = values[index] - level;
    const bool rising = before < 0 && after >= 0;
    const bool falling = before >= 0 && after < 0;
    if (!rising && !falling) continue;
    const double fraction = before / (before - after);
    const double when = time[index - 1] + fraction * (time[index] - time[index - 1]);
    if (when >= start) found.push_back({when, rising});
  }
  return found;
}

double value_at(const std::vector<double>& time, const std::vector<double>& values, double when) {
  if (when <= time.front()) return values.front();
  if (when >= time.back()) return values.back();
  const auto upper = std::upper_bound(time.begin(), time.end(), when);
  const std::size_t index = static_cast<std::size_t>(upper - time.begin());
  const double span = time[index] - time[index - 1];
  if (span <= 0) return values[index];
  const double fraction = (when - time[index - 1]) / span;
  return values[index - 1] + fraction * (values[index] - values[index - 1]);
}

}  // namespace window_margin
