// ==============================================================================
// loop.hpp
// Verilated logic driven around the analog and link model
// ==============================================================================
#pragma once

#include <cstdint>
#include <deque>
#include <memory>
#include <vector>

#include "lufrel/analog.hpp"
#include "lufrel/link.hpp"

namespace lufrel {

constexpr double kWordPeriod = 1.0 / 750e6;

// A sequence that has neither finished nor stopped in error after 1 ms of
// logic time is stopped by the model, with cal_done and cal_error low.
constexpr double kSequenceLimit     = 1e-3;
constexpr long kSequenceLimitCycles = 750000;

// Register addresses of the logic
enum Register : int {
    kControl     = 0x00,
    kStatus      = 0x01,
    kCodesM      = 0x02,
    kCodesL      = 0x03,
    kTrim        = 0x04,
    kFirM        = 0x05,
    kFirL        = 0x06,
    kSettle      = 0x07,
    kTimeout     = 0x08,
    kCheckErrors = 0x09,
    kCheckStatus = 0x0A,
    kTrack       = 0x0B,
    kTrackStatus = 0x0C,
    kReplica     = 0x0D,
};

enum Pattern : unsigned { kPatternData = 0, kPatternPrbs7 = 1, kPatternPrbs15 = 2 };

// CONTROL bits beside START and PATTERN (bits 2 and 1)
constexpr unsigned kControlBinary  = 1u << 3;
constexpr unsigned kControlPrecode = 1u << 4;
constexpr unsigned kControlNrz     = 1u << 5;
constexpr unsigned kControlMode    = 0x3eu;  // pattern and mode, kept by a start

struct LogicOutputs {
    Codes codes;
    ReplicaCodes replica;
    int cmp_trim     = 0;
    int sense_sel    = 0;
    bool sense_swap  = false;
    bool cmp_strobe  = false;
    unsigned msel    = 0;
    unsigned lsel    = 0;
    unsigned line    = 0;
    bool cal_enable  = false;
    bool cal_done    = false;
    bool cal_error   = false;
};

// Codes and comparator trim after each clk_word cycle in which one moved
struct TracePoint {
    double time_us = 0.0;
    Codes codes;
    int cmp_trim   = 0;
};

struct CalibrationRun {
    bool finished   = false;
    bool stopped    = false;
    bool done       = false;
    bool error      = false;
    int cause       = 0;
    int step        = 0;
    Codes codes;
    ReplicaCodes replica;
    int cmp_trim    = 0;
    long cycles     = 0;
    double time_us  = 0.0;
    long strobes    = 0;
    std::vector<TracePoint> trace;
};

class LogicLoop {
public:
    explicit LogicLoop(AnalogModel& analog);
    ~LogicLoop();
    LogicLoop(const LogicLoop&)            = delete;
    LogicLoop& operator=(const LogicLoop&) = delete;

    // Reset is held low for some clk_word cycles and released on clk_word.
    void reset(int cycles = 4);
    void cycle(long count = 1);
    void write(int address, unsigned value);
    unsigned read(int address);
    LogicOutputs outputs() const;

    // Runs from the last reset or start until cal_done or cal_error, or
    // until the model's time limit stops it.
    CalibrationRun calibrate();
    void start();

    // Symbols the lines sent, in time order, as level indices.
    const std::vector<int>& sent() const { return sent_; }
    void clear_sent() { sent_.clear(); }

    // Sliced far-end symbols go back to the checker through rx_word, 16 a
    // clk_word cycle, once two words are waiting.
    void attach(FarEndSlicer* slicer);
    std::uint32_t rx_word() const { return rx_word_; }

    // Bits flipped in the next word fed back, and a far end held at zero
    void inject(std::uint32_t flips) { flips_ = flips; }
    void hold_zero(bool zero) { zero_ = zero; }

    long cycles() const { return cycles_; }
    long strobes() const { return strobes_; }

private:
    struct Logic;
    void evaluate();
    void half_rise();
    AnalogInputs analog_inputs() const;

    std::unique_ptr<Logic> logic_;
    AnalogModel& analog_;
    FarEndSlicer* slicer_ = nullptr;
    std::deque<int> decided_;
    bool feeding_          = false;
    std::uint32_t rx_word_ = 0;
    std::uint32_t flips_   = 0;
    bool zero_             = false;
    std::vector<int> sent_;
    bool strobe_   = false;
    long cycles_   = 0;
    long released_ = 0;
    long strobes_  = 0;
};

// A pattern written to CONTROL and sent for a number of clk_word cycles
// with the far end fed back, the checker read at the end.
struct PatternRun {
    bool locked          = false;
    long lock_cycles     = -1;
    unsigned errors      = 0;
    bool all_zero        = false;
    std::size_t first    = 0;
    std::vector<int> sent;
};

// mode holds the CONTROL mode bits (kControlBinary, kControlPrecode, kControlNrz).
PatternRun run_pattern(LogicLoop& loop, unsigned pattern, long cycles, unsigned mode = 0);

// Word packing of the interface: symbol k takes bits 2k+1 (first) and 2k.
std::uint32_t pack_word(const int (&levels)[16]);

}  // namespace lufrel
