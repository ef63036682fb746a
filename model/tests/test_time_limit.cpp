// ==============================================================================
// test_time_limit.cpp
// Model's 1 ms limit on logic that never times out
// ==============================================================================
#include <cmath>
#include <map>
#include <sstream>
#include <string>

#include "check.hpp"
#include "lufrel/analog.hpp"
#include "lufrel/blocks.hpp"
#include "lufrel/loop.hpp"

// Built on the logic with the search time-out fault planted, whose sequencer
// waits for ever on a comparator that gives no valid decision.

namespace {

std::map<std::string, double> read_calibration(const std::string& path) {
    std::map<std::string, double> values;
    std::istringstream lines(check::slurp(path));
    std::string name, equals;
    double value = 0.0;
    while (lines >> name >> equals >> value)
        values[name] = value;
    return values;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 4) {
        std::cerr << "usage: test_time_limit LINK CASES SCRATCH\n";
        return 2;
    }
    const std::string link = argv[1], cases = argv[2], scratch = argv[3];
    const auto blocks      = lufrel::read_blocks(cases + "/blocks_tt.txt");

    // a working comparator still finishes well inside the limit
    {
        lufrel::AnalogModel model(blocks, lufrel::AnalogModel::settings_of(blocks));
        lufrel::LogicLoop loop(model);
        loop.reset();
        const auto run = loop.calibrate();
        CHECK(run.finished && !run.stopped && run.done && !run.error);
        CHECK(run.time_us > 1.0 && run.time_us < 100.0);
    }

    // equal outputs hold the sequence until the model stops it at 1 ms
    {
        lufrel::AnalogSettings settings = lufrel::AnalogModel::settings_of(blocks);
        settings.comparator             = lufrel::ComparatorFault::equal_outputs;
        lufrel::AnalogModel model(blocks, settings);
        lufrel::LogicLoop loop(model);
        loop.reset();
        const auto run = loop.calibrate();
        CHECK(run.stopped && !run.finished && !run.done && !run.error && run.cause == 0);
        CHECK(run.cycles == lufrel::kSequenceLimitCycles);
        CHECK(check::near(run.time_us, 1000.0, 0.01));
        CHECK(run.strobes > 90000);
    }

    // the link tool writes cal_done and cal_error low and no time
    const std::string file = scratch + "/stopped.txt";
    const auto stopped     = check::run(link + " --blocks " + cases + "/blocks_tt.txt --comparator-fault equal_outputs" +
                                        " --calibration " + file, scratch);
    CHECK(stopped.status == 0);
    CHECK(stopped.figure("cal_done") == 0 && stopped.figure("cal_error") == 0);
    CHECK(stopped.figure("model_sequence_stopped") == 1);
    CHECK(stopped.figures.count("model_cal_time_us") == 0);
    CHECK(stopped.err.find("model stopped it") != std::string::npos);
    const auto written = read_calibration(file);
    CHECK(written.count("cal_done") == 1 && written.at("cal_done") == 0);
    CHECK(written.count("cal_error") == 1 && written.at("cal_error") == 0);
    CHECK(written.count("cal_time_us") == 0);
    return check::finish("test_time_limit");
}
