// ==============================================================================
// lufrel_ami_kit.cpp
// IBIS-AMI figures from the view kit alone
// ==============================================================================
#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "lufrel/ami_library.hpp"
#include "lufrel/arguments.hpp"
#include "lufrel/eye.hpp"
#include "lufrel/ibis.hpp"
#include "lufrel/ibis_source.hpp"
#include "lufrel/kit_channel.hpp"
#include "lufrel/link.hpp"
#include "lufrel/package.hpp"
#include "lufrel/symbols.hpp"
#include "lufrel/waveform.hpp"

namespace {

const char* const kProgram = "lufrel-ami-kit";

constexpr long kUi     = lufrel::kSamplesPerUi;
constexpr double kStep = lufrel::kUnitInterval / lufrel::kSamplesPerUi;

void print(const std::string& name, double value, const char* format = "%.6g") {
    std::printf("%s = ", name.c_str());
    std::printf(format, value);
    std::printf("\n");
}

// ------------------------------------------------------------------------------
// Sample files
// ------------------------------------------------------------------------------
// One value a line after '# NAME VALUE' header lines. pyibis-ami's side of
// the flow reads and writes the same form.

struct Samples {
    std::map<std::string, std::string> header;
    std::vector<double> values;

    const std::string& entry(const std::string& path, const std::string& name) const {
        const auto found = header.find(name);
        if (found == header.end())
            throw std::runtime_error(path + ": no header entry " + name);
        return found->second;
    }
};

Samples read_samples(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open file");
    Samples samples;
    int number = 0;
    for (std::string line; std::getline(file, line);) {
        ++number;
        const std::string where = path + ":" + std::to_string(number) + ": ";
        if (line.empty())
            continue;
        if (line[0] == '#') {
            std::istringstream words(line.substr(1));
            std::string name, value, rest;
            if (!(words >> name))
                continue;
            std::getline(words >> std::ws, value);
            samples.header[name] = value;
            continue;
        }
        char* end = nullptr;
        errno = 0;
        const double value = std::strtod(line.c_str(), &end);
        while (end && (*end == ' ' || *end == '\t' || *end == '\r'))
            ++end;
        if (end == line.c_str() || *end != '\0' || errno != 0 || !std::isfinite(value))
            throw std::runtime_error(where + "'" + line + "' is not a number");
        samples.values.push_back(value);
    }
    if (samples.values.empty())
        throw std::runtime_error(path + ": no samples");
    return samples;
}

void write_samples(const std::string& path, const std::vector<std::pair<std::string, std::string>>& header,
                   const std::vector<double>& values) {
    std::ofstream out(path);
    if (!out)
        throw std::runtime_error("cannot write " + path);
    for (const auto& [name, value] : header)
        out << "# " << name << ' ' << value << '\n';
    char text[40];
    for (double value : values) {
        std::snprintf(text, sizeof text, "%.10g\n", value);
        out << text;
    }
    out.close();
    if (!out)
        throw std::runtime_error("cannot write " + path);
}

std::string text_of(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.10g", value);
    return text;
}

double number_of(const std::string& path, const std::string& name, const std::string& text) {
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0' || errno != 0 || !std::isfinite(value))
        throw std::runtime_error(path + ": " + name + " '" + text + "' is not a number");
    return value;
}

// A response at the sample interval of the flow
std::vector<double> read_response(const std::string& path) {
    const Samples samples = read_samples(path);
    const double step     = number_of(path, "step_s", samples.entry(path, "step_s"));
    if (std::fabs(step - kStep) > 1e-6 * kStep)
        throw std::runtime_error(path + ": sample interval " + text_of(step) + " s, not UI/64");
    return samples.values;
}

// The tap setting that pyibis-ami sent to the library, from its output header
lufrel::FirSetting fir_sent(const std::string& path, const Samples& samples) {
    if (samples.entry(path, "tap_setting") != "chosen")
        throw std::runtime_error(path + ": tap_setting " + samples.entry(path, "tap_setting") + ", not chosen");
    const double pre  = number_of(path, "chosen_pre", samples.entry(path, "chosen_pre"));
    const double post = number_of(path, "chosen_post", samples.entry(path, "chosen_post"));
    if (pre != std::round(pre) || post != std::round(post) || pre < 0 || pre > 5 || post < 0 || post > 10)
        throw std::runtime_error(path + ": chosen_pre and chosen_post must be whole twentieths");
    return {int(pre), int(post)};
}

// ==============================================================================
// Board deck: the board route and receiver at the package's frequencies
// ==============================================================================

int board_deck(int argc, char** argv) {
    lufrel::Arguments arguments;
    arguments.option("package", "Touchstone file of the kit's package");
    arguments.option("channel", "SPICE file holding subcircuit board_route");
    arguments.option("pad-f", "receiver pad capacitance (F)");
    arguments.option("rx-ohm", "receiver resistance of each pin to the centre tap (Ohm)");
    arguments.option("tap-f", "centre tap capacitance (F)");
    arguments.option("deck", "ngspice deck to write");
    arguments.option("data", "wrdata file that the deck writes");
    arguments.parse(argc, argv);

    const auto package = lufrel::package::read_touchstone(arguments.text("package"));
    const lufrel::ami::Receiver receiver{arguments.number("pad-f"), arguments.number("rx-ohm"),
                                         arguments.number("tap-f")};
    const std::string deck = lufrel::ami::board_deck(arguments.text("channel"), receiver, package.hertz,
                                                     arguments.text("data"));
    std::ofstream out(arguments.text("deck"));
    out << deck;
    out.close();
    if (!out)
        throw std::runtime_error("cannot write " + arguments.text("deck"));
    print("kit_board_points", double(package.hertz.size()), "%.0f");
    print("kit_board_stop_ghz", package.hertz.back() * 1e-9, "%.3f");
    return 0;
}

// ==============================================================================
// Channel: IBIS sources through the package and the board
// ==============================================================================

int column_of(const std::string& corner) {
    if (corner == "tt")
        return lufrel::ibis::typ;
    if (corner == "ss")
        return lufrel::ibis::min;
    if (corner == "ff")
        return lufrel::ibis::max;
    throw lufrel::UsageError("--corner must be tt, ss or ff, not " + corner);
}

int channel(int argc, char** argv) {
    lufrel::Arguments arguments;
    arguments.option("ibis", "the kit's IBIS file");
    arguments.option("corner", "tt, ss or ff, which take the typ, min and max columns");
    arguments.option("package", "the kit's Touchstone file");
    arguments.option("board", "wrdata file of the board deck");
    arguments.option("ui-count", "length of the response (UI)", "160");
    arguments.option("out", "impulse response file to write");
    arguments.parse(argc, argv);
    const long ui_count = arguments.integer("ui-count");
    if (ui_count < 16 || ui_count > 1000)
        throw lufrel::UsageError("--ui-count must lie within 16 to 1000");

    const auto model   = lufrel::ibis::read_ibis(arguments.text("ibis"));
    const auto& corner = model.corners[std::size_t(column_of(arguments.text("corner")))];
    if (!corner.corner.empty() && corner.corner != arguments.text("corner"))
        throw std::runtime_error("the IBIS column for " + arguments.text("corner") + " was taken at corner " +
                                 corner.corner);
    const auto rising  = lufrel::ami::edge_source(corner.rising, corner.c_comp, kStep);
    const auto falling = lufrel::ami::edge_source(corner.falling, corner.c_comp, kStep);
    const auto package = lufrel::package::read_touchstone(arguments.text("package"));
    const auto board   = lufrel::ami::read_board_load(arguments.text("board"));
    const auto response =
        lufrel::ami::channel_response(rising, falling, corner.c_comp, package, board, std::size_t(ui_count * kUi));

    write_samples(arguments.text("out"), {{"step_s", text_of(kStep)}, {"swing_v", text_of(response.swing)}},
                  response.impulse);

    // far-end step delay at half the swing
    const double half = response.far.front() + 0.5 * response.swing;
    std::size_t crossing = 0;
    while (crossing + 1 < response.far.size() && (response.far[crossing] - half) * response.swing < 0)
        ++crossing;
    print("kit_source_p_ohm", rising.ohm, "%.3f");
    print("kit_source_n_ohm", falling.ohm, "%.3f");
    print("kit_c_comp_ff", corner.c_comp * 1e15, "%.2f");
    print("kit_far_swing_mv", response.swing * 1e3, "%.3f");
    print("kit_far_half_ps", double(crossing) * kStep * 1e12, "%.1f");
    return 0;
}

// ==============================================================================
// Pulse: the library's pulse on the kit's channel against the link model's
// ==============================================================================
// The kit's channel pulse with no FIR is aligned on the link model's main
// cursor pulse, and the library's pulses are read at that one shift, so a
// library that moves or scales its output shows in full.

std::vector<double> lone_symbol_stimulus(long lead, long ui_count, int level) {
    std::vector<double> wave;
    for (long k = 0; k < lead + ui_count + 2; ++k)
        wave.insert(wave.end(), std::size_t(kUi), k == lead ? -0.5 + level / 3.0 : -0.5);
    return wave;
}

int pulse_stimulus(int argc, char** argv) {
    lufrel::Arguments arguments;
    arguments.option("lead-ui", "level-0 UIs ahead of the symbol", "4");
    arguments.option("ui-count", "UIs after the symbol", "160");
    arguments.option("out-lone", "stimulus file of one level-3 symbol");
    arguments.option("out-base", "stimulus file of level 0 alone");
    arguments.parse(argc, argv);
    const long lead = arguments.integer("lead-ui"), count = arguments.integer("ui-count");
    if (lead < 1 || count < 16)
        throw lufrel::UsageError("--lead-ui must be positive and --ui-count at least 16");
    const std::vector<std::pair<std::string, std::string>> header = {{"step_s", text_of(kStep)},
                                                                     {"lead_ui", std::to_string(lead)}};
    write_samples(arguments.text("out-lone"), header, lone_symbol_stimulus(lead, count, 3));
    write_samples(arguments.text("out-base"), header, lone_symbol_stimulus(lead, count, 0));
    return 0;
}

std::vector<double> padded(std::vector<double> samples, std::size_t size) {
    samples.resize(std::max(samples.size(), size), 0.0);
    return samples;
}

std::vector<double> add(const std::vector<double>& a, const std::vector<double>& b) {
    std::vector<double> sum(std::max(a.size(), b.size()), 0.0);
    for (std::size_t i = 0; i < sum.size(); ++i)
        sum[i] = (i < a.size() ? a[i] : 0.0) + (i < b.size() ? b[i] : 0.0);
    return sum;
}

int pulse(int argc, char** argv) {
    lufrel::Arguments arguments;
    arguments.option("impulse", "the kit's channel impulse response");
    arguments.option("init", "Init's output from pyibis-ami");
    arguments.option("lone", "GetWave's output on the lone symbol");
    arguments.option("base", "GetWave's output on level 0 alone");
    arguments.option("lead-ui", "level-0 UIs ahead of the lone symbol", "4");
    arguments.option("pulse-msb", "far-end pulse file of the link model's MSB group");
    arguments.option("pulse-lsb", "far-end pulse file of the link model's LSB group");
    arguments.option("search-ui", "alignment search either way (UI)", "40");
    arguments.parse(argc, argv);
    const long lead = arguments.integer("lead-ui"), search = arguments.integer("search-ui");
    if (lead < 1 || search < 1)
        throw lufrel::UsageError("--lead-ui and --search-ui must be positive");

    // link model
    const lufrel::Pulse msb = lufrel::read_pulse(arguments.text("pulse-msb"));
    const lufrel::Pulse lsb = lufrel::read_pulse(arguments.text("pulse-lsb"));
    if (msb.group != "msb" || lsb.group != "lsb" || msb.end != "far" || lsb.end != "far")
        throw std::runtime_error("the pulse files must hold the far-end msb and lsb groups, in that order");
    const std::size_t length = std::max(msb.samples.size(), lsb.samples.size());
    const auto main_msb = padded(lufrel::main_response(msb), length);
    const auto main_lsb = padded(lufrel::main_response(lsb), length);
    const auto reference_main = add(main_msb, main_lsb);

    // library's outputs on the kit's channel
    const auto impulse   = read_response(arguments.text("impulse"));
    const Samples init   = read_samples(arguments.text("init"));
    const Samples lone   = read_samples(arguments.text("lone"));
    const Samples base   = read_samples(arguments.text("base"));
    const auto fir       = fir_sent(arguments.text("init"), init);
    if (!(fir_sent(arguments.text("lone"), lone) == fir) || !(fir_sent(arguments.text("base"), base) == fir))
        throw std::runtime_error("Init and GetWave were given different FIR settings");
    if (lone.values.size() != base.values.size())
        throw std::runtime_error("the two GetWave outputs differ in length");
    const auto reference = add(lufrel::fir_pulse(main_msb, fir), lufrel::fir_pulse(main_lsb, fir));

    const auto kit_main = lufrel::ami::pulse_from_impulse(impulse, kUi, kStep);
    if (init.values.size() != impulse.size())
        throw std::runtime_error(arguments.text("init") + ": Init returned " + std::to_string(init.values.size()) +
                                 " samples for " + std::to_string(impulse.size()));
    const auto kit_init = lufrel::ami::pulse_from_impulse(init.values, kUi, kStep);
    std::vector<double> symbol(lone.values.size());
    for (std::size_t n = 0; n < symbol.size(); ++n)
        symbol[n] = lone.values[n] - base.values[n];
    const auto far_all = lufrel::ami::convolve(symbol, impulse, kStep, symbol.size());
    if (long(far_all.size()) <= lead * kUi)
        throw std::runtime_error("the GetWave record is shorter than its lead");
    const std::vector<double> kit_getwave(far_all.begin() + lead * kUi, far_all.end());

    const double shift = lufrel::ami::best_shift(reference_main, kit_main, search * kUi);
    const double channel_error = lufrel::ami::shifted_difference_pct(reference_main, kit_main, shift);
    const double init_error    = lufrel::ami::shifted_difference_pct(reference, kit_init, shift);
    const double getwave_error = lufrel::ami::shifted_difference_pct(reference, kit_getwave, shift);

    double peak = 0.0, kit_peak = 0.0;
    for (double value : reference)
        peak = std::max(peak, std::fabs(value));
    for (double value : kit_init)
        kit_peak = std::max(kit_peak, std::fabs(value));
    print("ami_fir_pre", fir.pre, "%.0f");
    print("ami_fir_post", fir.post, "%.0f");
    print("ami_pulse_peak_mv", peak * 1e3, "%.4f");
    print("ami_kit_pulse_peak_mv", kit_peak * 1e3, "%.4f");
    print("ami_kit_shift_ps", shift * kStep * 1e12, "%.2f");
    print("ami_channel_pulse_error_pct", channel_error, "%.4f");
    print("ami_pulse_init_error_pct", init_error, "%.4f");
    print("ami_pulse_getwave_error_pct", getwave_error, "%.4f");
    print("ami_pulse_error_pct", std::max(init_error, getwave_error), "%.4f");
    return 0;
}

// ==============================================================================
// Eye: the IBIS-AMI prediction against the transistor lane
// ==============================================================================
// The lane's symbols, preceded by level 0 for longer than the channel's
// response and followed by their last eight repeated, as the lane holds
// them, go through the library's GetWave and then the kit's channel. The
// prediction is aligned on its own and its eye read at its own best phase on
// the lane's compared symbols, and again at the lane's phase.

struct LaneInput {
    std::vector<double> wave;
    std::vector<lufrel::Symbol> symbols;
    std::vector<int> levels;
    long skip = 0, min_symbols = 0, max_peak = 0;
};

void lane_options(lufrel::Arguments& arguments) {
    arguments.option("wave", "wrdata file of the transistor lane");
    arguments.option("pos", "column of the positive far-end input");
    arguments.option("neg", "column of the negative far-end input");
    arguments.option("symbols", "symbols file of the lane's stimulus");
    arguments.option("origin", "launch time of the lane's symbol 0 (s)");
    arguments.option("ui", "unit interval (s)");
    arguments.option("skip", "symbols never compared, for settling");
    arguments.option("min-symbols", "fewest compared symbols accepted", "140");
    arguments.option("max-latency-ui", "latency search range (UI)", "60");
}

LaneInput lane_input(const lufrel::Arguments& arguments) {
    const double ui = arguments.number("ui");
    if (std::fabs(ui - lufrel::kUnitInterval) > 1e-3 * lufrel::kUnitInterval)
        throw lufrel::UsageError("--ui must be the lane's 83.33 ps");
    LaneInput lane;
    lane.skip        = arguments.integer("skip");
    lane.min_symbols = arguments.integer("min-symbols");
    if (lane.skip < 0 || lane.min_symbols < 1)
        throw lufrel::UsageError("--skip must not be negative and --min-symbols must be positive");
    lane.max_peak = std::lround(arguments.number("max-latency-ui") * kUi);

    const lufrel::Waveform wave = lufrel::read_wrdata(arguments.text("wave"));
    const auto& time = wave.time();
    const double origin = arguments.number("origin");
    if (origin < time.front())
        throw std::runtime_error(arguments.text("wave") + ": origin lies before the waveform starts");
    auto count = std::size_t(std::floor((time.back() - origin) / kStep)) + 1;
    while (count > 1 && origin + double(count - 1) * kStep > time.back())
        --count;
    const auto p = lufrel::resample(time, wave.column(arguments.text("pos")), origin, kStep, count);
    const auto n = lufrel::resample(time, wave.column(arguments.text("neg")), origin, kStep, count);
    lane.wave.resize(count);
    for (std::size_t i = 0; i < count; ++i)
        lane.wave[i] = p[i] - n[i];
    lane.symbols = lufrel::read_symbols(arguments.text("symbols"));
    lane.levels  = lufrel::levels_of(lane.symbols);
    return lane;
}

int eye_stimulus(int argc, char** argv) {
    lufrel::Arguments arguments;
    arguments.option("impulse", "the kit's channel impulse response");
    arguments.option("out", "stimulus file to write");
    lane_options(arguments);
    arguments.parse(argc, argv);
    const auto impulse = read_response(arguments.text("impulse"));
    const LaneInput lane = lane_input(arguments);

    const long lead   = long(impulse.size()) / kUi + 2;
    const long record = long(lane.wave.size()) / kUi + 64;
    const long count = long(lane.levels.size()), cycle = count % 8 == 0 ? 8 : 1;
    std::vector<double> wave(std::size_t(lead * kUi), -0.5);
    for (long k = 0; k < record; ++k) {
        const int level = k < count ? lane.levels[std::size_t(k)]
                                    : lane.levels[std::size_t(count - cycle + (k - count) % cycle)];
        wave.insert(wave.end(), std::size_t(kUi), -0.5 + level / 3.0);
    }
    write_samples(arguments.text("out"), {{"step_s", text_of(kStep)}, {"lead_ui", std::to_string(lead)}}, wave);
    return 0;
}

int eye(int argc, char** argv) {
    lufrel::Arguments arguments;
    arguments.option("impulse", "the kit's channel impulse response");
    arguments.option("stimulus", "stimulus file that GetWave was given");
    arguments.option("getwave", "GetWave's output from pyibis-ami");
    lane_options(arguments);
    arguments.parse(argc, argv);
    const auto impulse   = read_response(arguments.text("impulse"));
    const Samples given  = read_samples(arguments.text("stimulus"));
    const Samples output = read_samples(arguments.text("getwave"));
    const auto fir       = fir_sent(arguments.text("getwave"), output);
    const long lead      = std::lround(number_of(arguments.text("stimulus"), "lead_ui",
                                                 given.entry(arguments.text("stimulus"), "lead_ui")));
    if (output.values.size() != given.values.size() || lead < 1 || long(given.values.size()) <= lead * kUi)
        throw std::runtime_error("GetWave's output does not match its stimulus");
    const LaneInput lane = lane_input(arguments);

    // lane, as bench lane measures it
    const lufrel::Alignment lane_alignment = lufrel::align_levels(
        lane.wave, kUi, lane.levels, std::size_t(lane.skip), lane.max_peak, std::size_t(lane.min_symbols));
    if (lane_alignment.span.count() < std::size_t(lane.min_symbols))
        throw std::runtime_error("only " + std::to_string(lane_alignment.span.count()) +
                                 " lane symbols fall inside the waveform");
    const lufrel::Eye lane_eye =
        lufrel::measure_eye({lane.wave, kUi, lane_alignment.offset}, lane.levels, lane_alignment.span);

    // prediction, aligned on its own
    const auto far_all = lufrel::ami::convolve(output.values, impulse, kStep, output.values.size());
    const std::vector<double> far(far_all.begin() + lead * kUi, far_all.end());
    const lufrel::Alignment alignment = lufrel::align_levels(far, kUi, lane.levels, std::size_t(lane.skip),
                                                             lane.max_peak, std::size_t(lane.min_symbols));
    const lufrel::SampledWave predicted{far, kUi, alignment.offset};
    const lufrel::SymbolSpan inside = lufrel::symbols_inside(predicted, lane.levels.size(), std::size_t(lane.skip));
    if (inside.first > lane_alignment.span.first || inside.end < lane_alignment.span.end)
        throw std::runtime_error("the prediction's record does not hold the lane's compared symbols");
    const lufrel::Eye own       = lufrel::measure_eye(predicted, lane.levels, lane_alignment.span);
    const lufrel::Eye at_lane   = lufrel::measure_eye_at(predicted, lane.levels, lane_alignment.span, lane_eye.phase);
    const lufrel::Decisions decisions =
        lufrel::slice_and_compare(predicted, own.phase, lane.symbols, lane_alignment.span);

    print("ami_fir_pre", fir.pre, "%.0f");
    print("ami_fir_post", fir.post, "%.0f");
    print("ami_lane_eye_height_mv", lane_eye.height_min * 1e3, "%.4f");
    print("ami_lane_phase_ui", double(lane_eye.phase) / kUi, "%.4f");
    print("ami_eye_height_mv", own.height_min * 1e3, "%.4f");
    print("ami_eye_width_ui", own.width_min_ui, "%.4f");
    print("ami_eye_phase_ui", double(own.phase) / kUi, "%.4f");
    print("ami_eye_height_lane_phase_mv", at_lane.height_min * 1e3, "%.4f");
    print("ami_latency_ui", double(alignment.offset + own.phase) / kUi, "%.4f");
    print("ami_symbols_checked", double(lane_alignment.span.count()), "%.0f");
    print("ami_bit_errors", double(decisions.bit_errors), "%.0f");
    print("ami_eye_error_lane_phase_pct", lufrel::eye_error_pct(at_lane.height_min, lane_eye.height_min), "%.4f");
    print("ami_eye_error_pct", lufrel::eye_error_pct(own.height_min, lane_eye.height_min), "%.4f");
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    const std::map<std::string, std::function<int(int, char**)>> commands = {
        {"board-deck", board_deck}, {"channel", channel},         {"pulse-stimulus", pulse_stimulus},
        {"pulse", pulse},           {"eye-stimulus", eye_stimulus}, {"eye", eye}};
    if (argc < 2 || commands.count(argv[1]) == 0) {
        std::cerr << kProgram << ": the first argument must be one of";
        for (const auto& entry : commands)
            std::cerr << ' ' << entry.first;
        std::cerr << '\n';
        return 2;
    }
    try {
        return commands.at(argv[1])(argc - 1, argv + 1);
    } catch (const lufrel::UsageError& problem) {
        std::cerr << kProgram << " " << argv[1] << ": " << problem.what() << '\n';
        return 2;
    } catch (const std::exception& problem) {
        std::cerr << kProgram << " " << argv[1] << ": " << problem.what() << '\n';
        return 1;
    }
}
