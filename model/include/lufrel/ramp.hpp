// ==============================================================================
// ramp.hpp
// Temperature ramp of a calibrated part with tracking
// ==============================================================================
#pragma once

#include <array>
#include <limits>
#include <map>
#include <string>

#include "lufrel/analog.hpp"
#include "lufrel/link.hpp"
#include "lufrel/loop.hpp"
#include "lufrel/thermal.hpp"

namespace lufrel {

// Smallest and largest of the values added
struct Span {
    double min = std::numeric_limits<double>::infinity();
    double max = -std::numeric_limits<double>::infinity();

    void add(double value);
    void add(const Span& other);
    bool empty() const { return !(min <= max); }
};

// Side impedance of every level and both sides at a set of codes: side P at
// each level, side N being side P at the mirror level. Each level's table
// value is scaled by its ratio, the transistor impedance over the table's at
// the corner's own temperature, because the tables give the large-signal
// conductance at VDD/2 and the level deck the small-signal impedance at the
// level. Throws std::invalid_argument on a ratio that is not positive.
Span level_impedances(const AnalogModel& analog, const Codes& codes, const std::array<double, 4>& ratio);

// Each level's ratio of transistor to table impedance of side P, from the
// level deck's zout_p_level0_ohm, zout_p_level1_ohm, zout_n_level1_ohm and
// zout_n_level0_ohm (side N at level k is side P at level 3 - k), against the
// table at the deck's codes. Throws std::runtime_error on a missing figure
// or one that is not positive.
std::array<double, 4> level_ratios(const AnalogModel& analog, const Codes& codes,
                                   const std::map<std::string, double>& levels);

struct RampSettings {
    double from_temp  = 0.0;
    double to_temp    = 105.0;
    long cycles       = 0;     // clk_word cycles from one end to the other
    long step_cycles  = 1024;  // the tables move on every so many cycles
    long lock_cycles  = 4200;  // PRBS15 through the checker before the ramp starts
    bool tracking     = true;
    unsigned interval = 0;     // tracking interval register, raised by the logic to its floor
    double mark_temp  = 0.0;   // temperature whose passing codes are kept
    std::array<double, 4> level_ratio{1.0, 1.0, 1.0, 1.0};
};

struct RampRun {
    CalibrationRun calibration;
    Codes end;
    Codes marked;
    bool mark_passed = false;
    Span impedance;                 // codes as they stand, at every table step and code move
    std::array<Span, 4> by_level;   // the same, side P at each level and side N at the mirror level
    Span held;                      // calibration codes over the same temperatures
    long code_moves     = 0;
    int largest_move    = 0;        // largest change of one code in one move
    bool locked         = false;
    bool all_zero       = false;
    unsigned errors     = 0;
    unsigned track_reg  = 0;
    int passes          = 0;
    bool last_pass_good = false;
    int cause           = 0;
    long cycles         = 0;
};

// Calibrates at from_temp with the start-up sequence, sends PRBS15 through
// the far-end slicer into the checker, enables tracking when asked, and moves
// the tables from from_temp to to_temp in equal steps. A sequence that does
// not end done leaves the run with only its calibration filled in.
RampRun run_ramp(const ThermalTables& tables, const AnalogSettings& analog, const LinkPulses& pulses,
                 const PeriodicEye& chosen, const RampSettings& settings);

}  // namespace lufrel
