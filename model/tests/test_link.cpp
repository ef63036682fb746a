// ==============================================================================
// test_link.cpp
// Segments, pulses, superposition, FIR choice, lane agreement, error rate
// ==============================================================================
#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "check.hpp"
#include "lufrel/link.hpp"
#include "lufrel/prbs.hpp"
#include "lufrel/segments.hpp"
#include "lufrel/symbols.hpp"

namespace {

constexpr int kUi         = lufrel::kSamplesPerUi;
constexpr std::size_t kPulseSamples = 110 * kUi + 1;
constexpr double kDt      = lufrel::kUnitInterval / kUi;

// One-UI rectangle after a delay, with no ISI.
std::vector<double> rectangle(double amplitude, int delay) {
    std::vector<double> h(kPulseSamples, 0.0);
    for (int n = delay; n < delay + kUi; ++n)
        h[std::size_t(n)] = amplitude;
    return h;
}

// First-order low-pass answer to a one-UI rectangle, sampled exactly.
double step(double t, double tau) { return t > 0.0 ? 1.0 - std::exp(-t / tau) : 0.0; }

std::vector<double> first_order(double amplitude, int delay, double tau) {
    std::vector<double> h(kPulseSamples, 0.0);
    for (std::size_t n = 0; n < h.size(); ++n) {
        const double t = (double(n) - delay) * kDt;
        h[n]           = amplitude * (step(t, tau) - step(t - lufrel::kUnitInterval, tau));
    }
    return h;
}

// A shape within one UI of its peak at 10.5 UI, zero elsewhere, so that no
// symbol reaches another's sampling instant.
template <typename Shape>
std::vector<double> isolated(Shape shape) {
    std::vector<double> h(kPulseSamples, 0.0);
    const long peak = 10 * kUi + kUi / 2;
    for (long n = peak - kUi / 2 + 1; n < peak + kUi / 2; ++n)
        h[std::size_t(n)] = shape(double(n - peak));
    return h;
}

double q_tail(double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); }

// Count of each level in one PRBS15 period.
std::array<double, 4> level_counts() {
    std::array<double, 4> count{};
    for (const auto& symbol : lufrel::prbs15_period())
        count[std::size_t(symbol.level)] += 1.0;
    return count;
}

bool pulse_rejected(const std::string& path, const std::string& words) {
    try {
        lufrel::read_pulse(path);
    } catch (const std::runtime_error& problem) {
        if (std::string(problem.what()).find(words) != std::string::npos)
            return true;
        std::cerr << "message lacks '" << words << "': " << problem.what() << '\n';
        return false;
    }
    std::cerr << path << " was accepted\n";
    return false;
}

