// ==============================================================================
// test_ramp.cpp
// Tables in temperature, level impedances and the tracking ramp
// ==============================================================================
#include <algorithm>
#include <array>
#include <cstdlib>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "check.hpp"
#include "lufrel/analog.hpp"
#include "lufrel/blocks.hpp"
#include "lufrel/link.hpp"
#include "lufrel/loop.hpp"
#include "lufrel/prbs.hpp"
#include "lufrel/ramp.hpp"
#include "lufrel/thermal.hpp"

namespace {

// A copy of a table at another temperature, every conductance scaled.
lufrel::BlockTable moved(const lufrel::BlockTable& blocks, double temp, double scale) {
    lufrel::BlockTable copy = blocks;
    copy.path               = blocks.path + " at " + std::to_string(temp);
    copy.scalars["temp"]    = temp;
    for (auto& [name, rows] : copy.tables)
        for (double& g : rows)
            g *= scale;
    return copy;
}

template <typename Problem, typename Call>
bool throws(Call call) {
    try {
        call();
    } catch (const Problem&) {
        return true;
    }
    return false;
}

lufrel::Codes calibrated(const lufrel::BlockTable& blocks) {
    lufrel::AnalogModel model(blocks, lufrel::AnalogModel::settings_of(blocks));
    lufrel::LogicLoop loop(model);
    loop.reset();
    return loop.calibrate().codes;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: test_ramp CASES\n";
        return 2;
    }
    const std::string cases = argv[1];
    const auto tt           = lufrel::read_blocks(cases + "/blocks_tt.txt");
    const auto cold         = moved(tt, 0.0, 1.02);
    const auto hot          = moved(tt, 105.0, 0.98);

    // ------------------------------------------------------------------------
    // Tables in temperature
    // ------------------------------------------------------------------------

    // ends exact, linear between them, either order
    const lufrel::ThermalTables thermal(cold, hot), reversed(hot, cold);
    CHECK(thermal.cold_temp() == 0.0 && thermal.hot_temp() == 105.0);
    CHECK(reversed.cold_temp() == 0.0 && reversed.hot_temp() == 105.0);
    const double g32 = tt.table("g_mpu")[32];
    CHECK(check::near(thermal.at(0.0).table("g_mpu")[32], 1.02 * g32, 1e-15));
    CHECK(check::near(thermal.at(105.0).table("g_mpu")[32], 0.98 * g32, 1e-15));
    CHECK(check::near(thermal.at(26.25).table("g_mpu")[32], 1.01 * g32, 1e-12));
    CHECK(check::near(reversed.at(78.75).table("g_rep_pd")[7], 0.99 * tt.table("g_rep_pd")[7], 1e-12));
    CHECK(thermal.at(26.25).number("temp") == 26.25);

    // garbled pairs and temperatures outside the ends
    CHECK(throws<std::runtime_error>([&] { lufrel::ThermalTables same(cold, moved(tt, 0.0, 0.9)); }));
    lufrel::BlockTable other = hot;
    other.corner             = "ss";
    CHECK(throws<std::runtime_error>([&] { lufrel::ThermalTables corners(cold, other); }));
    lufrel::BlockTable missing = hot;
    missing.scalars.erase("cmp_offset_v");
    missing.scalars["cmp_offset_mv"] = 0.0;
    CHECK(throws<std::runtime_error>([&] { lufrel::ThermalTables entries(cold, missing); }));
    CHECK(throws<std::out_of_range>([&] { thermal.at(105.5); }));

    // entries of one table alone are left out, as the own table's levels
    lufrel::BlockTable levelled = hot;
    levelled.scalars["trim_diff_v"] = 1e-3;
    levelled.tables["level_v"]      = std::vector<double>(4, 0.1);
    const lufrel::ThermalTables partial(cold, levelled);
    CHECK(!partial.at(50.0).has("trim_diff_v") && partial.at(50.0).tables.count("level_v") == 0);
    CHECK(check::near(partial.at(105.0).table("g_lpd")[3], hot.table("g_lpd")[3], 1e-15));
    CHECK(throws<std::out_of_range>([&] { thermal.at(-0.5); }));

    // ------------------------------------------------------------------------
    // Side impedance and level ratios
    // ------------------------------------------------------------------------

