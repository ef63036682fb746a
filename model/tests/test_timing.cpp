// ==============================================================================
// test_timing.cpp
// Serializer timing table, timed far-end waves and eyes
// ==============================================================================
#include <cmath>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "check.hpp"
#include "lufrel/link.hpp"
#include "lufrel/prbs.hpp"

namespace {

constexpr int kUi    = lufrel::kSamplesPerUi;
constexpr double kDt = lufrel::kUnitInterval / kUi;
constexpr double kPs = 1e-12;

// Raised-cosine edges 40 samples long around a one-UI pulse launched at 6 UI,
// so that a step crosses its middle 6 UI after it leaves.
std::vector<double> smooth_pulse(double amplitude) {
    std::vector<double> h(110 * kUi + 1, 0.0);
    const double delay = 6.0 * kUi, edge = 40.0;
    const auto ramp = [&](double x) {
        if (x <= -edge / 2)
            return 0.0;
        if (x >= edge / 2)
            return 1.0;
        return 0.5 - 0.5 * std::cos(M_PI * (x + edge / 2) / edge);
    };
    for (std::size_t n = 0; n < h.size(); ++n)
        h[n] = amplitude * (ramp(double(n) - delay) - ramp(double(n) - delay - kUi));
    return h;
}

template <typename Call>
bool throws(Call call, const std::string& words = "") {
    try {
        call();
    } catch (const std::exception& problem) {
        if (std::string(problem.what()).find(words) != std::string::npos)
            return true;
        std::cerr << "message lacks '" << words << "': " << problem.what() << '\n';
        return false;
    }
    return false;
}

using Offset = std::function<double(int plane, int tap, int output, int window, int direction)>;

lufrel::SerializerTiming table(const Offset& offset) {
    lufrel::SerializerTiming timing;
    for (int plane = 0; plane < 2; ++plane)
        for (int tap = 0; tap < 3; ++tap)
            for (int output = 0; output < 2; ++output)
                for (int window = 0; window < lufrel::kWindows; ++window)
                    for (int direction = 0; direction < 2; ++direction)
                        timing.set(plane, tap, output, window, direction, offset(plane, tap, output, window, direction));
    return timing;
}

// Blocks of nine symbols at level 0 and level 3, so that the changes fall in
// every window, both ways.
std::vector<lufrel::Symbol> blocks() {
    std::vector<lufrel::Symbol> symbols;
    for (int k = 0; k < 160; ++k)
        symbols.push_back({(k / 9) % 2 ? 3 : 0, 0, 0});
    return symbols;
}

// Middle crossing of the change at a slot, in samples, interpolated linearly
// within the sample step that holds it.
double crossing(const std::vector<double>& wave, long slot, double middle) {
    for (long n = 6 * kUi + slot * kUi - kUi / 2; n < 6 * kUi + slot * kUi + kUi / 2; ++n) {
        const double a = wave[std::size_t(n)] - middle, b = wave[std::size_t(n + 1)] - middle;
        if (a == 0.0)
            return double(n);
        if ((a < 0.0) != (b < 0.0))
            return double(n) + a / (a - b);
    }
    return std::nan("");
}

}  // namespace

