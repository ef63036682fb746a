// ==============================================================================
// lufrel_link.cpp
// Calibration on the Verilated logic, FIR choice and far-end link
// ==============================================================================
#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <fstream>
#include <iostream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "lufrel/analog.hpp"
#include "lufrel/arguments.hpp"
#include "lufrel/blocks.hpp"
#include "lufrel/link.hpp"
#include "lufrel/loop.hpp"
#include "lufrel/mismatch.hpp"
#include "lufrel/prbs.hpp"
#include "lufrel/ramp.hpp"
#include "lufrel/symbols.hpp"

namespace {

const char* const kProgram = "lufrel-link";

struct Figure {
    std::string name;
    double value;
};

// Bathtub widths are read at an error rate of 1e-12, over slicer offsets of
// up to 30 mV in 0.5 mV steps.
constexpr double kBathtubLimit = -12.0;
constexpr double kSlicerSpan   = 30e-3;
constexpr int kSlicerSteps     = 60;

struct Settings {
    std::string blocks, pulse_msb, pulse_lsb, calibration, bathtub, trace;
    lufrel::AnalogSettings analog;
    bool offset_given = false;
    double noise_v    = 0.0;
    double jitter_s   = 0.0;
    long loop_words   = 0;
    bool fir_fixed    = false;
    bool modes        = true;
    lufrel::FirSetting fir;
    lufrel::LaneConvention lane;
    std::string serializer;
    std::string ramp_cold, ramp_hot, ramp_levels, ramp_out;
    double ramp_ms = 0.0;
};

void write_calibration(const std::string& path, const std::vector<Figure>& lines) {
    std::ofstream out(path);
    if (!out)
        throw std::runtime_error("cannot write calibration file " + path);
    for (const auto& line : lines) {
        char text[96];
        std::snprintf(text, sizeof text, "%s = %.10g\n", line.name.c_str(), line.value);
        out << text;
    }
    out.close();
    if (!out)
        throw std::runtime_error("cannot write calibration file " + path);
}

// One row a move of the codes or the comparator trim, from reset on.
void write_trace(const std::string& path, const lufrel::CalibrationRun& run) {
    std::ofstream out(path);
    if (!out)
        throw std::runtime_error("cannot write trace file " + path);
    out << "# model, calibration from reset\n# time_us cmp_trim code_mpu code_mpd code_lpu code_lpd\n";
    char text[120];
    for (const auto& point : run.trace) {
        std::snprintf(text, sizeof text, "%.4f %d %d %d %d %d\n", point.time_us, point.cmp_trim, point.codes.mpu,
                      point.codes.mpd, point.codes.lpu, point.codes.lpd);
        out << text;
    }
    out.close();
    if (!out)
        throw std::runtime_error("cannot write trace file " + path);
}

// Two blocks for gnuplot's index, phase first and slicer offset second.
void write_bathtub(const std::string& path, const lufrel::Bathtub& bathtub, const lufrel::FirSetting& setting,
                   bool timed) {
    std::ofstream out(path);
    if (!out)
        throw std::runtime_error("cannot write bathtub file " + path);
    char text[240];
    std::snprintf(text, sizeof text,
                  "# model estimate, Gaussian tails of %.3g mV rms noise averaged over %.3g ps rms Gaussian jitter, "
                  "on the ISI of %zu symbols of periodic PRBS15%s, FIR [%d %d %d]/20\n",
                  bathtub.centre.noise_rms * 1e3, bathtub.centre.jitter_rms * 1e12, bathtub.centre.symbols,
                  timed ? " with the serializer's crossing offsets" : "", -setting.pre, setting.main(), -setting.post);
    out << text << "# phase_ui log10_ber\n";
    for (const auto& point : bathtub.phase) {
        std::snprintf(text, sizeof text, "%.6f %.4f\n", point.offset, point.log10_ber);
        out << text;
    }
    out << "\n\n# slicer_offset_mv log10_ber\n";
    for (const auto& point : bathtub.slicer) {
        std::snprintf(text, sizeof text, "%.3f %.4f\n", point.offset * 1e3, point.log10_ber);
        out << text;
    }
    out.close();
    if (!out)
        throw std::runtime_error("cannot write bathtub file " + path);
}

// ------------------------------------------------------------------------------
// Temperature ramp
// ------------------------------------------------------------------------------

void write_codes(const std::string& path, const lufrel::Codes& codes, double temp) {
    write_calibration(path, {{"code_mpu", double(codes.mpu)},
                             {"code_mpd", double(codes.mpd)},
                             {"code_lpu", double(codes.lpu)},
                             {"code_lpd", double(codes.lpd)},
                             {"ramp_temp_c", temp}});
}

// Both directions, calibrated at one end and ramped to the other. The
// impedance of each level is scaled by its transistor-to-table ratio at the
// corner's own temperature and codes. Codes held at the calibration give the
// figure with tracking off. Each level's figures hold side P at that level
// and side N at the mirror level. Each direction that does not start at the
// corner's own temperature writes the codes it held on passing it.
std::vector<Figure> ramp_figures(const Settings& settings, const lufrel::AnalogModel& own, const lufrel::Codes& codes,
                                 const lufrel::LinkPulses& pulses, const lufrel::PeriodicEye& chosen,
                                 double own_temp) {
    using namespace lufrel;
    const std::clock_t start = std::clock();
    const ThermalTables tables(read_blocks(settings.ramp_cold), read_blocks(settings.ramp_hot));
    AnalogSettings analog = settings.analog;
    if (!settings.offset_given)
        analog.cmp_offset_v = own.settings().cmp_offset_v;
    if (!(own_temp >= tables.cold_temp() && own_temp <= tables.hot_temp()))
        throw std::runtime_error("the corner's own temperature lies outside the ramp");

    RampSettings ramp;
    ramp.level_ratio = level_ratios(own, codes, read_figures(settings.ramp_levels));
    ramp.cycles      = std::lround(settings.ramp_ms * 1e-3 / kWordPeriod);
    ramp.mark_temp   = own_temp;

    std::vector<Figure> figures;
    const double range = tables.hot_temp() - tables.cold_temp();
    figures.push_back({"ramp_ms", settings.ramp_ms});
    figures.push_back({"ramp_rate_c_per_ms", range / settings.ramp_ms});
    figures.push_back({"ramp_cycles", double(ramp.cycles)});
    for (int level = 0; level < 4; ++level)
        figures.push_back({"ramp_level_ratio_" + std::to_string(level), ramp.level_ratio[std::size_t(level)]});

    Span on, off;
    std::array<Span, 4> by_level;
    double errors = 0.0, passes_min = 1e9, cause_max = 0.0, move_max = 0.0;
    double interval_us = 0.0;
    int failed_sequences = 0;
    for (const bool from_cold : {true, false}) {
        ramp.from_temp = from_cold ? tables.cold_temp() : tables.hot_temp();
        ramp.to_temp   = from_cold ? tables.hot_temp() : tables.cold_temp();
        const RampRun run = run_ramp(tables, analog, pulses, chosen, ramp);
        const std::string name = "ramp_from_" + std::string(from_cold ? "cold" : "hot") + "_";
        const CalibrationRun& cal = run.calibration;
        figures.push_back({name + "cal_done", double(cal.done && !cal.error)});
        figures.push_back({name + "cal_code_mpu", double(cal.codes.mpu)});
        figures.push_back({name + "cal_code_mpd", double(cal.codes.mpd)});
        figures.push_back({name + "cal_code_lpu", double(cal.codes.lpu)});
        figures.push_back({name + "cal_code_lpd", double(cal.codes.lpd)});
        if (!cal.done || cal.error) {
            ++failed_sequences;
            continue;
        }
        figures.push_back({name + "end_code_mpu", double(run.end.mpu)});
        figures.push_back({name + "end_code_mpd", double(run.end.mpd)});
        figures.push_back({name + "end_code_lpu", double(run.end.lpu)});
        figures.push_back({name + "end_code_lpd", double(run.end.lpd)});
        figures.push_back({name + "impedance_min_ohm", run.impedance.min});
        figures.push_back({name + "impedance_max_ohm", run.impedance.max});
        figures.push_back({name + "off_impedance_min_ohm", run.held.min});
        figures.push_back({name + "off_impedance_max_ohm", run.held.max});
        figures.push_back({name + "checker_errors", double(run.errors)});
        figures.push_back({name + "checker_locked", double(run.locked)});
        figures.push_back({name + "passes", double(run.passes)});
        figures.push_back({name + "last_pass_good", double(run.last_pass_good)});
        figures.push_back({name + "track_cause", double(run.cause)});
        figures.push_back({name + "code_moves", double(run.code_moves)});
        figures.push_back({name + "largest_move", double(run.largest_move)});
        on.add(run.impedance);
        off.add(run.held);
        for (std::size_t level = 0; level < 4; ++level)
            by_level[level].add(run.by_level[level]);
        errors += double(run.errors) + (run.locked && !run.all_zero ? 0.0 : 1.0);
        passes_min = std::min(passes_min, double(run.passes));
        cause_max  = std::max(cause_max, double(run.cause));
        move_max   = std::max(move_max, double(run.largest_move));
        if (ramp.from_temp != own_temp) {
            if (!run.mark_passed)
                throw std::runtime_error("the ramp never passed the corner's own temperature");
            if (!settings.ramp_out.empty())
                write_codes(settings.ramp_out + "/ramp_codes_from_" + (from_cold ? "cold" : "hot") + ".txt",
                            run.marked, own_temp);
            figures.push_back({name + "own_temp_code_mpu", double(run.marked.mpu)});
            figures.push_back({name + "own_temp_code_mpd", double(run.marked.mpd)});
        }
        interval_us = double(run.track_reg >> 1) * 1024.0 * kWordPeriod * 1e6;
    }

    // A direction whose sequence failed leaves the worst figures out, so the rows fail.
    figures.push_back({"ramp_failed_sequences", double(failed_sequences)});
    if (failed_sequences == 0) {
        figures.push_back({"ramp_impedance_min_ohm", on.min});
        figures.push_back({"ramp_impedance_max_ohm", on.max});
        for (int level = 0; level < 4; ++level) {
            const std::string name = "ramp_level" + std::to_string(level) + "_impedance_";
            figures.push_back({name + "min_ohm", by_level[std::size_t(level)].min});
            figures.push_back({name + "max_ohm", by_level[std::size_t(level)].max});
        }
        figures.push_back({"ramp_off_impedance_min_ohm", off.min});
        figures.push_back({"ramp_off_impedance_max_ohm", off.max});
        figures.push_back({"ramp_checker_errors", errors});
        figures.push_back({"ramp_passes_min", passes_min});
        figures.push_back({"ramp_interval_us", interval_us});
        figures.push_back({"ramp_track_cause_max", cause_max});
        figures.push_back({"ramp_largest_move", move_max});
    }
    figures.push_back({"ramp_cpu_s", double(std::clock() - start) / CLOCKS_PER_SEC});
    return figures;
}

std::vector<Figure> run(const Settings& settings) {
    using namespace lufrel;
    std::vector<Figure> figures, calibration;
    const BlockTable blocks = read_blocks(settings.blocks);
    AnalogSettings analog_settings = settings.analog;
    if (!settings.offset_given)
        analog_settings.cmp_offset_v = blocks.number("cmp_offset_v");
    AnalogModel analog(blocks, analog_settings);

    // pulses first, so that a bad file stops the run before the logic does
    const bool link = !settings.pulse_msb.empty();
    LinkPulses pulses;
    std::vector<std::vector<int>> pulse_codes;
    if (link) {
        const Pulse msb = read_pulse(settings.pulse_msb), lsb = read_pulse(settings.pulse_lsb);
        if (msb.group != "msb" || lsb.group != "lsb")
            throw std::runtime_error("pulse files must hold the msb and the lsb group, in that order");
        if (msb.end != "far" || lsb.end != "far")
            throw std::runtime_error("pulse files must be taken at the far end");
        pulses = {main_response(msb), main_response(lsb)};
        pulse_codes = {msb.codes, lsb.codes};
    }

    // calibration from reset
    LogicLoop loop(analog);
    loop.reset();
    const CalibrationRun cal = loop.calibrate();
    if (cal.stopped)
        std::cerr << kProgram << ": the sequence neither finished nor stopped in error within " << kSequenceLimit * 1e6
                  << " us of logic time, so the model stopped it\n";
    if (!settings.trace.empty())
        write_trace(settings.trace, cal);
    const Codes& codes = cal.codes;
    calibration        = {{"code_mpu", double(codes.mpu)}, {"code_mpd", double(codes.mpd)},
                          {"code_lpu", double(codes.lpu)}, {"code_lpd", double(codes.lpd)},
                          {"cmp_trim", double(cal.cmp_trim)}};
    figures            = calibration;
    figures.push_back({"cal_done", double(cal.done)});
    figures.push_back({"cal_error", double(cal.error)});
    figures.push_back({"cause", double(cal.cause)});
    figures.push_back({"model_strobes", double(cal.strobes)});
    figures.push_back({"model_sequence_stopped", double(cal.stopped)});
    if (cal.done && !cal.error)
        figures.push_back({"model_cal_time_us", cal.time_us});

    // sensed nodes at the codes found, the replicas at their own
    const ReplicaCodes& replica = cal.replica;
    figures.push_back({"model_residual_offset_mv", analog.residual_offset(cal.cmp_trim) * 1e3});
    figures.push_back({"model_node_a_mv", (analog.node_a(replica.pu) - analog.half()) * 1e3});
    figures.push_back({"model_node_b_mv", (analog.node_b(replica.pu, replica.pd) - analog.half()) * 1e3});
    figures.push_back({"model_trim_diff_mv", analog.trim_differential(codes) * 1e3});
    figures.push_back({"model_null_code_mpu", double(analog.null_pull_up())});
    figures.push_back({"model_null_code_mpd", double(analog.null_pull_down(replica.pu))});
    figures.push_back({"model_null_ratio", double(analog.null_ratio(codes.mpu, codes.mpd))});

    // Codes that each input polarity alone would find, the comparator's
    // residual offset at the trim found moving the null one way with the
    // swap low and the other way with it high.
    const double residual = analog.residual_offset(cal.cmp_trim);
    for (const auto& [swap, shift] : {std::pair<const char*, double>{"low", -residual}, {"high", residual}}) {
        const std::string tail = std::string("_swap_") + swap;
        figures.push_back({"model_pull_up_code" + tail, double(analog.null_pull_up(shift))});
        figures.push_back({"model_pull_down_code" + tail, double(analog.null_pull_down(replica.pu, shift))});
        figures.push_back({"model_ratio_code" + tail, double(analog.null_ratio(codes.mpu, codes.mpd, shift))});
    }

    // FIR on traffic, the lane's record, the error rate and the loop in mission
    if (link) {
        // pulses taken at other codes than those found
        const std::vector<int> found{codes.mpu, codes.mpd, codes.lpu, codes.lpd};
        int differ = 0;
        for (const auto& taken : pulse_codes)
            differ += taken.empty() ? 1 : int(taken != found);
        figures.push_back({"pulse_codes_differ", double(differ)});

        // FIR and sampling phase on a whole PRBS15 period, then the lane's record at that FIR
        LaneConvention lane = settings.lane;
        if (!settings.serializer.empty()) {
            lane.timing = serializer_timing_of(read_figures(settings.serializer));
            for (int window = 0; window < kWindows; ++window)
                figures.push_back({"model_window_shift_w" + std::to_string(window) + "_ps",
                                   lane.timing.window_mean(window) * 1e12});
        }
        const std::clock_t start = std::clock();
        const PeriodicLink traffic(pulses, prbs15_period(), lane.timing);
        const PeriodicEye chosen = settings.fir_fixed ? periodic_eye(traffic, settings.fir) : choose_fir(traffic).best;
        const double choice_s    = double(std::clock() - start) / CLOCKS_PER_SEC;
        Prbs prbs(7, lane.state);
        const auto symbols    = prbs_symbols(prbs, lane.symbols);
        const ModelEye record = lane_eye(pulses, chosen.setting, symbols, lane);
        const unsigned select = selects_of(chosen.setting);
        const ErrorRate rate  = estimate_error_rate(traffic, chosen.setting, chosen.sample(), settings.noise_v,
                                                    settings.jitter_s);
        std::cerr << kProgram << ": model_ber_log10 is an estimate, no count of errors: the Gaussian tails of "
                  << rate.noise_rms * 1e3 << " mV rms noise, averaged over " << rate.jitter_rms * 1e12
                  << " ps rms Gaussian jitter of each sampling instant, on the ISI of each of " << rate.symbols
                  << " symbols of periodic PRBS15"
                  << (settings.serializer.empty() ? "" : " with the serializer's crossing offsets") << '\n';
        calibration.push_back({"msel", double(select)});
        calibration.push_back({"lsel", double(select)});
        calibration.push_back({"fir_pre", double(chosen.setting.pre)});
        calibration.push_back({"fir_post", double(chosen.setting.post)});
        figures.push_back({"fir_pre", double(chosen.setting.pre)});
        figures.push_back({"fir_post", double(chosen.setting.post)});
        figures.push_back({"model_eye_height_mv", record.eye.height_min * 1e3});
        figures.push_back({"model_eye_width_ui", record.eye.width_min_ui});
        figures.push_back({"model_latency_ui", double(record.sample()) / kSamplesPerUi});
        figures.push_back({"model_symbols_checked", double(record.decisions.symbols_checked)});
        figures.push_back({"model_bit_errors", double(record.decisions.bit_errors)});
        figures.push_back({"model_prbs15_eye_height_mv", chosen.eye.height_min * 1e3});
        figures.push_back({"model_prbs15_eye_width_ui", chosen.eye.width_min_ui});
        figures.push_back({"model_prbs15_latency_ui", double(chosen.sample()) / kSamplesPerUi});
        figures.push_back({"model_prbs15_symbols", double(traffic.symbols())});
        figures.push_back({"model_fir_choice_cpu_s", choice_s});
        figures.push_back({"model_ber_log10", rate.log10_ber});
        figures.push_back({"model_ber_margin_mv", rate.worst_margin * 1e3});
        figures.push_back({"model_ber_noise_mv", rate.noise_rms * 1e3});
        figures.push_back({"model_ber_jitter_ps", rate.jitter_rms * 1e12});
        figures.push_back({"model_ber_symbols", double(rate.symbols)});

        if (!settings.bathtub.empty()) {
            const Bathtub bathtub = estimate_bathtub(traffic, chosen.setting, chosen.sample(), settings.noise_v,
                                                     settings.jitter_s, kSlicerSpan, kSlicerSteps);
            write_bathtub(settings.bathtub, bathtub, chosen.setting, !settings.serializer.empty());
            figures.push_back({"model_bathtub_width_ui", bathtub_width(bathtub.phase, kBathtubLimit)});
            figures.push_back({"model_bathtub_slicer_mv", bathtub_width(bathtub.slicer, kBathtubLimit) * 1e3});
        }

        // FIR of the precoded and NRZ modes, each on its own PRBS15 traffic
        const std::clock_t modes_start = std::clock();
        for (const DataMode mode : {DataMode::gray_precoded, DataMode::nrz}) {
            if (!settings.modes)
                break;
            const Signalling signalling = mode == DataMode::nrz ? Signalling::nrz : Signalling::pam4;
            const PeriodicLink own(pulses, prbs15_mode_period(mode), lane.timing, signalling);
            const PeriodicEye eye  = settings.fir_fixed ? periodic_eye(own, settings.fir) : choose_fir(own).best;
            const std::string tail = std::string("_") + mode_name(mode);
            figures.push_back({"fir_pre" + tail, double(eye.setting.pre)});
            figures.push_back({"fir_post" + tail, double(eye.setting.post)});
            figures.push_back({"model_prbs15_eye_height_mv" + tail, eye.eye.height_min * 1e3});
            figures.push_back({"model_prbs15_eye_width_ui" + tail, eye.eye.width_min_ui});
            figures.push_back({"model_prbs15_symbols" + tail, double(own.symbols())});
            if (mode == DataMode::nrz) {
                const ErrorRate nrz = estimate_error_rate(own, eye.setting, eye.sample(), settings.noise_v,
                                                          settings.jitter_s);
                figures.push_back({"model_ber_log10" + tail, nrz.log10_ber});
            }
        }
        if (settings.modes)
            figures.push_back({"model_mode_fir_choice_cpu_s", double(std::clock() - modes_start) / CLOCKS_PER_SEC});

        if (cal.done && !cal.error) {
            FarEndSlicer slicer(pulses, chosen.sample(), chosen.eye.threshold);
            loop.write(kFirM, select);
            loop.write(kFirL, select);
            loop.attach(&slicer);
            const PatternRun prbs7  = run_pattern(loop, kPatternPrbs7, settings.loop_words);
            const PatternRun prbs15 = run_pattern(loop, kPatternPrbs15, settings.loop_words);
            figures.push_back({"checker_locked", double(prbs7.locked && prbs15.locked)});
            figures.push_back({"checker_errors", double(prbs7.errors + prbs15.errors)});
            figures.push_back({"checker_errors_prbs7", double(prbs7.errors)});
            figures.push_back({"checker_errors_prbs15", double(prbs15.errors)});
            figures.push_back({"checker_words", double(settings.loop_words)});
        }

        // A ramp that cannot run leaves its figures out, which fails its rows,
        // and the link's own figures stand.
        if (!settings.ramp_cold.empty()) {
            try {
                if (!(cal.done && !cal.error))
                    throw std::runtime_error("the ramp needs the codes at the corner's own temperature, and the "
                                             "sequence did not end done");
                const auto ramp = ramp_figures(settings, analog, codes, pulses, chosen, blocks.number("temp"));
                figures.insert(figures.end(), ramp.begin(), ramp.end());
                figures.push_back({"ramp_failed", 0.0});
            } catch (const std::exception& problem) {
                std::cerr << kProgram << ": the ramp failed: " << problem.what() << '\n';
                figures.push_back({"ramp_failed", 1.0});
            }
        }
    }

    calibration.push_back({"cal_done", double(cal.done)});
    calibration.push_back({"cal_error", double(cal.error)});
    calibration.push_back({"cause", double(cal.cause)});
    if (cal.done && !cal.error)
        calibration.push_back({"cal_time_us", cal.time_us});
    if (!settings.calibration.empty())
        write_calibration(settings.calibration, calibration);
    return figures;
}

}  // namespace

