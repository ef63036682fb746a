// ==============================================================================
// measure.hpp
// Serializer window margins, edges, crossings, skew and order
// ==============================================================================
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "waves.hpp"

namespace window_margin {

// Polarity 0 is q, 1 is qb. Direction 0 is falling, 1 is rising.
struct Figures {
  double margin_before_ui;
  double margin_after_ui;
  double tap_margin_before_ui[3];
  double tap_margin_after_ui[3];
  double window_margin_before_ui[4];
  double window_margin_after_ui[4];
  double edge_2080_ps;
  double edge_ps[2][2];
  double crossing_early_ps[4][2][2];
  double crossing_late_ps[4][2][2];
  double output_crossing_ps[12][4][2];  // mean of each output, in output_names order, NaN if none
  int output_crossings_missing;
  double crossing_spread_ps;      // each polarity and direction apart
  double crossing_both_edges_ps;  // rising and falling of one polarity together
  double stream_skew_ps;
  double complement_skew_ps;
  double tap_skew_ps;
  int order_errors;
  int symbols_checked;
  double launch_early_ps;
  double launch_late_ps;
};

extern const char* const tap_names[3];
extern const char* const output_names[12];

// Everything from start (seconds) on. Output crossings are taken against the
// ideal grid of the column ck0_source, the bench's own ck0 before any buffer.
// Throws Failure when a figure cannot be measured.
Figures measure(const Table& table, double start);

std::vector<std::pair<std::string, double>> figure_lines(const Figures& figures);

}  // namespace window_margin