int main() {
    // ------------------------------------------------------------------------
    // Table from the serializer figures
    // ------------------------------------------------------------------------
    const char* const outputs[12] = {"m_pre", "m_preb", "m_main", "m_mainb", "m_post", "m_postb",
                                     "l_pre", "l_preb", "l_main", "l_mainb", "l_post", "l_postb"};
    const auto value_ps = [](int which, int window, int direction) {
        return 80.0 + 0.5 * which + 2.0 * window + (direction ? 1.5 : 0.0);
    };
    std::map<std::string, double> figures{{"crossing_spread_ps", 9.0}, {"crossing_w0_q_rise_early_ps", 70.0}};
    double mean = 0.0;
    for (int which = 0; which < 12; ++which)
        for (int window = 0; window < 4; ++window)
            for (int direction = 0; direction < 2; ++direction) {
                figures[std::string("crossing_") + outputs[which] + "_w" + std::to_string(window) +
                        (direction ? "_rise_ps" : "_fall_ps")] = value_ps(which, window, direction);
                mean += value_ps(which, window, direction) / 96.0;
            }
    const auto timing = lufrel::serializer_timing_of(figures);
    CHECK(check::near(timing.at(0, 0, 0, 0, 0), (value_ps(0, 0, 0) - mean) * kPs, 1e-18));
    CHECK(check::near(timing.at(1, 2, 1, 3, 1), (value_ps(11, 3, 1) - mean) * kPs, 1e-18));
    CHECK(check::near(timing.at(0, 1, 1, 2, 0), (value_ps(3, 2, 0) - mean) * kPs, 1e-18));
    CHECK(check::near(timing.at(1, 0, 0, 1, 1), (value_ps(6, 1, 1) - mean) * kPs, 1e-18));
    CHECK(check::near(timing.window_mean(3) - timing.window_mean(0), 6.0 * kPs, 1e-18));
    CHECK(!timing.zero() && lufrel::SerializerTiming{}.zero());

    auto missing = figures;
    missing.erase("crossing_l_postb_w2_fall_ps");
    CHECK(throws([&] { lufrel::serializer_timing_of(missing); }, "crossing_l_postb_w2_fall_ps"));
    auto far = figures;
    far["crossing_m_main_w1_rise_ps"] = 140.0;
    CHECK(throws([&] { lufrel::serializer_timing_of(far); }, "half a UI"));
    auto garbled = figures;
    garbled["crossing_m_pre_w0_rise_ps"] = std::nan("");
    CHECK(throws([&] { lufrel::serializer_timing_of(garbled); }, "finite"));

    // The main stream's symbol 0 goes out in window 1, symbol 3 in window 0.
    CHECK(lufrel::window_of_slot(0) == 1 && lufrel::window_of_slot(3) == 0 && lufrel::window_of_slot(-1) == 0);

    // ------------------------------------------------------------------------
    // Timed record: crossings of single changes
    // ------------------------------------------------------------------------
    const lufrel::LinkPulses clean{smooth_pulse(0.2), smooth_pulse(0.1)};
    const auto symbols        = blocks();
    const std::size_t samples = 9000;
    const lufrel::FirSetting flat{0, 0};
    const auto still     = lufrel::far_end_wave(clean, flat, flat, symbols, samples);
    const double middle  = 0.5 * (still[(6 + 14) * kUi + kUi / 2] + still[(6 + 22) * kUi + kUi / 2]);
    const auto crossings = [&](const lufrel::SerializerTiming& timed) {
        const auto wave = lufrel::far_end_wave(clean, flat, flat, symbols, samples, timed);
        std::vector<double> found;
        for (long slot = 9; slot < 120; slot += 9)
            found.push_back(crossing(wave, slot, middle));
        return found;
    };
    const auto nominal = crossings(table([](int, int, int, int, int) { return 1e-18; }));
    bool on_grid = true;
    for (std::size_t i = 0; i < nominal.size(); ++i)
        on_grid = on_grid && check::near(nominal[i], 6.0 * kUi + 9.0 * kUi * double(i + 1), 0.01);
    CHECK(on_grid);

    // A delay of every output moves every change by it.
    const auto late = crossings(table([](int, int, int, int, int) { return 5.3 * kPs; }));
    bool moved = true;
    for (std::size_t i = 0; i < late.size(); ++i)
        moved = moved && check::near((late[i] - nominal[i]) * kDt, 5.3 * kPs, 0.02 * kPs);
    CHECK(moved);

    // Window 2 alone late moves only the changes that leave in it.
    const auto window_late = crossings(table([](int, int, int, int window, int) { return window == 2 ? 6 * kPs : 0.0; }));
    bool window_alone = true;
    for (std::size_t i = 0; i < window_late.size(); ++i) {
        const double wanted = lufrel::window_of_slot(long(9 * (i + 1))) == 2 ? 6 * kPs : 0.0;
        window_alone        = window_alone && check::near((window_late[i] - nominal[i]) * kDt, wanted, 0.02 * kPs);
    }
    CHECK(window_alone);

    // The q outputs 4 ps late move each change by half of it, because half
    // of each differential step comes from the qb output.
    const auto q_late = crossings(table([](int, int, int output, int, int) { return output == 0 ? 4 * kPs : 0.0; }));
    CHECK(check::near((q_late[0] - nominal[0]) * kDt, 2 * kPs, 0.02 * kPs));
    CHECK(check::near((q_late[5] - nominal[5]) * kDt, 2 * kPs, 0.02 * kPs));

    // Rising q crossings late move the rising changes only, and with the qb
    // output falling late as well, by the whole delay; then the other edge.
    for (int edge = 0; edge < 2; ++edge) {
        const auto one_way = crossings(table([edge](int, int, int output, int, int direction) {
            return (output == 0 ? direction == edge : direction != edge) ? 3 * kPs : 0.0;
        }));
        bool right = true;
        for (std::size_t i = 0; i < one_way.size(); ++i) {
            const bool rising   = i % 2 == 0;
            const double wanted = rising == (edge == 1) ? 3 * kPs : 0.0;
            right               = right && check::near((one_way[i] - nominal[i]) * kDt, wanted, 0.02 * kPs);
        }
        CHECK(right);
    }

    // The pre-cursor stream's timing moves the wave only where the pre tap is set.
    const auto pre_late = table([](int, int tap, int, int, int) { return tap == 0 ? 5 * kPs : 0.0; });
    const auto untouched = lufrel::far_end_wave(clean, flat, flat, symbols, samples, pre_late);
    const auto with_pre  = lufrel::far_end_wave(clean, {3, 0}, {3, 0}, symbols, samples, pre_late);
    const auto pre_still = lufrel::far_end_wave(clean, {3, 0}, {3, 0}, symbols, samples);
    double apart = 0.0, unmoved = 0.0;
    for (std::size_t n = 0; n < samples; ++n) {
        unmoved = std::max(unmoved, std::fabs(untouched[n] - still[n]));
        apart   = std::max(apart, std::fabs(with_pre[n] - pre_still[n]));
    }
    CHECK(unmoved < 1e-9 && apart > 1e-3);

    // ------------------------------------------------------------------------
    // Eye width of the lane's record against timing
    // ------------------------------------------------------------------------
    // Without ISI, windows 0 and 2 late and 1 and 3 early by s close the eye
    // by 2 s, a shift common to all windows moves it whole, and the same
    // skew in the other order closes it as much.
    lufrel::Prbs prbs(7, 127);
    const auto record = lufrel::prbs_symbols(prbs, 168);
    lufrel::LaneConvention lane;
    const auto width  = [&](const Offset& offset) {
        lane.timing = table(offset);
        return lufrel::lane_eye(clean, flat, record, lane).eye.width_min_ui;
    };
    const double open   = width([](int, int, int, int, int) { return 0.0; });
    const double common = width([](int, int, int, int, int) { return 5 * kPs; });
    const double apart_a = width([](int, int, int, int window, int) { return window % 2 ? -6 * kPs : 6 * kPs; });
    const double apart_b = width([](int, int, int, int window, int) { return window % 2 ? 6 * kPs : -6 * kPs; });
    CHECK(open > 0.6);
    CHECK(check::near(common, open, 1.0 / kUi + 1e-9));
    CHECK(check::near(open - apart_a, 12 * kPs / lufrel::kUnitInterval, 2.0 / kUi));
    CHECK(check::near(apart_a, apart_b, 1e-12));

    // Rising changes 5 ps late close the eye by about 5 ps, falling ones as much.
    const double rise_late = width([](int, int, int output, int, int direction) {
        return (output == 0) == (direction == 1) ? 5 * kPs : 0.0;
    });
    const double fall_late = width([](int, int, int output, int, int direction) {
        return (output == 0) == (direction == 0) ? 5 * kPs : 0.0;
    });
    CHECK(check::near(open - rise_late, 5 * kPs / lufrel::kUnitInterval, 1.5 / kUi));
    CHECK(check::near(rise_late, fall_late, 1e-12));

    // P-to-N skew splits each step in two halves, so it closes the eye, more
    // at twice the skew, and the same whichever output leads.
    const auto skew = [&](double s) {
        return width([s](int, int, int output, int, int) { return output == 0 ? s : -s; });
    };
    const double skew_small = skew(6 * kPs), skew_large = skew(12 * kPs), skew_other = skew(-12 * kPs);
    CHECK(open - skew_small >= 0.0);
    CHECK(open - skew_large > open - skew_small + 1.5 / kUi);
    CHECK(check::near(skew_large, skew_other, 1e-12));

    // ------------------------------------------------------------------------
    // Periodic traffic with timing
    // ------------------------------------------------------------------------
    // Every output two samples late runs four periods and leaves the eye as
    // it was, at a sample two later.
    const auto period = lufrel::prbs15_period();
    const lufrel::LinkPulses ramps{smooth_pulse(0.2), smooth_pulse(0.1)};
    const lufrel::PeriodicLink untimed(ramps, period);
    const lufrel::PeriodicLink shifted(ramps, period, table([](int, int, int, int, int) { return 2 * kDt; }));
    CHECK(untimed.symbols() == period.size() && shifted.symbols() == 4 * period.size());
    const auto eye_untimed = lufrel::periodic_eye(untimed, {0, 2});
    const auto eye_shifted = lufrel::periodic_eye(shifted, {0, 2});
    CHECK(check::near(eye_shifted.eye.height_min, eye_untimed.eye.height_min, 1e-6));
    CHECK(check::near(eye_shifted.eye.width_min_ui, eye_untimed.eye.width_min_ui, 1e-12));
    CHECK(eye_shifted.sample() == eye_untimed.sample() + 2);
    const auto wave_untimed = untimed.wave({0, 2}, 0, 4000);
    const auto wave_shifted = shifted.wave({0, 2}, 2, 4000);
    double largest = 0.0;
    for (std::size_t n = 0; n < wave_untimed.size(); ++n)
        largest = std::max(largest, std::fabs(wave_untimed[n] - wave_shifted[n]));
    CHECK(largest < 1e-6);

    // windows apart on traffic close the eye by twice the skew
    const lufrel::PeriodicLink windows(ramps, period,
                                       table([](int, int, int, int window, int) { return window % 2 ? -5 * kPs : 5 * kPs; }));
    const auto eye_windows = lufrel::periodic_eye(windows, {0, 0});
    const auto eye_flat    = lufrel::periodic_eye(untimed, {0, 0});
    CHECK(check::near(eye_flat.eye.width_min_ui - eye_windows.eye.width_min_ui, 10 * kPs / lufrel::kUnitInterval,
                      2.0 / kUi));
    return check::finish("test_timing");
}
