// ==============================================================================
// test_analog.cpp
// Block table reader, replica nodes, pads and comparator
// ==============================================================================
#include <cmath>
#include <fstream>
#include <stdexcept>
#include <string>

#include "check.hpp"
#include "lufrel/analog.hpp"
#include "lufrel/blocks.hpp"

namespace {

constexpr double kVdd = 0.7;

// Linear tables whose null codes follow by hand: node A at VDD/2 where the
// pull-up reaches 1/50 S (code 20), node B where the pull-down equals it
// (code 40), and the trim state where the LSB group is half the MSB group
// (LSB codes four above the MSB codes).
double linear(const std::string& table, int code) {
    if (table == "g_rep_pu")
        return 1e-3 * code + 1e-9;
    if (table == "g_rep_pd")
        return 0.5e-3 * code + 1e-9;
    if (table == "g_mpu" || table == "g_mpd")
        return 2e-4 * code + 1e-9;
    return code > 4 ? 1e-4 * (code - 4) : 1e-9 * (code + 1);
}

const char* const kTables[] = {"g_rep_pu", "g_rep_pd", "g_mpu", "g_mpd", "g_lpu", "g_lpd"};

std::string write_table(const std::string& path, const std::string& skip_line = "", const std::string& extra = "") {
    std::ofstream out(path);
    out << "# linear test table\n";
    const char* scalars[][2] = {{"corner", "tt"},         {"vdd", "0.7"},          {"temp", "25"},
                                {"ref_ohm", "50"},        {"load_ohm", "100"},     {"cmp_offset_v", "0.003"},
                                {"cmp_trim_step_v", "1.5e-3"}, {"cmp_polarity", "1"}};
    for (const auto& scalar : scalars) {
        const std::string line = std::string(scalar[0]) + " = " + scalar[1];
        if (line != skip_line)
            out << line << '\n';
    }
    for (const char* table : kTables)
        for (int code = 0; code < 64; ++code) {
            char line[96];
            std::snprintf(line, sizeof line, "%s %d %.12g", table, code, linear(table, code));
            if (std::string(table) + " " + std::to_string(code) != skip_line)
                out << line << '\n';
        }
    out << extra;
    return path;
}

bool rejects(const std::string& path, const std::string& words) {
    try {
        lufrel::read_blocks(path);
    } catch (const std::runtime_error& problem) {
        const bool named = std::string(problem.what()).find(words) != std::string::npos;
        if (!named)
            std::cerr << "message lacks '" << words << "': " << problem.what() << '\n';
        return named;
    }
    std::cerr << path << " was accepted\n";
    return false;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::cerr << "usage: test_analog CASES SCRATCH\n";
        return 2;
    }
    const std::string cases = argv[1], scratch = argv[2];
    const auto blocks = lufrel::read_blocks(write_table(scratch + "/good.txt"));
    lufrel::AnalogSettings settings = lufrel::AnalogModel::settings_of(blocks);
    const lufrel::AnalogModel model(blocks, settings);

    // replica nodes
    CHECK(check::near(model.node_a(20), kVdd / 2, 1e-6));
    CHECK(check::near(model.node_a(10), kVdd * 0.01 / 0.03, 1e-6));
    CHECK(check::near(model.node_b(20, 40), kVdd / 2, 1e-6));
    CHECK(check::near(model.node_b(20, 10), kVdd * 0.02 / 0.025, 1e-6));
    CHECK(model.null_pull_up() == 20);
    CHECK(model.null_pull_down(20) == 40);
    CHECK(model.null_pull_down(10) == 20);

    // pads, Thevenin sides into the 100 Ohm load
    const lufrel::Codes equal{20, 20, 20, 20};
    const double total = 4e-3 + 1.6e-3, series = 100.0 + 2.0 / total;
    CHECK(check::near(model.level_differential(equal, 3), kVdd * 100.0 / series, 1e-6));
    CHECK(check::near(model.level_differential(equal, 0), -kVdd * 100.0 / series, 1e-6));
    CHECK(check::near(model.level_differential(equal, 2), kVdd * (4e-3 - 1.6e-3) / total * 100.0 / series, 1e-6));
    CHECK(check::near(model.level_differential(equal, 1), -kVdd * (4e-3 - 1.6e-3) / total * 100.0 / series, 1e-6));
    CHECK(check::near(model.trim_differential(equal), kVdd * (2.6e-3 - 3e-3) / total * 100.0 / series, 1e-6));
    CHECK(check::near(model.trim_differential({20, 20, 24, 24}), 0.0, 1e-6));
    CHECK(model.trim_differential({20, 20, 26, 26}) > 0.0);
    CHECK(model.null_ratio(20, 20) == 36);