    // Unequal groups: level 1 takes the MSB pull-down and the LSB pull-up.
    const lufrel::AnalogModel model(tt, lufrel::AnalogModel::settings_of(tt));
    const lufrel::Codes codes{40, 20, 10, 50};
    const auto& g = tt.tables;
    const double expected[4] = {1.0 / (g.at("g_mpd")[20] + g.at("g_lpd")[50]),
                                1.0 / (g.at("g_mpd")[20] + g.at("g_lpu")[10]),
                                1.0 / (g.at("g_mpu")[40] + g.at("g_lpd")[50]),
                                1.0 / (g.at("g_mpu")[40] + g.at("g_lpu")[10])};
    for (int level = 0; level < 4; ++level)
        CHECK(check::near(model.side_impedance(codes, level), expected[level], 1e-9));
    CHECK(model.side_impedance(codes, 1) != model.side_impedance(codes, 2));
    CHECK(throws<std::invalid_argument>([&] { model.side_impedance(codes, 4); }));

    // worst of unequal levels, in both orders of the ratios
    const std::array<double, 4> up{1.0, 1.1, 0.9, 1.0}, down{0.9, 1.0, 1.0, 1.1};
    const auto spread_up = lufrel::level_impedances(model, codes, up);
    const auto spread_down = lufrel::level_impedances(model, codes, down);
    double low = 1e9, high = 0.0;
    for (int level = 0; level < 4; ++level) {
        low  = std::min(low, expected[level] * up[std::size_t(level)]);
        high = std::max(high, expected[level] * up[std::size_t(level)]);
    }
    CHECK(check::near(spread_up.min, low, 1e-9) && check::near(spread_up.max, high, 1e-9));
    CHECK(check::near(spread_down.max, std::max({expected[0] * 0.9, expected[1], expected[2], expected[3] * 1.1}), 1e-9));
    CHECK(check::near(spread_down.min, std::min({expected[0] * 0.9, expected[1], expected[2], expected[3] * 1.1}), 1e-9));
    CHECK(throws<std::invalid_argument>([&] { lufrel::level_impedances(model, codes, {1.0, 0.0, 1.0, 1.0}); }));

    // ratios from the level deck's figures, side N at level k being side P at 3 - k
    const std::map<std::string, double> levels{{"zout_p_level0_ohm", 2.0 * expected[0]},
                                               {"zout_p_level1_ohm", 3.0 * expected[1]},
                                               {"zout_n_level1_ohm", 4.0 * expected[2]},
                                               {"zout_n_level0_ohm", 5.0 * expected[3]}};
    const auto ratio = lufrel::level_ratios(model, codes, levels);
    CHECK(check::near(ratio[0], 2.0, 1e-9) && check::near(ratio[1], 3.0, 1e-9));
    CHECK(check::near(ratio[2], 4.0, 1e-9) && check::near(ratio[3], 5.0, 1e-9));
    auto lacking = levels;
    lacking.erase("zout_n_level1_ohm");
    CHECK(throws<std::runtime_error>([&] { lufrel::level_ratios(model, codes, lacking); }));
    auto negative                  = levels;
    negative["zout_p_level0_ohm"] = -50.0;
    CHECK(throws<std::runtime_error>([&] { lufrel::level_ratios(model, codes, negative); }));

    // spans join, and an empty one adds nothing
    lufrel::Span span, empty;
    span.add(52.0);
    span.add(48.0);
    span.add(empty);
    CHECK(span.min == 48.0 && span.max == 52.0 && empty.empty() && !span.empty());

    // ------------------------------------------------------------------------
    // Far-end slicer over a long run
    // ------------------------------------------------------------------------
    // A run far past the slicer's kept history must decide every symbol as
    // the first ones: an open eye returns the sent levels once the channel's
    // memory holds only sent symbols.

    const lufrel::Pulse msb = lufrel::read_pulse(cases + "/pulse_msb_far.txt");
    const lufrel::Pulse lsb = lufrel::read_pulse(cases + "/pulse_lsb_far.txt");
    const lufrel::LinkPulses pulses{lufrel::main_response(msb), lufrel::main_response(lsb)};
    const lufrel::PeriodicLink traffic(pulses, lufrel::prbs15_period());
    const lufrel::PeriodicEye chosen = lufrel::periodic_eye(traffic, {0, 0});
    CHECK(chosen.eye.height_min > 0.0);
    {
        lufrel::FarEndSlicer slicer(pulses, chosen.sample(), chosen.eye.threshold);
        slicer.set_selects(lufrel::selects_of({0, 0}), lufrel::selects_of({0, 0}));
        lufrel::Prbs prbs(15);
        const auto symbols = lufrel::prbs_symbols(prbs, 300000);
        std::vector<int> decided;
        for (const auto& symbol : symbols) {
            slicer.push(symbol.level);
            for (int level = 0; slicer.pop(level);)
                decided.push_back(level);
        }
        std::size_t wrong = 0;
        for (std::size_t k = 200; k < decided.size(); ++k)
            wrong += std::size_t(decided[k] != symbols[k].level);
        CHECK(decided.size() + 200 > symbols.size() && decided.size() > 290000);
        CHECK(wrong == 0);
    }

