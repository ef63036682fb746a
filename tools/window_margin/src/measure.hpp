// ==============================================================================
// measure.hpp
// Serializer window margins, edges, skew and symbol order
// ==============================================================================
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "waves.hpp"

namespace window_margin {

struct Figures {
  double margin_before_ui;
  double margin_after_ui;
  double tap_margin_before_ui[3];
  double tap_margin_after_ui[3];
  double edge_2080_ps;
  double tap_skew_ps;
  int order_errors;
  int symbols_checked;
  double launch_early_ps;
  double launch_late_ps;
};

extern const char* const tap_names[3];

// Everything from start (seconds) on. Throws Failure when a figure cannot be measured.
Figures measure(const Table& table, double start);

std::vector<std::pair<std::string, double>> figure_lines(const Figures& figures);

}  // namespace window_margin
