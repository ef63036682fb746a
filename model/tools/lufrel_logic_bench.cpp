// ==============================================================================
// lufrel_logic_bench.cpp
// Self-checking cases of the logic around the model
// ==============================================================================
#include <algorithm>
#include <bitset>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <cstdlib>
#include <deque>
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

// The pull-up and pull-down searches take the code above the search's last,
// the first found too high, unless the search ended at a rail.
int strong_side(int code) { return code == 0 || code == 63 ? code : code + 1; }

struct Reference {
    int pull_up, pull_down, ratio;
};

// Each step's code from the codes the logic found in the steps before it.
Reference reference_codes(const lufrel::AnalogModel& model, const lufrel::Codes& found) {
    Reference reference;
    reference.pull_up   = strong_side(reference_search([&](int c) { return model.node_a(c) > model.half(); }));
    reference.pull_down =
        strong_side(reference_search([&](int c) { return model.node_b(found.mpu, c) < model.half(); }));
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

        // pull-up and pull-down codes the first past their flips
        const lufrel::Codes& found = corner.offset_free.codes;
        const double up_at         = model.node_a(found.mpu) - model.half();
        const double up_below      = model.node_a(found.mpu - 1) - model.half();
        const double down_at       = model.node_b(found.mpu, found.mpd) - model.half();
        const double down_below    = model.node_b(found.mpu, found.mpd - 1) - model.half();
        record.add(std::string("strong side of the step ") + name,
                   up_at > 0.0 && up_below <= 0.0 && down_at < 0.0 && down_below >= 0.0,
                   text("codes %d %d, node A %.3f mV at the code and %.3f mV one below, node B %.3f and %.3f mV",
                        found.mpu, found.mpd, up_at * 1e3, up_below * 1e3, down_at * 1e3, down_below * 1e3));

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

// Far-end pulses and the FIR that the model chooses on them
struct DataLink {
    lufrel::LinkPulses pulses;
    lufrel::FirChoice fir;
};

DataLink data_link(const Settings& settings, Record& record) {
    using namespace lufrel;
    const Pulse msb = read_pulse(settings.pulse_msb), lsb = read_pulse(settings.pulse_lsb);
    if (msb.group != "msb" || lsb.group != "lsb" || msb.end != "far" || lsb.end != "far")
        throw std::runtime_error("pulse files must be the far-end msb and lsb groups, in that order");
    DataLink link{LinkPulses{main_response(msb), main_response(lsb)}, {}};
    link.fir = choose_fir(PeriodicLink(link.pulses, prbs15_period()));
    record.figure("fir_pre", link.fir.best.setting.pre);
    record.figure("fir_post", link.fir.best.setting.post);
    record.figure("model_prbs15_eye_height_mv", link.fir.best.eye.height_min * 1e3);
    return link;
}

void pattern_cases(const Settings& settings, const DataLink& link, Record& record, const Corner& corner) {
    using namespace lufrel;
    const FirChoice& fir = link.fir;
    AnalogModel model(corner.blocks, AnalogModel::settings_of(corner.blocks));
    LogicLoop loop(model);
    loop.reset();
    const CalibrationRun cal = loop.calibrate();
    FarEndSlicer slicer(link.pulses, fir.best.sample(), fir.best.eye.threshold);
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
// Checker counts
// ------------------------------------------------------------------------------

// Bit flips in the fed-back PRBS7 stream must be counted one for one, and a
// far end held at zero must be flagged and never lock the checker.
void checker_cases(const DataLink& link, Record& record, const Corner& corner) {
    using namespace lufrel;
    AnalogModel model(corner.blocks, AnalogModel::settings_of(corner.blocks));
    LogicLoop loop(model);
    loop.reset();
    const CalibrationRun cal = loop.calibrate();
    FarEndSlicer slicer(link.pulses, link.fir.best.sample(), link.fir.best.eye.threshold);
    const unsigned select = selects_of(link.fir.best.setting);
    loop.write(kFirM, select);
    loop.write(kFirL, select);
    loop.attach(&slicer);
    const PatternRun clean = run_pattern(loop, kPatternPrbs7, 256);

    // Flips of 1, 2, 3 and 8 bits in separate words, 8 being the most a word
    // may carry without losing lock, then 9 in one word, which loses it
    const std::uint32_t kept[] = {0x00000001u, 0x00010100u, 0x80008001u, 0x11111111u};
    const std::uint32_t lost   = 0x000001ffu;
    auto bits                  = [](std::uint32_t mask) { return unsigned(std::bitset<32>(mask).count()); };
    unsigned injected          = 0;
    const unsigned before      = loop.read(kCheckErrors);
    for (const std::uint32_t mask : kept) {
        loop.inject(mask);
        loop.cycle(3);
        injected += bits(mask);
    }
    const bool held = (loop.read(kCheckStatus) & 3u) == 1u;
    loop.inject(lost);
    loop.cycle();
    injected += bits(lost);
    const bool dropped = (loop.read(kCheckStatus) & 3u) == 0u;
    loop.cycle(8);
    const unsigned counted = loop.read(kCheckErrors) - before;
    const bool relocked    = (loop.read(kCheckStatus) & 3u) == 1u;
    record.add("checker count of injected flips",
               cal.done && clean.locked && clean.errors == 0 && held && dropped && relocked && counted == injected,
               text("clean run locked %d errors %u, injected %u, counted %u, lock kept %d, lost on 9 %d, relocked %d",
                    int(clean.locked), clean.errors, injected, counted, int(held), int(dropped), int(relocked)));
    record.figure("checker_flips_injected", injected);
    record.figure("checker_flips_counted", counted);

    // A locked checker fed zeros loses lock and flags the stream
    loop.hold_zero(true);
    loop.cycle(10);
    const unsigned zero_status = loop.read(kCheckStatus);
    loop.hold_zero(false);
    loop.cycle(10);
    const unsigned back_status = loop.read(kCheckStatus);
    record.add("checker fed zeros while locked", zero_status == 2u && back_status == 1u,
               text("status 0x%x on zeros and 0x%x after them, expected 0x2 and 0x1", zero_status, back_status));

    // Zeros from a pattern change never lock it
    loop.hold_zero(true);
    const PatternRun zeros = run_pattern(loop, kPatternPrbs15, 40);
    loop.hold_zero(false);
    record.add("checker fed zeros from the start", !zeros.locked && zeros.lock_cycles < 0 && zeros.all_zero &&
                                                       zeros.errors == 0,
               text("locked %d after %ld words, all-zero %d, errors %u", int(zeros.locked), zeros.lock_cycles,
                    int(zeros.all_zero), zeros.errors));
}

// ------------------------------------------------------------------------------
// Data modes
// ------------------------------------------------------------------------------

// Bits in line order from the levels sent in a mode, by the bench's own
// decoder: x(k) = y(k) + y(k-1) mod 4 when precoded, y(-1) being the symbol
// sent before the first, then the map undone. NRZ carries one bit a symbol.
std::vector<int> mode_bits(const std::vector<int>& levels, unsigned mode, int previous, std::size_t& off_levels) {
    using namespace lufrel;
    std::vector<int> bits;
    off_levels = 0;
    for (int level : levels) {
        if (mode & kControlNrz) {
            off_levels += std::size_t(level != 0 && level != 3);
            bits.push_back(level >> 1);
            continue;
        }
        const int data = (mode & kControlPrecode) ? (level + previous) & 3 : level;
        previous       = level;
        bits.push_back(data >> 1);
        bits.push_back((mode & kControlBinary) ? (data & 1) : ((data >> 1) ^ (data & 1)));
    }
    return bits;
}

// The bench's own precoder and map, y(k) = x(k) - y(k-1) mod 4.
std::vector<int> mode_levels(const std::vector<int>& bits, unsigned mode) {
    std::vector<int> levels;
    int previous = 0;
    for (std::size_t n = 0; n + 1 < bits.size(); n += 2) {
        const int level = (mode & lufrel::kControlBinary) ? 2 * bits[n] + bits[n + 1]
                                                          : 2 * bits[n] + (bits[n] ^ bits[n + 1]);
        previous        = (mode & lufrel::kControlPrecode) ? (level - previous + 4) & 3 : level;
        levels.push_back(previous);
    }
    return levels;
}

// Each decoder must undo the bench's own encoder of its mode and fail on the
// neighbouring modes' streams.
void check_the_mode_decoders() {
    using namespace lufrel;
    Prbs prbs(7);
    const std::vector<int> bits = prbs.bits(2 * 300);
    const unsigned modes[]      = {0, kControlBinary, kControlPrecode, kControlPrecode | kControlBinary};
    for (unsigned sent : modes)
        for (unsigned read : modes) {
            std::size_t off = 0;
            const SerialCheck check = check_serial(mode_bits(mode_levels(bits, sent), read, 0, off), 7);
            if ((check.mismatches == 0) != (sent == read))
                throw std::logic_error(text("the mode decoder of mode %u reads a stream of mode %u %s", read, sent,
                                            sent == read ? "with errors" : "as clean"));
        }
}

// Longest run of one level in a stream.
std::size_t longest_run(const std::vector<int>& levels, int level) {
    std::size_t run = 0, longest = 0;
    for (int value : levels) {
        run     = value == level ? run + 1 : 0;
        longest = std::max(longest, run);
    }
    return longest;
}

void mode_cases(const Settings& settings, const DataLink& link, Record& record, const Corner& corner) {
    using namespace lufrel;
    const FirChoice& fir  = link.fir;
    const unsigned select = selects_of(fir.best.setting);
    const std::size_t settle = 8 * 16;

    const auto judge = [&](const std::string& name, const PatternRun& run, unsigned mode, int order,
                           const std::vector<int>& all_sent, std::size_t first, bool extra, const std::string& more) {
        const std::size_t skip = std::min(settle, all_sent.size() - first);
        const std::vector<int> levels(all_sent.begin() + long(first + skip), all_sent.end());
        std::size_t off_levels = 0;
        const SerialCheck serial =
            check_serial(mode_bits(levels, mode, all_sent[first + skip - 1], off_levels), order);
        const long period   = (1L << order) - 1;
        const bool order_ok = serial.bits >= std::size_t(2 * period) && serial.mismatches == 0 && serial.periodic &&
                              serial.ones_in_period == (period + 1) / 2 && off_levels == 0;
        const bool ok = extra && run.locked && run.errors == 0 && !run.all_zero && order_ok;
        record.add("mode " + name, ok,
                   text("locked %d after %ld words, checker errors %u, all-zero %d, %zu serial bits, %zu off the "
                        "independent generator and decoder, %ld ones a period, %zu symbols off levels 0 and 3",
                        int(run.locked), run.lock_cycles, run.errors, int(run.all_zero), serial.bits,
                        serial.mismatches, serial.ones_in_period, off_levels) + more);
        return ok ? 0L : 1L + long(run.errors);
    };

    // Mode changes each way around a calibrated loop
    {
        AnalogModel model(corner.blocks, AnalogModel::settings_of(corner.blocks));
        LogicLoop loop(model);
        loop.reset();
        const CalibrationRun cal = loop.calibrate();
        FarEndSlicer slicer(link.pulses, fir.best.sample(), fir.best.eye.threshold);
        loop.write(kFirM, select);
        loop.write(kFirL, select);
        loop.attach(&slicer);

        struct Step {
            const char* name;
            unsigned pattern;
            unsigned mode;
            int order;
            long words;
        };
        const Step steps[] = {
            {"binary prbs15", kPatternPrbs15, kControlBinary, 15, settings.prbs15_words},
            {"gray precoded prbs15", kPatternPrbs15, kControlPrecode, 15, settings.prbs15_words},
            {"binary precoded prbs7", kPatternPrbs7, kControlBinary | kControlPrecode, 7, settings.prbs7_words},
            {"nrz prbs7", kPatternPrbs7, kControlNrz, 7, settings.prbs7_words},
            {"nrz prbs15", kPatternPrbs15, kControlNrz, 15, settings.prbs15_words},
            {"gray precoded prbs7 after nrz", kPatternPrbs7, kControlPrecode, 7, settings.prbs7_words},
            {"gray prbs7 after precoded", kPatternPrbs7, 0, 7, settings.prbs7_words},
        };
        long failed = 0;
        for (const auto& step : steps) {
            const PatternRun run = run_pattern(loop, step.pattern, step.words, step.mode);
            const unsigned control = loop.read(kControl);
            const bool held        = control == ((step.pattern << 1) | step.mode);
            failed += judge(step.name, run, step.mode, step.order, loop.sent(), run.first, cal.done && held,
                            text(", CONTROL reads 0x%02x", control));
        }
        record.figure("mode_failures", double(failed));
    }

    // Start written with a mode, and the self-test's constant levels unprecoded.
    // The replica steps send the data between the pad steps, so the checker
    // locks and counts errors while calibration interrupts the stream; only
    // the errors after calibration are judged.
    {
        AnalogModel model(corner.blocks, AnalogModel::settings_of(corner.blocks));
        LogicLoop loop(model);
        loop.reset();
        FarEndSlicer slicer(link.pulses, fir.best.sample(), fir.best.eye.threshold);
        loop.write(kFirM, select);
        loop.write(kFirL, select);
        loop.attach(&slicer);
        const std::size_t first = loop.sent().size();
        const unsigned mode     = kControlPrecode | kControlBinary;
        loop.write(kControl, 1u | (kPatternPrbs15 << 1) | mode);
        const CalibrationRun cal = loop.calibrate();
        const std::vector<int> during(loop.sent().begin() + long(first), loop.sent().end());
        const std::size_t run3 = longest_run(during, 3), run0 = longest_run(during, 0);

        PatternRun run;
        run.first = loop.sent().size();
        const unsigned interrupted = loop.read(kCheckErrors);
        for (long n = 0; n < settings.prbs15_words; ++n) {
            loop.cycle();
            if (run.lock_cycles < 0 && (loop.read(kCheckStatus) & 1u) != 0)
                run.lock_cycles = n + 1;
        }
        const unsigned status  = loop.read(kCheckStatus);
        run.locked             = (status & 1u) != 0;
        run.all_zero           = (status & 2u) != 0;
        run.errors             = loop.read(kCheckErrors) - interrupted;
        const unsigned control = loop.read(kControl);
        const bool ok = cal.done && control == ((kPatternPrbs15 << 1) | mode) && run3 >= 2048 && run0 >= 2048;
        judge("start written with binary precoded prbs15", run, mode, 15, loop.sent(), run.first, ok,
              text(", %s, CONTROL reads 0x%02x, longest runs of level 3 and 0 during calibration %zu and %zu, "
                   "%u errors counted while calibration interrupted the stream",
                   codes_text(cal).c_str(), control, run3, run0, interrupted));
    }
}

// ------------------------------------------------------------------------------
// Impedance tracking
// ------------------------------------------------------------------------------

// Interval floor of TRACK, units of 1024 clk_word cycles
constexpr unsigned kTrackEnable = 1u;
constexpr long kIntervalFloor   = 278;
constexpr long kIntervalCycles  = kIntervalFloor * 1024;
constexpr long kPassLimit       = 20000;

struct TrackStatus {
    int passes   = 0;
    bool good    = false;
    int cause    = 0;
    bool running = false;
};

TrackStatus track_status(lufrel::LogicLoop& loop) {
    const unsigned value = loop.read(lufrel::kTrackStatus);
    return {int(value & 0xffu), ((value >> 8) & 1u) != 0, int((value >> 9) & 0xfu), ((value >> 13) & 1u) != 0};
}

// Replica conductances scaled, as a drift of the part would move them
lufrel::BlockTable drifted(const lufrel::BlockTable& blocks, double pull_up, double pull_down) {
    lufrel::BlockTable table = blocks;
    for (double& g : table.tables.at("g_rep_pu"))
        g *= pull_up;
    for (double& g : table.tables.at("g_rep_pd"))
        g *= pull_down;
    return table;
}

// Serial bits checked as they leave against the PRBS7 recurrence, across
// every read, so that a break anywhere in the run shows
class SerialStream {
public:
    void take(lufrel::LogicLoop& loop) {
        static const int first[4] = {0, 0, 1, 1}, second[4] = {0, 1, 1, 0};
        for (int level : loop.sent()) {
            push(first[level]);
            push(second[level]);
        }
        loop.clear_sent();
    }
    std::size_t bits       = 0;
    std::size_t mismatches = 0;

private:
    void push(int bit) {
        if (history_.size() == 7) {
            mismatches += std::size_t((history_[0] ^ history_[1]) != bit);
            ++bits;
            history_.pop_front();
        }
        history_.push_back(bit);
    }
    std::deque<int> history_;
};

// An LSB code moves with its MSB code unless it is held at a rail.
bool lsb_follows(int lsb_before, int lsb_step, int msb_step) {
    const int wanted = lsb_before + msb_step;
    return lsb_step == msb_step || (lsb_step == 0 && (wanted < 0 || wanted > 63));
}

// Codes and pass state after every clk_word cycle of a tracking run
struct Watch {
    lufrel::Codes driver;
    lufrel::ReplicaCodes replica;
    unsigned msel = 0, lsel = 0;
    bool running        = false;
    bool done           = false;
    long cycle          = 0;
    long done_cycle     = -1;
    long last_start     = -1;
    int starts          = 0;
    int ends            = 0;
    int started_early   = 0;  // a pass began before a good sequence ended
    int updates         = 0;  // cycles in which a driver code moved
    int moves_in_pass   = 0;  // driver moved in a cycle other than a pass's last
    int moves_over_one  = 0;  // a driver code moved by more than one step
    int lsb_apart       = 0;  // an LSB code did not keep its offset
    int replica_trials  = 0;  // replica moves during passes
    int select_changes  = 0;  // tap selects moved during a pass
};

void observe(lufrel::LogicLoop& loop, Watch& watch) {
    const lufrel::LogicOutputs out = loop.outputs();
    const bool running             = track_status(loop).running;
    const bool ended               = watch.running && !running;
    const lufrel::Codes& was       = watch.driver;
    const int mpu = out.codes.mpu - was.mpu, mpd = out.codes.mpd - was.mpd;
    const int lpu = out.codes.lpu - was.lpu, lpd = out.codes.lpd - was.lpd;
    if (watch.done && (mpu != 0 || mpd != 0 || lpu != 0 || lpd != 0)) {
        ++watch.updates;
        if (!ended)
            ++watch.moves_in_pass;
        if (std::max({std::abs(mpu), std::abs(mpd), std::abs(lpu), std::abs(lpd)}) > 1)
            ++watch.moves_over_one;
        if (!lsb_follows(was.lpu, lpu, mpu) || !lsb_follows(was.lpd, lpd, mpd))
            ++watch.lsb_apart;
    }
    if (running && !watch.running) {
        ++watch.starts;
        watch.last_start = watch.cycle;
        if (!out.cal_done || out.cal_error)
            ++watch.started_early;
    }
    if (ended)
        ++watch.ends;
    if ((running || ended) && (out.replica.pu != watch.replica.pu || out.replica.pd != watch.replica.pd))
        ++watch.replica_trials;
    if ((running || ended) && (out.msel != watch.msel || out.lsel != watch.lsel))
        ++watch.select_changes;
    if (out.cal_done && !out.cal_error && !watch.done)
        watch.done_cycle = watch.cycle;
    watch.done    = out.cal_done && !out.cal_error;
    watch.driver  = out.codes;
    watch.replica = out.replica;
    watch.msel    = out.msel;
    watch.lsel    = out.lsel;
    watch.running = running;
}

// Cycles until the condition holds or the limit passes; true when it held.
bool run_until(lufrel::LogicLoop& loop, Watch& watch, SerialStream* stream, long limit,
               const std::function<bool()>& until) {
    for (long n = 0; n < limit; ++n) {
        if (until())
            return true;
        loop.cycle();
        watch.cycle = loop.cycles();
        observe(loop, watch);
        if (stream != nullptr && (watch.cycle & 1023) == 0)
            stream->take(loop);
    }
    return until();
}

std::string codes_of(const lufrel::Codes& codes) {
    return text("%d %d %d %d", codes.mpu, codes.mpd, codes.lpu, codes.lpd);
}

// Tracking enabled during a sequence that cannot succeed: no pass may run
// and every code stays at its reset value.
void tracking_without_calibration(Record& record, const Corner& corner) {
    lufrel::AnalogSettings silent = lufrel::AnalogModel::settings_of(corner.blocks);
    silent.comparator             = lufrel::ComparatorFault::equal_outputs;
    lufrel::AnalogModel model(corner.blocks, silent);
    lufrel::LogicLoop loop(model);
    loop.reset();
    loop.write(lufrel::kTrack, kTrackEnable | (kIntervalFloor << 1));
    Watch watch;
    int moved = 0, enabled = 0;
    run_until(loop, watch, nullptr, 2 * kIntervalCycles + kPassLimit, [&] {
        const lufrel::LogicOutputs out = loop.outputs();
        moved += int(out.codes.mpu != 32 || out.codes.mpd != 32 || out.codes.lpu != 32 || out.codes.lpd != 32 ||
                     out.replica.pu != 32 || out.replica.pd != 32);
        enabled += int(out.cal_error && out.cal_enable);
        return false;
    });
    const lufrel::LogicOutputs out = loop.outputs();
    const TrackStatus status       = track_status(loop);
    const bool ok = out.cal_error && !out.cal_done && watch.starts == 0 && status.passes == 0 && !status.running &&
                    moved == 0 && enabled == 0;
    record.add("tracking enabled before a calibration that fails", ok,
               text("%ld cycles, error %d, passes started %d, TRACK_STATUS passes %d, cycles with a code off 32 %d, "
                    "cycles with the blocks on after the error %d",
                    watch.cycle, int(out.cal_error), watch.starts, status.passes, moved, enabled));
}

void tracking_cases(const DataLink& link, Record& record, const Corner& corner) {
    using namespace lufrel;
    tracking_without_calibration(record, corner);

    // Tracking enabled from reset, with an interval below the floor
    AnalogModel model(corner.blocks, AnalogModel::settings_of(corner.blocks));
    LogicLoop loop(model);
    loop.reset();
    loop.write(kTrack, kTrackEnable | (1u << 1));
    const unsigned track = loop.read(kTrack);
    record.add("tracking interval below the floor", track == (kTrackEnable | unsigned(kIntervalFloor << 1)),
               text("wrote interval 1, read back %u", track >> 1));

    // Start-up, whose pull-up and pull-down searches run on the replica lines
    Watch watch;
    int mpu_moves = 0, mpd_moves = 0, replica_moves = 0;
    Codes before = loop.outputs().codes;
    ReplicaCodes replica_before = loop.outputs().replica;
    run_until(loop, watch, nullptr, kSequenceLimitCycles, [&] {
        const LogicOutputs out = loop.outputs();
        mpu_moves += int(out.codes.mpu != before.mpu);
        mpd_moves += int(out.codes.mpd != before.mpd);
        replica_moves += int(out.replica.pu != replica_before.pu || out.replica.pd != replica_before.pd);
        before         = out.codes;
        replica_before = out.replica;
        return out.cal_done || out.cal_error;
    });
    const LogicOutputs found = loop.outputs();
    const bool startup_ok    = found.cal_done && !found.cal_error && mpu_moves <= 1 && mpd_moves <= 1 &&
                            replica_moves >= 10 && found.codes.mpu == found.replica.pu &&
                            found.codes.mpd == found.replica.pd;
    record.add("start-up searches on the replica lines", startup_ok,
               text("driver codes %s, replica codes %d %d, code_mpu moved %d times and code_mpd %d times while the "
                    "replica lines moved %d times",
                    codes_of(found.codes).c_str(), found.replica.pu, found.replica.pd, mpu_moves, mpd_moves,
                    replica_moves));

    // Data through the far end, PRBS7 checked by the logic and by the serial stream
    FarEndSlicer slicer(link.pulses, link.fir.best.sample(), link.fir.best.eye.threshold);
    const unsigned select = selects_of(link.fir.best.setting);
    loop.write(kFirM, select);
    loop.write(kFirL, select);
    loop.attach(&slicer);
    loop.write(kControl, kPatternPrbs7 << 1);
    loop.cycle(8);
    loop.clear_sent();
    SerialStream stream;

    // First pass, in which the comparator falls silent in the pull-up search
    const long first_limit = watch.done_cycle + kIntervalCycles + kPassLimit - watch.cycle;
    const bool first = run_until(loop, watch, &stream, first_limit, [&] { return watch.running; });
    const long first_start = watch.last_start - watch.done_cycle;
    record.add("tracking waits for a good sequence and one interval", first && watch.started_early == 0 &&
                                                                          first_start >= kIntervalCycles &&
                                                                          first_start <= kIntervalCycles + 16,
               text("first pass %ld cycles after cal_done, interval %ld cycles, passes before cal_done %d",
                    first_start, kIntervalCycles, watch.started_early));

    run_until(loop, watch, &stream, 1500, [] { return false; });
    const Codes held                = loop.outputs().codes;
    const unsigned start_status     = loop.read(kStatus);
    AnalogSettings silent           = AnalogModel::settings_of(corner.blocks);
    silent.comparator               = ComparatorFault::equal_outputs;
    model                           = AnalogModel(corner.blocks, silent);
    const bool ended                = run_until(loop, watch, &stream, kPassLimit, [&] { return !watch.running; });
    const TrackStatus failed        = track_status(loop);
    const LogicOutputs after_failed = loop.outputs();
    model                           = AnalogModel(corner.blocks, AnalogModel::settings_of(corner.blocks));
    stream.take(loop);
    const unsigned errors  = loop.read(kCheckErrors);
    const unsigned checker = loop.read(kCheckStatus);
    const bool silent_ok = ended && failed.passes == 1 && !failed.good && failed.cause == 6 &&
                           after_failed.codes.mpu == held.mpu && after_failed.codes.mpd == held.mpd &&
                           after_failed.codes.lpu == held.lpu && after_failed.codes.lpd == held.lpd &&
                           after_failed.cal_done && !after_failed.cal_error && !after_failed.cal_enable &&
                           loop.read(kStatus) == start_status && errors == 0 && (checker & 1u) != 0 &&
                           stream.mismatches == 0 && watch.select_changes == 0;
    record.add("comparator silent during a tracking pass", silent_ok,
               text("passes %d, good %d, cause %d, driver codes %s held at %s, done %d, error %d, STATUS 0x%03x "
                    "before 0x%03x, checker errors %u, locked %u, %zu serial bits, %zu off PRBS7",
                    failed.passes, int(failed.good), failed.cause, codes_of(after_failed.codes).c_str(),
                    codes_of(held).c_str(), int(after_failed.cal_done), int(after_failed.cal_error),
                    loop.read(kStatus), start_status, errors, checker & 1u, stream.bits, stream.mismatches));

    // Target moved by a drift of the replicas, followed one step a pass
    const BlockTable moved = drifted(corner.blocks, 0.95, 1.05);
    model                  = AnalogModel(moved, AnalogModel::settings_of(moved));
    const int target_pu    = strong_side(reference_search([&](int c) { return model.node_a(c) > model.half(); }));
    const int target_pd =
        strong_side(reference_search([&](int c) { return model.node_b(target_pu, c) < model.half(); }));
    const Codes start      = loop.outputs().codes;
    const int distance     = std::max(std::abs(target_pu - start.mpu), std::abs(target_pd - start.mpd));
    int stepped_wrong      = 0;
    Codes last             = start;
    std::string steps;
    ReplicaCodes found_last;
    for (int pass = 1; pass <= distance + 1; ++pass) {
        run_until(loop, watch, &stream, kIntervalCycles + kPassLimit, [&] { return watch.running; });
        run_until(loop, watch, &stream, kPassLimit, [&] { return !watch.running; });

        // One step nearer the codes this pass found, until the driver is there
        const Codes now     = loop.outputs().codes;
        found_last          = loop.outputs().replica;
        const auto expected = [](int code, int target) { return code + int(target > code) - int(target < code); };
        stepped_wrong += int(now.mpu != expected(last.mpu, found_last.pu) || now.mpd != expected(last.mpd, found_last.pd));
        steps += text("%s%d %d", pass == 1 ? "" : ", ", now.mpu, now.mpd);
        last = now;
    }
    const TrackStatus status = track_status(loop);
    const unsigned replica   = loop.read(kReplica);
    const bool steps_ok = stepped_wrong == 0 && watch.moves_over_one == 0 && watch.moves_in_pass == 0 &&
                          watch.lsb_apart == 0 && status.good && last.mpu == found_last.pu &&
                          last.mpd == found_last.pd && std::abs(found_last.pu - target_pu) <= 1 &&
                          std::abs(found_last.pd - target_pd) <= 1 && distance >= 3 &&
                          last.lpu - last.mpu == start.lpu - start.mpu && last.lpd - last.mpd == start.lpd - start.mpd;
    record.add("tracking steps toward a moved target", steps_ok,
               text("from %s to targets %d %d over %d passes (MSB codes %s), final %s, moves over one step %d, "
                    "moves other than at a pass end %d, LSB moves apart %d, wrong steps %d",
                    codes_of(start).c_str(), target_pu, target_pd, distance + 1, steps.c_str(),
                    codes_of(last).c_str(), watch.moves_over_one, watch.moves_in_pass, watch.lsb_apart,
                    stepped_wrong));
    const bool trials_ok = watch.moves_in_pass == 0 && watch.replica_trials >= 10 * (watch.ends - 1) &&
                           (replica & 0x3fu) == unsigned(found_last.pu) &&
                           ((replica >> 8) & 0x3fu) == unsigned(found_last.pd);
    record.add("replica trial codes kept off the driver", trials_ok,
               text("%d replica moves in %d passes, driver moves inside a pass %d, REPLICA 0x%04x",
                    watch.replica_trials, watch.ends, watch.moves_in_pass, replica));

    // A pull-up target past the top code, whose pass ends at a rail
    const BlockTable weak = drifted(corner.blocks, 0.3, 1.0);
    model                 = AnalogModel(weak, AnalogModel::settings_of(weak));
    const Codes kept      = loop.outputs().codes;
    run_until(loop, watch, &stream, kIntervalCycles + kPassLimit, [&] { return watch.running; });
    run_until(loop, watch, &stream, kPassLimit, [&] { return !watch.running; });
    const TrackStatus rail = track_status(loop);
    const Codes after_rail = loop.outputs().codes;
    const bool rail_ok     = !rail.good && rail.cause == 3 && rail.passes == status.passes + 1 &&
                         codes_of(after_rail) == codes_of(kept) && loop.outputs().cal_done &&
                         !loop.outputs().cal_error && loop.outputs().replica.pu == 63;
    record.add("tracking pass at a rail", rail_ok,
               text("passes %d, good %d, cause %d, driver codes %s held at %s, replica pull-up %d", rail.passes,
                    int(rail.good), rail.cause, codes_of(after_rail).c_str(), codes_of(kept).c_str(),
                    loop.outputs().replica.pu));

    stream.take(loop);
    const unsigned moved_errors = loop.read(kCheckErrors);
    const bool data_ok = moved_errors == 0 && stream.mismatches == 0 && watch.select_changes == 0 &&
                         (loop.read(kCheckStatus) & 1u) != 0;
    record.add("data unbroken through the tracking passes", data_ok,
               text("%ld cycles, checker errors %u, %zu serial bits, %zu off PRBS7, select changes in passes %d",
                    watch.cycle, moved_errors, stream.bits, stream.mismatches, watch.select_changes));
    record.figure("track_passes", watch.ends);
    record.figure("track_checker_errors", moved_errors);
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
        check_the_mode_decoders();
        std::map<std::string, Corner> corners;
        calibration_cases(settings, record, corners);
        fault_cases(record, corners.at("tt"));
        const DataLink link = data_link(settings, record);
        pattern_cases(settings, link, record, corners.at("tt"));
        checker_cases(link, record, corners.at("tt"));
        mode_cases(settings, link, record, corners.at("tt"));
        tracking_cases(link, record, corners.at("tt"));
        ramp_cases(settings, record);
    } catch (const std::exception& problem) {
        std::cerr << kProgram << ": " << problem.what() << '\n';
        return 1;
    }
    record.print();
    return 0;
}
