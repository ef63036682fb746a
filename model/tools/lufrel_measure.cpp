// ==============================================================================
// lufrel_measure.cpp
// Far-end eye, bit compare and energy of a lane run
// ==============================================================================
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "lufrel/arguments.hpp"
#include "lufrel/energy.hpp"
#include "lufrel/eye.hpp"
#include "lufrel/symbols.hpp"
#include "lufrel/waveform.hpp"

namespace {

const char* const kProgram = "lufrel-measure";

struct Settings {
    std::string wave_path, symbols_path, pos, neg, supply, eye_table_path;
    double vdd = 0.0, ui = 0.0, origin = 0.0, max_latency_ui = 0.0;
    long skip = 0, min_symbols = 0;
};

struct Figure {
    std::string name;
    double value;
};

// ------------------------------------------------------------------------------
// Eye table
// ------------------------------------------------------------------------------

// One block a compared symbol, from half a UI before the launch edge of its UI
// to half a UI after the next one. Blocks are cut where the waveform ends.
void write_eye_table(const std::string& path, const lufrel::SampledWave& wave, const lufrel::SymbolSpan& span,
                     long sample, long phase, const lufrel::Decisions& decisions) {
    std::ofstream out(path);
    if (!out)
        throw std::runtime_error("cannot write eye table " + path);

    const long per_ui = wave.samples_per_ui;
    const long size   = long(wave.samples.size());
    char line[64];
    std::snprintf(line, sizeof line, "%.6g", double(phase) / double(per_ui));
    out << "# symbols " << span.first << " to " << span.end - 1 << ", sample_phase_ui " << line << ", threshold_mv";
    for (double threshold : decisions.threshold) {
        std::snprintf(line, sizeof line, " %.6g", threshold * 1e3);
        out << line;
    }
    out << ", columns phase_ui millivolts\n";

    for (std::size_t k = span.first; k < span.end; ++k) {
        const long edge  = sample + long(k) * per_ui - phase;
        const long first = std::max(edge - per_ui / 2, 0L);
        const long last  = std::min(edge + per_ui + per_ui / 2, size - 1);
        if (k != span.first)
            out << '\n';
        for (long n = first; n <= last; ++n) {
            std::snprintf(line, sizeof line, "%.6f %.4f\n", double(n - edge) / double(per_ui),
                          wave.samples[std::size_t(n)] * 1e3);
            out << line;
        }
    }
    out.close();
    if (!out)
        throw std::runtime_error("cannot write eye table " + path);
}

// ------------------------------------------------------------------------------
// Figures
// ------------------------------------------------------------------------------

std::vector<Figure> measure(const Settings& settings) {
    using namespace lufrel;
    const auto symbols = read_symbols(settings.symbols_path);
    const auto levels  = levels_of(symbols);
    const Waveform wave = read_wrdata(settings.wave_path);
    const auto& time    = wave.time();
    const auto& pos     = wave.column(settings.pos);
    const auto& neg     = wave.column(settings.neg);
    const auto& supply  = wave.column(settings.supply);

    // span checks
    if (settings.origin < time.front())
        throw std::runtime_error("origin " + std::to_string(settings.origin) + " s is before the waveform starts");
    const double needed = settings.origin + double(settings.skip + settings.min_symbols) * settings.ui;
    if (time.back() < needed)
        throw std::runtime_error("waveform ends at " + std::to_string(time.back() * 1e9) +
                                 " ns, shorter than the compared span, which needs " + std::to_string(needed * 1e9) +
                                 " ns for " + std::to_string(settings.skip) + " skipped and " +
                                 std::to_string(settings.min_symbols) + " compared symbols");
    if (symbols.size() < std::size_t(settings.skip + settings.min_symbols))
        throw std::runtime_error("symbols file holds " + std::to_string(symbols.size()) + " symbols, fewer than " +
                                 std::to_string(settings.skip + settings.min_symbols) + " (skip plus minimum compared)");

    // differential far end on a uniform grid
    const double step = settings.ui / kSamplesPerUi;
    auto count        = std::size_t(std::floor((time.back() - settings.origin) / step)) + 1;
    while (count > 1 && settings.origin + double(count - 1) * step > time.back())
        --count;
    const auto p = resample(time, pos, settings.origin, step, count);
    const auto n = resample(time, neg, settings.origin, step, count);
    std::vector<double> differential(count);
    for (std::size_t i = 0; i < count; ++i)
        differential[i] = p[i] - n[i];

    // latency
    const long max_peak = std::lround(settings.max_latency_ui * kSamplesPerUi);
    const Alignment alignment = align_levels(differential, kSamplesPerUi, levels, std::size_t(settings.skip),
                                             max_peak, std::size_t(settings.min_symbols));
    if (alignment.span.count() < std::size_t(settings.min_symbols))
        throw std::runtime_error("only " + std::to_string(alignment.span.count()) +
                                 " symbols fall inside the waveform at the latency found, minimum " +
                                 std::to_string(settings.min_symbols));

    // eye and slicer
    const SampledWave sampled{differential, kSamplesPerUi, alignment.offset};
    const Eye eye             = measure_eye(sampled, levels, alignment.span);
    const Decisions decisions = slice_and_compare(sampled, eye.phase, symbols, alignment.span);

    // energy over the compared symbols
    const double start = settings.origin + double(alignment.offset + long(alignment.span.first) * kSamplesPerUi) * step;
    const double stop  = std::min(time.back(),
                                  settings.origin + double(alignment.offset + long(alignment.span.end) * kSamplesPerUi) * step);
    const double power = mean_supply_power(time, supply, settings.vdd, start, stop);
    if (!(power > 0.0))
        throw std::runtime_error("supply column " + settings.supply + " delivers no power (mean " +
                                 std::to_string(power * 1e3) + " mW); a source delivering power shows a negative current");
    const double bit_rate = 2.0 / settings.ui;

    std::cerr << kProgram << ": correlation " << alignment.correlation << ", symbols " << alignment.span.first
              << " to " << alignment.span.end - 1 << " compared, thresholds " << decisions.threshold[0] * 1e3 << ' '
              << decisions.threshold[1] * 1e3 << ' ' << decisions.threshold[2] * 1e3 << " mV\n";

    const long sample = alignment.offset + eye.phase;
    const long phase  = ((sample % kSamplesPerUi) + kSamplesPerUi) % kSamplesPerUi;
    if (!settings.eye_table_path.empty())
        write_eye_table(settings.eye_table_path, sampled, alignment.span, sample, phase, decisions);
    return {
        {"latency_ui", double(sample) / kSamplesPerUi},
        {"sample_phase_ui", double(phase) / kSamplesPerUi},
        {"eye_height_mv", eye.height_min * 1e3},
        {"eye_width_ui", eye.width_min_ui},
        {"eye_width_gap_ui", eye.width_any_gap_min_ui},
        {"eye_height_mv_0", eye.height[0] * 1e3},
        {"eye_height_mv_1", eye.height[1] * 1e3},
        {"eye_height_mv_2", eye.height[2] * 1e3},
        {"eye_width_ui_0", eye.width_ui[0]},
        {"eye_width_ui_1", eye.width_ui[1]},
        {"eye_width_ui_2", eye.width_ui[2]},
        {"symbols_checked", double(decisions.symbols_checked)},
        {"bits_checked", double(decisions.bits_checked)},
        {"bit_errors", double(decisions.bit_errors)},
        {"supply_mw", power * 1e3},
        {"energy_pj_bit", power / bit_rate * 1e12},
    };
}

}  // namespace

