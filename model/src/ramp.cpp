// ==============================================================================
// ramp.cpp
// Temperature ramp of a calibrated part with tracking
// ==============================================================================
#include "lufrel/ramp.hpp"

#include <algorithm>
#include <cstdlib>
#include <stdexcept>

namespace lufrel {

void Span::add(double value) {
    min = std::min(min, value);
    max = std::max(max, value);
}

void Span::add(const Span& other) {
    if (other.empty())
        return;
    add(other.min);
    add(other.max);
}

Span level_impedances(const AnalogModel& analog, const Codes& codes, const std::array<double, 4>& ratio) {
    Span span;
    for (int level = 0; level < 4; ++level) {
        if (!(ratio[std::size_t(level)] > 0.0))
            throw std::invalid_argument("impedance ratio of level " + std::to_string(level) + " is not positive");
        span.add(analog.side_impedance(codes, level) * ratio[std::size_t(level)]);
    }
    return span;
}

std::array<double, 4> level_ratios(const AnalogModel& analog, const Codes& codes,
                                   const std::map<std::string, double>& levels) {
    const char* const names[] = {"zout_p_level0_ohm", "zout_p_level1_ohm", "zout_n_level1_ohm", "zout_n_level0_ohm"};
    std::array<double, 4> ratio{};
    for (int level = 0; level < 4; ++level) {
        const auto found = levels.find(names[level]);
        if (found == levels.end())
            throw std::runtime_error(std::string("level figure ") + names[level] + " is missing");
        if (!(found->second > 0.0))
            throw std::runtime_error(std::string("level figure ") + names[level] + " is not positive");
        ratio[std::size_t(level)] = found->second / analog.side_impedance(codes, level);
    }
    return ratio;
}

namespace {

bool same(const Codes& a, const Codes& b) {
    return a.mpu == b.mpu && a.mpd == b.mpd && a.lpu == b.lpu && a.lpd == b.lpd;
}

int largest_change(const Codes& a, const Codes& b) {
    return std::max({std::abs(a.mpu - b.mpu), std::abs(a.mpd - b.mpd), std::abs(a.lpu - b.lpu),
                     std::abs(a.lpd - b.lpd)});
}

}  // namespace

RampRun run_ramp(const ThermalTables& tables, const AnalogSettings& analog_settings, const LinkPulses& pulses,
                 const PeriodicEye& chosen, const RampSettings& settings) {
    if (settings.cycles < 1 || settings.step_cycles < 1 || settings.lock_cycles < 0)
        throw std::invalid_argument("a ramp needs a positive length and table step");
    RampRun run;

    // start-up calibration at the first end
    AnalogModel analog(tables.at(settings.from_temp), analog_settings);
    LogicLoop loop(analog);
    loop.reset();
    run.calibration = loop.calibrate();
    if (!run.calibration.done || run.calibration.error)
        return run;
    const Codes held = run.calibration.codes;

    // PRBS15 through the far end, locked before the ramp
    FarEndSlicer slicer(pulses, chosen.sample(), chosen.eye.threshold);
    const unsigned select = selects_of(chosen.setting);
    loop.write(kFirM, select);
    loop.write(kFirL, select);
    loop.attach(&slicer);
    loop.write(kControl, unsigned(kPatternPrbs15) << 1);
    loop.cycle(settings.lock_cycles);
    if (settings.tracking)
        loop.write(kTrack, (settings.interval << 1) | 1u);
    run.track_reg = loop.read(kTrack);

    // ramp
    auto measure = [&](const Codes& codes) {
        run.impedance.add(level_impedances(analog, codes, settings.level_ratio));
        for (int level = 0; level < 4; ++level)
            run.by_level[std::size_t(level)].add(analog.side_impedance(codes, level) *
                                                 settings.level_ratio[std::size_t(level)]);
    };
    Codes now         = loop.outputs().codes;
    double temp       = settings.from_temp;
    const double span = settings.to_temp - settings.from_temp;
    auto mark         = [&](double before, double after) {
        const bool passed = (before - settings.mark_temp) * (after - settings.mark_temp) <= 0.0 && before != after;
        if (passed && !run.mark_passed) {
            run.mark_passed = true;
            run.marked      = now;
        }
    };
    for (long n = 0; n <= settings.cycles; ++n) {
        if (n % settings.step_cycles == 0 || n == settings.cycles) {
            const double next = settings.from_temp + span * double(n) / double(settings.cycles);
            if (n > 0)
                mark(temp, next);
            temp = next;
            analog.retable(tables.at(temp));
            measure(now);
            run.held.add(level_impedances(analog, held, settings.level_ratio));
        }
        if (n == settings.cycles)
            break;
        loop.cycle();
        const Codes after = loop.outputs().codes;
        if (!same(after, now)) {
            ++run.code_moves;
            run.largest_move = std::max(run.largest_move, largest_change(after, now));
            now              = after;
            measure(now);
        }
    }
    run.cycles = settings.cycles;
    run.end    = now;

    // checker and tracking status
    const unsigned check  = loop.read(kCheckStatus);
    run.locked            = (check & 1u) != 0;
    run.all_zero          = (check & 2u) != 0;
    run.errors            = loop.read(kCheckErrors);
    const unsigned status = loop.read(kTrackStatus);
    run.passes            = int(status & 0xffu);
    run.last_pass_good    = (status >> 8 & 1u) != 0;
    run.cause             = int(status >> 9 & 0xfu);
    return run;
}

}  // namespace lufrel
