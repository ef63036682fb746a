// ==============================================================================
// waves.hpp
// Waveform table and threshold crossings
// ==============================================================================
#pragma once

#include <cstddef>
#include <stdexcept>
#include <string>
#include <vector>

namespace window_margin {

class Failure : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale.
class Table {
 public:
  static Table read(const std::string& path);

  const std::vector<double>& time() const { return columns_.front(); }
  const std::vector<double>& column(const std::string& name) const;
  std::size_t rows() const { return columns_.front().size(); }

 private:
  std::vector<std::string> names_;
  std::vector<std::vector<double>> columns_;
};

struct Crossing {
  double time;
  bool rising;
};

struct Swing {
  double low;
  double high;
  double level(double fraction) const { return low + fraction * (high - low); }
};

// Extremes of a column from the first sample at or after start.
Swing swing(const std::vector<double>& time, const std::vector<double>& values, double start,
            const std::string& name);

// Linear-interpolated crossings of level, from start on.
std::vector<Crossing> crossings(const std::vector<double>& time, const std::vector<double>& values,
                                double level, double start);

double value_at(const std::vector<double>& time, const std::vector<double>& values, double when);

}  // namespace window_margin