void write_pulse(const std::string& path, const std::string& header, const std::vector<double>& samples,
                 double step_scale = 1.0) {
    std::ofstream out(path);
    out << header << '\n';
    for (std::size_t n = 0; n < samples.size(); ++n) {
        char line[64];
        std::snprintf(line, sizeof line, "%.12e %.12e\n", double(n) * kDt * step_scale, samples[n]);
        out << line;
    }
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 4) {
        std::cerr << "usage: test_link MEASURE CASES SCRATCH\n";
        return 2;
    }
    const std::string measure = argv[1], cases = argv[2], scratch = argv[3];

    // ------------------------------------------------------------------------
    // Segments
    // ------------------------------------------------------------------------
    const auto settings = lufrel::fir_settings();
    CHECK(settings.size() == 66);
    bool round_trip = true;
    for (const auto& setting : settings)
        round_trip = round_trip && lufrel::setting_of(lufrel::selects_of(setting)) == setting;
    CHECK(round_trip);
    CHECK(lufrel::selects_of({3, 3}) == 0x99u);
    CHECK(lufrel::selects_of({0, 0}) == 0u);
    CHECK(lufrel::setting_of(0x2u).post == 1 && lufrel::setting_of(0x2u).pre == 0);
    CHECK(lufrel::setting_of(0x1000u).pre == 6);
    bool both = false;
    try {
        lufrel::setting_of(0x3u << 4);
    } catch (const std::invalid_argument&) {
        both = true;
    }
    CHECK(both);

    // ------------------------------------------------------------------------
    // FIR pulse: pre one UI early, post one UI late, both inverted
    // ------------------------------------------------------------------------
    std::vector<double> impulse(kPulseSamples, 0.0);
    impulse[640] = 1.0;
    const auto g = lufrel::fir_pulse(impulse, {3, 5});
    CHECK(check::near(g[640 + kUi], 12.0 / 20, 1e-12));
    CHECK(check::near(g[640], -3.0 / 20, 1e-12));
    CHECK(check::near(g[640 + 2 * kUi], -5.0 / 20, 1e-12));

    // a pulse taken at [-3 14 -3] gives back its main response
    const auto main_shape = first_order(0.2, 5 * kUi, 30e-12);
    const auto taken      = lufrel::fir_pulse(main_shape, {3, 3});
    lufrel::Pulse pulse;
    pulse.setting = {3, 3};
    pulse.samples.assign(taken.begin() + kUi, taken.begin() + kUi + long(kPulseSamples));
    const auto recovered = lufrel::main_response(pulse);
    double worst = 0.0;
    for (std::size_t n = 0; n < 100 * kUi; ++n)
        worst = std::max(worst, std::fabs(recovered[n] - main_shape[n]));
    CHECK(worst < 1e-9);

    // ------------------------------------------------------------------------
    // Ideal channel: levels a third of the MSB pulse apart, no ISI
    // ------------------------------------------------------------------------
    lufrel::Prbs prbs(7, 127);
    const auto symbols = lufrel::prbs_symbols(prbs, 168);
    const lufrel::LaneConvention lane;
    const lufrel::LinkPulses ideal{rectangle(0.2, 10 * kUi), rectangle(0.1, 10 * kUi)};
    const auto flat = lufrel::lane_eye(ideal, {0, 0}, symbols, lane);
    CHECK(check::near(flat.eye.height_min, 0.1, 1e-9));
    CHECK(flat.decisions.bit_errors == 0);
    CHECK(check::near(flat.decisions.threshold[0], -0.1, 1e-9));
    CHECK(check::near(flat.decisions.threshold[2], 0.1, 1e-9));
    const lufrel::PeriodicLink ideal_traffic(ideal, lufrel::prbs15_period());
    const auto ideal_choice = lufrel::choose_fir(ideal_traffic);
    CHECK(ideal_choice.tried.size() == 66);
    CHECK(ideal_choice.best.setting == (lufrel::FirSetting{0, 0}));
    CHECK(check::near(ideal_choice.best.eye.height_min, 0.1, 1e-6));

    // Error rate on the ideal channel: half the spacing from each threshold,
    // two tails on inner levels and one on outer, 1.5 a symbol, two bits each.
    const auto rate = lufrel::estimate_error_rate(ideal_traffic, {0, 0}, flat.sample(), 10e-3, 1e-12);
    CHECK(check::near(rate.log10_ber, std::log10(0.75 * 0.5 * std::erfc(5.0 / std::sqrt(2.0))), 1e-3));
    CHECK(check::near(rate.worst_margin, 0.05, 1e-9));
    CHECK(rate.symbols == 32767);
    CHECK(check::near(lufrel::log10_tail(40.0), -349.4362, 1e-3));
    CHECK(check::near(lufrel::log10_tail(30.0 - 1e-9), lufrel::log10_tail(30.0 + 1e-9), 1e-5));

    // ------------------------------------------------------------------------
    // First-order channel against an independent run through the lane's tool
    // ------------------------------------------------------------------------
    const double tau = 40e-12;
    const lufrel::LinkPulses channel{first_order(0.2, 7 * kUi, tau), first_order(0.1, 7 * kUi, tau)};
    const lufrel::FirSetting fir{2, 4};
    const auto model = lufrel::lane_eye(channel, fir, symbols, lane);

    // Exact integration of the FIR's PAM4 drive, level 0 before the stream and
    // the last eight symbols held after it.
    const auto value = [&](long k) {
        const auto level = [&](long j) {
            if (j < 0)
                return 0;
            if (j >= long(symbols.size()))
                j = long(symbols.size()) - 8 + (j - long(symbols.size())) % 8;
            return symbols[std::size_t(j)].level;
        };
        const auto drive = [&](long j) { return 0.2 * ((level(j) >> 1) - 0.5) + 0.1 * ((level(j) & 1) - 0.5); };
        return (14.0 * drive(k) - 2.0 * drive(k + 1) - 4.0 * drive(k - 1)) / 20.0;
    };
    {
        std::ofstream wave(scratch + "/far.txt");
        wave << "time v(rx_p) v(rx_n) i(vip)\n";
        double y           = value(-1);
        const double decay = std::exp(-kDt / tau);
        for (std::size_t n = 0; n < lane.samples; ++n) {
            const long driven = long(n) - 7 * kUi;
            char line[96];
            std::snprintf(line, sizeof line, "%.15e %.12e %.12e -1e-3\n", double(n) * kDt, 0.5 * y, -0.5 * y);
            wave << line;
            const double x = value(driven >= 0 ? driven / kUi : -1 - (-driven - 1) / kUi);
            y              = x + (y - x) * decay;
        }
        std::ofstream listing(scratch + "/symbols.txt");
        lufrel::write_symbols(listing, symbols, 7, 127);
    }
    char ui[32];
    std::snprintf(ui, sizeof ui, "%.12g", lufrel::kUnitInterval);
    const auto run = check::run(measure + " --wave " + scratch + "/far.txt --symbols " + scratch +
                                    "/symbols.txt --pos 'v(rx_p)' --neg 'v(rx_n)' --supply 'i(vip)' --vdd 0.7 --ui " + ui +
                                    " --skip 12",
                                scratch);
    CHECK(run.status == 0);
    const double lane_height = run.figure("eye_height_mv") * 1e-3;
    CHECK(model.eye.height_min > 0.01);
    CHECK(check::near(model.eye.height_min, lane_height, 0.01 * std::fabs(lane_height)));
    CHECK(check::near(double(model.sample()) / kUi, run.figure("latency_ui"), 1.0 / kUi + 1e-9));

    // the channel wants post-cursor, and jitter costs margin on its slopes
    const lufrel::PeriodicLink traffic(channel, lufrel::prbs15_period());
    const auto choice = lufrel::choose_fir(traffic);
    CHECK(choice.best.setting.post > 0);
    CHECK(choice.best.eye.height_min > choice.tried.front().eye.height_min);
    const auto still  = lufrel::estimate_error_rate(traffic, choice.best.setting, choice.best.sample(), 5e-3, 0.0);
    const auto shaken = lufrel::estimate_error_rate(traffic, choice.best.setting, choice.best.sample(), 5e-3, 5e-12);
    CHECK(shaken.log10_ber > still.log10_ber);

    // ------------------------------------------------------------------------
    // Periodic traffic against a sum of pulses
    // ------------------------------------------------------------------------
    // Each symbol's value at a sample is the sum of every symbol's FIR pulse
    // over the whole period, the period repeating.
    {
        const auto period = lufrel::prbs15_period();
        const lufrel::FirSetting fir_traffic{1, 3};
        const auto g_msb  = lufrel::fir_pulse(channel.msb, fir_traffic);
        const auto g_lsb  = lufrel::fir_pulse(channel.lsb, fir_traffic);
        const long count  = long(period.size());
        const long sample = 7 * kUi + 40;
        const auto wave   = traffic.wave(fir_traffic, 0, std::size_t(count * kUi));
        double largest    = 0.0;
        for (long k : {0L, 1L, 500L, count - 1}) {
            double v = 0.0;
            for (long j = -(sample / kUi) - 2; j < long(g_msb.size()) / kUi + 2; ++j) {
                const long index = sample + kUi + kUi * j;
                const int level  = period[std::size_t(((k - j) % count + count) % count)].level;
                const bool inside = index >= 0 && index < long(g_msb.size());
                const double g_m  = inside ? g_msb[std::size_t(index)] : 0.0;
                const double g_l  = inside ? g_lsb[std::size_t(index)] : 0.0;
                v += ((level >> 1) - 0.5) * g_m + ((level & 1) - 0.5) * g_l;
            }
            largest = std::max(largest, std::fabs(v - wave[std::size_t(k * kUi + sample) % wave.size()]));
        }
        CHECK(largest < 1e-6);
        CHECK(traffic.peak(fir_traffic) > 7 * kUi && traffic.peak(fir_traffic) < 9 * kUi);
    }

    // ------------------------------------------------------------------------
    // FIR chosen on traffic, not on the lane's record
    // ------------------------------------------------------------------------
    // On the transistor pulses at tt the record's best setting, [0 16 -4]/20,
    // is not the best over a PRBS15 period, [0 15 -5]/20.
    {
        const auto msb = lufrel::read_pulse(cases + "/transistor/pulse_msb_far.txt");
        const auto lsb = lufrel::read_pulse(cases + "/transistor/pulse_lsb_far.txt");
        const lufrel::LinkPulses transistor{lufrel::main_response(msb), lufrel::main_response(lsb)};
        lufrel::ModelEye record_best;
        bool first = true;
        for (const auto& setting : lufrel::fir_settings()) {
            const auto eye = lufrel::lane_eye(transistor, setting, symbols, lane);
            if (first || eye.eye.height_min > record_best.eye.height_min + 1e-6 ||
                (eye.eye.height_min > record_best.eye.height_min - 1e-6 &&
                 eye.eye.width_min_ui > record_best.eye.width_min_ui))
                record_best = eye;
            first = false;
        }
        CHECK(record_best.setting == (lufrel::FirSetting{0, 4}));

        const lufrel::PeriodicLink transistor_traffic(transistor, lufrel::prbs15_period());
        const auto traffic_choice = lufrel::choose_fir(transistor_traffic);
        CHECK(traffic_choice.best.setting == (lufrel::FirSetting{0, 5}));
        CHECK(check::near(traffic_choice.best.eye.height_min, 47.17e-3, 0.01e-3));
        CHECK(check::near(traffic_choice.best.eye.width_min_ui, 0.375, 1e-9));
        const auto record_on_traffic = lufrel::periodic_eye(transistor_traffic, record_best.setting);
        CHECK(check::near(record_on_traffic.eye.height_min, 39.93e-3, 0.01e-3));
        CHECK(check::near(record_on_traffic.eye.width_min_ui, 0.25, 1e-9));
        double highest = 0.0;
        for (const auto& tried : traffic_choice.tried)
            highest = std::max(highest, tried.eye.height_min);
        CHECK(check::near(highest, traffic_choice.best.eye.height_min, 1e-9));

        // The chosen eye is read at its sample, centred in its window, and its
        // height there is the smallest opening over the period's symbols.
        const auto& best  = traffic_choice.best;
        CHECK(best.eye.phase == kUi / 2);
        const auto wave   = transistor_traffic.wave(best.setting, 0, transistor_traffic.symbols() * std::size_t(kUi));
        std::array<double, 4> low, high;
        low.fill(1.0);
        high.fill(-1.0);
        for (std::size_t k = 0; k < transistor_traffic.symbols(); ++k) {
            const double v    = wave[(k * std::size_t(kUi) + std::size_t(best.sample())) % wave.size()];
            const auto level  = std::size_t(transistor_traffic.levels()[k]);
            low[level]        = std::min(low[level], v);
            high[level]       = std::max(high[level], v);
        }
        const double opening = std::min({low[1] - high[0], low[2] - high[1], low[3] - high[2]});
        CHECK(check::near(opening, best.eye.height_min, 1e-6));
    }

    // ------------------------------------------------------------------------
    // Error rate averaged over the timing of each sample
    // ------------------------------------------------------------------------
    // A linear edge a + b t about each sample, the LSB half the MSB: each tail
    // has margin half the LSB step and slope b |l - 1.5|, so its average over
    // Gaussian jitter is Q(m / sqrt(sn^2 + (b |l - 1.5| sj)^2)).
    const auto counts = level_counts();
    {
        const double step = 0.1, slope = 10e-3 / 1e-12;  // V, V/s on the LSB
        const double dt   = lufrel::kUnitInterval / kUi;
        const lufrel::LinkPulses edge{isolated([&](double x) { return 2 * (step + slope * dt * x); }),
                                      isolated([&](double x) { return step + slope * dt * x; })};
        const lufrel::PeriodicLink edge_traffic(edge, lufrel::prbs15_period());
        const long sample = 10 * kUi + kUi / 2;
        const double noise = 5e-3, jitter = 1e-12;
        const auto linear  = lufrel::estimate_error_rate(edge_traffic, {0, 0}, sample, noise, jitter);
        const auto tail    = [&](double factor) {
            return q_tail(0.5 * step / std::sqrt(noise * noise + std::pow(factor * slope * jitter, 2)));
        };
        const double wanted = (counts[0] * tail(1.5) + counts[1] * 2 * tail(0.5) + counts[2] * 2 * tail(0.5) +
                               counts[3] * tail(1.5)) /
                              (2.0 * 32767);
        CHECK(check::near(linear.log10_ber, std::log10(wanted), 2e-3));
        CHECK(check::near(linear.worst_margin, 0.5 * step, 1e-6));
        CHECK(check::near(linear.threshold[2], step, 1e-6));
        const auto still_edge = lufrel::estimate_error_rate(edge_traffic, {0, 0}, sample, noise, 0.0);
        CHECK(check::near(still_edge.log10_ber, std::log10(1.5 * q_tail(0.5 * step / noise) / 2.0), 2e-3));
    }

    // A peak at each sample: the slope method sees no slope and takes the
    // noise alone, while the peak falls away either side. The average over
    // the timing offset must match a fine numeric average of the same shape.
    {
        const double step = 0.1, noise = 8e-3, jitter = 3e-12;
        const double dt   = lufrel::kUnitInterval / kUi;
        const auto bump   = [](double x) { return std::pow(std::cos(M_PI * x / kUi), 2); };
        const lufrel::LinkPulses peak{isolated([&](double x) { return 2 * step * bump(x); }),
                                      isolated([&](double x) { return step * bump(x); })};
        const lufrel::PeriodicLink peak_traffic(peak, lufrel::prbs15_period());
        const long sample = 10 * kUi + kUi / 2;
        const auto curved = lufrel::estimate_error_rate(peak_traffic, {0, 0}, sample, noise, jitter);

        // margins against thresholds at -step, 0 and step, for levels 0 to 3
        double sum = 0.0;
        const int points = 200000;
        const double span = 12.0;
        for (int i = -points; i <= points; ++i) {
            const double u      = span * double(i) / points;
            const double weight = std::exp(-0.5 * u * u) / std::sqrt(2 * M_PI) * span / points * (std::abs(i) == points ? 0.5 : 1.0);
            const double c      = bump(u * jitter / dt) * step;
            const double outer  = q_tail((1.5 * c - step) / noise);
            const double inner  = q_tail(0.5 * c / noise) + q_tail((step - 0.5 * c) / noise);
            sum += weight * ((counts[0] + counts[3]) * outer + (counts[1] + counts[2]) * inner);
        }
        const double brute = std::log10(sum / (2.0 * 32767));
        const double slope_method =
            std::log10(((counts[0] + counts[3]) + 2 * (counts[1] + counts[2])) * q_tail(0.5 * step / noise) / (2.0 * 32767));
        CHECK(check::near(curved.log10_ber, brute, 0.01));
        CHECK(curved.log10_ber > slope_method + 1.0);
    }

    // Slicer bathtub on the ideal channel: an offset d leaves each threshold
    // with one tail at 50 mV + d and one at 50 mV - d, three of each in four
    // symbols, so 3/8 (Q(6) + Q(4)) at 10 mV against 10 mV rms noise.
    const auto ideal_tub = lufrel::estimate_bathtub(ideal_traffic, {0, 0}, flat.sample(), 10e-3, 0.0, 30e-3, 60);
    const auto q         = [](double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); };
    CHECK(ideal_tub.slicer.size() == 121);
    CHECK(check::near(ideal_tub.slicer[60].log10_ber, std::log10(0.75 * q(5.0)), 1e-3));
    CHECK(check::near(ideal_tub.slicer[80].offset, 10e-3, 1e-12));
    CHECK(check::near(ideal_tub.slicer[80].log10_ber, std::log10(0.375 * (q(6.0) + q(4.0))), 1e-3));
    CHECK(check::near(ideal_tub.slicer[40].log10_ber, ideal_tub.slicer[80].log10_ber, 1e-3));

    // Phase bathtub on the first-order channel: the sampling phase reads the
    // error rate above, the floor lies near it, and both edges of the UI rise.
    const auto tub = lufrel::estimate_bathtub(traffic, choice.best.setting, choice.best.sample(), 5e-3, 1e-12,
                                              30e-3, 2);
    const auto centre = lufrel::estimate_error_rate(traffic, choice.best.setting, choice.best.sample(), 5e-3, 1e-12);
    CHECK(tub.phase.size() == std::size_t(kUi + 1));
    CHECK(check::near(tub.phase[kUi / 2].offset, 0.0, 1e-12));
    CHECK(check::near(tub.phase[kUi / 2].log10_ber, centre.log10_ber, 1e-9));
    std::size_t floor = 0;
    for (std::size_t i = 1; i < tub.phase.size(); ++i)
        if (tub.phase[i].log10_ber < tub.phase[floor].log10_ber)
            floor = i;
    CHECK(std::fabs(tub.phase[floor].offset) <= 0.125);
    CHECK(floor >= std::size_t(kUi / 8) && floor + std::size_t(kUi / 8) < tub.phase.size());
    CHECK(tub.phase.front().log10_ber > tub.phase[floor].log10_ber + 3.0);
    CHECK(tub.phase.back().log10_ber > tub.phase[floor].log10_ber + 3.0);
    CHECK(tub.phase[floor - kUi / 8].log10_ber > tub.phase[floor].log10_ber + 1.0);
    CHECK(tub.phase[floor + kUi / 8].log10_ber > tub.phase[floor].log10_ber + 1.0);

    // The first-order eye closes faster after the sampling phase than before
    // it, where the next symbol's edge arrives.
    CHECK(tub.phase[kUi / 2 + kUi / 8].log10_ber > tub.phase[kUi / 2 - kUi / 8].log10_ber + 3.0);

    // widths at 1e-12, the same in both orders, none when the centre misses
    const std::vector<lufrel::BathtubPoint> tub_points{{-2, -5}, {-1, -13}, {0, -14}, {1, -12.5}, {2, -11}, {3, -13}};
    const std::vector<lufrel::BathtubPoint> tub_mirror{{-3, -13}, {-2, -11}, {-1, -12.5}, {0, -14}, {1, -13}, {2, -5}};
    CHECK(check::near(lufrel::bathtub_width(tub_points, -12.0), 3.0, 1e-12));
    CHECK(check::near(lufrel::bathtub_width(tub_mirror, -12.0), 3.0, 1e-12));
    CHECK(check::near(lufrel::bathtub_width({{-1, -13}, {0, -11}, {1, -13}}, -12.0), 0.0, 1e-12));
    bool thrown = false;
    try {
        lufrel::bathtub_width({{0, -14}}, -12.0);
    } catch (const std::invalid_argument&) {
        thrown = true;
    }
    CHECK(thrown);
    thrown = false;
    try {
        lufrel::estimate_bathtub(traffic, choice.best.setting, choice.best.sample(), 5e-3, 1e-12, 0.0, 60);
    } catch (const std::invalid_argument&) {
        thrown = true;
    }
    CHECK(thrown);

    // streaming slicer gives back the symbols sent, in order
    lufrel::FarEndSlicer slicer(channel, choice.best.sample(), choice.best.eye.threshold);
    slicer.set_selects(lufrel::selects_of(choice.best.setting), lufrel::selects_of(choice.best.setting));
    std::size_t decided = 0, wrong = 0;
    for (const auto& symbol : symbols) {
        slicer.push(symbol.level);
        for (int level = 0; slicer.pop(level); ++decided)
            wrong += std::size_t(level != symbols[decided].level);
    }
    CHECK(decided > 150);
    CHECK(wrong == 0);

    // ------------------------------------------------------------------------
    // Model against the lane
    // ------------------------------------------------------------------------
    // error arithmetic, unequal heights in both orders
    CHECK(check::near(lufrel::eye_error_pct(12e-3, 10e-3), 20.0, 1e-9));
    CHECK(check::near(lufrel::eye_error_pct(10e-3, 20e-3), 50.0, 1e-9));
    CHECK(check::near(lufrel::eye_error_pct(20e-3, 10e-3), 100.0, 1e-9));
    int refused = 0;
    for (const auto& heights : {std::pair<double, double>{10e-3, 0.0}, {10e-3, -5e-3}, {std::nan(""), 10e-3},
                                {10e-3, std::nan("")}}) {
        try {
            lufrel::eye_error_pct(heights.first, heights.second);
        } catch (const std::invalid_argument&) {
            ++refused;
        }
    }
    CHECK(refused == 4);

    // eye at a given phase: the chosen phase gives the same eye, another one
    // its own opening and thresholds
    {
        const auto levels = lufrel::levels_of(symbols);
        const auto wave   = lufrel::far_end_wave(channel, fir, fir, symbols, lane.samples);
        const lufrel::SampledWave sampled{wave, kUi, model.alignment.offset};
        const auto same  = lufrel::measure_eye_at(sampled, levels, model.alignment.span, model.eye.phase);
        const int later  = (model.eye.phase + 12) % kUi;
        const auto moved = lufrel::measure_eye_at(sampled, levels, model.alignment.span, later);
        CHECK(same.height_min == model.eye.height_min && same.width_min_ui == model.eye.width_min_ui);
        CHECK(check::near(moved.height[1], model.eye.height_by_phase[std::size_t(later)][1], 1e-15));
        CHECK(moved.height_min < model.eye.height_min - 1e-3);
        bool outside = false;
        try {
            lufrel::measure_eye_at(sampled, levels, model.alignment.span, kUi);
        } catch (const std::invalid_argument&) {
            outside = true;
        }
        CHECK(outside);
    }

    // through the lane's tool: the model of the integrated channel agrees at
    // the lane's own latency and phase
    const auto fir_selects = std::to_string(lufrel::selects_of(fir));
    write_pulse(scratch + "/model_msb.txt", "# group msb setting [0 20 0] end far codes 30 31 32 33",
                first_order(0.2, 7 * kUi, tau));
    write_pulse(scratch + "/model_lsb.txt", "# group lsb setting [0 20 0] end far codes 30 31 32 33",
                first_order(0.1, 7 * kUi, tau));
    const auto lane_run = [&](const std::string& wave, const std::string& msb, const std::string& options) {
        return check::run(measure + " --wave " + scratch + "/" + wave + " --symbols " + scratch +
                              "/symbols.txt --pos 'v(rx_p)' --neg 'v(rx_n)' --supply 'i(vip)' --vdd 0.7 --ui " + ui +
                              " --skip 12 --pulse-msb " + scratch + "/" + msb + " --pulse-lsb " + scratch +
                              "/model_lsb.txt " + options,
                          scratch);
    };
    const std::string agreed = "--msel " + fir_selects + " --lsel " + fir_selects + " --codes '30 31 32 33'";
    const auto compared      = lane_run("far.txt", "model_msb.txt", agreed);
    CHECK(compared.status == 0);
    CHECK(compared.figure("eye_height_mv") == run.figure("eye_height_mv"));
    CHECK(check::near(compared.figure("model_eye_height_mv"), compared.figure("eye_height_mv"),
                      0.01 * compared.figure("eye_height_mv")));
    CHECK(compared.figure("model_eye_error_pct") < 1.0);
    CHECK(check::near(compared.figure("model_latency_shift_ui"), 0.0, 1.01 / kUi));
    CHECK(compared.figure("model_bit_errors") == 0);

    CHECK(check::near(compared.figure("model_pulse_tail_msb_mv"), 0.0, 1e-9));

    // a pulse record that ends on a step: the mean of its last UI
    {
        auto stepped = first_order(0.1, 7 * kUi, tau);
        for (std::size_t n = stepped.size() - 3 * kUi / 2; n < stepped.size(); ++n)
            stepped[n] += n < stepped.size() - kUi / 2 ? -1e-3 : -3e-3;
        CHECK(check::near(lufrel::pulse_tail(stepped), -2e-3, 1e-9));
        write_pulse(scratch + "/model_lsb_step.txt", "# group lsb setting [0 20 0] end far codes 30 31 32 33", stepped);
        const auto step_run = check::run(measure + " --wave " + scratch + "/far.txt --symbols " + scratch +
                                             "/symbols.txt --pos 'v(rx_p)' --neg 'v(rx_n)' --supply 'i(vip)' --vdd 0.7 --ui " +
                                             ui + " --skip 12 --pulse-msb " + scratch + "/model_msb.txt --pulse-lsb " +
                                             scratch + "/model_lsb_step.txt " + agreed,
                                         scratch);
        CHECK(check::near(step_run.figure("model_pulse_tail_lsb_mv"), -2.0, 1e-6));
        CHECK(check::near(step_run.figure("model_pulse_tail_msb_mv"), 0.0, 1e-9));
        bool short_record = false;
        try {
            lufrel::pulse_tail(std::vector<double>(kUi - 1, 0.0));
        } catch (const std::invalid_argument&) {
            short_record = true;
        }
        CHECK(short_record);
    }

    // an MSB pulse of twice the size
    {
        auto doubled = first_order(0.4, 7 * kUi, tau);
        write_pulse(scratch + "/model_msb_double.txt", "# group msb setting [0 20 0] end far codes 30 31 32 33",
                    doubled);
    }
    const auto wrong_size = lane_run("far.txt", "model_msb_double.txt", agreed);
    CHECK(wrong_size.status == 0 && wrong_size.figure("model_eye_error_pct") > 40.0);

    // the wrong FIR on the model
    const auto wrong_fir = lane_run("far.txt", "model_msb.txt", "--msel 0 --lsel 0 --codes '30 31 32 33'");
    CHECK(wrong_fir.status == 0 &&
          wrong_fir.figure("model_eye_error_pct") > compared.figure("model_eye_error_pct") + 5.0);

    // inputs that must fail
    const auto failed = [](const check::Run& result, const std::string& words) {
        return result.status == 1 && result.out.empty() && result.err.find(words) != std::string::npos;
    };
    CHECK(failed(lane_run("far.txt", "absent.txt", agreed), "cannot open"));
    CHECK(failed(lane_run("far.txt", "model_msb.txt", "--msel 48 --lsel 0 --codes '30 31 32 33'"), "sel"));
    CHECK(failed(lane_run("far.txt", "model_msb.txt",
                          "--msel " + fir_selects + " --lsel " + fir_selects + " --codes '30 31 32 34'"),
                 "other codes"));
    CHECK(lane_run("far.txt", "model_msb.txt", "--msel 0 --lsel 0").status == 2);
    CHECK(lane_run("far.txt", "model_msb.txt", "--msel 0 --lsel 0 --codes '30 31 3x 33'").status == 2);
    write_pulse(scratch + "/model_near.txt", "# group msb setting [0 20 0] end near codes 30 31 32 33",
                first_order(0.2, 7 * kUi, tau));
    CHECK(failed(lane_run("far.txt", "model_near.txt", agreed), "far end"));

    // a closed lane eye leaves the error out and fails after the other figures
    {
        std::ifstream in(scratch + "/far.txt");
        std::ofstream out(scratch + "/far_closed.txt");
        std::string line;
        std::getline(in, line);
        out << line << '\n';
        for (std::size_t n = 0; std::getline(in, line); ++n) {
            double t = 0, p = 0, q = 0, i = 0;
            std::sscanf(line.c_str(), "%lf %lf %lf %lf", &t, &p, &q, &i);
            const double noise = (n / kUi) % 5 == 3 ? 0.2 : 0.0;
            char text[96];
            std::snprintf(text, sizeof text, "%.15e %.12e %.12e %g\n", t, p + noise, q - noise, i);
            out << text;
        }
    }
    const auto closed = lane_run("far_closed.txt", "model_msb.txt", agreed);
    CHECK(closed.status == 1 && closed.err.find("closed") != std::string::npos);
    CHECK(closed.figure("eye_height_mv") < 0.0 && closed.figures.count("model_eye_height_mv") == 1);
    CHECK(closed.figures.count("model_eye_error_pct") == 0);

    // ------------------------------------------------------------------------
    // Data modes
    // ------------------------------------------------------------------------
    using lufrel::DataMode;
    const auto levels_in = [](const std::vector<lufrel::Symbol>& sent) { return lufrel::levels_of(sent); };

    // Gray data 3 1 2 0 3 3 precoded from 0 by y(k) = x(k) - y(k-1) mod 4
    const std::vector<int> pairs{1, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 0};
    CHECK(levels_in(lufrel::mode_symbols(pairs, DataMode::gray)) == (std::vector<int>{3, 1, 2, 0, 3, 3}));
    CHECK(levels_in(lufrel::mode_symbols(pairs, DataMode::gray_precoded)) == (std::vector<int>{3, 2, 0, 0, 3, 0}));
    CHECK(levels_in(lufrel::mode_symbols(pairs, DataMode::gray_precoded, 1)) == (std::vector<int>{2, 3, 3, 1, 2, 1}));
    CHECK(levels_in(lufrel::mode_symbols(pairs, DataMode::binary)) == (std::vector<int>{2, 1, 3, 0, 2, 2}));
    CHECK(levels_in(lufrel::mode_symbols(pairs, DataMode::binary_precoded)) ==
          (std::vector<int>{2, 3, 0, 0, 2, 0}));
    CHECK(lufrel::mode_bits({3, 2, 0, 0, 3, 0}, DataMode::gray_precoded) == pairs);
    CHECK(lufrel::mode_bits({3, 2, 0, 0, 3, 0}, DataMode::gray) != pairs);
    CHECK(levels_in(lufrel::mode_symbols({1, 0, 1, 1, 0}, DataMode::nrz)) == (std::vector<int>{3, 0, 3, 3, 0}));
    CHECK(lufrel::mode_bits({3, 0, 3, 3, 0}, DataMode::nrz) == (std::vector<int>{1, 0, 1, 1, 0}));
    {
        lufrel::Prbs source(15);
        const std::vector<int> bits = source.bits(2 * 4000);
        bool round_trip_modes = true;
        for (DataMode mode : {DataMode::gray, DataMode::binary, DataMode::gray_precoded, DataMode::binary_precoded,
                              DataMode::nrz})
            round_trip_modes = round_trip_modes &&
                               lufrel::mode_bits(levels_in(lufrel::mode_symbols(bits, mode, 2)), mode, 2) == bits;
        CHECK(round_trip_modes);
    }
    bool odd_rejected = false, bit_rejected = false, level_rejected = false;
    try {
        lufrel::mode_symbols({1, 0, 1}, DataMode::gray);
    } catch (const std::invalid_argument&) {
        odd_rejected = true;
    }
    try {
        lufrel::mode_symbols({1, 2}, DataMode::nrz);
    } catch (const std::invalid_argument&) {
        bit_rejected = true;
    }
    try {
        lufrel::mode_bits({0, 4}, DataMode::gray);
    } catch (const std::invalid_argument&) {
        level_rejected = true;
    }
    CHECK(odd_rejected && bit_rejected && level_rejected);

    // Mode periods: Gray as the PAM4 period, NRZ on levels 0 and 3 alone,
    // Gray precoding back at 0 after one period and binary after two
    const auto nrz_period = lufrel::prbs15_mode_period(DataMode::nrz);
    std::array<std::size_t, 4> nrz_count{};
    for (const auto& symbol : nrz_period)
        ++nrz_count[std::size_t(symbol.level)];
    CHECK(nrz_period.size() == 32767 && nrz_count[1] == 0 && nrz_count[2] == 0);
    CHECK(nrz_count[3] == 16384 && nrz_count[0] == 16383);
    CHECK(levels_in(lufrel::prbs15_mode_period(DataMode::gray)) == levels_in(lufrel::prbs15_period()));
    const auto precoded_period = lufrel::prbs15_mode_period(DataMode::gray_precoded);
    CHECK(precoded_period.size() == 32767 && precoded_period.back().level == 0);
    const auto binary_precoded_period = lufrel::prbs15_mode_period(DataMode::binary_precoded);
    CHECK(binary_precoded_period.size() == 2 * 32767 && binary_precoded_period.back().level == 0);

    // NRZ on the ideal channel: levels 0 and 3 at -0.15 and 0.15 V, one
    // threshold at 0, a tail of 5 sigma on every bit
    {
        const lufrel::PeriodicLink two_level(ideal, nrz_period, {}, lufrel::Signalling::nrz);
        const auto nrz_choice = lufrel::choose_fir(two_level);
        CHECK(nrz_choice.best.setting == (lufrel::FirSetting{0, 0}));
        CHECK(check::near(nrz_choice.best.eye.height_min, 0.3, 1e-6));
        CHECK(check::near(nrz_choice.best.eye.threshold[0], 0.0, 1e-9));
        CHECK(check::near(nrz_choice.best.eye.threshold[2], 0.0, 1e-9));
        const auto nrz_rate = lufrel::estimate_error_rate(two_level, {0, 0}, nrz_choice.best.sample(), 30e-3, 0.0);
        CHECK(check::near(nrz_rate.log10_ber, std::log10(q_tail(5.0)), 1e-3));
        CHECK(check::near(nrz_rate.worst_margin, 0.15, 1e-6));

        bool four_rejected = false, nrz_rejected = false;
        try {
            lufrel::PeriodicLink wrong(ideal, lufrel::prbs15_period(), {}, lufrel::Signalling::nrz);
        } catch (const std::invalid_argument&) {
            four_rejected = true;
        }
        try {
            lufrel::PeriodicLink wrong(ideal, nrz_period);
            lufrel::periodic_eye(wrong, {0, 0});
        } catch (const std::runtime_error& problem) {
            nrz_rejected = std::string(problem.what()).find("level group 1") != std::string::npos;
        }
        CHECK(four_rejected && nrz_rejected);
    }

    // A post-cursor of a tenth: PAM4 takes post 2/20 at 0.15 (2/3 x 0.9 -
    // 2 x 0.02) = 84 mV, NRZ no FIR at 0.15 (2 - 2 x 0.1) = 270 mV
    {
        std::vector<double> tail_msb = rectangle(0.2, 10 * kUi), tail_lsb = rectangle(0.1, 10 * kUi);
        for (int n = 11 * kUi; n < 12 * kUi; ++n) {
            tail_msb[std::size_t(n)] = 0.02;
            tail_lsb[std::size_t(n)] = 0.01;
        }
        const lufrel::LinkPulses tail{tail_msb, tail_lsb};
        const auto four = lufrel::choose_fir(lufrel::PeriodicLink(tail, lufrel::prbs15_period()));
        const auto two  = lufrel::choose_fir(lufrel::PeriodicLink(tail, nrz_period, {}, lufrel::Signalling::nrz));
        CHECK(four.best.setting == (lufrel::FirSetting{0, 2}));
        CHECK(check::near(four.best.eye.height_min, 0.084, 1e-6));
        CHECK(two.best.setting == (lufrel::FirSetting{0, 0}));
        CHECK(check::near(two.best.eye.height_min, 0.27, 1e-6));
    }

    // ------------------------------------------------------------------------
    // Pulse files
    // ------------------------------------------------------------------------
    const auto far = first_order(0.2, 7 * kUi, tau);
    write_pulse(scratch + "/good.txt", "# group msb setting [-3 14 -3] end far codes 32 32 32 32", taken);
    const auto read = lufrel::read_pulse(scratch + "/good.txt");
    CHECK(read.group == "msb" && read.end == "far" && read.setting == (lufrel::FirSetting{3, 3}));
    CHECK(read.codes == (std::vector<int>{32, 32, 32, 32}));
    write_pulse(scratch + "/words.txt", "# LSB far pre 0 post 0", far);
    CHECK(lufrel::read_pulse(scratch + "/words.txt").setting == (lufrel::FirSetting{0, 0}));
    write_pulse(scratch + "/few_codes.txt", "# msb far pre 0 post 0 codes 32 32", far);
    CHECK(pulse_rejected(scratch + "/few_codes.txt", "four trim codes"));
    write_pulse(scratch + "/no_group.txt", "# far pre 0 post 0", far);
    CHECK(pulse_rejected(scratch + "/no_group.txt", "no group"));
    write_pulse(scratch + "/no_setting.txt", "# msb far", far);
    CHECK(pulse_rejected(scratch + "/no_setting.txt", "no tap setting"));
    write_pulse(scratch + "/step.txt", "# msb far pre 0 post 0", far, 2.0);
    CHECK(pulse_rejected(scratch + "/step.txt", "UI/64"));
    write_pulse(scratch + "/short.txt", "# msb far pre 0 post 0", std::vector<double>(far.begin(), far.begin() + 100 * kUi));
    CHECK(pulse_rejected(scratch + "/short.txt", "fewer than 110"));
    {
        std::ofstream garbled(scratch + "/garbled.txt");
        garbled << "# msb far pre 0 post 0\n0 0.1\n5.2e-12 x\n";
    }
    CHECK(pulse_rejected(scratch + "/garbled.txt", "two numbers"));
    CHECK(pulse_rejected(scratch + "/absent.txt", "cannot open"));
    return check::finish("test_link");
}