    // comparator and its residual offset
    lufrel::AnalogInputs inputs;
    inputs.codes      = equal;
    inputs.cal_enable = true;
    inputs.cmp_trim   = 64;
    CHECK(check::near(model.residual_offset(64), 0.003, 1e-12));
    CHECK(check::near(model.residual_offset(62), 0.0, 1e-12));
    CHECK(check::near(model.residual_offset(60), -0.003, 1e-12));
    lufrel::AnalogModel live(blocks, settings);
    live.settle(inputs);
    CHECK(live.strobe(inputs).q && !live.strobe(inputs).qb);
    inputs.cmp_trim = 61;
    CHECK(!live.strobe(inputs).q && live.strobe(inputs).qb);

    // outputs reversed (-1) and equal (0) by the table's polarity, in both decisions
    const auto reversed = lufrel::read_blocks(write_table(scratch + "/reversed.txt", "cmp_polarity = 1", "cmp_polarity = -1\n"));
    const auto silent   = lufrel::read_blocks(write_table(scratch + "/silent.txt", "cmp_polarity = 1", "cmp_polarity = 0\n"));
    lufrel::AnalogModel reversed_model(reversed, settings), silent_model(silent, settings);
    CHECK(live.polarity() == 1 && reversed_model.polarity() == -1 && silent_model.polarity() == 0);
    reversed_model.settle(inputs);
    silent_model.settle(inputs);
    for (int trim : {64, 61}) {
        inputs.cmp_trim      = trim;
        const bool above     = trim == 64;
        const auto normal    = live.strobe(inputs);
        const auto swapped   = reversed_model.strobe(inputs);
        const auto equal     = silent_model.strobe(inputs);
        CHECK(normal.q == above && normal.qb == !above);
        CHECK(swapped.q == !above && swapped.qb == above);
        CHECK(!equal.q && !equal.qb);
    }

    // node A below VDD/2 at code 10, against either swap
    inputs.cmp_trim   = 62;
    inputs.replica.pu = 10;
    inputs.sense_sel  = 1;
    live.settle(inputs);
    CHECK(!live.strobe(inputs).q);
    inputs.sense_swap = true;
    CHECK(live.strobe(inputs).q);
    inputs.sense_swap = false;
    inputs.cal_enable = false;
    CHECK(!live.strobe(inputs).q && !live.strobe(inputs).qb);
    inputs.cal_enable = true;

    // settling of one time constant
    inputs.replica.pu = 20;
    live.advance(inputs, settings.settle_tau_s);
    const double start = kVdd * 0.01 / 0.03 - kVdd / 2;
    CHECK(check::near(live.sensed(inputs), start * std::exp(-1.0), 1e-6));

