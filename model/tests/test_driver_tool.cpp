// ==============================================================================
// test_driver_tool.cpp
// Driver figures and CPU sum of lufrel-driver on known inputs
// ==============================================================================
#include <cmath>
#include <fstream>
#include <iterator>
#include <string>

#include "check.hpp"

int main(int argc, char** argv) {
    if (argc != 4) {
        std::cerr << "usage: test_driver_tool TOOL CASES SCRATCH\n";
        return 2;
    }
    const std::string tool = argv[1], cases = argv[2], scratch = argv[3];
    const auto driver = [&](const std::string& log, const std::string& ac) {
        return check::run(tool + " driver --log " + cases + "/" + log + " --ac " + cases + "/" + ac, scratch);
    };

    // Levels -0.35 and -0.12 V mirror to 0.12 and 0.35 V. Level 1 shows 50 Ohm
    // differential at 3 GHz and level 0 shows 150 Ohm at 6 GHz.
    auto run = driver("levels.log", "ac_level");
    CHECK(run.status == 0);
    CHECK(check::near(run.figure("level0_v"), -0.35, 1e-6));
    CHECK(check::near(run.figure("level2_v"), 0.12, 1e-6));
    CHECK(check::near(run.figure("level3_v"), 0.35, 1e-6));
    CHECK(check::near(run.figure("swing_vppd"), 0.70, 1e-4));
    CHECK(check::near(run.figure("level_ratio"), 2.0 - 3.0 * 0.12 / 0.35, 1e-4));
    CHECK(check::near(run.figure("zout_min_ohm"), 47.0, 1e-3));
    CHECK(check::near(run.figure("zout_max_ohm"), 52.0, 1e-3));
    CHECK(check::near(run.figure("zout_p_level0_ohm"), 48.0, 1e-3));
    CHECK(check::near(run.figure("zout_n_level1_ohm"), 47.0, 1e-3));
    CHECK(check::near(run.figure("return_loss_level0_db"), 20.0 * std::log10(5.0), 0.01));
    CHECK(check::near(run.figure("return_loss_db"), 20.0 * std::log10(3.0), 0.01));
    CHECK(check::near(run.figure("trim_diff_v"), 0.0014, 1e-7));

    // Sides apart: levels 2 and 3 measured, not mirrored, and their sweeps read.
    run = driver("four/levels.log", "four/ac_level");
    CHECK(run.status == 0);
    CHECK(check::near(run.figure("level2_v"), 0.14, 1e-6));
    CHECK(check::near(run.figure("level3_v"), 0.36, 1e-6));
    CHECK(check::near(run.figure("level_ratio"), 2.0 - 3.0 * 0.135 / 0.355, 1e-4));
    CHECK(check::near(run.figure("zout_max_ohm"), 54.0, 1e-3));
    CHECK(check::near(run.figure("zout_p_level2_ohm"), 54.0, 1e-3));
    CHECK(driver("four/levels_three.log", "four/ac_level").status != 0);

    // Behind the pad inductor the driver's capacitance is read at its node,
    // with no pad taken out: P 120 fF and N 100 fF at level 0, P 80 fF and N
    // 130 fF at level 1. The pad sweeps still give the return loss.
    const auto behind = [&](const std::string& node) {
        return check::run(tool + " driver --log " + cases + "/levels.log --ac " + cases + "/ac_level --node-ac " +
                              cases + "/node/" + node, scratch);
    };
    run = behind("ac_node_level");
    CHECK(run.status == 0);
    CHECK(check::near(run.figure("pad_cap_ff"), 130.0, 0.01));
    CHECK(check::near(run.figure("return_loss_db"), 20.0 * std::log10(3.0), 0.01));
    CHECK(check::near(run.figure("zout_p_level0_ohm"), 48.0, 1e-3));
    CHECK(behind("ac_node_garbled").status != 0);
    CHECK(behind("no_such_node").status != 0);

    // garbled, short and misplaced inputs fail
    CHECK(driver("levels_garbled.log", "ac_level").status != 0);
    CHECK(driver("levels_one.log", "ac_level").status != 0);
    CHECK(driver("levels_no_trim.log", "ac_level").status != 0);
    CHECK(driver("levels.log", "ac_late/ac_level").status != 0);
    CHECK(driver("levels.log", "no_such_sweep").status != 0);
    CHECK(driver("no_such.log", "ac_level").status != 0);

    // held codes: a whole calibration file gives its four codes in order, and
    // a garbled, failed, truncated or missing one fails
    const auto held = [&](const std::string& file) {
        return check::run(tool + " held-codes --calibration " + cases + "/" + file + " --out " + scratch +
                              "/held_codes.txt", scratch);
    };
    CHECK(held("held_good.txt").status == 0);
    run = check::run(tool + " show-codes --codes " + scratch + "/held_codes.txt", scratch);
    CHECK(run.status == 0);
    CHECK(run.out == "31 30 33 29\n");
    CHECK(held("held_garbled.txt").status != 0);
    CHECK(held("held_failed.txt").status != 0);
    CHECK(held("held_truncated.txt").status != 0);
    CHECK(held("no_such_calibration.txt").status != 0);

    // drift is the later run less the earlier, and a figure missing from either fails
    {
        std::ofstream(scratch + "/cold.txt") << "zout_min_ohm = 50.5\nzout_max_ohm = 52.6\nlevel_ratio = 0.989\n"
                                                "swing_vppd = 0.700\n";
        std::ofstream(scratch + "/hot.txt") << "zout_min_ohm = 53.0\nzout_max_ohm = 54.1\nlevel_ratio = 0.975\n"
                                               "swing_vppd = 0.690\n";
        std::ofstream(scratch + "/hot_short.txt") << "zout_min_ohm = 53.0\nlevel_ratio = 0.975\n";
    }
    const auto drift = [&](const std::string& before, const std::string& after) {
        return check::run(tool + " drift --before " + scratch + "/" + before + " --after " + scratch + "/" + after,
                          scratch);
    };
    run = drift("cold.txt", "hot.txt");
    CHECK(run.status == 0);
    CHECK(check::near(run.figure("zout_min_drift_ohm"), 2.5, 1e-6));
    CHECK(check::near(run.figure("zout_max_drift_ohm"), 1.5, 1e-6));
    CHECK(check::near(run.figure("level_ratio_drift"), -0.014, 1e-6));
    CHECK(check::near(run.figure("swing_drift_vppd"), -0.010, 1e-6));
    run = drift("hot.txt", "cold.txt");
    CHECK(check::near(run.figure("zout_min_drift_ohm"), -2.5, 1e-6));
    CHECK(drift("cold.txt", "hot_short.txt").status != 0);
    CHECK(drift("cold.txt", "no_such.txt").status != 0);

    // a transistor run without its pad current gives no driver source
    CHECK(check::run(tool + " thevenin --wave " + cases + "/tap_missing_current.txt --ohm-p 50 --ohm-n 50" +
                         " --spacing 583e-12 --ui 83.3e-12 --out " + scratch + "/sources.inc", scratch)
              .status != 0);

    // Sources from a run with no pad current are the pads themselves. A quiet
    // background of 0.1 V a side, the MSB symbol at 1.0 ns (pad P up 0.2 V for
    // one UI), the LSB symbol 7 UI later (pad N up 0.1 V), and an error of
    // 2 mV on pad P from 2.0 ns to the end at 2.5 ns. Each copy holds its
    // symbol, and the LSB copy is back on the background at the end instead of
    // the 2 mV error.
    {
        const double ui = 83.3e-12, msb = 1.0e-9, lsb = msb + 7.0 * ui;
        std::ofstream wave(scratch + "/tap_known.txt");
        wave << "time v(padp) v(padn) i(vout_p) i(vout_n)\n";
        for (int k = 0; k <= 2500; ++k) {
            const double t = k * 1e-12;
            double p = 0.1, n = 0.1;
            if (t >= msb && t < msb + ui)
                p += 0.2;
            if (t >= lsb && t < lsb + ui)
                n += 0.1;
            if (t >= 2.0e-9)
                p += 0.002;
            wave << t << ' ' << p << ' ' << n << " 0 0\n";
        }
    }
    run = check::run(tool + " thevenin --wave " + scratch + "/tap_known.txt --ohm-p 50 --ohm-n 50" +
                         " --spacing 583.1e-12 --ui 83.3e-12 --out " + scratch + "/sources_known.inc",
                     scratch);
    CHECK(run.status == 0);
    CHECK(check::near(run.figure("source_start_s"), 1.0e-9, 1.01e-12));
    CHECK(check::near(run.figure("source_split_s"), 1.0e-9 + 583.1e-12 - 41.65e-12, 1.01e-12));
    CHECK(check::near(run.figure("source_lsb_end_s"), 2.5e-9 - 41.65e-12, 1.01e-12));
    CHECK(check::near(run.figure("source_msb_end_s") - 1.0e-9, run.figure("source_lsb_end_s") - run.figure("source_split_s") - 41.65e-12, 1.01e-12));
    {
        // last point of each LSB PWL: the background, not the 2 mV error
        std::ifstream in(scratch + "/sources_known.inc");
        std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
        const auto last_value = [&](const std::string& name) {
            const auto from = text.find(name + " ");
            const auto to   = text.find(')', from);
            if (from == std::string::npos || to == std::string::npos)
                return double(NAN);
            const auto space = text.rfind(' ', to);
            return std::stod(text.substr(space + 1, to - space - 1));
        };
        CHECK(check::near(last_value("Vth_lsb_p"), 0.1, 1e-9));
        CHECK(check::near(last_value("Vth_msb_p"), 0.1, 1e-9));
        CHECK(check::near(last_value("Vth_full_p"), 0.102, 1e-9));
        CHECK(text.find("0.3") != std::string::npos);  // the MSB symbol on pad P
    }

    // CPU times add, and a file without a number fails
    std::ofstream(scratch + "/first.txt") << "12.5\n";
    std::ofstream(scratch + "/second.txt") << "30.25\n";
    std::ofstream(scratch + "/empty.txt") << "";
    run = check::run(tool + " cpu --files '" + scratch + "/first.txt " + scratch + "/second.txt'", scratch);
    CHECK(run.status == 0 && check::near(run.figure("cpu_s"), 42.8, 0.051));
    CHECK(check::run(tool + " cpu --files '" + scratch + "/first.txt " + scratch + "/empty.txt'", scratch).status != 0);
    return check::finish("test_driver_tool");
}