int main(int argc, char** argv) {
    lufrel::Arguments arguments;
    arguments.option("wave", "ngspice wrdata file with a header of names");
    arguments.option("symbols", "symbols file of the stimulus");
    arguments.option("pos", "column of the positive far-end input");
    arguments.option("neg", "column of the negative far-end input");
    arguments.option("supply", "column of the IP supply source current");
    arguments.option("vdd", "IP supply voltage (V)");
    arguments.option("ui", "unit interval (s)");
    arguments.option("skip", "symbols never compared, for settling");
    arguments.option("min-symbols", "fewest compared symbols accepted", "140");
    arguments.option("origin", "launch time of symbol 0 (s)", "0");
    arguments.option("max-latency-ui", "latency search range (UI)", "60");
    arguments.option("eye-table", "eye diagram table to write", "");

    // arguments
    Settings settings;
    try {
        arguments.parse(argc, argv);
        settings.wave_path      = arguments.text("wave");
        settings.symbols_path   = arguments.text("symbols");
        settings.pos            = arguments.text("pos");
        settings.neg            = arguments.text("neg");
        settings.supply         = arguments.text("supply");
        settings.vdd            = arguments.number("vdd");
        settings.ui             = arguments.number("ui");
        settings.skip           = arguments.integer("skip");
        settings.min_symbols    = arguments.integer("min-symbols");
        settings.origin         = arguments.number("origin");
        settings.max_latency_ui = arguments.number("max-latency-ui");
        settings.eye_table_path = arguments.text("eye-table");
        if (settings.vdd <= 0.0 || settings.ui <= 0.0)
            throw lufrel::UsageError("--vdd and --ui must be positive");
        if (settings.skip < 0 || settings.min_symbols < 1 || settings.max_latency_ui < 0.0)
            throw lufrel::UsageError("--skip and --max-latency-ui must not be negative, --min-symbols must be positive");
    } catch (const std::exception& problem) {
        std::cerr << kProgram << ": " << problem.what() << '\n' << arguments.usage(kProgram);
        return 2;
    }

    // figures only once every step has passed
    std::vector<Figure> figures;
    try {
        figures = measure(settings);
    } catch (const std::exception& problem) {
        std::cerr << kProgram << ": " << problem.what() << '\n';
        return 1;
    }
    for (const auto& figure : figures)
        std::printf("%s = %.6g\n", figure.name.c_str(), figure.value);
    return 0;
}
