// ==============================================================================
// loop.cpp
// Verilated logic driven around the analog and link model
// ==============================================================================
#include "lufrel/loop.hpp"

#include <stdexcept>

#include "Vlufrel_logic.h"
#include "lufrel/gray.hpp"
#include "verilated.h"

namespace lufrel {

struct LogicLoop::Logic {
    VerilatedContext context;
    std::unique_ptr<Vlufrel_logic> top;

    Logic() : top(new Vlufrel_logic(&context, "lufrel_logic")) {}
    ~Logic() { top->final(); }
};

namespace {

int ones(unsigned value) {
    int count = 0;
    for (; value != 0; value &= value - 1)
        ++count;
    return count;
}

}  // namespace

std::uint32_t pack_word(const int (&levels)[16]) {
    std::uint32_t word = 0;
    for (int k = 0; k < 16; ++k) {
        const BitPair bits = bits_from_level(levels[k]);
        word |= std::uint32_t(bits.first) << (2 * k + 1);
        word |= std::uint32_t(bits.second) << (2 * k);
    }
    return word;
}

LogicLoop::LogicLoop(AnalogModel& analog) : logic_(new Logic), analog_(analog) {
    auto& top      = *logic_->top;
    top.clk_word   = 0;
    top.clk_half   = 0;
    top.rst_n      = 0;
    top.reg_addr   = 0;
    top.reg_wdata  = 0;
    top.reg_write  = 0;
    top.tx_word    = 0;
    top.rx_word    = 0;
    top.cmp_q      = 0;
    top.cmp_qb     = 0;
    evaluate();
    analog_.settle(analog_inputs());
}

LogicLoop::~LogicLoop() = default;

void LogicLoop::evaluate() { logic_->top->eval(); }

LogicOutputs LogicLoop::outputs() const {
    const auto& top = *logic_->top;
    LogicOutputs out;
    out.codes      = {int(top.code_mpu), int(top.code_mpd), int(top.code_lpu), int(top.code_lpd)};
    out.replica    = {int(top.code_rpu), int(top.code_rpd)};
    out.cmp_trim   = int(top.cmp_trim);
    out.sense_sel  = int(top.sense_sel);
    out.sense_swap = top.sense_swap != 0;
    out.cmp_strobe = top.cmp_strobe != 0;
    out.msel       = unsigned(top.msel);
    out.lsel       = unsigned(top.lsel);
    out.line       = unsigned(top.line);
    out.cal_enable = top.cal_enable != 0;
    out.cal_done   = top.cal_done != 0;
    out.cal_error  = top.cal_error != 0;
    return out;
}

AnalogInputs LogicLoop::analog_inputs() const {
    const LogicOutputs out = outputs();
    AnalogInputs inputs;
    inputs.codes      = out.codes;
    inputs.replica    = out.replica;
    inputs.cmp_trim   = out.cmp_trim;
    inputs.sense_sel  = out.sense_sel;
    inputs.sense_swap = out.sense_swap;
    inputs.msel       = out.msel;
    inputs.lsel       = out.lsel;
    inputs.msb_high   = ones(out.line & 0xffu) / 8.0;
    inputs.lsb_high   = ones((out.line >> 8) & 0xffu) / 8.0;
    inputs.cal_enable = out.cal_enable;
    return inputs;
}

// ------------------------------------------------------------------------------
// Clocks
// ------------------------------------------------------------------------------

// Eight symbols leave on each clk_half rise. Line 2j+s of a plane is latch
// mux j input d(s), which sends symbol j on d0 and j+4 on d1.
void LogicLoop::half_rise() {
    const unsigned line = unsigned(logic_->top->line);
    for (int symbol = 0; symbol < 8; ++symbol) {
        const int index = 2 * (symbol % 4) + symbol / 4;
        const int msb   = int((line >> index) & 1u);
        const int lsb   = int((line >> (8 + index)) & 1u);
        sent_.push_back(2 * msb + lsb);
        if (slicer_ != nullptr)
            slicer_->push(2 * msb + lsb);
    }
}

void LogicLoop::cycle(long count) {
    auto& top = *logic_->top;
    for (long n = 0; n < count; ++n) {
        // rx_word for this rise
        if (slicer_ != nullptr) {
            slicer_->set_selects(unsigned(top.msel), unsigned(top.lsel));
            for (int level = 0; slicer_->pop(level);)
                decided_.push_back(level);
            feeding_ = feeding_ || decided_.size() >= 32;
            if (feeding_ && decided_.size() >= 16) {
                int levels[16];
                for (int& level : levels) {
                    level = decided_.front();
                    decided_.pop_front();
                }
                rx_word_ = pack_word(levels) ^ flips_;
                flips_   = 0;
            }
            top.rx_word = zero_ ? 0u : rx_word_;
        }

        // clk_word and clk_half rise together, then clk_half alone
        top.clk_word = 1;
        top.clk_half = 1;
        evaluate();
        half_rise();
        const bool strobe = top.cmp_strobe != 0;
        if (strobe && !strobe_) {
            const ComparatorOutputs decision = analog_.strobe(analog_inputs());
            top.cmp_q                        = decision.q;
            top.cmp_qb                       = decision.qb;
            ++strobes_;
        }
        strobe_ = strobe;

        top.clk_half = 0;
        evaluate();
        top.clk_word = 0;
        top.clk_half = 1;
        evaluate();
        half_rise();
        top.clk_half = 0;
        evaluate();

        analog_.advance(analog_inputs(), kWordPeriod);
        ++cycles_;
    }
}

// ------------------------------------------------------------------------------
// Reset and registers
// ------------------------------------------------------------------------------

void LogicLoop::reset(int cycles) {
    auto& top = *logic_->top;
    top.rst_n = 0;
    evaluate();
    cycle(cycles);
    top.rst_n = 1;
    evaluate();
    released_ = cycles_;
    strobes_  = 0;
}

void LogicLoop::write(int address, unsigned value) {
    auto& top     = *logic_->top;
    top.reg_addr  = address;
    top.reg_wdata = value & 0xffffu;
    top.reg_write = 1;
    evaluate();
    cycle();
    top.reg_write = 0;
    evaluate();
}

unsigned LogicLoop::read(int address) {
    auto& top    = *logic_->top;
    top.reg_addr = address;
    evaluate();
    return unsigned(top.reg_rdata);
}

void LogicLoop::start() {
    write(kControl, (read(kControl) & kControlMode) | 1u);
    released_ = cycles_ - 1;
    strobes_  = 0;
}

void LogicLoop::attach(FarEndSlicer* slicer) {
    slicer_  = slicer;
    feeding_ = false;
    decided_.clear();
}

CalibrationRun LogicLoop::calibrate() {
    CalibrationRun run;
    auto moved = [&run](const LogicOutputs& out) {
        if (run.trace.empty())
            return true;
        const TracePoint& last = run.trace.back();
        return out.cmp_trim != last.cmp_trim || out.codes.mpu != last.codes.mpu || out.codes.mpd != last.codes.mpd ||
               out.codes.lpu != last.codes.lpu || out.codes.lpd != last.codes.lpd;
    };
    while (cycles_ - released_ < kSequenceLimitCycles) {
        const LogicOutputs out = outputs();
        if (moved(out))
            run.trace.push_back({double(cycles_ - released_) * kWordPeriod * 1e6, out.codes, out.cmp_trim});
        if (out.cal_done || out.cal_error)
            break;
        cycle();
    }
    const LogicOutputs out = outputs();
    const unsigned status  = read(kStatus);
    run.finished           = out.cal_done || out.cal_error;
    run.stopped            = !run.finished;
    run.done               = out.cal_done;
    run.error              = out.cal_error;
    run.cause              = int((status >> 2) & 0xfu);
    run.step               = int((status >> 6) & 0xfu);
    run.codes              = out.codes;
    run.replica            = out.replica;
    run.cmp_trim           = out.cmp_trim;
    run.cycles             = cycles_ - released_;
    run.time_us            = double(run.cycles) * kWordPeriod * 1e6;
    run.strobes            = strobes_;
    return run;
}

// ------------------------------------------------------------------------------
// Patterns
// ------------------------------------------------------------------------------

PatternRun run_pattern(LogicLoop& loop, unsigned pattern, long cycles, unsigned mode) {
    PatternRun run;
    const std::size_t before = loop.sent().size();
    loop.write(kControl, ((pattern & 3u) << 1) | (mode & (kControlBinary | kControlPrecode | kControlNrz)));
    for (long n = 0; n < cycles; ++n) {
        loop.cycle();
        if (run.lock_cycles < 0 && (loop.read(kCheckStatus) & 1u) != 0)
            run.lock_cycles = n + 1;
    }
    const unsigned status = loop.read(kCheckStatus);
    run.locked            = (status & 1u) != 0;
    run.all_zero          = (status & 2u) != 0;
    run.errors            = loop.read(kCheckErrors);
    run.first             = before;
    run.sent.assign(loop.sent().begin() + long(before), loop.sent().end());
    return run;
}

}  // namespace lufrel
