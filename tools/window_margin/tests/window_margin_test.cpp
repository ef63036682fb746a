// ==============================================================================
// window_margin_test.cpp
// Known-answer and failure tests of window-margin
// ==============================================================================
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace {

// ------------------------------------------------------------------------------
// Synthetic serializer waveforms
// ------------------------------------------------------------------------------

constexpr double ps = 1e-12;
constexpr double supply = 0.7;
constexpr double ui = 1e12 / 12e9 * ps;        // 83.33 ps
constexpr double half_period = 8 * ui;         // ckh
constexpr double first_rise = 100 * ps;        // ckh
constexpr double ck0_after = 220 * ps;
constexpr double step = 1 * ps;
constexpr double record = 5000 * ps;
constexpr int groups = 14;

const char* const planes[2] = {"m", "l"};
const char* const taps[3] = {"pre", "main", "post"};

struct Event {
  double time;  // 50 % point
  double level;
  double ramp = 0;  // 0-100 %, the signal's own when zero
};

// Piecewise-linear signal from level changes with a given 0-100 % ramp.
std::vector<double> render(double initial, std::vector<Event> events, double signal_ramp) {
  std::sort(events.begin(), events.end(), [](const Event& a, const Event& b) { return a.time < b.time; });
  std::vector<double> values;
  for (double time = 0; time <= record + step / 2; time += step) {
    double value = initial;
    for (const auto& event : events) {
      const double ramp = event.ramp > 0 ? event.ramp : signal_ramp;
      const double begin = event.time - ramp / 2;
      if (time <= begin) break;
      const double fraction = std::min(1.0, (time - begin) / ramp);
      value = value + fraction * (event.level - value);
      if (fraction < 1.0) break;
    }
    values.push_back(value);
  }
  return values;
}

std::vector<Event> square(double rise, double period) {
  std::vector<Event> events;
  while (rise > 0) rise -= period;
  for (double time = rise; time < record + period; time += period) {
    events.push_back({time, supply});
    events.push_back({time + period / 2, 0});
  }
  std::vector<Event> kept;
  for (const auto& event : events) {
    if (event.time > -period) kept.push_back(event);
  }
  return kept;
}

// Seed whose bits give every output a crossing each way in every window
constexpr unsigned every_crossing = 1;

struct Options {
  std::map<std::string, double> input_shift;   // in UI, later change
  std::map<std::string, double> output_delay;  // in seconds, added
  std::map<std::string, double> output_ramp;   // 0-100 % ramp in seconds
  std::map<std::string, double> rise_ramp;     // same, rising edges only
  double window_rise_delay[4] = {0, 0, 0, 0};  // added to rising outputs
  double window_fall_delay[4] = {0, 0, 0, 0};  // added to falling outputs
  std::string flipped_output;                  // one window shows the wrong bit
  double margin_before = 1.2;                  // UI
  unsigned seed = 12345;                       // data bits
};

struct Columns {
  std::vector<std::string> names;
  std::vector<std::vector<double>> values;
  void add(const std::string& name, std::vector<double> column) {
    names.push_back(name);
    values.push_back(std::move(column));
  }
};

Columns synthesize(const Options& options) {
  Columns columns;
  std::vector<double> time;
  for (double when = 0; when <= record + step / 2; when += step) time.push_back(when);
  columns.add("time", time);

  const double clock_ramp = 10 * ps;
  const double data_ramp = 10 * ps;
  const double quarter = 4 * ui;
  const double source_lead = 20 * ps;
  columns.add("ckh", render(0, square(first_rise, half_period), clock_ramp));
  const char* clocks[4] = {"ck0", "ck90", "ck180", "ck270"};
  for (int phase = 0; phase < 4; ++phase) {
    const double rise = first_rise + ck0_after + phase * ui;
    const double previous_fall = rise - quarter / 2;
    const double initial = previous_fall > 0 ? supply : 0;
    auto events = square(rise, quarter);
    std::vector<Event> kept;
    for (const auto& event : events) {
      if (event.time > 0) kept.push_back(event);
    }
    columns.add(clocks[phase], render(initial, kept, clock_ramp));
    if (phase == 0) {
      for (auto& event : kept) event.time -= source_lead;
      columns.add("ck0_source", render(initial, kept, clock_ramp));
    }
  }

  // Words: word c is launched after ckh rise c and taken at rise c + 1.
  unsigned state = options.seed;
  auto next_bit = [&state]() {
    state = state * 1103515245u + 12345u;
    return static_cast<int>((state >> 16) & 1u);
  };
  const int cycles = static_cast<int>(record / half_period) + 2;
  std::map<std::string, std::vector<int>> words;  // index c + 1
  std::map<long, int> symbol_bit[2];
  for (int plane = 0; plane < 2; ++plane) {
    for (int lane = 0; lane < 4; ++lane) {
      for (int half = 0; half < 2; ++half) {
        const std::string name = std::string("d") + planes[plane] + std::to_string(lane) + "_" + std::to_string(half);
        std::vector<int> bits;
        for (int cycle = -1; cycle < cycles; ++cycle) bits.push_back(next_bit());
        std::vector<Event> events;
        for (int cycle = 0; cycle < cycles; ++cycle) {
          const double launch = cycle % 2 ? 500 * ps : 50 * ps;
          events.push_back({first_rise + cycle * half_period + launch, bits[cycle + 1] ? supply : 0});
        }
        columns.add(name, render(bits[0] ? supply : 0, events, data_ramp));
        for (int rise = 0; rise < cycles; ++rise) symbol_bit[plane][8L * rise + lane + 4 * half] = bits[rise];
      }
    }
  }
  auto bit_of = [&](int plane, long symbol) {
    const auto found = symbol_bit[plane].find(symbol);
    return found == symbol_bit[plane].end() ? 0 : found->second;
  };

  // Group g opens its windows at ck0 rise g and carries symbols 4g to 4g + 3.
  for (int plane = 0; plane < 2; ++plane) {
    for (int tap = 0; tap < 3; ++tap) {
      for (int input = 0; input < 4; ++input) {
        const std::string name = std::string(planes[plane]) + "_" + taps[tap] + "_d" + std::to_string(input);
        const double shift = options.input_shift.count(name) ? options.input_shift.at(name) : 0;
        std::vector<Event> events;
        for (int group = -1; group < groups; ++group) {
          const double opens = first_rise + ck0_after + group * quarter + input * ui;
          const long symbol = 4L * group + input - tap;
          events.push_back({opens - (options.margin_before - shift) * ui, bit_of(plane, symbol) ? supply : 0});
        }
        columns.add(name, render(0, events, data_ramp));
      }
      for (int complement = 0; complement < 2; ++complement) {
        const std::string name = std::string(planes[plane]) + "_" + taps[tap] + (complement ? "b" : "");
        const double delay = 40 * ps + (options.output_delay.count(name) ? options.output_delay.at(name) : 0);
        const double ramp = options.output_ramp.count(name) ? options.output_ramp.at(name) : 30 * ps;
        const double rise_ramp = options.rise_ramp.count(name) ? options.rise_ramp.at(name) : ramp;
        std::vector<Event> events;
        int last = -1;
        for (int group = -1; group < groups; ++group) {
          for (int window = 0; window < 4; ++window) {
            const double opens = first_rise + ck0_after + group * quarter + window * ui;
            const long symbol = 4L * group + window - tap;
            int bit = bit_of(plane, symbol);
            if (name == options.flipped_output && group == 8 && window == 2) bit = 1 - bit;
            if (complement) bit = 1 - bit;
            const double extra = bit ? options.window_rise_delay[window] : options.window_fall_delay[window];
            if (bit != last) events.push_back({opens + delay + extra, bit ? supply : 0, bit ? rise_ramp : ramp});
            last = bit;
          }
        }
        columns.add(name, render(0, events, ramp));
      }
    }
  }
  return columns;
}

void write(const Columns& columns, const std::string& path, const std::string& dropped = "") {
  std::ofstream file(path);
  for (std::size_t index = 0; index < columns.names.size(); ++index) {
    if (columns.names[index] != dropped) file << " " << columns.names[index];
  }
  file << "\n";
  file.precision(9);
  for (std::size_t row = 0; row < columns.values.front().size(); ++row) {
    for (std::size_t index = 0; index < columns.names.size(); ++index) {
      if (columns.names[index] != dropped) file << " " << std::scientific << columns.values[index][row];
    }
    file << "\n";
  }
}

// ------------------------------------------------------------------------------
// Running the tool
// ------------------------------------------------------------------------------

struct Result {
  int status;
  std::map<std::string, double> figures;
  std::string messages;
};

Result run(const std::string& tool, const std::string& waves, const std::string& scratch,
           const std::string& start = "1.0e-9") {
  const std::string out = scratch + "/stdout.txt";
  const std::string err = scratch + "/stderr.txt";
  const std::string command =
      "\"" + tool + "\" --start " + start + " \"" + waves + "\" > \"" + out + "\" 2> \"" + err + "\"";
  const int status = std::system(command.c_str());
  Result result{status, {}, {}};
  std::ifstream lines(out);
  std::string name, equals;
  double value;
  while (lines >> name >> equals >> value) result.figures[name] = value;
  std::ifstream messages(err);
  std::stringstream text;
  text << messages.rdbuf();
  result.messages = text.str();
  return result;
}

int failures = 0;

const char* const outputs[12] = {"m_pre", "m_preb", "m_main", "m_mainb", "m_post", "m_postb",
                                 "l_pre", "l_preb", "l_main", "l_mainb", "l_post", "l_postb"};

std::string output_line(int which, int window, bool rising) {
  return std::string("crossing_") + outputs[which] + "_w" + std::to_string(window) + (rising ? "_rise_ps" : "_fall_ps");
}

void expect_near(const Result& result, const std::string& name, double wanted, double tolerance) {
  const auto found = result.figures.find(name);
  if (found == result.figures.end()) {
    std::cerr << "missing figure " << name << "\n";
    ++failures;
  } else if (std::fabs(found->second - wanted) > tolerance) {
    std::cerr << name << " = " << found->second << ", wanted " << wanted << " +- " << tolerance << "\n";
    ++failures;
  }
}

void expect_failure(const Result& result, const std::string& phrase) {
  if (result.status == 0) {
    std::cerr << "the tool passed a bad input\n";
    ++failures;
  }
  if (result.messages.find(phrase) == std::string::npos) {
    std::cerr << "message '" << result.messages << "' lacks '" << phrase << "'\n";
    ++failures;
  }
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 5) {
    std::cerr << "usage: window_margin_test TOOL SCRATCH CASES TEST\n";
    return 2;
  }
  const std::string tool = argv[1];
  const std::string scratch = std::string(argv[2]) + "/" + argv[4];
  const std::string cases = argv[3];
  const std::string test = argv[4];
  std::filesystem::create_directories(scratch);
  const std::string waves = scratch + "/waves.txt";

  if (test == "known_answer") {
    Options options;
    options.seed = every_crossing;
    write(synthesize(options), waves);
    const Result result = run(tool, waves, scratch);
    if (result.status != 0) std::cerr << result.messages, ++failures;
    expect_near(result, "margin_before_ui", 1.2, 0.01);
    expect_near(result, "margin_after_ui", 1.8, 0.01);
    for (const char* tap : taps) {
      expect_near(result, std::string("margin_before_") + tap + "_ui", 1.2, 0.01);
      expect_near(result, std::string("margin_after_") + tap + "_ui", 1.8, 0.01);
    }
    expect_near(result, "edge_2080_ps", 18.0, 0.3);
    for (const char* edge : {"q_rise", "q_fall", "qb_rise", "qb_fall"}) {
      expect_near(result, std::string("edge_") + edge + "_ps", 18.0, 0.3);
      for (int window = 0; window < 4; ++window) {
        const std::string name = "crossing_w" + std::to_string(window) + "_" + edge;
        expect_near(result, name + "_early_ps", 60.0, 0.2);
        expect_near(result, name + "_late_ps", 60.0, 0.2);
      }
    }
    for (int window = 0; window < 4; ++window) {
      expect_near(result, "margin_before_w" + std::to_string(window) + "_ui", 1.2, 0.01);
      expect_near(result, "margin_after_w" + std::to_string(window) + "_ui", 1.8, 0.01);
    }
    expect_near(result, "crossing_spread_ps", 0.0, 0.2);
    expect_near(result, "crossing_both_edges_ps", 0.0, 0.2);
    for (int which = 0; which < 12; ++which) {
      for (int window = 0; window < 4; ++window) {
        expect_near(result, output_line(which, window, true), 60.0, 0.2);
        expect_near(result, output_line(which, window, false), 60.0, 0.2);
      }
    }
    expect_near(result, "crossing_cells_missing", 0, 0);
    expect_near(result, "tap_skew_ps", 0.0, 0.1);
    expect_near(result, "order_errors", 0, 0);
    expect_near(result, "launch_early_ps", 50.0, 0.5);
    expect_near(result, "launch_late_ps", 500.0, 0.5);
    const auto checked = result.figures.find("symbols_checked");
    if (checked == result.figures.end() || checked->second < 300) std::cerr << "too few symbols checked\n", ++failures;

  } else if (test == "worst_pre_first" || test == "worst_post_first") {
    // One pre input closes late and one post input opens early, then the reverse.
    const bool pre_first = test == "worst_pre_first";
    Options options;
    options.input_shift["m_pre_d0"] = pre_first ? 0.4 : -0.4;
    options.input_shift["l_post_d3"] = pre_first ? -0.4 : 0.4;
    options.output_ramp["m_main"] = pre_first ? 40 * ps : 30 * ps;
    options.output_ramp["l_postb"] = pre_first ? 30 * ps : 40 * ps;
    write(synthesize(options), waves);
    const Result result = run(tool, waves, scratch);
    if (result.status != 0) std::cerr << result.messages, ++failures;
    expect_near(result, "margin_before_ui", 0.8, 0.01);
    expect_near(result, "margin_after_ui", 1.4, 0.01);
    expect_near(result, "margin_before_pre_ui", pre_first ? 0.8 : 1.2, 0.01);
    expect_near(result, "margin_after_pre_ui", pre_first ? 1.8 : 1.4, 0.01);
    expect_near(result, "margin_before_post_ui", pre_first ? 1.2 : 0.8, 0.01);
    expect_near(result, "margin_after_post_ui", pre_first ? 1.4 : 1.8, 0.01);
    expect_near(result, "margin_before_main_ui", 1.2, 0.01);
    expect_near(result, "edge_2080_ps", 24.0, 0.3);

  } else if (test == "late_rise_first" || test == "late_fall_first") {
    // Window 1 rises late and window 3 falls early, then the reverse.
    const bool rise_first = test == "late_rise_first";
    Options options;
    options.seed = every_crossing;
    options.window_rise_delay[rise_first ? 1 : 3] = rise_first ? 5 * ps : -3 * ps;
    options.window_fall_delay[rise_first ? 3 : 1] = rise_first ? -3 * ps : 5 * ps;
    options.rise_ramp["m_post"] = rise_first ? 40 * ps : 30 * ps;
    options.output_ramp["l_preb"] = rise_first ? 30 * ps : 36 * ps;
    options.rise_ramp["l_preb"] = 30 * ps;
    write(synthesize(options), waves);
    const Result result = run(tool, waves, scratch);
    if (result.status != 0) std::cerr << result.messages, ++failures;
    for (const char* polarity : {"q", "qb"}) {
      const std::string p = polarity;
      expect_near(result, "crossing_w1_" + p + "_rise_late_ps", rise_first ? 65.0 : 60.0, 0.2);
      expect_near(result, "crossing_w1_" + p + "_fall_late_ps", rise_first ? 60.0 : 65.0, 0.2);
      expect_near(result, "crossing_w3_" + p + "_rise_early_ps", rise_first ? 60.0 : 57.0, 0.2);
      expect_near(result, "crossing_w3_" + p + "_fall_early_ps", rise_first ? 57.0 : 60.0, 0.2);
      expect_near(result, "crossing_w0_" + p + "_rise_late_ps", 60.0, 0.2);
      expect_near(result, "crossing_w2_" + p + "_fall_early_ps", 60.0, 0.2);
    }
    for (int which = 0; which < 12; ++which) {
      expect_near(result, output_line(which, 1, true), rise_first ? 65.0 : 60.0, 0.2);
      expect_near(result, output_line(which, 1, false), rise_first ? 60.0 : 65.0, 0.2);
      expect_near(result, output_line(which, 3, true), rise_first ? 60.0 : 57.0, 0.2);
      expect_near(result, output_line(which, 3, false), rise_first ? 57.0 : 60.0, 0.2);
      expect_near(result, output_line(which, 0, true), 60.0, 0.2);
      expect_near(result, output_line(which, 2, false), 60.0, 0.2);
    }
    expect_near(result, "crossing_spread_ps", 5.0, 0.2);
    expect_near(result, "edge_q_rise_ps", rise_first ? 24.0 : 18.0, 0.3);
    expect_near(result, "edge_qb_fall_ps", rise_first ? 18.0 : 21.6, 0.3);
    expect_near(result, "edge_q_fall_ps", 18.0, 0.3);
    expect_near(result, "edge_qb_rise_ps", 18.0, 0.3);
    expect_near(result, "edge_2080_ps", rise_first ? 24.0 : 21.6, 0.3);
    expect_near(result, "crossing_both_edges_ps", 8.0, 0.2);
    expect_near(result, "stream_skew_ps", 0.0, 0.1);
    expect_near(result, "complement_skew_ps", 5.0, 0.1);
    expect_near(result, "tap_skew_ps", 5.0, 0.1);

  } else if (test == "missing_source_clock") {
    write(synthesize(Options{}), waves, "ck0_source");
    expect_failure(run(tool, waves, scratch), "column ck0_source is missing");

  } else if (test == "skew_and_order") {
    // qb of the main tap 3 ps late and one wrong post symbol
    Options options;
    options.output_delay["m_mainb"] = 3 * ps;
    options.flipped_output = "l_post";
    write(synthesize(options), waves);
    const Result result = run(tool, waves, scratch);
    if (result.status != 0) std::cerr << result.messages, ++failures;
    expect_near(result, "stream_skew_ps", 3.0, 0.1);
    expect_near(result, "complement_skew_ps", 3.0, 0.1);
    expect_near(result, "tap_skew_ps", 3.0, 0.1);
    expect_near(result, "order_errors", 1, 0);

  } else if (test == "stream_skew") {
    // Both outputs of the LSB pre-cursor stream 2.5 ps late
    Options options;
    options.output_delay["l_pre"] = 2.5 * ps;
    options.output_delay["l_preb"] = 2.5 * ps;
    write(synthesize(options), waves);
    const Result result = run(tool, waves, scratch);
    if (result.status != 0) std::cerr << result.messages, ++failures;
    expect_near(result, "stream_skew_ps", 2.5, 0.1);
    expect_near(result, "complement_skew_ps", 0.0, 0.1);
    expect_near(result, "tap_skew_ps", 2.5, 0.1);
    expect_near(result, "crossing_spread_ps", 2.5, 0.2);

  } else if (test == "output_crossings") {
    // Each output its own delay, and window 2 rising 4 ps late
    Options options;
    options.seed = every_crossing;
    const double delay_ps[12] = {1.0, 2.0, -1.0, 0.5, 3.0, -2.0, 0.0, 1.5, -0.5, 2.5, -1.5, 4.0};
    for (int which = 0; which < 12; ++which) options.output_delay[outputs[which]] = delay_ps[which] * ps;
    options.window_rise_delay[2] = 4 * ps;
    write(synthesize(options), waves);
    const Result result = run(tool, waves, scratch);
    if (result.status != 0) std::cerr << result.messages, ++failures;
    for (int which = 0; which < 12; ++which) {
      for (int window = 0; window < 4; ++window) {
        expect_near(result, output_line(which, window, true), 60.0 + delay_ps[which] + (window == 2 ? 4.0 : 0.0), 0.2);
        expect_near(result, output_line(which, window, false), 60.0 + delay_ps[which], 0.2);
      }
    }
    expect_near(result, "crossing_cells_missing", 0, 0);

  } else if (test == "short_record") {
    // A start near the end of the record leaves some outputs without a
    // crossing in some window, which are counted and not printed.
    Options options;
    options.seed = every_crossing;
    write(synthesize(options), waves);
    const Result result = run(tool, waves, scratch, "3.6e-9");
    if (result.status != 0) std::cerr << result.messages, ++failures;
    int printed = 0;
    for (int which = 0; which < 12; ++which) {
      for (int window = 0; window < 4; ++window) {
        printed += static_cast<int>(result.figures.count(output_line(which, window, true)));
        printed += static_cast<int>(result.figures.count(output_line(which, window, false)));
      }
    }
    const auto missing = result.figures.find("crossing_cells_missing");
    if (missing == result.figures.end() || missing->second < 1 || printed + missing->second != 96) {
      std::cerr << "missing crossings not counted: " << printed << " printed\n";
      ++failures;
    }

  } else if (test == "missing_output") {
    write(synthesize(Options{}), waves, "m_postb");
    expect_failure(run(tool, waves, scratch), "column m_postb is missing");

  } else if (test == "missing_file") {
    expect_failure(run(tool, scratch + "/absent.txt", scratch), "cannot open");

  } else if (test == "missing_column") {
    write(synthesize(Options{}), waves, "l_post_d2");
    expect_failure(run(tool, waves, scratch), "column l_post_d2 is missing");

  } else if (test == "garbled_value") {
    expect_failure(run(tool, cases + "/garbled_value.txt", scratch), "not a number");

  } else if (test == "short_row") {
    expect_failure(run(tool, cases + "/short_row.txt", scratch), "fields");

  } else if (test == "no_time_column") {
    expect_failure(run(tool, cases + "/no_time_column.txt", scratch), "time column");

  } else {
    std::cerr << "unknown test " << test << "\n";
    return 2;
  }

  if (failures) std::cerr << test << ": " << failures << " failed checks\n";
  return failures ? 1 : 0;
}
