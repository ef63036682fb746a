// ==============================================================================
// measure.cpp
// Serializer window margins, edges, crossings, skew and order
// ==============================================================================
#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <map>

namespace window_margin {

const char* const tap_names[3] = {"pre", "main", "post"};
const char* const output_names[12] = {"m_pre", "m_preb", "m_main", "m_mainb", "m_post", "m_postb",
                                      "l_pre", "l_preb", "l_main", "l_mainb", "l_post", "l_postb"};

namespace {

const char* const planes[2] = {"m", "l"};
const char* const clocks[4] = {"ck0", "ck90", "ck180", "ck270"};

struct Window {
  double start;
  double end;
  int index;  // j of ck(90j)
};

std::vector<double> rising_times(const std::vector<Crossing>& found) {
  std::vector<double> times;
  for (const auto& crossing : found) {
    if (crossing.rising) times.push_back(crossing.time);
  }
  return times;
}

// Window j is open while ck(90j) is high and ck(90(j+1)) is low. Windows cut by
// the start or the end of the record are dropped.
std::vector<Window> find_windows(const Table& table, double start) {
  const auto& time = table.time();
  std::vector<Window> windows;
  for (int index = 0; index < 4; ++index) {
    const std::string open_name = clocks[index];
    const std::string close_name = clocks[(index + 1) % 4];
    const auto& open = table.column(open_name);
    const auto& close = table.column(close_name);
    const double open_level = swing(time, open, start, open_name).level(0.5);
    const double close_level = swing(time, close, start, close_name).level(0.5);

    std::vector<double> events;
    for (const auto& crossing : crossings(time, open, open_level, start)) events.push_back(crossing.time);
    for (const auto& crossing : crossings(time, close, close_level, start)) events.push_back(crossing.time);
    std::sort(events.begin(), events.end());

    bool inside = false;
    double opened = 0;
    for (std::size_t event = 0; event + 1 < events.size(); ++event) {
      const double middle = 0.5 * (events[event] + events[event + 1]);
      const bool open_now = value_at(time, open, middle) > open_level && value_at(time, close, middle) < close_level;
      if (open_now && !inside) {
        inside = true;
        opened = events[event];
      } else if (!open_now && inside) {
        inside = false;
        windows.push_back({opened, events[event], index});
      }
    }
  }
  std::sort(windows.begin(), windows.end(), [](const Window& a, const Window& b) { return a.start < b.start; });
  if (windows.size() < 4) throw Failure("fewer than four complete clock windows after the start time");
  return windows;
}

double clock_period(const std::vector<double>& rises, const std::string& name) {
  if (rises.size() < 2) throw Failure("column " + name + " has fewer than two rising edges");
  return (rises.back() - rises.front()) / static_cast<double>(rises.size() - 1);
}

// Most recent entry of a sorted list at or before when, or -1.
long last_at_or_before(const std::vector<double>& sorted, double when) {
  const auto upper = std::upper_bound(sorted.begin(), sorted.end(), when);
  return static_cast<long>(upper - sorted.begin()) - 1;
}

struct Output {
  std::string name;
  int plane;
  int tap;
  bool complement;
};

}  // namespace

Figures measure(const Table& table, double start) {
  const auto& time = table.time();
  if (start >= time.back()) throw Failure("the start time lies after the end of the record");

  Figures figures{};
  const std::vector<Window> windows = find_windows(table, start);

  const auto& ck0 = table.column("ck0");
  const double ui = clock_period(rising_times(crossings(time, ck0, swing(time, ck0, start, "ck0").level(0.5), start)),
                                 "ck0") / 4.0;

  // Window margins of every mux4 input
  figures.margin_before_ui = figures.margin_after_ui = INFINITY;
  for (int tap = 0; tap < 3; ++tap) figures.tap_margin_before_ui[tap] = figures.tap_margin_after_ui[tap] = INFINITY;
  for (int index = 0; index < 4; ++index) {
    figures.window_margin_before_ui[index] = figures.window_margin_after_ui[index] = INFINITY;
  }
  for (int plane = 0; plane < 2; ++plane) {
    for (int tap = 0; tap < 3; ++tap) {
      for (int input = 0; input < 4; ++input) {
        const std::string name = std::string(planes[plane]) + "_" + tap_names[tap] + "_d" + std::to_string(input);
        const auto& data = table.column(name);
        std::vector<double> changes;
        for (const auto& crossing : crossings(time, data, swing(time, data, start, name).level(0.5), start)) {
          changes.push_back(crossing.time);
        }
        for (const auto& window : windows) {
          if (window.index != input) continue;
          const long before = last_at_or_before(changes, window.end);
          if (before >= 0) {
            const double margin = (window.start - changes[static_cast<std::size_t>(before)]) / ui;
            figures.tap_margin_before_ui[tap] = std::min(figures.tap_margin_before_ui[tap], margin);
            figures.window_margin_before_ui[input] = std::min(figures.window_margin_before_ui[input], margin);
          }
          const auto after = std::upper_bound(changes.begin(), changes.end(), window.start);
          if (after != changes.end()) {
            const double margin = (*after - window.end) / ui;
            figures.tap_margin_after_ui[tap] = std::min(figures.tap_margin_after_ui[tap], margin);
            figures.window_margin_after_ui[input] = std::min(figures.window_margin_after_ui[input], margin);
          }
        }
      }
    }
  }
  for (int tap = 0; tap < 3; ++tap) {
    if (!std::isfinite(figures.tap_margin_before_ui[tap]) || !std::isfinite(figures.tap_margin_after_ui[tap])) {
      throw Failure(std::string("no data change near a window of the ") + tap_names[tap] + " muxes");
    }
    figures.margin_before_ui = std::min(figures.margin_before_ui, figures.tap_margin_before_ui[tap]);
    figures.margin_after_ui = std::min(figures.margin_after_ui, figures.tap_margin_after_ui[tap]);
  }

  // Words taken at each ckh rise and the symbols they carry
  const auto& ckh = table.column("ckh");
  const double ckh_level = swing(time, ckh, time.front(), "ckh").level(0.5);
  const std::vector<double> ckh_rises = rising_times(crossings(time, ckh, ckh_level, time.front()));
  const double ckh_period = clock_period(ckh_rises, "ckh");
  std::map<long, int> symbols[2];
  double earliest_launch = INFINITY;
  double latest_launch = -INFINITY;
  for (int plane = 0; plane < 2; ++plane) {
    for (int lane = 0; lane < 4; ++lane) {
      for (int half = 0; half < 2; ++half) {
        const std::string name = std::string("d") + planes[plane] + std::to_string(lane) + "_" + std::to_string(half);
        const auto& line = table.column(name);
        const double level = swing(time, line, time.front(), name).level(0.5);
        for (std::size_t cycle = 0; cycle < ckh_rises.size(); ++cycle) {
          const long symbol = 8 * static_cast<long>(cycle) + lane + 4 * half;
          symbols[plane][symbol] = value_at(time, line, ckh_rises[cycle]) > level ? 1 : 0;
        }
        for (const auto& crossing : crossings(time, line, level, ckh_rises.front())) {
          const long rise = last_at_or_before(ckh_rises, crossing.time);
          const double launch = crossing.time - ckh_rises[static_cast<std::size_t>(rise)];
          earliest_launch = std::min(earliest_launch, launch);
          latest_launch = std::max(latest_launch, launch);
        }
      }
    }
  }
  if (!std::isfinite(earliest_launch)) throw Failure("no data line switches after the first ckh rise");
  figures.launch_early_ps = earliest_launch * 1e12;
  figures.launch_late_ps = latest_launch * 1e12;

  // The word taken at a ckh rise starts in the pre window 0 that opens within
  // half a ckh period after that rise. Windows are numbered by symbol.
  std::vector<double> first_windows;
  for (const auto& window : windows) {
    if (window.index == 0) first_windows.push_back(window.start);
  }
  std::vector<long> window_symbols;
  for (const auto& window : windows) {
    long symbol = -1;
    const long first = last_at_or_before(first_windows, window.start);
    if (first >= 0) {
      const double opened = first_windows[static_cast<std::size_t>(first)];
      const long rise = last_at_or_before(ckh_rises, opened - 1e-15);
      if (rise >= 0) {
        const double delay = opened - ckh_rises[static_cast<std::size_t>(rise)];
        symbol = 8 * rise + (delay <= ckh_period / 2 ? 0 : 4) + window.index;
      }
    }
    window_symbols.push_back(symbol);
  }

  std::vector<Output> outputs;
  for (int plane = 0; plane < 2; ++plane) {
    for (int tap = 0; tap < 3; ++tap) {
      const std::string name = std::string(planes[plane]) + "_" + tap_names[tap];
      outputs.push_back({name, plane, tap, false});
      outputs.push_back({name + "b", plane, tap, true});
    }
  }
  auto expected = [&](const Output& output, std::size_t window) {
    if (window_symbols[window] < 0) return -1;
    const auto& stream = symbols[output.plane];
    const auto found = stream.find(window_symbols[window] - output.tap);
    if (found == stream.end()) return -1;
    return output.complement ? 1 - found->second : found->second;
  };

  // Ideal grid: rises of the bench's ck0 before any buffer, one UI a window
  const auto& grid_clock = table.column("ck0_source");
  const double grid_level = swing(time, grid_clock, time.front(), "ck0_source").level(0.5);
  const std::vector<double> grid_rises = rising_times(crossings(time, grid_clock, grid_level, time.front()));
  if (grid_rises.size() < 2) throw Failure("column ck0_source has fewer than two rising edges");
  auto ideal_open = [&](const Window& window) {
    double best = -INFINITY;
    for (const double rise : grid_rises) {
      const double candidate = rise + window.index * ui;
      if (candidate <= window.start && candidate > best) best = candidate;
    }
    if (!std::isfinite(best)) throw Failure("a window opens before the first ck0_source rise");
    return best;
  };

  // Output crossing caused by each window, against the ideal grid, every
  // window, polarity and direction kept apart
  std::vector<std::vector<double>> crossing_of(outputs.size(), std::vector<double>(windows.size(), NAN));
  std::vector<double> bucket[4][2][2];
  std::vector<std::vector<double>> output_bucket(outputs.size() * 8);
  std::map<std::string, double> latest_delay;
  std::map<std::string, double> threshold;
  for (std::size_t which = 0; which < outputs.size(); ++which) {
    const auto& output = outputs[which];
    const auto& values = table.column(output.name);
    const Swing range = swing(time, values, start, output.name);
    threshold[output.name] = range.level(0.5);
    const auto found = crossings(time, values, range.level(0.5), start);

    latest_delay[output.name] = 0;
    for (std::size_t window = 1; window < windows.size(); ++window) {
      const int now = expected(output, window);
      const int before = expected(output, window - 1);
      if (now < 0 || before < 0 || now == before) continue;
      const double opened = windows[window].start;
      const auto next = std::find_if(found.begin(), found.end(), [&](const Crossing& crossing) {
        return crossing.time > opened && crossing.rising == (now == 1);
      });
      if (next == found.end() || next->time > opened + 2 * ui) continue;
      const double offset = next->time - ideal_open(windows[window]);
      crossing_of[which][window] = next->time;
      bucket[windows[window].index][output.complement ? 1 : 0][now].push_back(offset);
      output_bucket[which * 8 + static_cast<std::size_t>(windows[window].index * 2 + now)].push_back(offset);
      latest_delay[output.name] = std::max(latest_delay[output.name], next->time - opened);
    }

    // 20 % and 80 % points on either side of every 50 % point
    const double low = range.level(0.2);
    const double high = range.level(0.8);
    for (const auto& crossing : found) {
      const auto upper = std::upper_bound(time.begin(), time.end(), crossing.time);
      std::size_t back = static_cast<std::size_t>(upper - time.begin()) - 1;
      std::size_t ahead = back + 1;
      const double first_level = crossing.rising ? low : high;
      const double last_level = crossing.rising ? high : low;
      while (back > 0 && (crossing.rising ? values[back] > first_level : values[back] < first_level)) --back;
      while (ahead + 1 < time.size() && (crossing.rising ? values[ahead] < last_level : values[ahead] > last_level)) ++ahead;
      if (back == 0 || ahead + 1 == time.size() || time[back] < start) continue;
      auto cross = [&](std::size_t left, double level) {
        const double fraction = (level - values[left]) / (values[left + 1] - values[left]);
        return time[left] + fraction * (time[left + 1] - time[left]);
      };
      double& slowest = figures.edge_ps[output.complement ? 1 : 0][crossing.rising ? 1 : 0];
      slowest = std::max(slowest, (cross(ahead - 1, last_level) - cross(back, first_level)) * 1e12);
    }
  }

  const char* const polarity_names[2] = {"q", "qb"};
  const char* const direction_names[2] = {"falling", "rising"};
  for (int polarity = 0; polarity < 2; ++polarity) {
    double both_earliest = INFINITY;
    double both_latest = -INFINITY;
    for (int direction = 0; direction < 2; ++direction) {
      if (!(figures.edge_ps[polarity][direction] > 0)) {
        throw Failure(std::string("no complete ") + direction_names[direction] + " " + polarity_names[polarity] +
                      " edge after the start time");
      }
      figures.edge_2080_ps = std::max(figures.edge_2080_ps, figures.edge_ps[polarity][direction]);
      double earliest = INFINITY;
      double latest = -INFINITY;
      for (int index = 0; index < 4; ++index) {
        const auto& offsets = bucket[index][polarity][direction];
        if (offsets.empty()) {
          throw Failure(std::string("no ") + direction_names[direction] + " " + polarity_names[polarity] +
                        " crossing in window " + std::to_string(index));
        }
        const auto [early, late] = std::minmax_element(offsets.begin(), offsets.end());
        figures.crossing_early_ps[index][polarity][direction] = *early * 1e12;
        figures.crossing_late_ps[index][polarity][direction] = *late * 1e12;
        earliest = std::min(earliest, *early);
        latest = std::max(latest, *late);
      }
      figures.crossing_spread_ps = std::max(figures.crossing_spread_ps, (latest - earliest) * 1e12);
      both_earliest = std::min(both_earliest, earliest);
      both_latest = std::max(both_latest, latest);
    }
    figures.crossing_both_edges_ps = std::max(figures.crossing_both_edges_ps, (both_latest - both_earliest) * 1e12);
  }

  // Mean crossing of each output by window and direction. A record too short
  // for one leaves it out, counted, for its reader to refuse.
  for (std::size_t which = 0; which < outputs.size(); ++which) {
    for (int index = 0; index < 4; ++index) {
      for (int direction = 0; direction < 2; ++direction) {
        const auto& offsets = output_bucket[which * 8 + static_cast<std::size_t>(index * 2 + direction)];
        double& mean = figures.output_crossing_ps[which][index][direction];
        if (offsets.empty()) {
          mean = NAN;
          ++figures.output_crossings_missing;
          continue;
        }
        double sum = 0;
        for (const double offset : offsets) sum += offset;
        mean = sum / static_cast<double>(offsets.size()) * 1e12;
      }
    }
  }

  // Skew in each window: between streams of one polarity switching the same
  // way, and between the true and complement outputs of one stream, which
  // follow the same edge of x
  for (std::size_t window = 0; window < windows.size(); ++window) {
    for (int polarity = 0; polarity < 2; ++polarity) {
      for (int direction = 0; direction < 2; ++direction) {
        double earliest = INFINITY;
        double latest = -INFINITY;
        for (std::size_t which = 0; which < outputs.size(); ++which) {
          const double when = crossing_of[which][window];
          if (std::isnan(when) || outputs[which].complement != (polarity == 1)) continue;
          if (expected(outputs[which], window) != direction) continue;
          earliest = std::min(earliest, when);
          latest = std::max(latest, when);
        }
        if (latest > earliest) figures.stream_skew_ps = std::max(figures.stream_skew_ps, (latest - earliest) * 1e12);
      }
    }
    for (std::size_t which = 0; which + 1 < outputs.size(); which += 2) {
      const double true_when = crossing_of[which][window];
      const double complement_when = crossing_of[which + 1][window];
      if (std::isnan(true_when) || std::isnan(complement_when)) continue;
      figures.complement_skew_ps = std::max(figures.complement_skew_ps, std::fabs(true_when - complement_when) * 1e12);
    }
  }
  figures.tap_skew_ps = std::max(figures.stream_skew_ps, figures.complement_skew_ps);

  // Symbol order, read half a UI after the latest output crossing
  for (std::size_t window = 0; window < windows.size(); ++window) {
    for (const auto& output : outputs) {
      const int wanted = expected(output, window);
      if (wanted < 0) continue;
      const double when = windows[window].start + latest_delay[output.name] + 0.5 * ui;
      if (when > time.back()) continue;
      const int seen = value_at(time, table.column(output.name), when) > threshold[output.name] ? 1 : 0;
      if (seen != wanted) ++figures.order_errors;
      ++figures.symbols_checked;
    }
  }
  if (figures.symbols_checked == 0) throw Failure("no output symbol could be checked");
  return figures;
}

std::vector<std::pair<std::string, double>> figure_lines(const Figures& figures) {
  std::vector<std::pair<std::string, double>> lines = {
      {"margin_before_ui", figures.margin_before_ui},
      {"margin_after_ui", figures.margin_after_ui},
  };
  for (int tap = 0; tap < 3; ++tap) {
    lines.push_back({std::string("margin_before_") + tap_names[tap] + "_ui", figures.tap_margin_before_ui[tap]});
    lines.push_back({std::string("margin_after_") + tap_names[tap] + "_ui", figures.tap_margin_after_ui[tap]});
  }
  for (int index = 0; index < 4; ++index) {
    const std::string window = "w" + std::to_string(index);
    lines.push_back({"margin_before_" + window + "_ui", figures.window_margin_before_ui[index]});
    lines.push_back({"margin_after_" + window + "_ui", figures.window_margin_after_ui[index]});
  }

  const char* const polarity_names[2] = {"q", "qb"};
  const char* const direction_names[2] = {"fall", "rise"};
  lines.push_back({"edge_2080_ps", figures.edge_2080_ps});
  for (int polarity = 0; polarity < 2; ++polarity) {
    for (int direction = 1; direction >= 0; --direction) {
      lines.push_back({std::string("edge_") + polarity_names[polarity] + "_" + direction_names[direction] + "_ps",
                       figures.edge_ps[polarity][direction]});
    }
  }
  for (int index = 0; index < 4; ++index) {
    for (int polarity = 0; polarity < 2; ++polarity) {
      for (int direction = 1; direction >= 0; --direction) {
        const std::string name = "crossing_w" + std::to_string(index) + "_" + polarity_names[polarity] + "_" +
                                 direction_names[direction];
        lines.push_back({name + "_early_ps", figures.crossing_early_ps[index][polarity][direction]});
        lines.push_back({name + "_late_ps", figures.crossing_late_ps[index][polarity][direction]});
      }
    }
  }
  for (int which = 0; which < 12; ++which) {
    for (int index = 0; index < 4; ++index) {
      for (int direction = 1; direction >= 0; --direction) {
        if (std::isnan(figures.output_crossing_ps[which][index][direction])) continue;
        lines.push_back({std::string("crossing_") + output_names[which] + "_w" + std::to_string(index) + "_" +
                             direction_names[direction] + "_ps",
                         figures.output_crossing_ps[which][index][direction]});
      }
    }
  }
  lines.push_back({"crossing_cells_missing", figures.output_crossings_missing});
  lines.push_back({"crossing_spread_ps", figures.crossing_spread_ps});
  lines.push_back({"crossing_both_edges_ps", figures.crossing_both_edges_ps});
  lines.push_back({"stream_skew_ps", figures.stream_skew_ps});
  lines.push_back({"complement_skew_ps", figures.complement_skew_ps});
  lines.push_back({"tap_skew_ps", figures.tap_skew_ps});
  lines.push_back({"order_errors", figures.order_errors});
  lines.push_back({"symbols_checked", figures.symbols_checked});
  lines.push_back({"launch_early_ps", figures.launch_early_ps});
  lines.push_back({"launch_late_ps", figures.launch_late_ps});
  return lines;
}

}  // namespace window_margin
