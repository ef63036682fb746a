// ==============================================================================
// test_eye.cpp
// Eye phase, heights, widths and alignment on synthetic samples
// ==============================================================================
#include <array>
#include <cstdlib>
#include <stdexcept>
#include <vector>

#include "check.hpp"
#include "lufrel/eye.hpp"
#include "lufrel/prbs.hpp"
#include "lufrel/symbols.hpp"

namespace {

constexpr int kPhases     = lufrel::kSamplesPerUi;
constexpr double kSpacing = 0.1;

struct OpenRun {
    int start;
    int length;

    bool holds(int phase) const { return ((phase - start) % kPhases + kPhases) % kPhases < length; }
};

// Flat levels, with eye e closed outside its run by pulling level e+1 below level e.
std::vector<double> closed_outside(const std::vector<int>& levels, const OpenRun (&open)[3]) {
    std::vector<double> samples(levels.size() * kPhases);
    for (std::size_t k = 0; k < levels.size(); ++k)
        for (int phase = 0; phase < kPhases; ++phase) {
            double value = levels[k] * kSpacing;
            for (int e = 0; e < 3; ++e)
                if (levels[k] == e + 1 && !open[e].holds(phase))
                    value = e * kSpacing - 0.01;
            samples[k * kPhases + std::size_t(phase)] = value;
        }
    return samples;
}

// Levels that spread by 3 mV a phase either side of phase 32, each moving
// with its own tilt, so that a tilted eye's gap slides off its threshold.
std::vector<double> tilted(const std::vector<int>& levels, const std::array<double, 4>& tilt) {
    const double spread = 0.003;
    std::vector<double> samples(levels.size() * kPhases);
    for (std::size_t k = 0; k < levels.size(); ++k)
        for (int phase = 0; phase < kPhases; ++phase) {
            const int x       = phase - 32;
            const double side = k % 2 == 0 ? 1.0 : -1.0;
            samples[k * kPhases + std::size_t(phase)] =
                levels[k] * kSpacing + tilt[std::size_t(levels[k])] * x + side * spread * std::abs(x);
        }
    return samples;
}

std::vector<int> prbs_levels(std::size_t count) {
    lufrel::Prbs prbs(7);
    return lufrel::levels_of(lufrel::prbs_symbols(prbs, count));
}

}  // namespace

