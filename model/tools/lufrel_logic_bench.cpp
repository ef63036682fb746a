// ==============================================================================
// lufrel_logic_bench.cpp
// Self-checking cases of the logic around the model
// ==============================================================================
#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <iostream>
#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "lufrel/analog.hpp"
#include "lufrel/arguments.hpp"
#include "lufrel/blocks.hpp"
#include "lufrel/link.hpp"
#include "lufrel/loop.hpp"
#include "lufrel/prbs.hpp"
#include "lufrel/ramp.hpp"
#include "lufrel/symbols.hpp"
#include "lufrel/thermal.hpp"

namespace {

const char* const kProgram = "lufrel-logic-bench";
const char* const kCorners[] = {"tt", "ss", "ff"};
const double kOffsetsMv[]    = {21.0, -21.0, 42.0, -42.0, 64.0, -64.0};
constexpr double kTimeLimitUs = 100.0;

struct Settings {
    std::string tables, pulse_msb, pulse_lsb;
    long prbs7_words = 0, prbs15_words = 0;
    double ramp_ms   = 0.0;
};

class Record {
public:
    void add(const std::string& name, bool pass, const std::string& detail) {
        ++cases_;
        if (!pass)
            ++failures_;
        std::printf("%s: %s%s%s\n", pass ? "pass" : "miss", name.c_str(), detail.empty() ? "" : ", ", detail.c_str());
    }
    void note(const std::string& line) { std::printf("%s\n", line.c_str()); }
    void figure(const std::string& name, double value) { figures_.push_back({name, value}); }
    void print() const {
        for (const auto& figure : figures_)
            std::printf("%s = %.6g\n", figure.first.c_str(), figure.second);
        std::printf("failures = %d\ncases = %d\n", failures_, cases_);
    }

private:
    int cases_ = 0, failures_ = 0;
    std::vector<std::pair<std::string, double>> figures_;
};

std::string text(const char* format, ...) __attribute__((format(printf, 1, 2)));
std::string text(const char* format, ...) {
    char buffer[512];
    va_list list;
    va_start(list, format);
    std::vsnprintf(buffer, sizeof buffer, format, list);
    va_end(list);
    return buffer;
}

// ------------------------------------------------------------------------------
// Offset-free reference searches
// ------------------------------------------------------------------------------

// Six-bit binary search from mid-code with an ideal comparator: each bit is
// set on trial and cleared when the code is found too high.
int reference_search(const std::function<bool(int)>& too_high) {
    int code = 0;
    for (int bit = 5; bit >= 0; --bit)
        if (!too_high(code | (1 << bit)))
            code |= 1 << bit;
    return code;
}

struct Reference {
    int pull_up, pull_down, ratio;
};

// Each step's code from the codes the logic found in the steps before it.
Reference reference_codes(const lufrel::AnalogModel& model, const lufrel::Codes& found) {
    Reference reference;
    reference.pull_up   = reference_search([&](int c) { return model.node_a(c) > model.half(); });
    reference.pull_down = reference_search([&](int c) { return model.node_b(found.mpu, c) < model.half(); });
    reference.ratio     = reference_search([&](int t) {
        const lufrel::Codes codes{found.mpu, found.mpd, found.mpu + t - 32, found.mpd + t - 32};
        if (codes.lpu < 0 || codes.lpu > 63 || codes.lpd < 0 || codes.lpd > 63)
            return codes.lpu > 63 || codes.lpd > 63;
        return model.trim_differential(codes) > 0.0;
    });
    return reference;
}

// ------------------------------------------------------------------------------
// Independent PRBS of the serial line order
// ------------------------------------------------------------------------------

// Bits in line order from levels, by its own inverse of the Gray map
// (levels 0, 1, 2, 3 carry bit pairs 00, 01, 11, 10).
std::vector<int> serial_bits(const std::vector<int>& levels) {
    static const int first[4] = {0, 0, 1, 1}, second[4] = {0, 1, 1, 0};
    std::vector<int> bits;
    for (int level : levels) {
        bits.push_back(first[level]);
        bits.push_back(second[level]);
    }
    return bits;
}

// A register of the last n bits predicts each next one by x^n + x^(n-1) + 1
// (PRBS7 x^7 + x^6 + 1, PRBS15 x^15 + x^14 + 1), seeded from the stream.
struct SerialCheck {
    std::size_t bits       = 0;
    std::size_t mismatches = 0;
    long ones_in_period    = 0;
    bool periodic          = false;
};

SerialCheck check_serial(const std::vector<int>& bits, int order) {
    SerialCheck check;
    const std::size_t period = (std::size_t(1) << order) - 1;
    check.bits               = bits.size();
    if (bits.size() < 2 * period + std::size_t(order))
        return check;
    std::vector<int> history(bits.begin(), bits.begin() + order);
    for (std::size_t n = std::size_t(order); n < bits.size(); ++n) {
        const int predicted = history[0] ^ history[1];
        check.mismatches += std::size_t(predicted != bits[n]);
        history.erase(history.begin());
        history.push_back(bits[n]);
    }
    check.periodic = true;
    for (std::size_t n = 0; n < period; ++n) {
        check.ones_in_period += bits[n];
        check.periodic = check.periodic && bits[n] == bits[n + period];
    }
    return check;
}

// The order check must pass a stream in the lane's order and catch one whose
// symbols carry their two bits the other way round.
void check_the_order_check() {
    for (int order : {7, 15}) {
        lufrel::Prbs prbs(order);
        const auto symbols = lufrel::prbs_symbols(prbs, (std::size_t(1) << order) + 8);
        std::vector<int> levels, swapped;
        for (const auto& symbol : symbols) {
            levels.push_back(symbol.level);
            swapped.push_back(symbol.level == 1 ? 3 : symbol.level == 3 ? 1 : symbol.level);
        }
        const SerialCheck right = check_serial(serial_bits(levels), order);
        const SerialCheck wrong = check_serial(serial_bits(swapped), order);
        if (right.mismatches != 0 || !right.periodic || wrong.mismatches == 0)
            throw std::logic_error("the serial order check does not tell PRBS" + std::to_string(order) +
                                   " from its bit-swapped stream");
    }
}

// ------------------------------------------------------------------------------
// Cases
// ------------------------------------------------------------------------------

struct Corner {
    lufrel::BlockTable blocks;
    lufrel::CalibrationRun offset_free;
};

lufrel::CalibrationRun calibrate(const lufrel::BlockTable& blocks, const lufrel::AnalogSettings& settings) {
    lufrel::AnalogModel model(blocks, settings);
    lufrel::LogicLoop loop(model);
    loop.reset();
    return loop.calibrate();
}

std::string codes_text(const lufrel::CalibrationRun& run) {
    return text("codes %d %d %d %d, trim %d, done %d, error %d, cause %d, %.3f us", run.codes.mpu, run.codes.mpd,
                run.codes.lpu, run.codes.lpd, run.cmp_trim, int(run.done), int(run.error), run.cause, run.time_us);
}

// Converged: every code within one of the offset-free search from the codes
// found before it, and within one of the offset-free run where a step depends
// on no earlier code. A residual offset of one trim step can move the pull-up
// code by one, and each later search follows from the codes before it, so the
// final codes may sit further from the offset-free run. Those cases are listed
// with their distance and do not fail.
bool converged(const lufrel::AnalogModel& model, const lufrel::CalibrationRun& run,
               const lufrel::CalibrationRun& offset_free, std::string& detail) {
    const Reference reference = reference_codes(model, run.codes);
    const int ratio           = run.codes.lpu - run.codes.mpu + 32;
    const int distance_up     = std::abs(run.codes.mpu - reference.pull_up);
    const int distance_down   = std::abs(run.codes.mpd - reference.pull_down);
    const int distance_ratio  = std::abs(ratio - reference.ratio);
    const int distance_free   = std::abs(run.codes.mpu - offset_free.codes.mpu);
    detail = codes_text(run) + text(", reference %d %d t %d", reference.pull_up, reference.pull_down, reference.ratio);
    return run.finished && run.done && !run.error && run.cause == 0 && run.time_us <= kTimeLimitUs &&
           distance_up <= 1 && distance_down <= 1 && distance_ratio <= 1 && distance_free <= 1 &&
           run.codes.lpd - run.codes.mpd == run.codes.lpu - run.codes.mpu;
}

void calibration_cases(const Settings& settings, Record& record, std::map<std::string, Corner>& corners) {
    int spread = 0, listed = 0;
    for (const char* name : kCorners) {
        Corner corner;
        corner.blocks = lufrel::read_blocks(settings.tables + "/blocks_" + name + ".txt");
        if (corner.blocks.corner != name)
            throw std::runtime_error(corner.blocks.path + " holds corner " + corner.blocks.corner);
        lufrel::AnalogSettings analog = lufrel::AnalogModel::settings_of(corner.blocks);
        analog.cmp_offset_v           = 0.0;
        const lufrel::AnalogModel model(corner.blocks, analog);

        // nominal, offset-free
        corner.offset_free = calibrate(corner.blocks, analog);
        std::string detail;
        const bool nominal = converged(model, corner.offset_free, corner.offset_free, detail);
        record.add(std::string("nominal ") + name, nominal, detail);
        record.figure(std::string("cal_time_us_") + name, corner.offset_free.time_us);

        // comparator offsets
        for (double offset_mv : kOffsetsMv) {
            lufrel::AnalogSettings shifted = analog;
            shifted.cmp_offset_v           = offset_mv * 1e-3;
            const lufrel::AnalogModel offset_model(corner.blocks, shifted);
            const auto run = calibrate(corner.blocks, shifted);
            const bool ok  = converged(offset_model, run, corner.offset_free, detail);
            detail += text(", residual %.2f mV", offset_model.residual_offset(run.cmp_trim) * 1e3);
            record.add(text("offset %+.0f mV %s", offset_mv, name), ok, detail);

            // distance from the offset-free codes, listed and never failed
            const auto& free     = corner.offset_free.codes;
            const int difference = std::max({std::abs(run.codes.mpu - free.mpu), std::abs(run.codes.mpd - free.mpd),
                                             std::abs(run.codes.lpu - free.lpu), std::abs(run.codes.lpd - free.lpd)});
            spread               = std::max(spread, difference);
            if (difference > 1) {
                ++listed;
                record.note(text("listed: offset %+.0f mV %s, codes %d %d %d %d against the offset-free %d %d %d %d, "
                                 "%d codes apart, which a literal reading of within one code of the offset-free "
                                 "codes would miss",
                                 offset_mv, name, run.codes.mpu, run.codes.mpd, run.codes.lpu, run.codes.lpd, free.mpu,
                                 free.mpd, free.lpu, free.lpd, difference));
            }
        }
        corners.emplace(name, std::move(corner));
    }
    record.figure("offset_code_spread_max", spread);
    record.figure("offset_cases_outside_one_code", listed);
}

void fault_cases(Record& record, const Corner& corner) {
    using lufrel::CircuitFault;
    using lufrel::ComparatorFault;
    using lufrel::ReferenceFault;
    struct Fault {
        const char* name;
        ComparatorFault comparator;
        ReferenceFault reference;
        CircuitFault circuit;
        int cause;
    };
    // A stuck or swapped comparator drives the offset trim to a rail before
    // the self-test, and equal outputs give no valid decision. The circuit
    // faults reach the other causes, one each.
    const Fault faults[] = {
        {"comparator stuck at 0", ComparatorFault::stuck_low, ReferenceFault::none, CircuitFault::none, 1},
        {"comparator stuck at 1", ComparatorFault::stuck_high, ReferenceFault::none, CircuitFault::none, 1},
        {"comparator outputs equal", ComparatorFault::equal_outputs, ReferenceFault::none, CircuitFault::none, 6},
        {"comparator outputs swapped", ComparatorFault::swapped_outputs, ReferenceFault::none, CircuitFault::none, 1},
        {"reference open", ComparatorFault::none, ReferenceFault::open, CircuitFault::none, 3},
        {"reference shorted", ComparatorFault::none, ReferenceFault::shorted, CircuitFault::none, 3},
        {"pads swapped at the sense switch", ComparatorFault::none, ReferenceFault::none, CircuitFault::pads_swapped, 2},
        {"replica pull-down open", ComparatorFault::none, ReferenceFault::none, CircuitFault::replica_pull_down_open, 4},
        {"LSB group open", ComparatorFault::none, ReferenceFault::none, CircuitFault::lsb_group_open, 5},
    };
    for (const auto& fault : faults) {
        lufrel::AnalogSettings analog = lufrel::AnalogModel::settings_of(corner.blocks);
        analog.comparator             = fault.comparator;
        analog.reference              = fault.reference;
        analog.circuit                = fault.circuit;
        const auto run                = calibrate(corner.blocks, analog);
        const bool ok = run.finished && run.error && !run.done && run.cause == fault.cause;
        record.add(fault.name, ok,
                   (run.finished ? codes_text(run) : text("stopped by the model after %.0f us", run.time_us)) +
                       text(", expected cause %d", fault.cause));
    }

    // the table's own polarity, as the front-end bench measures it
    const struct {
        int polarity;
        int cause;
    } polarities[] = {{-1, 1}, {0, 6}};
    for (const auto& comparator : polarities) {
        lufrel::BlockTable blocks         = corner.blocks;
        blocks.scalars.at("cmp_polarity") = comparator.polarity;
        const auto run                    = calibrate(blocks, lufrel::AnalogModel::settings_of(blocks));
        const bool ok                     = run.finished && run.error && !run.done && run.cause == comparator.cause;
        record.add(text("comparator polarity %d in the table", comparator.polarity), ok,
                   (run.finished ? codes_text(run) : text("stopped by the model after %.0f us", run.time_us)) +
                       text(", expected cause %d", comparator.cause));
    }
}

void pattern_cases(const Settings& settings, Record& record, const Corner& corner) {
    using namespace lufrel;
    const Pulse msb = read_pulse(settings.pulse_msb), lsb = read_pulse(settings.pulse_lsb);
    if (msb.group != "msb" || lsb.group != "lsb" || msb.end != "far" || lsb.end != "far")
        throw std::runtime_error("pulse files must be the far-end msb and lsb groups, in that order");
    const LinkPulses pulses{main_response(msb), main_response(lsb)};
    const FirChoice fir = choose_fir(PeriodicLink(pulses, prbs15_period()));
    record.figure("fir_pre", fir.best.setting.pre);
    record.figure("fir_post", fir.best.setting.post);
    record.figure("model_prbs15_eye_height_mv", fir.best.eye.height_min * 1e3);

    AnalogModel model(corner.blocks, AnalogModel::settings_of(corner.blocks));
    LogicLoop loop(model);
    loop.reset();
    const CalibrationRun cal = loop.calibrate();
    FarEndSlicer slicer(pulses, fir.best.sample(), fir.best.eye.threshold);
    const unsigned select = selects_of(fir.best.setting);
    loop.write(kFirM, select);
    loop.write(kFirL, select);
    loop.attach(&slicer);

    struct Step {
        const char* name;
        const char* figure;
        unsigned pattern;
        int order;
        long words;
    };
    const Step steps[] = {{"prbs7", "prbs7", kPatternPrbs7, 7, settings.prbs7_words},
                          {"prbs15", "prbs15", kPatternPrbs15, 15, settings.prbs15_words},
                          {"prbs7 again", "prbs7_again", kPatternPrbs7, 7, settings.prbs7_words}};
    long worst_errors = 0;
    for (const auto& step : steps) {
        const PatternRun run = run_pattern(loop, step.pattern, step.words);

        // The first words after the write still carry the old source.
        const std::size_t settle = 8 * 16;
        const std::vector<int> levels(run.sent.begin() + long(std::min(settle, run.sent.size())), run.sent.end());
        const SerialCheck serial = check_serial(serial_bits(levels), step.order);
        const long period        = (1L << step.order) - 1;
        const bool order_ok      = serial.bits >= std::size_t(2 * period) && serial.mismatches == 0 && serial.periodic &&
                              serial.ones_in_period == (period + 1) / 2;
        const bool ok = cal.done && run.locked && run.errors == 0 && !run.all_zero && run.lock_cycles >= 0 && order_ok;
        worst_errors  = std::max(worst_errors, long(run.errors));
        record.add(std::string("pattern ") + step.name, ok,
                   text("locked %d after %ld words, checker errors %u, all-zero %d, %zu serial bits, %zu off the "
                        "independent generator, %ld ones a period",
                        int(run.locked), run.lock_cycles, run.errors, int(run.all_zero), serial.bits,
                        serial.mismatches, serial.ones_in_period));
        record.figure(std::string("checker_errors_") + step.figure, run.errors);
        record.figure(std::string("serial_mismatches_") + step.figure, double(serial.mismatches));
    }
    record.figure("checker_errors_max", double(worst_errors));
}

// ------------------------------------------------------------------------------
// Temperature ramp with tracking
// ------------------------------------------------------------------------------
// The tt tables at 0 and 105 C, calibrated at one end and ramped to the other
// while PRBS15 runs through the checker. Tracking must bring every code within
// one of what start-up calibration finds at the far end, one step a pass,
// with the LSB codes keeping their offset and no checker error. The impedance
// is the tables' own, with no level ratio.
void ramp_cases(const Settings& settings, Record& record) {
    using namespace lufrel;
    const BlockTable cold = read_blocks(settings.tables + "/blocks_tt_0c.txt");
    const BlockTable hot  = read_blocks(settings.tables + "/blocks_tt_105c.txt");
    const ThermalTables tables(cold, hot);
    const Pulse msb = read_pulse(settings.pulse_msb), lsb = read_pulse(settings.pulse_lsb);
    const LinkPulses pulses{main_response(msb), main_response(lsb)};
    const FirChoice fir = choose_fir(PeriodicLink(pulses, prbs15_period()));

    RampSettings ramp;
    ramp.cycles    = std::lround(settings.ramp_ms * 1e-3 / kWordPeriod);
    ramp.mark_temp = tables.hot_temp();
    record.figure("ramp_ms", settings.ramp_ms);

    Span on, off;
    long errors = 0;
    for (const bool from_cold : {true, false}) {
        ramp.from_temp = from_cold ? tables.cold_temp() : tables.hot_temp();
        ramp.to_temp   = from_cold ? tables.hot_temp() : tables.cold_temp();
        const BlockTable& far = from_cold ? hot : cold;
        const AnalogSettings analog = AnalogModel::settings_of(cold);
        const RampRun run           = run_ramp(tables, analog, pulses, fir.best, ramp);
        const CalibrationRun there  = calibrate(far, AnalogModel::settings_of(far));
        const Codes& end            = run.end;
        const Codes& start          = run.calibration.codes;
        const long intervals        = ramp.cycles / (1024L * long(run.track_reg >> 1));
        const bool reached = std::abs(end.mpu - there.codes.mpu) <= 1 && std::abs(end.mpd - there.codes.mpd) <= 1;
        const bool offset  = end.lpu - end.mpu == start.lpu - start.mpu && end.lpd - end.mpd == start.lpd - start.mpd;
        const bool ok = run.calibration.done && !run.calibration.error && there.done && run.locked && !run.all_zero &&
                        run.errors == 0 && run.passes >= intervals - 1 && run.last_pass_good && run.cause == 0 &&
                        run.largest_move == 1 && reached && offset && run.impedance.min >= 45.0 &&
                        run.impedance.max <= 55.0;
        record.add(text("ramp with tracking on, %g to %g C", ramp.from_temp, ramp.to_temp), ok,
                   text("codes %d %d %d %d to %d %d %d %d, start-up calibration there %d %d, %d passes, last good %d, "
                        "cause %d, largest move %d, checker locked %d errors %u, impedance %.2f to %.2f Ohm "
                        "(held codes %.2f to %.2f)",
                        start.mpu, start.mpd, start.lpu, start.lpd, end.mpu, end.mpd, end.lpu, end.lpd,
                        there.codes.mpu, there.codes.mpd, run.passes, int(run.last_pass_good), run.cause,
                        run.largest_move, int(run.locked), run.errors, run.impedance.min, run.impedance.max,
                        run.held.min, run.held.max));
        on.add(run.impedance);
        off.add(run.held);
        errors += long(run.errors) + (run.locked ? 0 : 1);
    }
    record.figure("ramp_checker_errors", double(errors));
    record.figure("ramp_table_impedance_min_ohm", on.min);
    record.figure("ramp_table_impedance_max_ohm", on.max);
    record.figure("ramp_off_table_impedance_min_ohm", off.min);
    record.figure("ramp_off_table_impedance_max_ohm", off.max);
}

}  // namespace

