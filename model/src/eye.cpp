// ==============================================================================
// eye.cpp
// PAM4 eye, alignment and slicer on a uniformly sampled waveform
// ==============================================================================
#include "lufrel/eye.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>

#include "lufrel/gray.hpp"

namespace lufrel {

namespace {

long floor_div(long a, long b) {
    long q = a / b;
    if ((a % b != 0) && ((a < 0) != (b < 0)))
        --q;
    return q;
}

std::size_t sample_index(const SampledWave& wave, std::size_t symbol, int phase) {
    return std::size_t(wave.offset + long(symbol) * wave.samples_per_ui + phase);
}

void check_span(const SampledWave& wave, std::size_t level_count, const SymbolSpan& span) {
    if (wave.samples_per_ui < 2)
        throw std::invalid_argument("eye needs at least two samples per UI");
    if (span.count() == 0)
        throw std::runtime_error("no symbol to compare");
    if (span.end > level_count)
        throw std::runtime_error("compared span runs past the symbol stream");
    const SymbolSpan inside = symbols_inside(wave, level_count, span.first);
    if (inside.first != span.first || inside.end < span.end)
        throw std::runtime_error("compared span runs outside the sampled waveform");
}

// Every group must hold a symbol, or a threshold and an eye go undefined. NRZ
// must fill groups 0 and 3 and leave 1 and 2 empty.
void check_groups(const std::vector<int>& levels, const SymbolSpan& span, Signalling signalling) {
    std::array<std::size_t, 4> count{};
    for (std::size_t k = span.first; k < span.end; ++k) {
        if (levels[k] < 0 || levels[k] > 3)
            throw std::runtime_error("symbol " + std::to_string(k) + " has level " + std::to_string(levels[k]));
        ++count[std::size_t(levels[k])];
    }
    const bool nrz = signalling == Signalling::nrz;
    for (std::size_t level = 0; level < count.size(); ++level) {
        const bool used = !nrz || level == 0 || level == 3;
        if (used && count[level] == 0)
            throw std::runtime_error("level group " + std::to_string(level) + " has no symbol among the " +
                                     std::to_string(span.count()) + " compared");
        if (!used && count[level] != 0)
            throw std::runtime_error("NRZ stream holds " + std::to_string(count[level]) + " symbols at level " +
                                     std::to_string(level));
    }
}

// Mean of each filled level group at one phase, 0 for an empty one.
std::array<double, 4> level_means(const SampledWave& wave, const std::vector<int>& levels, const SymbolSpan& span,
                                  int phase) {
    std::array<double, 4> mean{};
    std::array<std::size_t, 4> count{};
    for (std::size_t k = span.first; k < span.end; ++k) {
        mean[std::size_t(levels[k])] += wave.samples[sample_index(wave, k, phase)];
        ++count[std::size_t(levels[k])];
    }
    for (std::size_t level = 0; level < mean.size(); ++level)
        mean[level] = count[level] ? mean[level] / double(count[level]) : 0.0;
    return mean;
}

// Slicer threshold of eye e, midway between its adjacent level means.
double eye_threshold(const std::array<double, 4>& mean, std::size_t e, Signalling signalling) {
    return signalling == Signalling::nrz ? 0.5 * (mean[0] + mean[3]) : 0.5 * (mean[e] + mean[e + 1]);
}

// Contiguous run of phases around a start, wrapping across the UI.
template <typename Predicate>
std::pair<int, int> run_around(int start, int phases, Predicate inside) {
    if (!inside(start))
        return {start, 0};
    int before = 0;
    while (before + 1 < phases && inside(((start - before - 1) % phases + phases) % phases))
        ++before;
    int after = 0;
    while (before + after + 1 < phases && inside((start + after + 1) % phases))
        ++after;
    return {((start - before) % phases + phases) % phases, before + after + 1};
}

// Pearson correlation of the levels with the samples at peak + k * samples_per_ui.
double correlate(const std::vector<double>& samples, int samples_per_ui, const std::vector<int>& levels,
                 long peak, const SymbolSpan& span) {
    const auto sample = [&](std::size_t k) { return samples[std::size_t(peak + long(k) * samples_per_ui)]; };
    double level_mean = 0.0, sample_mean = 0.0;
    for (std::size_t k = span.first; k < span.end; ++k) {
        level_mean += levels[k];
        sample_mean += sample(k);
    }
    level_mean /= double(span.count());
    sample_mean /= double(span.count());

    double cross = 0.0, level_power = 0.0, sample_power = 0.0;
    for (std::size_t k = span.first; k < span.end; ++k) {
        const double x = levels[k] - level_mean;
        const double y = sample(k) - sample_mean;
        cross += x * y;
        level_power += x * x;
        sample_power += y * y;
    }
    if (!(level_power > 0.0 && sample_power > 0.0))
        return -std::numeric_limits<double>::infinity();
    return cross / std::sqrt(level_power * sample_power);
}

}  // namespace

// ------------------------------------------------------------------------------
// Span and alignment
// ------------------------------------------------------------------------------

SymbolSpan symbols_inside(const SampledWave& wave, std::size_t symbol_count, std::size_t skip) {
    const long per_ui  = wave.samples_per_ui;
    const long samples = long(wave.samples.size());
    const long first   = std::max(long(skip), -floor_div(wave.offset, per_ui));
    const long end     = std::min(long(symbol_count), floor_div(samples - wave.offset, per_ui));
    SymbolSpan span;
    span.first = std::size_t(std::max(first, 0L));
    span.end   = std::size_t(std::max(end, long(span.first)));
    return span;
}

Alignment align_levels(const std::vector<double>& samples, int samples_per_ui,
                       const std::vector<int>& levels, std::size_t skip,
                       long max_peak, std::size_t min_symbols) {
    const int half           = samples_per_ui / 2;
    const std::size_t needed = std::max<std::size_t>(2, (min_symbols + 1) / 2);
    const double none        = -std::numeric_limits<double>::infinity();
    const auto span_at       = [&](long peak) {
        return symbols_inside({samples, samples_per_ui, peak - half}, levels.size(), skip);
    };

    // symbol latency, over the symbols inside at each peak
    std::vector<double> correlation(std::size_t(max_peak + 1), none);
    for (long peak = 0; peak <= max_peak; ++peak) {
        const SymbolSpan span = span_at(peak);
        if (span.count() >= needed)
            correlation[std::size_t(peak)] = correlate(samples, samples_per_ui, levels, peak, span);
    }
    const auto best = std::max_element(correlation.begin(), correlation.end());
    if (*best == none)
        throw std::runtime_error("waveform too short or flat to align " + std::to_string(needed) +
                                 " symbols at any latency up to " + std::to_string(max_peak) + " samples");

    // Refine within a UI either side on one fixed set of symbols, because a set
    // that changes with the peak moves the correlation by more than the phase does.
    const long low  = std::max(0L, long(best - correlation.begin()) - samples_per_ui);
    const long high = std::min(max_peak, long(best - correlation.begin()) + samples_per_ui);
    SymbolSpan fixed;
    fixed.first = std::max(span_at(low).first, span_at(high).first);
    fixed.end   = std::min(span_at(low).end, span_at(high).end);
    if (fixed.count() >= needed)
        for (long peak = low; peak <= high; ++peak)
            correlation[std::size_t(peak)] = correlate(samples, samples_per_ui, levels, peak, fixed);

    // An ideal waveform correlates equally over its whole flat top, so take the
    // middle of that plateau to keep the eye window centred.
    const auto refined     = std::max_element(correlation.begin() + low, correlation.begin() + high + 1);
    const double tolerance = 1e-9;
    long first             = long(refined - correlation.begin());
    long last              = first;
    while (first > low && correlation[std::size_t(first - 1)] >= *refined - tolerance)
        --first;
    while (last < high && correlation[std::size_t(last + 1)] >= *refined - tolerance)
        ++last;

    Alignment alignment;
    alignment.peak        = (first + last) / 2;
    alignment.offset      = alignment.peak - half;
    alignment.correlation = correlation[std::size_t(alignment.peak)];
    alignment.span        = span_at(alignment.peak);
    return alignment;
}

// ------------------------------------------------------------------------------
// Eye
// ------------------------------------------------------------------------------

namespace {

// Eye at a phase, or at the middle of the widest plateau of the smallest
// opening when the phase is negative.
// In NRZ the empty groups 1 and 2 leave every eye between groups 0 and 3.
Eye eye_at(const SampledWave& wave, const std::vector<int>& levels, const SymbolSpan& span, int fixed_phase,
           Signalling signalling) {
    check_span(wave, levels.size(), span);
    check_groups(levels, span, signalling);
    const int phases = wave.samples_per_ui;

    Eye eye;
    eye.height_by_phase.resize(std::size_t(phases));
    std::vector<std::array<double, kEyes>> bottom(static_cast<std::size_t>(phases)), top(bottom);
    std::vector<double> worst(static_cast<std::size_t>(phases));
    double low_all = std::numeric_limits<double>::infinity(), high_all = -low_all;

    // Symbol by symbol, so that the samples are read in order.
    std::vector<std::array<double, 4>> low(static_cast<std::size_t>(phases)), high(low);
    for (int phase = 0; phase < phases; ++phase) {
        low[std::size_t(phase)].fill(std::numeric_limits<double>::infinity());
        high[std::size_t(phase)].fill(-std::numeric_limits<double>::infinity());
    }
    for (std::size_t k = span.first; k < span.end; ++k) {
        const double* values = wave.samples.data() + sample_index(wave, k, 0);
        const auto level     = std::size_t(levels[k]);
        for (int phase = 0; phase < phases; ++phase) {
            const double value  = values[phase];
            double& lowest      = low[std::size_t(phase)][level];
            double& highest     = high[std::size_t(phase)][level];
            lowest              = std::min(lowest, value);
            highest             = std::max(highest, value);
            low_all             = std::min(low_all, value);
            high_all            = std::max(high_all, value);
        }
    }

    for (int phase = 0; phase < phases; ++phase) {
        const auto p = std::size_t(phase);
        for (std::size_t e = 0; e < std::size_t(kEyes); ++e) {
            top[p][e]                 = *std::min_element(low[p].begin() + long(e) + 1, low[p].end());
            bottom[p][e]              = *std::max_element(high[p].begin(), high[p].begin() + long(e) + 1);
            eye.height_by_phase[p][e] = top[p][e] - bottom[p][e];
        }
        worst[p] = *std::min_element(eye.height_by_phase[p].begin(), eye.height_by_phase[p].end());
    }

    // sampling phase
    if (fixed_phase >= 0) {
        eye.phase = fixed_phase;
    } else {
        const int best     = int(std::max_element(worst.begin(), worst.end()) - worst.begin());
        const double level = worst[std::size_t(best)];
        const double tie   = 1e-9 * (high_all - low_all);
        const auto plateau = run_around(best, phases, [&](int p) { return worst[std::size_t(p)] >= level - tie; });
        eye.phase          = (plateau.first + (plateau.second - 1) / 2) % phases;
    }

    // thresholds, heights and widths there
    const auto mean = level_means(wave, levels, span, eye.phase);
    for (std::size_t e = 0; e < std::size_t(kEyes); ++e) {
        const double threshold = eye_threshold(mean, e, signalling);
        const auto held        = run_around(eye.phase, phases, [&](int p) {
            return bottom[std::size_t(p)][e] < threshold && threshold < top[std::size_t(p)][e];
        });
        const auto gap = run_around(eye.phase, phases, [&](int p) {
            return eye.height_by_phase[std::size_t(p)][e] > 0.0;
        });
        eye.threshold[e]        = threshold;
        eye.height[e]           = eye.height_by_phase[std::size_t(eye.phase)][e];
        eye.width_ui[e]         = double(held.second) / phases;
        eye.width_any_gap_ui[e] = double(gap.second) / phases;
    }
    eye.height_min           = *std::min_element(eye.height.begin(), eye.height.end());
    eye.width_min_ui         = *std::min_element(eye.width_ui.begin(), eye.width_ui.end());
    eye.width_any_gap_min_ui = *std::min_element(eye.width_any_gap_ui.begin(), eye.width_any_gap_ui.end());
    return eye;
}

}  // namespace

Eye measure_eye(const SampledWave& wave, const std::vector<int>& levels, const SymbolSpan& span,
                Signalling signalling) {
    return eye_at(wave, levels, span, -1, signalling);
}

Eye measure_eye_at(const SampledWave& wave, const std::vector<int>& levels, const SymbolSpan& span, int phase,
                   Signalling signalling) {
    if (phase < 0 || phase >= wave.samples_per_ui)
        throw std::invalid_argument("sampling phase " + std::to_string(phase) + " outside the UI");
    return eye_at(wave, levels, span, phase, signalling);
}

// ------------------------------------------------------------------------------
// Slicer and bit compare
// ------------------------------------------------------------------------------

Decisions slice_and_compare(const SampledWave& wave, int phase, const std::vector<Symbol>& sent,
                            const SymbolSpan& span, Signalling signalling) {
    const std::vector<int> levels = levels_of(sent);
    check_span(wave, levels.size(), span);
    check_groups(levels, span, signalling);
    if (phase < 0 || phase >= wave.samples_per_ui)
        throw std::invalid_argument("sampling phase outside the UI");

    Decisions decisions;
    decisions.mean = level_means(wave, levels, span, phase);
    for (std::size_t e = 0; e < std::size_t(kEyes); ++e)
        decisions.threshold[e] = eye_threshold(decisions.mean, e, signalling);

    const bool nrz = signalling == Signalling::nrz;
    for (std::size_t k = span.first; k < span.end; ++k) {
        const double value = wave.samples[sample_index(wave, k, phase)];
        int decided        = 0;
        for (double threshold : decisions.threshold)
            decided += value > threshold ? 1 : 0;
        decisions.level.push_back(decided);

        if (nrz) {
            const int bit = mode_bits({decided}, DataMode::nrz).front();
            decisions.bit_errors += std::size_t(bit != sent[k].first);
            continue;
        }
        const BitPair bits = bits_from_level(decided);
        decisions.bit_errors += std::size_t(bits.first != sent[k].first) + std::size_t(bits.second != sent[k].second);
    }
    decisions.symbols_checked = span.count();
    decisions.bits_checked    = (nrz ? 1 : 2) * span.count();
    return decisions;
}

}  // namespace lufrel
