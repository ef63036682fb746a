// ==============================================================================
// link.hpp
// Far-end link by pulse superposition, FIR choice and error rate
// ==============================================================================
#pragma once

#include <array>
#include <cstddef>
#include <cstdint>
#include <map>
#include <string>
#include <vector>

#include "lufrel/eye.hpp"
#include "lufrel/segments.hpp"
#include "lufrel/symbols.hpp"

namespace lufrel {

constexpr double kUnitInterval = 1.0 / 12e9;

// A pulse file's first line names the group (msb or lsb), the end (near or
// far) and the tap setting, as "pre P post Q" in twentieths or as a bracket
// [P M Q], and may give the four trim codes after the word codes. Samples
// start at time 0, the launch of the isolated symbol.
struct Pulse {
    std::string path;
    std::string group;
    std::string end;
    FirSetting setting;
    std::vector<int> codes;
    std::vector<double> samples;
};

constexpr double kPulseMinimumUi = 110.0;

// Throws std::runtime_error on a missing or malformed file, a header without
// group, end or setting, a time step other than UI/64, or fewer than 110 UI.
Pulse read_pulse(const std::string& path);

// Mean of the last UI of a pulse record, which is 0 once the channel has
// settled. A run cut short before its source settles leaves a step here.
double pulse_tail(const std::vector<double>& samples);

// Response of the whole group on the main cursor alone, from a pulse taken at
// any setting, by solving the three-tap FIR on each phase of the UI.
std::vector<double> main_response(const Pulse& pulse);

// Main-cursor responses of both groups at the far end, from time 0.
struct LinkPulses {
    std::vector<double> msb;
    std::vector<double> lsb;
};

// Response of a group to one symbol at a setting, index i at time (i - 64)
// samples, because the pre-cursor stream runs one UI early.
std::vector<double> fir_pulse(const std::vector<double>& main, const FirSetting& setting);

// ------------------------------------------------------------------------------
// Serializer timing
// ------------------------------------------------------------------------------

// Crossing offset (s) of each 4:1 mux output against the ideal UI grid, by
// plane (0 MSB, 1 LSB), tap (0 pre, 1 main, 2 post), output (0 q, 1 qb),
// window and direction (0 falling, 1 rising), less the mean of all 96, so
// that a delay common to every output moves no symbol. Later when positive.
constexpr int kWindows = 4;

class SerializerTiming {
public:
    double at(int plane, int tap, int output, int window, int direction) const {
        return offset_[index(plane, tap, output, window, direction)];
    }
    void set(int plane, int tap, int output, int window, int direction, double value) {
        offset_[index(plane, tap, output, window, direction)] = value;
    }
    bool zero() const;

    // Mean of a window over its 24 outputs and directions.
    double window_mean(int window) const;

private:
    static std::size_t index(int plane, int tap, int output, int window, int direction);
    std::array<double, 2 * 3 * 2 * kWindows * 2> offset_{};
};

// From the serializer figures crossing_<output>_w<W>_<rise|fall>_ps, output
// m_pre, m_preb, ... l_postb. Throws std::runtime_error on a missing or
// non-finite entry, or an offset of half a UI or more after the mean is taken.
SerializerTiming serializer_timing_of(const std::map<std::string, double>& serializer_figures);

// The main stream sends symbol k in the serializer's window (k + 1) mod 4,
// the pre-cursor stream sending symbol k + 1 there, as the 4:1 muxes take
// them (the pre-cursor mux's inputs d0 to d3 carry symbols 0 to 3 of a group).
int window_of_slot(long slot);

// Far-end differential wave from time 0, one symbol every UI launched on the
// main stream at k UI. Symbols before the stream are level 0, and after it the
// last eight repeat, as the lane's held latch mux inputs send them. With a
// timing table each tap stream changes at its own outputs' crossings, half of
// its step at the q output's and half at the qb output's, as the driver's P
// side takes the true main and complement pre and post streams and the N
// side the others.
std::vector<double> far_end_wave(const LinkPulses& pulses, const FirSetting& msb, const FirSetting& lsb,
                                 const std::vector<Symbol>& symbols, std::size_t samples,
                                 const SerializerTiming& timing = {});

// ------------------------------------------------------------------------------
// Lane eye
// ------------------------------------------------------------------------------

// The lane bench's symbols, span and latency search (benches/lane.sh and
// lufrel-measure), on the lane's 16.4 ns record from its first launch.
struct LaneConvention {
    std::size_t symbols     = 168;
    std::uint32_t state     = 127;
    std::size_t skip        = 12;
    std::size_t min_symbols = 140;
    double max_latency_ui   = 60.0;
    std::size_t samples     = 11896;
    SerializerTiming timing{};
};

struct ModelEye {
    FirSetting setting;
    Alignment alignment;
    Eye eye;
    Decisions decisions;

