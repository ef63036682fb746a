// ==============================================================================
// test_driver_measure.cpp
// Known answers for the block tables and driver figures
// ==============================================================================
#include <algorithm>
#include <cmath>
#include <complex>
#include <stdexcept>
#include <string>
#include <vector>

#include "check.hpp"
#include "lufrel/driver_measure.hpp"

namespace {

template <typename Call>
bool throws(Call call) {
    try {
        call();
    } catch (const std::exception&) {
        return true;
    }
    return false;
}

// Network conductance of 0.5 to 1.484 of 1/50 S over the codes, 1/50 S at code 32.
std::vector<double> ramp(double scale) {
    std::vector<double> table(lufrel::kCodes);
    for (int code = 0; code < lufrel::kCodes; ++code)
        table[std::size_t(code)] = scale * (0.5 + code / 64.0) / 50.0;
    return table;
}

// Rectangular cursors one UI wide with edges of a tenth of a UI, from 3 UI.
void synthetic_pulse(double ui, double base, const lufrel::Taps& taps, std::vector<double>& time,
                     std::vector<double>& value) {
    const double level[3] = {taps.pre, taps.main, taps.post};
    for (int k = 0; k <= 800; ++k) {
        const double x = k * ui / 80.0;
        double y       = base;
        for (int j = 0; j < 3; ++j) {
            const double start = (3 + j) * ui;
            const double rise  = std::clamp((x - start) / (0.1 * ui), 0.0, 1.0);
            const double fall  = std::clamp((x - start - ui) / (0.1 * ui), 0.0, 1.0);
            y += level[j] * (rise - fall);
        }
        time.push_back(x);
        value.push_back(y);
    }
}

void tables_and_codes() {
    using namespace lufrel;
    CHECK(check::near(conductance(0.0035, 0.35), 0.01, 1e-12));
    CHECK(throws([] { conductance(-0.0035, 0.35); }));
    CHECK(throws([] { conductance(0.0035, 0.0); }));

    // rows in reverse order, one code missing, one repeated
    std::vector<std::vector<double>> rows;
    for (int code = kCodes - 1; code >= 0; --code)
        rows.push_back({double(code), 0.35 * (0.5 + code / 64.0) / 50.0});
    const auto table = conductance_table(rows, 1, 0.35);
    CHECK(check::near(table[32], 0.02, 1e-12));
    CHECK(check::near(table[0], 0.01, 1e-12));
    auto missing = rows;
    missing.pop_back();
    CHECK(throws([&] { conductance_table(missing, 1, 0.35); }));
    auto repeated = rows;
    repeated.back() = rows.front();
    CHECK(throws([&] { conductance_table(repeated, 1, 0.35); }));

    // nearest code, a target either side of the table's middle
    CHECK(nearest_code(ramp(1.0), 0.02) == 32);
    CHECK(nearest_code(ramp(1.0), 1.0 / 60.0) == 21);
    CHECK(nearest_code(ramp(1.0), 1.0) == 63);
    CHECK(nearest_code(ramp(1.0), 0.0) == 0);

    // The MSB group takes 2/3 and the LSB group 1/3 of one side. Pull-down
    // networks 10 % stronger than pull-up, so the pull-down code lies lower.
    GroupTables groups;
    const auto third = [](std::vector<double> t, double share) {
        for (auto& g : t)
            g *= share;
        return t;
    };
    groups.mpu = third(ramp(1.0), 2.0 / 3.0);
    groups.lpu = third(ramp(1.0), 1.0 / 3.0);
    groups.mpd = third(ramp(1.1), 2.0 / 3.0);
    groups.lpd = third(ramp(1.1), 1.0 / 3.0);
    const Codes codes = codes_from_tables(groups, 50.0, 0.7, 100.0);
    CHECK(codes.mpu == 32);
    CHECK(codes.mpd == 26);
    CHECK(codes.lpu == 32);
    CHECK(codes.lpd == 26);
    CHECK(check::near(trim_state_difference(groups, codes, 0.7, 100.0), 0.0, 1e-12));

    // a weaker LSB group must be trimmed up, and its pull-up code moves pad P
    GroupTables weak = groups;
    weak.lpu = third(ramp(1.0), 0.3);
    weak.lpd = third(ramp(1.1), 0.3);
    const Codes trimmed = codes_from_tables(weak, 50.0, 0.7, 100.0);
    CHECK(trimmed.lpu > trimmed.mpu);
    CHECK(trimmed.lpu - trimmed.mpu == trimmed.lpd - trimmed.mpd);
    Codes raised = codes;
    raised.lpu += 4;
    CHECK(trim_state_difference(groups, raised, 0.7, 100.0) > 1e-3);
    Codes lowered = codes;
    lowered.lpu -= 4;
    CHECK(trim_state_difference(groups, lowered, 0.7, 100.0) < -1e-3);

    // replica tables, when present, set the pull-up code
    GroupTables with_replica = groups;
    with_replica.replica_pu  = ramp(1.25);
    with_replica.replica_pd  = ramp(1.25);
    CHECK(codes_from_tables(with_replica, 50.0, 0.7, 100.0).mpu == 19);
}

void levels_and_loss() {
    using namespace lufrel;
    CHECK(check::near(level_ratio({-3, -1, 1, 3}), 1.0, 1e-12));
    CHECK(check::near(level_ratio({-3, -0.5, 1, 3}), 0.5, 1e-12));
    CHECK(check::near(level_ratio({-3, -1, 0.5, 3}), 0.5, 1e-12));
    CHECK(check::near(level_ratio({-3, -1.5, 1, 3}), 0.5, 1e-12));
    CHECK(check::near(level_ratio({-3, -1, 1.5, 3}), 0.5, 1e-12));
    CHECK(check::near(level_ratio({-0.36, -0.12, 0.12, 0.36}), 1.0, 1e-12));
    CHECK(throws([] { level_ratio({1, 0, 0, 1}); }));
    CHECK(throws([] { level_ratio({3, 1, -1, -3}); }));

    CHECK(check::near(return_loss_db({150.0, 0.0}, 100.0), 20.0 * std::log10(5.0), 1e-9));
    CHECK(check::near(return_loss_db({50.0, 0.0}, 100.0), 20.0 * std::log10(3.0), 1e-9));
    CHECK(check::near(return_loss_db({100.0, 100.0}, 100.0), -20.0 * std::log10(std::sqrt(0.2)), 1e-9));
    CHECK(std::isinf(return_loss_db({100.0, 0.0}, 100.0)));

    // 300 fF beside 50 Ohm, read at 1 and 6 GHz
    for (double hz : {1e9, 6e9}) {
        const std::complex<double> z = 1.0 / std::complex<double>(1.0 / 50.0, 2.0 * M_PI * hz * 300e-15);
        CHECK(check::near(shunt_capacitance(z, hz), 300e-15, 1e-20));
    }
    CHECK(throws([] { shunt_capacitance({50.0, 0.0}, 0.0); }));

    // worst in the band in both orders, the point outside the band ignored
    const std::vector<double> frequency = {5e7, 1e8, 3e9, 6e9};
    const std::vector<std::complex<double>> rising  = {{10, 0}, {100, 0}, {150, 0}, {50, 0}};
    const std::vector<std::complex<double>> falling = {{10, 0}, {50, 0}, {150, 0}, {100, 0}};
    CHECK(check::near(worst_return_loss_db(frequency, rising, 100.0, 1e8, 6e9), 20.0 * std::log10(3.0), 1e-9));
    CHECK(check::near(worst_return_loss_db(frequency, falling, 100.0, 1e8, 6e9), 20.0 * std::log10(3.0), 1e-9));
    CHECK(throws([&] { worst_return_loss_db(frequency, rising, 100.0, 7e9, 8e9); }));
    CHECK(throws([&] { worst_return_loss_db({1e8}, rising, 100.0, 1e8, 6e9); }));
}

void taps() {
    using namespace lufrel;
    const double ui = 83.3e-12;
    const Taps target{-0.15, 0.70, -0.15};

    std::vector<double> time, value;
    synthetic_pulse(ui, 0.1, {-0.045, 0.21, -0.045}, time, value);
    Taps read = pulse_taps(time, value, 1.0 * ui, ui);
    CHECK(check::near(read.pre, -0.15, 1e-3) && check::near(read.main, 0.70, 1e-3) &&
          check::near(read.post, -0.15, 1e-3));
    CHECK(check::near(tap_error(read, target), 0.0, 1e-3));

    // unequal taps in both orders, and a negative pulse keeps its signs
    time.clear();
    value.clear();
    synthetic_pulse(ui, -0.2, {-0.015, 0.21, -0.075}, time, value);
    read = pulse_taps(time, value, 1.0 * ui, ui);
    CHECK(check::near(read.pre, -0.05, 1e-3) && check::near(read.post, -0.25, 1e-3));
    CHECK(check::near(tap_error(read, target), 0.10, 1e-3));
    time.clear();
    value.clear();
    synthetic_pulse(ui, 0.0, {-0.075, 0.21, -0.015}, time, value);
    read = pulse_taps(time, value, 1.0 * ui, ui);
    CHECK(check::near(read.pre, -0.25, 1e-3) && check::near(read.post, -0.05, 1e-3));
    CHECK(check::near(tap_error(read, target), 0.10, 1e-3));
    time.clear();
    value.clear();
    synthetic_pulse(ui, 0.0, {0.045, -0.21, 0.045}, time, value);
    read = pulse_taps(time, value, 1.0 * ui, ui);
    CHECK(check::near(read.main, -0.70, 1e-3) && check::near(read.pre, 0.15, 1e-3));

    // flat, short and mismatched records fail
    const std::vector<double> flat(50, 0.1), grid = [] {
        std::vector<double> t;
        for (int k = 0; k < 50; ++k)
            t.push_back(k * 1e-12);
        return t;
    }();
    CHECK(throws([&] { pulse_taps(grid, flat, 0.0, ui); }));
    CHECK(throws([&] { pulse_taps({0.0, 1e-12}, {0.0, 1.0}, 0.0, ui); }));
    CHECK(throws([&] { pulse_taps(grid, std::vector<double>(49, 0.0), 0.0, ui); }));
    std::vector<double> bump(50, 0.0);
    bump[25] = 1.0;
    CHECK(throws([&] { pulse_taps(grid, bump, 0.0, ui); }));
}

void sources() {
    using namespace lufrel;
    const auto open = thevenin({0.10, 0.20}, {0.002, -0.001}, 50.0);
    CHECK(check::near(open[0], 0.20, 1e-12) && check::near(open[1], 0.15, 1e-12));
    CHECK(throws([] { thevenin({0.1}, {0.1, 0.2}, 50.0); }));
    CHECK(throws([] { thevenin({0.1}, {0.1}, -50.0); }));

    const std::vector<double> time = {0, 1, 2, 3, 4}, value = {5, 6, 7, 8, 9};
    const auto kept = window(time, value, 0.0, 1, 3);
    CHECK(kept == (std::vector<double>{0, 6, 7, 0, 0}));
    CHECK(check::near(mean_over(time, value, 1, 3), 7.0, 1e-12));
    CHECK(check::near(mean_over(time, value, 0.5, 1.5), 6.0, 1e-12));
    CHECK(throws([&] { mean_over(time, value, 3, 6); }));
    CHECK(check::near(largest_difference(time, value, {5, 6, 9, 8, 0}, 0, 3), 2.0, 1e-12));
    CHECK(check::near(largest_difference(time, {5, 6, 9, 8, 0}, value, 0, 3), 2.0, 1e-12));
    CHECK(throws([&] { largest_difference(time, value, value, 7, 8); }));
    CHECK(check::near(peak_time(time, {0, 1, -3, 2, 0}, 0.0, 0, 4), 2.0, 1e-12));
    CHECK(check::near(peak_time(time, {0, 3, -1, 2, 0}, 0.0, 0, 4), 1.0, 1e-12));
}

void logs(const std::string& cases) {
    using namespace lufrel;
    const auto rows = tagged_rows(cases + "/tables_good.log", "@@g", 3);
    CHECK(rows.size() == 2 && check::near(rows[1][2], 2.5e-3, 1e-15));
    CHECK(throws([&] { tagged_rows(cases + "/tables_garbled.log", "@@g", 3); }));
    CHECK(throws([&] { tagged_rows(cases + "/tables_short_row.log", "@@g", 3); }));
    CHECK(throws([&] { tagged_rows(cases + "/tables_good.log", "@@plain", 3); }));
    CHECK(throws([&] { tagged_rows(cases + "/no_such_file.log", "@@g", 3); }));
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: test_driver_measure CASES\n";
        return 2;
    }
    tables_and_codes();
    levels_and_loss();
    taps();
    sources();
    logs(argv[1]);
    return check::finish("test_driver_measure");
}