int main() {
    const auto levels = prbs_levels(160);
    const lufrel::SymbolSpan span{4, 160};

    // widths unequal, one order
    {
        const OpenRun open[3] = {{10, 40}, {0, 64}, {20, 20}};
        const auto samples = closed_outside(levels, open);
        const auto eye     = lufrel::measure_eye({samples, kPhases, 0}, levels, span);
        CHECK(eye.phase == 29);
        CHECK(check::near(eye.height_min, kSpacing, 1e-12));
        CHECK(check::near(eye.width_ui[0], 40.0 / 64, 1e-12));
        CHECK(check::near(eye.width_ui[1], 1.0, 1e-12));
        CHECK(check::near(eye.width_ui[2], 20.0 / 64, 1e-12));
        CHECK(check::near(eye.width_min_ui, 20.0 / 64, 1e-12));
    }

    // and the other
    {
        const OpenRun open[3] = {{20, 20}, {0, 64}, {10, 40}};
        const auto samples = closed_outside(levels, open);
        const auto eye     = lufrel::measure_eye({samples, kPhases, 0}, levels, span);
        CHECK(eye.phase == 29);
        CHECK(check::near(eye.width_ui[0], 20.0 / 64, 1e-12));
        CHECK(check::near(eye.width_ui[2], 40.0 / 64, 1e-12));
        CHECK(check::near(eye.width_min_ui, 20.0 / 64, 1e-12));
    }

    // Tilted top eye. Both its levels move up 1.2 mV a phase, so its gap slides
    // off the 250 mV threshold after 11 phases either side, while a gap stays
    // open for 16. The middle eye, whose upper level alone tilts, holds its
    // threshold from 11 phases before the sampling phase to 16 after.
    {
        const double tilt  = 0.0012;
        const auto samples = tilted(levels, {0.0, 0.0, tilt, tilt});
        const auto eye     = lufrel::measure_eye({samples, kPhases, 0}, levels, span);
        CHECK(eye.phase == 32);
        CHECK(check::near(eye.threshold[0], 0.05, 1e-12));
        CHECK(check::near(eye.threshold[2], 0.25, 1e-12));
        CHECK(check::near(eye.height_min, kSpacing, 1e-12));
        CHECK(check::near(eye.width_ui[0], 33.0 / 64, 1e-12));
        CHECK(check::near(eye.width_ui[1], 28.0 / 64, 1e-12));
        CHECK(check::near(eye.width_ui[2], 23.0 / 64, 1e-12));
        CHECK(check::near(eye.width_min_ui, 23.0 / 64, 1e-12));

        // any gap, wherever it lies, reads the top eye 10 phases wider
        CHECK(check::near(eye.width_any_gap_ui[1], 34.0 / 64, 1e-12));
        CHECK(check::near(eye.width_any_gap_ui[2], 33.0 / 64, 1e-12));
        CHECK(check::near(eye.width_any_gap_min_ui, 33.0 / 64, 1e-12));
        CHECK(eye.width_any_gap_min_ui - eye.width_min_ui > 9.5 / 64);
    }

    // the same eye upside down, narrowest at the bottom
    {
        const double tilt  = 0.0012;
        const auto samples = tilted(levels, {-tilt, -tilt, 0.0, 0.0});
        const auto eye     = lufrel::measure_eye({samples, kPhases, 0}, levels, span);
        CHECK(eye.phase == 32);
        CHECK(check::near(eye.width_ui[0], 23.0 / 64, 1e-12));
        CHECK(check::near(eye.width_ui[1], 28.0 / 64, 1e-12));
        CHECK(check::near(eye.width_ui[2], 33.0 / 64, 1e-12));
        CHECK(check::near(eye.width_min_ui, 23.0 / 64, 1e-12));
        CHECK(check::near(eye.width_any_gap_min_ui, 33.0 / 64, 1e-12));
    }

    // run across the UI boundary
    {
        const OpenRun open[3] = {{0, 64}, {54, 16}, {0, 64}};
        const auto samples = closed_outside(levels, open);
        const auto eye     = lufrel::measure_eye({samples, kPhases, 0}, levels, span);
        CHECK(eye.phase == 61);
        CHECK(check::near(eye.width_ui[1], 16.0 / 64, 1e-12));
        CHECK(check::near(eye.height[1], kSpacing, 1e-12));
    }

    // heights at a phase where the smallest is largest
    {
        std::vector<double> samples(levels.size() * kPhases);
        for (std::size_t k = 0; k < levels.size(); ++k)
            for (int phase = 0; phase < kPhases; ++phase) {
                const double gain = phase == 12 ? 1.5 : (phase == 40 ? 1.2 : 1.0);
                const double bend = (phase == 12 && levels[k] == 3) ? -0.14 : 0.0;
                samples[k * kPhases + std::size_t(phase)] = levels[k] * kSpacing * gain + bend;
            }
        const auto eye = lufrel::measure_eye({samples, kPhases, 0}, levels, span);
        CHECK(eye.phase == 40);
        CHECK(check::near(eye.height_min, 0.12, 1e-12));
        CHECK(check::near(eye.height_by_phase[12][2], 0.01, 1e-12));
    }

    // span inside the samples
    {
        const std::vector<double> samples(640, 0.0);
        const auto inside = lufrel::symbols_inside({samples, kPhases, -10}, 100, 0);
        CHECK(inside.first == 1 && inside.end == 10);
        const auto skipped = lufrel::symbols_inside({samples, kPhases, 5}, 100, 3);
        CHECK(skipped.first == 3 && skipped.end == 9);
    }

    // alignment of a delayed waveform with 16-sample edges, flat from phase 16 to 64
    {
        const long shift = 300;
        std::vector<double> samples(std::size_t(shift) + levels.size() * kPhases, 0.0);
        for (std::size_t k = 0; k < levels.size(); ++k)
            for (int phase = 0; phase < kPhases; ++phase) {
                const double previous = k > 0 ? levels[k - 1] : levels[k];
                const double fraction = phase < 16 ? phase / 16.0 : 1.0;
                samples[std::size_t(shift) + k * kPhases + std::size_t(phase)] =
                    kSpacing * (previous + fraction * (levels[k] - previous));
            }
        const auto alignment = lufrel::align_levels(samples, kPhases, levels, 4, 60 * kPhases, 140);
        CHECK(alignment.offset == shift + 8);
        CHECK(alignment.span.first == 4 && alignment.span.end == levels.size() - 1);
        const auto eye = lufrel::measure_eye({samples, kPhases, alignment.offset}, levels, alignment.span);
        CHECK(check::near(eye.height_min, kSpacing, 1e-12));
    }

    // missing level group and a span past the samples
    {
        std::vector<int> three(levels);
        for (auto& level : three)
            level = level == 3 ? 2 : level;
        const std::vector<double> samples(three.size() * kPhases, 0.0);
        bool empty = false, outside = false;
        try { lufrel::measure_eye({samples, kPhases, 0}, three, span); } catch (const std::runtime_error&) { empty = true; }
        try { lufrel::measure_eye({samples, kPhases, 32}, levels, span); } catch (const std::runtime_error&) { outside = true; }
        CHECK(empty);
        CHECK(outside);
    }

    return check::finish("test_eye");
}
