// ==============================================================================
// test_driver_tool.cpp
// Driver figures and CPU sum of lufrel-driver on known inputs
// ==============================================================================
#include <cmath>
#include <fstream>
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

    // garbled, short and misplaced inputs fail
    CHECK(driver("levels_garbled.log", "ac_level").status != 0);
    CHECK(driver("levels_one.log", "ac_level").status != 0);
    CHECK(driver("levels_no_trim.log", "ac_level").status != 0);
    CHECK(driver("levels.log", "ac_late/ac_level").status != 0);
    CHECK(driver("levels.log", "no_such_sweep").status != 0);
    CHECK(driver("no_such.log", "ac_level").status != 0);

    // a transistor run without its pad current gives no driver source
    CHECK(check::run(tool + " thevenin --wave " + cases + "/tap_missing_current.txt --ohm-p 50 --ohm-n 50" +
                         " --spacing 583e-12 --ui 83.3e-12 --out " + scratch + "/sources.inc", scratch)
              .status != 0);

    // CPU times add, and a file without a number fails
    std::ofstream(scratch + "/first.txt") << "12.5\n";
    std::ofstream(scratch + "/second.txt") << "30.25\n";
    std::ofstream(scratch + "/empty.txt") << "";
    run = check::run(tool + " cpu --files '" + scratch + "/first.txt " + scratch + "/second.txt'", scratch);
    CHECK(run.status == 0 && check::near(run.figure("cpu_s"), 42.8, 0.051));
    CHECK(check::run(tool + " cpu --files '" + scratch + "/first.txt " + scratch + "/empty.txt'", scratch).status != 0);
    return check::finish("test_driver_tool");
}
