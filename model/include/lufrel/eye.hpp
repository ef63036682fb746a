// ==============================================================================
// eye.hpp
// PAM4 eye, alignment and slicer on a uniformly sampled waveform
// ==============================================================================
#pragma once

#include <array>
#include <cstddef>
#include <vector>

#include "lufrel/symbols.hpp"

namespace lufrel {

constexpr int kSamplesPerUi = 64;
constexpr int kEyes         = 3;

// NRZ sends levels 0 and 3 alone, and its one eye between them fills all
// three entries of an Eye, so that a slicer with three thresholds decides 0 or 3.
enum class Signalling { pam4, nrz };

// Symbol k owns samples offset + k * samples_per_ui + phase, phase = 0 .. samples_per_ui-1.
struct SampledWave {
    const std::vector<double>& samples;
    int samples_per_ui;
    long offset;
};

struct SymbolSpan {
    std::size_t first = 0;
    std::size_t end   = 0;

    std::size_t count() const { return end > first ? end - first : 0; }
};

// Symbols from skip on whose whole UI lies inside the samples.
SymbolSpan symbols_inside(const SampledWave& wave, std::size_t symbol_count, std::size_t skip);

struct Alignment {
    long offset        = 0;    // window start of symbol 0 (samples)
    long peak          = 0;    // correlation peak of symbol 0 (samples)
    double correlation = 0.0;
    SymbolSpan span;
};

// Searches peaks 0 .. max_peak for the largest correlation between the samples
// and the levels. The window of every symbol is centred on the peak.
Alignment align_levels(const std::vector<double>& samples, int samples_per_ui,
                       const std::vector<int>& levels, std::size_t skip,
                       long max_peak, std::size_t min_symbols);

// Width holds each eye's threshold, fixed midway between the adjacent level
// means at the sampling phase, inside that eye's opening. The width with any
// opening left, wherever it lies, is kept beside it for comparison.
struct Eye {
    int phase = 0;
    std::array<double, kEyes> threshold{};
    std::array<double, kEyes> height{};
    std::array<double, kEyes> width_ui{};
    std::array<double, kEyes> width_any_gap_ui{};
    double height_min           = 0.0;
    double width_min_ui         = 0.0;
    double width_any_gap_min_ui = 0.0;
    std::vector<std::array<double, kEyes>> height_by_phase;
};

// Throws std::runtime_error on a level group with no symbol (in NRZ, on a
// symbol at level 1 or 2, or no symbol at 0 or 3) or a span outside the samples.
Eye measure_eye(const SampledWave& wave, const std::vector<int>& levels, const SymbolSpan& span,
                Signalling signalling = Signalling::pam4);

// Same eye at a sampling phase given from elsewhere, 0 .. samples_per_ui-1.
Eye measure_eye_at(const SampledWave& wave, const std::vector<int>& levels, const SymbolSpan& span, int phase,
                   Signalling signalling = Signalling::pam4);

struct Decisions {
    std::array<double, 4> mean{};
    std::array<double, kEyes> threshold{};
    std::vector<int> level;
    std::size_t symbols_checked = 0;
    std::size_t bits_checked    = 0;
    std::size_t bit_errors      = 0;
};

// PAM4 decides each symbol's Gray bits, two a symbol. NRZ decides level 0 or 3
// at the one threshold and compares the NRZ decoder's bit, one a symbol.
Decisions slice_and_compare(const SampledWave& wave, int phase, const std::vector<Symbol>& sent,
                            const SymbolSpan& span, Signalling signalling = Signalling::pam4);

}  // namespace lufrel