int main(int argc, char** argv) {
    lufrel::Arguments arguments;
    arguments.option("blocks", "block table of the corner");
    arguments.option("pulse-msb", "far-end pulse file of the MSB group", "");
    arguments.option("pulse-lsb", "far-end pulse file of the LSB group", "");
    arguments.option("calibration", "calibration file to write", "");
    arguments.option("bathtub", "bathtub table to write, with the pulses", "");
    arguments.option("trace", "training trace to write, codes and trim against time", "");
    arguments.option("cmp-offset-v", "comparator offset at trim 64 in place of the table's (V)", "");
    arguments.option("comparator-fault", "none, stuck_low, stuck_high, equal_outputs or swapped_outputs", "none");
    arguments.option("reference-fault", "none, open or shorted", "none");
    arguments.option("circuit-fault", "none, pads_swapped, replica_pull_down_open or lsb_group_open", "none");
    arguments.option("settle-tau", "time constant of every sensed node (s)", "20e-9");
    arguments.option("noise-mv", "rms noise of the error-rate estimate (mV)", "1");
    arguments.option("jitter-ps", "rms jitter of the error-rate estimate (ps)", "1");
    arguments.option("loop-words", "clk_word cycles of PRBS7, then of PRBS15, fed back to the checker", "4200");
    arguments.option("fir", "tap setting 'PRE/POST' in twentieths, or 'choose' for the best of the 66", "choose");
    arguments.option("modes", "'all' to choose the FIR of the precoded and NRZ modes on their own traffic too, "
                              "or 'none'", "all");
    arguments.option("lane-symbols", "PRBS7 symbols of the lane bench", "168");
    arguments.option("lane-skip", "symbols the lane bench never compares", "12");
    arguments.option("lane-samples", "samples of the lane's record from its first launch, UI/64 apart", "11896");
    arguments.option("serializer", "serializer figures whose output crossings time each tap stream's edges", "");
    arguments.option("ramp-cold", "block table at the cold end of the temperature ramp, with the pulses", "");
    arguments.option("ramp-hot", "block table at the hot end of the temperature ramp", "");
    arguments.option("ramp-levels", "level figures of the transistor driver at the codes found", "");
    arguments.option("ramp-ms", "time of the ramp from one end to the other (ms)", "5");
    arguments.option("ramp-out", "folder for the codes each ramp held at the corner's own temperature", "");

    Settings settings;
    try {
        arguments.parse(argc, argv);
        settings.blocks      = arguments.text("blocks");
        settings.pulse_msb   = arguments.text("pulse-msb");
        settings.pulse_lsb   = arguments.text("pulse-lsb");
        settings.calibration = arguments.text("calibration");
        settings.bathtub     = arguments.text("bathtub");
        settings.trace       = arguments.text("trace");
        if (!settings.bathtub.empty() && settings.pulse_msb.empty())
            throw lufrel::UsageError("--bathtub needs the pulses");
        settings.serializer  = arguments.text("serializer");
        if (!settings.serializer.empty() && settings.pulse_msb.empty())
            throw lufrel::UsageError("--serializer needs the pulse files");
        if (settings.pulse_msb.empty() != settings.pulse_lsb.empty())
            throw lufrel::UsageError("--pulse-msb and --pulse-lsb go together");
        settings.ramp_cold   = arguments.text("ramp-cold");
        settings.ramp_hot    = arguments.text("ramp-hot");
        settings.ramp_levels = arguments.text("ramp-levels");
        settings.ramp_out    = arguments.text("ramp-out");
        settings.ramp_ms     = arguments.number("ramp-ms");
        if (settings.ramp_cold.empty() != settings.ramp_hot.empty() ||
            settings.ramp_cold.empty() != settings.ramp_levels.empty())
            throw lufrel::UsageError("--ramp-cold, --ramp-hot and --ramp-levels go together");
        if (!settings.ramp_cold.empty() && settings.pulse_msb.empty())
            throw lufrel::UsageError("the ramp needs the pulse files");
        if (!(settings.ramp_ms > 0.0))
            throw lufrel::UsageError("--ramp-ms must be positive");
        settings.offset_given = !arguments.text("cmp-offset-v").empty();
        if (settings.offset_given)
            settings.analog.cmp_offset_v = arguments.number("cmp-offset-v");
        settings.analog.comparator   = lufrel::comparator_fault_named(arguments.text("comparator-fault"));
        settings.analog.reference    = lufrel::reference_fault_named(arguments.text("reference-fault"));
        settings.analog.circuit      = lufrel::circuit_fault_named(arguments.text("circuit-fault"));
        settings.analog.settle_tau_s = arguments.number("settle-tau");
        settings.noise_v             = arguments.number("noise-mv") * 1e-3;
        settings.jitter_s            = arguments.number("jitter-ps") * 1e-12;
        settings.loop_words          = arguments.integer("loop-words");
        if (arguments.integer("lane-symbols") < 1 || arguments.integer("lane-skip") < 0 ||
            arguments.integer("lane-samples") < 1)
            throw lufrel::UsageError("--lane-symbols and --lane-samples must be positive, --lane-skip not negative");
        settings.lane.symbols        = std::size_t(arguments.integer("lane-symbols"));
        const std::string fir        = arguments.text("fir");
        if (fir != "choose") {
            int pre = -1, post = -1;
            char slash = 0, extra = 0;
            if (std::sscanf(fir.c_str(), "%d%c%d%c", &pre, &slash, &post, &extra) != 3 || slash != '/' || pre < 0 ||
                pre > 5 || post < 0 || post > 10)
                throw lufrel::UsageError("--fir takes PRE/POST, pre 0 to 5 and post 0 to 10 twentieths, or choose");
            settings.fir_fixed = true;
            settings.fir       = {pre, post};
        }
        const std::string modes      = arguments.text("modes");
        if (modes != "all" && modes != "none")
            throw lufrel::UsageError("--modes takes all or none");
        settings.modes               = modes == "all";
        settings.lane.skip           = std::size_t(arguments.integer("lane-skip"));
        settings.lane.samples        = std::size_t(arguments.integer("lane-samples"));
        if (!(settings.noise_v > 0.0) || settings.jitter_s < 0.0 || settings.loop_words < 1)
            throw lufrel::UsageError("--noise-mv and --loop-words must be positive, --jitter-ps not negative");
    } catch (const std::exception& problem) {
        std::cerr << kProgram << ": " << problem.what() << '\n' << arguments.usage(kProgram);
        return 2;
    }

    std::vector<Figure> figures;
    try {
        figures = run(settings);
    } catch (const std::exception& problem) {
        std::cerr << kProgram << ": " << problem.what() << '\n';
        return 1;
    }
    for (const auto& figure : figures)
        std::printf("%s = %.6g\n", figure.name.c_str(), figure.value);
    return 0;
}