    // ------------------------------------------------------------------------
    // Ramp with tracking
    // ------------------------------------------------------------------------
    // The hot table has 4 % less conductance than the cold, a few codes. With
    // tracking on the codes at each end reach those that start-up calibration
    // finds there, within one; with tracking off they stay.

    const lufrel::Codes cold_codes = calibrated(cold), hot_codes = calibrated(hot);
    CHECK(hot_codes.mpu >= cold_codes.mpu + 2 && hot_codes.mpd >= cold_codes.mpd + 2);

    lufrel::RampSettings settings;
    settings.cycles    = 1'200'000;  // 1.6 ms, four intervals at the floor
    settings.mark_temp = 105.0;
    const auto analog  = lufrel::AnalogModel::settings_of(tt);
    for (const bool from_cold : {true, false}) {
        settings.from_temp = from_cold ? 0.0 : 105.0;
        settings.to_temp   = from_cold ? 105.0 : 0.0;
        const lufrel::Codes& target = from_cold ? hot_codes : cold_codes;
        const auto run = lufrel::run_ramp(thermal, analog, pulses, chosen, settings);
        std::cerr << "ramp from " << settings.from_temp << " C: codes " << run.calibration.codes.mpu << ' '
                  << run.calibration.codes.mpd << " to " << run.end.mpu << ' ' << run.end.mpd << ", calibration there "
                  << target.mpu << ' ' << target.mpd << ", " << run.passes << " passes\n";
        CHECK(run.calibration.done && !run.calibration.error);
        CHECK(std::abs(run.end.mpu - target.mpu) <= 1 && std::abs(run.end.mpd - target.mpd) <= 1);
        CHECK(run.end.lpu - run.end.mpu == run.calibration.codes.lpu - run.calibration.codes.mpu);
        CHECK(run.locked && run.errors == 0 && !run.all_zero);
        CHECK(run.passes >= 3 && run.last_pass_good && run.cause == 0);
        CHECK(run.largest_move == 1 && run.code_moves >= 2);
        CHECK(run.mark_passed);
        double level_low = 1e9, level_high = 0.0;
        for (const auto& level : run.by_level) {
            level_low  = std::min(level_low, level.min);
            level_high = std::max(level_high, level.max);
        }
        CHECK(level_low == run.impedance.min && level_high == run.impedance.max);
        CHECK(run.by_level[0].max != run.by_level[1].max);
        CHECK(run.impedance.max < run.held.max || !from_cold);
        CHECK(run.impedance.min > run.held.min || from_cold);
    }

    // held codes: the span runs between the table ends at the calibration codes
    settings.from_temp = 0.0;
    settings.to_temp   = 105.0;
    settings.cycles    = 20'000;
    settings.tracking  = false;
    const auto held    = lufrel::run_ramp(thermal, analog, pulses, chosen, settings);
    const lufrel::AnalogModel cold_model(cold, analog), hot_model(hot, analog);
    const std::array<double, 4> unity{1.0, 1.0, 1.0, 1.0};
    CHECK(held.end.mpu == cold_codes.mpu && held.end.mpd == cold_codes.mpd && held.passes == 0);
    CHECK(check::near(held.held.max, lufrel::level_impedances(hot_model, cold_codes, unity).max, 1e-9));
    CHECK(check::near(held.held.min, lufrel::level_impedances(cold_model, cold_codes, unity).min, 1e-9));
    CHECK(check::near(held.impedance.max, held.held.max, 1e-12) && held.errors == 0);

    // a ramp of no length is refused
    settings.cycles = 0;
    CHECK(throws<std::invalid_argument>([&] { lufrel::run_ramp(thermal, analog, pulses, chosen, settings); }));
    return check::finish("test_ramp");
}