    long sample() const { return alignment.offset + eye.phase; }
};

ModelEye lane_eye(const LinkPulses& pulses, const FirSetting& setting, const std::vector<Symbol>& symbols,
                  const LaneConvention& lane);

// ------------------------------------------------------------------------------
// Periodic traffic and FIR choice
// ------------------------------------------------------------------------------

// One period of PRBS15 from the generator's reset state, 32767 symbols.
std::vector<Symbol> prbs15_period();

// A period of PRBS15 as a data mode sends it, 32767 symbols in PAM4 (two
// bits a symbol) and in NRZ (one bit a symbol). Precoding starts from the
// precoder's reset state 0 and runs for two periods when the precoder does
// not come back to 0 after one, so that the stream repeats.
std::vector<Symbol> prbs15_mode_period(DataMode mode);

// Far-end response of each of the six tap streams to a symbol period sent
// over and over, so that every symbol sees the ISI of the whole period. Sample
// n lies n samples after symbol 0 leaves on the main stream, and the wave
// repeats after symbols() UI. With a timing table the period runs four times,
// because a period of odd length starts each run in another window.
class PeriodicLink {
public:
    // Throws std::invalid_argument on an NRZ period with a level other than 0 or 3.
    PeriodicLink(const LinkPulses& pulses, const std::vector<Symbol>& period, const SerializerTiming& timing = {},
                 Signalling signalling = Signalling::pam4);

    std::size_t symbols() const { return levels_.size(); }
    Signalling signalling() const { return signalling_; }
    const std::vector<int>& levels() const { return levels_; }

    // count samples from sample first on, wrapping over the period, or as
    // many as the vector holds
    std::vector<double> wave(const FirSetting& setting, long first, std::size_t count) const;
    void wave(const FirSetting& setting, long first, std::vector<double>& samples) const;

    // Sample of the largest far-end response to one symbol at a setting.
    long peak(const FirSetting& setting) const;

private:
    const std::vector<float>& stream(int plane, int tap, long& shift) const;

    LinkPulses pulses_;
    std::vector<int> levels_;
    bool timed_              = false;
    Signalling signalling_   = Signalling::pam4;
    std::array<std::vector<float>, 6> streams_;  // single precision halves the memory of four periods
};

// Eye over every symbol of the period, with eye.hpp's definitions. The phase
// of the largest smallest height is chosen in a window centred on the main
// cursor's peak, and the window is then centred on it, so that the width runs
// the same distance either way before it wraps.
struct PeriodicEye {
    FirSetting setting;
    long window = 0;  // start of symbol 0's window (samples)
    Eye eye;

    long sample() const { return window + eye.phase; }
};

PeriodicEye periodic_eye(const PeriodicLink& link, const FirSetting& setting);

// Largest smallest eye height over the 66 settings, ties within 1 uV by width.
// Each tried eye is read in the window centred on the main cursor's peak.
struct FirChoice {
    PeriodicEye best;
    std::vector<PeriodicEye> tried;
};

FirChoice choose_fir(const PeriodicLink& link);

// ------------------------------------------------------------------------------
// Model against the lane
// ------------------------------------------------------------------------------

// Model eye on the lane's symbols and record length, read at the lane's own
// alignment and sampling phase, beside the alignment and eye the model finds
// on its own wave.
struct LaneComparison {
    Eye at_lane;
    Decisions decisions;
    Alignment own_alignment;
    Eye own;

