// ==============================================================================
// lufrel_measure.cpp
// Far-end eye, bit compare and energy of a lane run
// ==============================================================================
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "lufrel/arguments.hpp"
#include "lufrel/energy.hpp"
#include "lufrel/eye.hpp"
#include "lufrel/link.hpp"
#include "lufrel/segments.hpp"
#include "lufrel/symbols.hpp"
#include "lufrel/waveform.hpp"

namespace {

const char* const kProgram = "lufrel-measure";

struct Settings {
    std::string wave_path, symbols_path, pos, neg, supply, eye_table_path;
    double vdd = 0.0, ui = 0.0, origin = 0.0, max_latency_ui = 0.0;
    long skip = 0, min_symbols = 0;
    lufrel::Signalling signalling = lufrel::Signalling::pam4;
    std::string pulse_msb, pulse_lsb;
    unsigned msel = 0, lsel = 0;
    std::vector<int> codes;
};

struct Figure {
    std::string name;
    double value;
};

// A figure that cannot be taken leaves a problem, and the others still print.
struct Result {
    std::vector<Figure> figures;
    std::string problem;
};

// ------------------------------------------------------------------------------
// Link model
// ------------------------------------------------------------------------------

// Both pulses must come from the far end at the codes the lane ran.
struct ModelPulses {
    lufrel::LinkPulses main;
    double tail_msb = 0.0, tail_lsb = 0.0;
};

ModelPulses read_link_pulses(const Settings& settings) {
    using namespace lufrel;
    const Pulse msb = read_pulse(settings.pulse_msb), lsb = read_pulse(settings.pulse_lsb);
    for (const Pulse* pulse : {&msb, &lsb}) {
        if (pulse->end != "far")
            throw std::runtime_error(pulse->path + ": pulse taken at the " + pulse->end + " end, not the far end");
        if (pulse->codes != settings.codes)
            throw std::runtime_error(pulse->path + ": pulse names other codes than the lane's (" +
                                     std::to_string(settings.codes[0]) + " " + std::to_string(settings.codes[1]) + " " +
                                     std::to_string(settings.codes[2]) + " " + std::to_string(settings.codes[3]) + ")");
    }
    if (msb.group != "msb" || lsb.group != "lsb")
        throw std::runtime_error("pulse files must hold the msb and the lsb group, in that order");
    return {{main_response(msb), main_response(lsb)}, pulse_tail(msb.samples), pulse_tail(lsb.samples)};
}

// ------------------------------------------------------------------------------
// Eye table
// ------------------------------------------------------------------------------

// One block a compared symbol, from half a UI before the launch edge of its UI
// to half a UI after the next one. Blocks are cut where the waveform ends.
void write_eye_table(const std::string& path, const lufrel::SampledWave& wave, const lufrel::SymbolSpan& span,
                     long sample, long phase, const std::vector<double>& thresholds) {
    std::ofstream out(path);
    if (!out)
        throw std::runtime_error("cannot write eye table " + path);

    const long per_ui = wave.samples_per_ui;
    const long size   = long(wave.samples.size());
    char line[64];
    std::snprintf(line, sizeof line, "%.6g", double(phase) / double(per_ui));
    out << "# symbols " << span.first << " to " << span.end - 1 << ", sample_phase_ui " << line << ", threshold_mv";
    for (double threshold : thresholds) {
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

Result measure(const Settings& settings) {
    using namespace lufrel;
    const bool model       = !settings.pulse_msb.empty();
    const ModelPulses pulses = model ? read_link_pulses(settings) : ModelPulses{};
    const FirSetting msb_setting = setting_of(settings.msel), lsb_setting = setting_of(settings.lsel);
    const bool nrz     = settings.signalling == Signalling::nrz;
    const auto symbols = nrz ? read_nrz_symbols(settings.symbols_path) : read_symbols(settings.symbols_path);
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
    const Eye eye             = measure_eye(sampled, levels, alignment.span, settings.signalling);
    const Decisions decisions = slice_and_compare(sampled, eye.phase, symbols, alignment.span, settings.signalling);
    const auto thresholds     = nrz ? std::vector<double>{decisions.threshold[0]}
                                    : std::vector<double>(decisions.threshold.begin(), decisions.threshold.end());

    // energy over the compared symbols
    const double start = settings.origin + double(alignment.offset + long(alignment.span.first) * kSamplesPerUi) * step;
    const double stop  = std::min(time.back(),
                                  settings.origin + double(alignment.offset + long(alignment.span.end) * kSamplesPerUi) * step);
    const double power = mean_supply_power(time, supply, settings.vdd, start, stop);
    if (!(power > 0.0))
        throw std::runtime_error("supply column " + settings.supply + " delivers no power (mean " +
                                 std::to_string(power * 1e3) + " mW); a source delivering power shows a negative current");
    const double bit_rate = (nrz ? 1.0 : 2.0) / settings.ui;

    std::cerr << kProgram << ": correlation " << alignment.correlation << ", symbols " << alignment.span.first
              << " to " << alignment.span.end - 1 << " compared, " << (nrz ? "NRZ threshold" : "thresholds");
    for (double threshold : thresholds)
        std::cerr << ' ' << threshold * 1e3;
    std::cerr << " mV\n";

    const long sample = alignment.offset + eye.phase;
    const long phase  = ((sample % kSamplesPerUi) + kSamplesPerUi) % kSamplesPerUi;
    if (!settings.eye_table_path.empty())
        write_eye_table(settings.eye_table_path, sampled, alignment.span, sample, phase, thresholds);
    Result result;
    result.figures = {
        {"latency_ui", double(sample) / kSamplesPerUi},
        {"sample_phase_ui", double(phase) / kSamplesPerUi},
        {"eye_height_mv", eye.height_min * 1e3},
        {"eye_width_ui", eye.width_min_ui},
        {"eye_width_gap_ui", eye.width_any_gap_min_ui},
    };

    // NRZ's one eye fills all three entries, so it prints its threshold instead.
    if (nrz)
        result.figures.push_back({"eye_threshold_mv", eye.threshold[0] * 1e3});
    else
        result.figures.insert(result.figures.end(), {
            {"eye_height_mv_0", eye.height[0] * 1e3},
            {"eye_height_mv_1", eye.height[1] * 1e3},
            {"eye_height_mv_2", eye.height[2] * 1e3},
            {"eye_width_ui_0", eye.width_ui[0]},
            {"eye_width_ui_1", eye.width_ui[1]},
            {"eye_width_ui_2", eye.width_ui[2]},
        });
    result.figures.insert(result.figures.end(), {
        {"symbols_checked", double(decisions.symbols_checked)},
        {"bits_checked", double(decisions.bits_checked)},
        {"bit_errors", double(decisions.bit_errors)},
        {"supply_mw", power * 1e3},
        {"energy_pj_bit", power / bit_rate * 1e12},
    });
    if (!model)
        return result;

    // model on the same symbols and record, read at this alignment and phase
    LaneConvention lane;
    lane.symbols        = symbols.size();
    lane.skip           = std::size_t(settings.skip);
    lane.min_symbols    = std::size_t(settings.min_symbols);
    lane.max_latency_ui = settings.max_latency_ui;
    lane.samples        = count;
    const LaneComparison comparison =
        compare_with_lane(pulses.main, msb_setting, lsb_setting, symbols, lane, alignment, eye.phase);
    const auto& model_eye = comparison.at_lane;
    std::cerr << kProgram << ": model at the lane's latency and phase, FIR " << msb_setting.pre << "/"
              << msb_setting.post << " MSB and " << lsb_setting.pre << "/" << lsb_setting.post
              << " LSB, thresholds " << comparison.decisions.threshold[0] * 1e3 << ' '
              << comparison.decisions.threshold[1] * 1e3 << ' ' << comparison.decisions.threshold[2] * 1e3 << " mV\n";
    result.figures.insert(result.figures.end(), {
        {"model_eye_height_mv", model_eye.height_min * 1e3},
        {"model_eye_width_ui", model_eye.width_min_ui},
        {"model_eye_height_mv_0", model_eye.height[0] * 1e3},
        {"model_eye_height_mv_1", model_eye.height[1] * 1e3},
        {"model_eye_height_mv_2", model_eye.height[2] * 1e3},
        {"model_bit_errors", double(comparison.decisions.bit_errors)},
        {"model_own_latency_ui", double(comparison.own_sample()) / kSamplesPerUi},
        {"model_own_eye_height_mv", comparison.own.height_min * 1e3},
        {"model_own_eye_width_ui", comparison.own.width_min_ui},
        {"model_latency_shift_ui", double(comparison.own_sample() - sample) / kSamplesPerUi},
        {"model_pulse_tail_msb_mv", pulses.tail_msb * 1e3},
        {"model_pulse_tail_lsb_mv", pulses.tail_lsb * 1e3},
    });
    try {
        result.figures.push_back({"model_eye_error_pct", eye_error_pct(model_eye.height_min, eye.height_min)});
    } catch (const std::invalid_argument& problem) {
        result.problem = problem.what();
    }
    return result;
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
    arguments.option("pulse-msb", "far-end pulse file of the MSB group, for the link model's eye", "");
    arguments.option("pulse-lsb", "far-end pulse file of the LSB group", "");
    arguments.option("msel", "MSB tap selects the lane ran, 14-bit decimal", "");
    arguments.option("lsel", "LSB tap selects the lane ran, 14-bit decimal", "");
    arguments.option("codes", "trim codes the lane ran, 'MPU MPD LPU LPD'", "");
    arguments.option("mode", "pam4, or nrz for a symbols file of levels 0 and 3 and one bit a symbol", "pam4");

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
        const std::string mode = arguments.text("mode");
        if (mode != "pam4" && mode != "nrz")
            throw lufrel::UsageError("--mode takes pam4 or nrz");
        settings.signalling = mode == "nrz" ? lufrel::Signalling::nrz : lufrel::Signalling::pam4;

        // link model options go together
        settings.pulse_msb = arguments.text("pulse-msb");
        settings.pulse_lsb = arguments.text("pulse-lsb");
        const bool model   = !settings.pulse_msb.empty();
        for (const char* name : {"pulse-lsb", "msel", "lsel", "codes"})
            if (arguments.text(name).empty() == model)
                throw lufrel::UsageError("--pulse-msb, --pulse-lsb, --msel, --lsel and --codes go together");
        if (model && settings.signalling == lufrel::Signalling::nrz)
            throw lufrel::UsageError("the link model's eye here is PAM4 alone, so --pulse-msb does not go with --mode nrz");
        if (model) {
            for (const char* name : {"msel", "lsel"}) {
                const long selects = arguments.integer(name);
                if (selects < 0 || selects >= (1L << 14))
                    throw lufrel::UsageError(std::string("--") + name + " must lie within 0 to 16383");
            }
            settings.msel = unsigned(arguments.integer("msel"));
            settings.lsel = unsigned(arguments.integer("lsel"));
            std::istringstream words(arguments.text("codes"));
            int code = 0;
            while (words >> code)
                settings.codes.push_back(code);
            if (!words.eof() || settings.codes.size() != 4)
                throw lufrel::UsageError("--codes takes four whole numbers, MPU MPD LPU LPD");
            for (int value : settings.codes)
                if (value < 0 || value > 63)
                    throw lufrel::UsageError("--codes must lie within 0 to 63");
        }
    } catch (const std::exception& problem) {
        std::cerr << kProgram << ": " << problem.what() << '\n' << arguments.usage(kProgram);
        return 2;
    }

    // figures only once every step has passed
    Result result;
    try {
        result = measure(settings);
    } catch (const std::exception& problem) {
        std::cerr << kProgram << ": " << problem.what() << '\n';
        return 1;
    }
    for (const auto& figure : result.figures)
        std::printf("%s = %.6g\n", figure.name.c_str(), figure.value);

    // The model's error has no meaning on a closed lane eye, so it is left
    // out, and the run fails after every other figure.
    if (!result.problem.empty()) {
        std::fflush(stdout);
        std::cerr << kProgram << ": " << result.problem << '\n';
        return 1;
    }
    return 0;
}