    // faults
    live.settle(inputs);
    for (const auto& name : {"stuck_low", "stuck_high", "equal_outputs", "swapped_outputs"}) {
        lufrel::AnalogSettings faulty = settings;
        faulty.comparator             = lufrel::comparator_fault_named(name);
        lufrel::AnalogModel broken(blocks, faulty);
        broken.settle(inputs);
        const auto out = broken.strobe(inputs);
        const std::string fault = name;
        if (fault == "stuck_low")
            CHECK(!out.q && out.qb);
        if (fault == "stuck_high")
            CHECK(out.q && !out.qb);
        if (fault == "equal_outputs")
            CHECK(out.q == out.qb);
        if (fault == "swapped_outputs")
            CHECK(out.q == !live.strobe(inputs).q && out.qb == !live.strobe(inputs).qb);
    }
    lufrel::AnalogSettings open = settings, shorted = settings;
    open.reference              = lufrel::reference_fault_named("open");
    shorted.reference           = lufrel::reference_fault_named("shorted");
    CHECK(check::near(lufrel::AnalogModel(blocks, open).node_a(0), kVdd, 1e-12));
    CHECK(check::near(lufrel::AnalogModel(blocks, shorted).node_a(63), 0.0, 1e-12));
    lufrel::AnalogSettings no_pull_down = settings, no_lsb = settings, crossed = settings;
    no_pull_down.circuit = lufrel::circuit_fault_named("replica_pull_down_open");
    no_lsb.circuit       = lufrel::circuit_fault_named("lsb_group_open");
    crossed.circuit      = lufrel::circuit_fault_named("pads_swapped");
    CHECK(check::near(lufrel::AnalogModel(blocks, no_pull_down).node_b(20, 63), kVdd, 1e-12));
    CHECK(check::near(lufrel::AnalogModel(blocks, no_lsb).level_differential(equal, 1), -kVdd * 100.0 / (100.0 + 2.0 / 4e-3), 1e-6));
    lufrel::AnalogModel crossed_model(blocks, crossed);
    lufrel::AnalogInputs pads = inputs;
    pads.sense_sel            = 3;
    pads.msb_high             = 1.0;
    pads.lsb_high             = 1.0;
    crossed_model.settle(pads);
    live.settle(pads);
    CHECK(check::near(crossed_model.sensed(pads), -live.sensed(pads), 1e-12));
    CHECK(check::near(live.sensed(pads), kVdd * 100.0 / series, 1e-6));
    bool unknown = false;
    try {
        lufrel::comparator_fault_named("stuck");
    } catch (const std::invalid_argument&) {
        unknown = true;
    }
    CHECK(unknown);

    // synthetic corner tables: the plan's codes near 32, 17 and 52
    const char* corners[][2] = {{"tt", "32"}, {"ff", "17"}, {"ss", "52"}};
    for (const auto& corner : corners) {
        const auto table = lufrel::read_blocks(cases + "/blocks_" + corner[0] + ".txt");
        const lufrel::AnalogModel plan(table, lufrel::AnalogModel::settings_of(table));
        CHECK(table.corner == corner[0]);
        CHECK(plan.null_pull_up() == std::stoi(corner[1]));
        CHECK(std::abs(plan.null_pull_down(plan.null_pull_up()) - std::stoi(corner[1])) <= 3);
    }

    // second-pass rows such as the differential levels may be negative
    const auto levels = lufrel::read_blocks(write_table(scratch + "/levels.txt", "", "level_v 0 -0.35\nlevel_v 3 0.35\n"));
    CHECK(levels.table("level_v")[0] == -0.35);

    // malformed tables
    CHECK(rejects(scratch + "/none.txt", "cannot open"));
    CHECK(rejects(write_table(scratch + "/no_ref.txt", "ref_ohm = 50"), "ref_ohm is missing"));
    CHECK(rejects(write_table(scratch + "/no_polarity.txt", "cmp_polarity = 1"), "cmp_polarity is missing"));
    CHECK(rejects(write_table(scratch + "/half_polarity.txt", "cmp_polarity = 1", "cmp_polarity = 0.5\n"), "cmp_polarity must be"));
    CHECK(rejects(write_table(scratch + "/double_polarity.txt", "cmp_polarity = 1", "cmp_polarity = 2\n"), "cmp_polarity must be"));
    CHECK(rejects(write_table(scratch + "/no_row.txt", "g_mpd 17"), "row 17 of g_mpd is missing"));
    CHECK(rejects(write_table(scratch + "/twice.txt", "", "g_lpu 3 1e-3\n"), "given twice"));
    CHECK(rejects(write_table(scratch + "/garbled.txt", "", "g_lpu 64 1e-3\n"), "outside 0 to 63"));
    CHECK(rejects(write_table(scratch + "/word.txt", "", "load = 1O0\n"), "not a number"));
    CHECK(rejects(write_table(scratch + "/negative.txt", "g_rep_pd 5", "g_rep_pd 5 -1e-3\n"), "must be positive"));
    CHECK(rejects(write_table(scratch + "/short.txt", "", "g_mpu 5\n"), "expected"));
    return check::finish("test_analog");
}