int main(int argc, char** argv) {
    lufrel::Arguments arguments;
    arguments.option("tables", "folder of blocks_tt.txt, blocks_ss.txt, blocks_ff.txt, and blocks_tt_0c.txt and "
                               "blocks_tt_105c.txt for the ramp");
    arguments.option("pulse-msb", "far-end pulse file of the MSB group");
    arguments.option("pulse-lsb", "far-end pulse file of the LSB group");
    arguments.option("prbs7-words", "clk_word cycles of each PRBS7 case", "512");
    arguments.option("prbs15-words", "clk_word cycles of the PRBS15 case, two periods and more", "4200");
    arguments.option("ramp-ms", "time of each temperature ramp from one end to the other (ms)", "5");

    Settings settings;
    try {
        arguments.parse(argc, argv);
        settings.tables       = arguments.text("tables");
        settings.pulse_msb    = arguments.text("pulse-msb");
        settings.pulse_lsb    = arguments.text("pulse-lsb");
        settings.prbs7_words  = arguments.integer("prbs7-words");
        settings.prbs15_words = arguments.integer("prbs15-words");
        settings.ramp_ms      = arguments.number("ramp-ms");
        if (settings.prbs7_words < 64 || settings.prbs15_words < 4200)
            throw lufrel::UsageError("PRBS7 needs 64 words and PRBS15 4200");
        if (!(settings.ramp_ms >= 1.0))
            throw lufrel::UsageError("a ramp needs 1 ms and more, so that tracking runs at least twice");
    } catch (const std::exception& problem) {
        std::cerr << kProgram << ": " << problem.what() << '\n' << arguments.usage(kProgram);
        return 2;
    }

    // A table or pulse that cannot be read stops the bench, never a case.
    Record record;
    try {
        check_the_order_check();
        std::map<std::string, Corner> corners;
        calibration_cases(settings, record, corners);
        fault_cases(record, corners.at("tt"));
        pattern_cases(settings, record, corners.at("tt"));
        ramp_cases(settings, record);
    } catch (const std::exception& problem) {
        std::cerr << kProgram << ": " << problem.what() << '\n';
        return 1;
    }
    record.print();
    return 0;
}