    long own_sample() const { return own_alignment.offset + own.phase; }
};

LaneComparison compare_with_lane(const LinkPulses& pulses, const FirSetting& msb, const FirSetting& lsb,
                                 const std::vector<Symbol>& symbols, const LaneConvention& lane,
                                 const Alignment& lane_alignment, int lane_phase);

// |model - lane| / lane in percent. Throws std::invalid_argument on a lane eye
// that is not open or a height that is not finite.
double eye_error_pct(double model_height, double lane_height);

// ------------------------------------------------------------------------------
// Error rate
// ------------------------------------------------------------------------------

// An estimate, not a count of errors. Each symbol of the periodic wave takes
// its value from the ISI of the whole period and the serializer timing, and
// adds the Gaussian tail of rms noise beyond each neighbouring threshold,
// averaged over a Gaussian offset of rms jitter of its sampling instant, on
// the wave interpolated between samples. The slicer lies midway between the
// level means at the sample. Gray mapping makes each slip one bit error. In
// NRZ one threshold lies midway between levels 0 and 3, and a slip is the
// error of the symbol's one bit.
struct ErrorRate {
    double log10_ber     = 0.0;
    double worst_margin  = 0.0;
    double noise_rms     = 0.0;
    double jitter_rms    = 0.0;
    std::size_t symbols  = 0;
    std::array<double, 3> threshold{};
};

// log10 of the Gaussian tail Q(x), finite far beyond where erfc underflows.
double log10_tail(double x);

ErrorRate estimate_error_rate(const PeriodicLink& link, const FirSetting& setting, long sample, double noise_rms,
                              double jitter_rms);

// Error rate against sampling phase across the UI, with the thresholds of the
// sampling phase, and against an offset added to every threshold at the
// sampling phase, from -span to +span in 2 * steps equal steps.
struct BathtubPoint {
    double offset;
    double log10_ber;
};

struct Bathtub {
    ErrorRate centre;
    std::vector<BathtubPoint> phase;   // offset in UI
    std::vector<BathtubPoint> slicer;  // offset in V
};

Bathtub estimate_bathtub(const PeriodicLink& link, const FirSetting& setting, long sample, double noise_rms,
                         double jitter_rms, double slicer_span, int slicer_steps);

// Run of offsets around 0 whose error rate is at most the limit, each offset
// counted as one step wide. 0 when the offset nearest 0 exceeds it.
double bathtub_width(const std::vector<BathtubPoint>& points, double log10_limit);

// ------------------------------------------------------------------------------
// Slicer of the far-end stream
// ------------------------------------------------------------------------------

// Decides each symbol sent from the cursors at a fixed sample, once every
// symbol that reaches it has been sent. Symbols before the first are level 0.
class FarEndSlicer {
public:
    FarEndSlicer(const LinkPulses& pulses, long sample, const std::array<double, 3>& threshold);

    // Cursors follow the selects the logic drives.
    void set_selects(unsigned msel, unsigned lsel);
    void push(int level);
    bool pop(int& level);

private:
    std::vector<double> cursors(const std::vector<double>& main, const FirSetting& setting) const;

    static constexpr std::size_t kHistoryKept = 1u << 16;

    const LinkPulses& pulses_;
    long sample_;
    std::array<double, 3> threshold_;
    unsigned msel_ = ~0u, lsel_ = ~0u;
    long first_ = 0;
    std::vector<double> msb_, lsb_;
    std::vector<double> level_cursors_;
    std::vector<int> sent_;
    long dropped_        = 0;
    std::size_t decided_ = 0;
};

}  // namespace lufrel
