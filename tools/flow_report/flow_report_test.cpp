// ==============================================================================
// flow_report_test.cpp
// Known-answer and bad-input tests of flow-report
// ==============================================================================
#include "flow_report.hpp"

#include <cmath>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

int failures = 0;

void expect(bool condition, const std::string& what) {
    if (!condition) {
        std::cerr << "FAIL: " << what << "\n";
        ++failures;
    }
}

bool near(double value, double expected) { return std::fabs(value - expected) < 1e-9; }

bool throws(const std::function<void()>& body) {
    try {
        body();
    } catch (const std::runtime_error&) {
        return true;
    }
    return false;
}

std::string cases;

std::string clocks() { return "current_design top\ncreate_clock -name clk -period 1000.0000 [get_ports {clk}]\n"; }

// ------------------------------------------------------------------------------
// Command on the recorded reports
// ------------------------------------------------------------------------------

std::vector<std::string> reports(const std::string& slow_checks = "slow.checks",
                                 const std::string& fast_checks = "fast.checks",
                                 const std::string& route_log = "route.log") {
    return {"--route-log",   cases + "/" + route_log,   "--slow",        cases + "/slow.slack",
            "--fast",        cases + "/fast.slack",     "--slow-checks", cases + "/" + slow_checks,
            "--fast-checks", cases + "/" + fast_checks, "--sdc",         cases + "/final.sdc"};
}

void known_answer() {
    std::ostringstream out, err;
    auto args = reports();
    args.insert(args.end(), {"--times", cases + "/times.txt"});
    const int status = flow::run(args, out, err);
    const std::string expected =
        "router_violations = 0\n"
        "antenna_violations = 0\n"
        "slew_violations_slow = 0\n"
        "slew_violations_fast = 0\n"
        "capacitance_violations_slow = 0\n"
        "capacitance_violations_fast = 0\n"
        "fanout_violations_slow = 0\n"
        "fanout_violations_fast = 0\n"
        "unconstrained_endpoints = 0\n"
        "violations_all = 0\n"
        "route_violations = 0\n"
        "derate_pct = 5.00\n"
        "clock_skew_ps = 20.0\n"
        "setup_slack_slow_ns = 0.1235\n"
        "hold_slack_slow_ns = 0.0056\n"
        "slack_slow_ns = 0.0056\n"
        "setup_slack_fast_ns = 0.0075\n"
        "hold_slack_fast_ns = 0.2500\n"
        "slack_fast_ns = 0.0075\n"
        "wall_s = 312.4\n"
        "cpu_s = 1505.8\n";
    expect(status == 0, "known answer runs: " + err.str());
    expect(out.str() == expected, "known answer prints\n" + out.str());
}

// Each kind of violation alone, in the corner that it is read from
void kinds() {
    struct Case {
        std::string slow, fast, route, line;
        long count;
    };
    const std::vector<Case> table = {
        {"slow.checks", "slow.checks", "route_open.log", "router_violations", 4},
        {"antenna.checks", "fast.checks", "route.log", "antenna_violations", 3},
        {"slow.checks", "antenna.checks", "route.log", "antenna_violations", 3},
        {"slew.checks", "fast.checks", "route.log", "slew_violations_slow", 2},
        {"slow.checks", "slew.checks", "route.log", "slew_violations_fast", 2},
        {"capacitance.checks", "fast.checks", "route.log", "capacitance_violations_slow", 5},
        {"slow.checks", "capacitance.checks", "route.log", "capacitance_violations_fast", 5},
        {"fanout.checks", "fast.checks", "route.log", "fanout_violations_slow", 7},
        {"slow.checks", "fanout.checks", "route.log", "fanout_violations_fast", 7},
        {"unconstrained.checks", "fast.checks", "route.log", "unconstrained_endpoints", 2},
        {"slow.checks", "unconstrained.checks", "route.log", "unconstrained_endpoints", 2}};
    static const std::vector<std::string> names = {
        "router_violations",           "antenna_violations",          "slew_violations_slow",
        "slew_violations_fast",        "capacitance_violations_slow", "capacitance_violations_fast",
        "fanout_violations_slow",      "fanout_violations_fast",      "unconstrained_endpoints"};
    for (const auto& each : table) {
        std::ostringstream out, err;
        const int status = flow::run(reports(each.slow, each.fast, each.route), out, err);
        const std::string what = each.line + " from " + each.slow + " and " + each.fast;
        expect(status == 0, what + " runs: " + err.str());
        for (const auto& name : names) {
            const std::string line = name + " = " + std::to_string(name == each.line ? each.count : 0) + "\n";
            expect(out.str().find(line) != std::string::npos, what + " prints " + line);
        }
        const std::string total = std::to_string(each.count) + "\n";
        expect(out.str().find("violations_all = " + total) != std::string::npos, what + " counts in the total");
        expect(out.str().find("route_violations = " + total) != std::string::npos, what + " counts in the row");
    }
}

void garbled() {
    std::ostringstream out, err;
    const int status = flow::run(reports("garbled.checks"), out, err);
    expect(status == 1, "a garbled check report fails");
    expect(out.str().empty(), "a garbled check report prints no figure");
    expect(err.str().find("garbled.checks: unparsed line 'max slew violations two'") != std::string::npos,
           "a garbled check report names its line");

    std::ostringstream out_missing, err_missing;
    auto args = reports();
    args.resize(args.size() - 4);
    args.insert(args.end(), {"--sdc", cases + "/final.sdc"});
    expect(flow::run(args, out_missing, err_missing) == 2, "a run without the fast checks fails");
}

void no_derate() {
    std::ostringstream out, err;
    auto args = reports();
    args.back() = cases + "/no_derate.sdc";
    const int status = flow::run(args, out, err);
    expect(status == 0, "an SDC without derate runs: " + err.str());
    expect(out.str().find("derate_pct = 0.00\n") != std::string::npos, "an SDC without derate reads 0 %");
    expect(out.str().find("clock_skew_ps = 0.0\n") != std::string::npos, "an SDC without skew reads 0 ps");
}

void constraints() {
    std::ostringstream out, err;
    expect(flow::run({"--constraints", cases + "/final.sdc"}, out, err) == 0, "the constraints alone run: " + err.str());
    expect(out.str() == "derate_pct = 5.00\n", "the constraints alone print the derate of 5 %, got " + out.str());

    std::ostringstream out_none, err_none;
    expect(flow::run({"--constraints", cases + "/no_derate.sdc"}, out_none, err_none) == 0, "constraints with no derate run");
    expect(out_none.str() == "derate_pct = 0.00\n", "constraints with no derate read 0 %, got " + out_none.str());

    std::ostringstream out_missing, err_missing;
    expect(flow::run({"--constraints", cases + "/absent.sdc"}, out_missing, err_missing) == 1,
           "missing constraints fail");
    expect(out_missing.str().empty(), "missing constraints print no figure");

    std::ostringstream out_extra, err_extra;
    expect(flow::run({"--constraints", cases + "/final.sdc", "--sdc"}, out_extra, err_extra) == 2,
           "a stray argument after the constraints fails");
}

void missing_file() {
    std::ostringstream out, err;
    const int status = flow::run(reports("slow.checks", "fast.checks", "absent.log"), out, err);
    expect(status == 1, "a missing report fails");
    expect(out.str().empty(), "a missing report prints no figure");
    expect(err.str().find("absent.log: cannot open file") != std::string::npos, "a missing report is named");
}

// ------------------------------------------------------------------------------
// Readers
// ------------------------------------------------------------------------------

void units() {
    expect(near(flow::time_unit_s(" time 1ps\n capacitance 1fF\n", "units"), 1e-12), "time in ps");
    expect(near(flow::time_unit_s(" time 1ns\n", "units") / 1e-9, 1.0), "time in ns");
    expect(throws([] { flow::time_unit_s(" capacitance 1fF\n", "units"); }), "no time unit fails");
    expect(throws([] { flow::time_unit_s(" time 1parsec\n", "units"); }), "a garbled time unit fails");
}

void slack() {
    const auto first = flow::worst_slack("worst slack max -12.5\nworst slack min 3.25\n", "a");
    expect(near(first.setup, -12.5) && near(first.hold, 3.25), "setup and hold in print order");
    const auto second = flow::worst_slack("worst slack min -4\nworst slack max 8\n", "b");
    expect(near(second.setup, 8.0) && near(second.hold, -4.0), "setup and hold in reverse order");
    expect(throws([] { flow::worst_slack("worst slack max 1\n", "c"); }), "a missing hold slack fails");
    expect(throws([] { flow::worst_slack("worst slack max 1\nworst slack min INF\n", "d"); }),
           "an unparsed slack fails");
    expect(throws([] { flow::worst_slack("worst slack max 1\nworst slack max 2\nworst slack min 1\n", "e"); }),
           "a repeated slack fails");
}

void derates() {
    expect(near(flow::derate_percent(clocks() + "set_timing_derate -early 0.95\nset_timing_derate -late 1.05\n", "a"),
                5.0),
           "plain 5 % derates");
    expect(near(flow::derate_percent(clocks() + "set_timing_derate -early 0.97\nset_timing_derate -late 1.05\n", "b"),
                3.0),
           "the smaller early margin binds");
    expect(near(flow::derate_percent(clocks() + "set_timing_derate -early 0.95\nset_timing_derate -late 1.02\n", "c"),
                2.0),
           "the smaller late margin binds");
    expect(near(flow::derate_percent(clocks() + "set_timing_derate -late 1.05\n", "d"), 0.0),
           "no early derate is 0 %");
    expect(near(flow::derate_percent(clocks() +
                                         "set_timing_derate -cell_delay -early 0.95\n"
                                         "set_timing_derate -cell_delay -late 1.05\n",
                                     "e"),
                0.0),
           "cells alone leave nets at 0 %");
    expect(near(flow::derate_percent(clocks() +
                                         "set_timing_derate -cell_delay -early -clock 0.9300\n"
                                         "set_timing_derate -cell_delay -early -data 0.9500\n"
                                         "set_timing_derate -net_delay -early 0.9600\n"
                                         "set_timing_derate -cell_delay -late 1.0500\n"
                                         "set_timing_derate -cell_check -late 1.1000\n"
                                         "set_timing_derate -net_delay -late 1.0500\n",
                                     "f"),
                4.0),
           "split derates bind at their smallest");
    expect(near(flow::derate_percent(clocks() +
                                         "set_timing_derate -early 0.95\nset_timing_derate -late 1.05\n"
                                         "set_timing_derate -late 1.01 [get_cells {u1}]\n",
                                     "g"),
                5.0),
           "a derate on named cells is left out");
    expect(near(flow::derate_percent(clocks() + "set_timing_derate -early 0.95\nset_timing_derate -late 1.05\n"
                                                "set_timing_derate -late 1.00\n",
                                     "h"),
                0.0),
           "a later derate replaces an earlier one");
    expect(throws([] { flow::derate_percent("set_timing_derate -early 0.95\nset_timing_derate -late 1.05\n", "i"); }),
           "a file with no clock fails");
    expect(throws([] { flow::derate_percent(clocks() + "set_timing_derate -early\n", "j"); }),
           "a derate without a factor fails");
    expect(throws([] { flow::derate_percent(clocks() + "set_timing_derate -sideways 0.95\n", "k"); }),
           "an unknown flag fails");
}

void routes() {
    expect(flow::route_violations("Number of violations = 7.\nNumber of violations = 2.\n", "a") == 2,
           "the last count stands");
    expect(throws([] { flow::route_violations("[INFO DRT-0198] Complete detail routing.\n", "b"); }),
           "a log without a count fails");
    expect(throws([] { flow::route_violations("Number of violations = many.\n", "c"); }), "a garbled count fails");
}

std::string counts(long antenna, long slew, long capacitance, long fanout) {
    return "antenna violating nets " + std::to_string(antenna) + "\nmax slew violations " + std::to_string(slew) +
           "\nmax capacitance violations " + std::to_string(capacitance) + "\nmax fanout violations " +
           std::to_string(fanout) + "\n";
}

void checks() {
    const std::string marker = "check_setup -unconstrained_endpoints\n";
    const auto zero = flow::checks(counts(0, 0, 0, 0) + marker, "a");
    expect(zero.antenna == 0 && zero.slew == 0 && zero.capacitance == 0 && zero.fanout == 0 && zero.unconstrained == 0,
           "a clean report reads zero");
    const auto each = flow::checks(counts(1, 2, 3, 4) + marker, "b");
    expect(each.antenna == 1 && each.slew == 2 && each.capacitance == 3 && each.fanout == 4,
           "each count goes to its own kind");
    const auto order = flow::checks("max fanout violations 4\nmax capacitance violations 3\n"
                                    "max slew violations 2\nantenna violating nets 1\n" + marker,
                                    "c");
    expect(order.antenna == 1 && order.slew == 2 && order.capacitance == 3 && order.fanout == 4,
           "counts in reverse order");
    const auto one = flow::checks(counts(0, 0, 0, 0) + marker + "Warning: There is 1 unconstrained endpoint.\n  u1/D\n", "d");
    expect(one.unconstrained == 1, "one unconstrained endpoint");
    const auto three = flow::checks(
        counts(0, 0, 0, 0) + marker + "Warning: There are 3 unconstrained endpoints.\n  u1/D\n  u2/D\n  out[0]\n", "e");
    expect(three.unconstrained == 3, "three unconstrained endpoints");

    const std::string listed = "Warning: There are 2 unconstrained endpoints.\n  u1/D\n";
    expect(throws([&] { flow::checks(counts(0, 0, 0, 0) + marker + listed, "f"); }),
           "a count unlike the pins listed fails");
    expect(throws([&] { flow::checks(counts(0, 0, 0, 0), "g"); }), "a report without the endpoint check fails");
    expect(throws([&] { flow::checks("antenna violating nets 0\nmax slew violations 0\nmax capacitance violations 0\n" +
                                         marker,
                                     "h"); }),
           "a missing fanout count fails");
    expect(throws([&] { flow::checks(counts(0, 0, 0, 0) + "max slew violations 0\n" + marker, "i"); }),
           "a repeated count fails");
    expect(throws([&] { flow::checks(counts(0, -1, 0, 0) + marker, "j"); }), "a negative count fails");
    expect(throws([&] { flow::checks(counts(0, 0, 0, 0) + "max hold violations 0\n" + marker, "k"); }),
           "an unknown line fails");
    expect(throws([&] { flow::checks(counts(0, 0, 0, 0) + marker + "Warning: There are 1 unconstrained endpoints.\n  u1/D\n", "l"); }),
           "a garbled warning fails");
    expect(throws([&] { flow::checks(counts(0, 0, 0, 0) + marker + "Error: no design\n", "m"); }),
           "an error after the endpoint check fails");
    expect(throws([&] { flow::checks(counts(0, 0, 0, 0) + marker + listed + "  u2/D\nWarning: more\n", "n"); }),
           "an unindented line among the pins fails");
}

void skew() {
    const std::string way = "set_clock_uncertainty -from [get_clocks {clk_word}] -to [get_clocks {clk_half}] ";
    const std::string back = "set_clock_uncertainty -from [get_clocks {clk_half}] -to [get_clocks {clk_word}] ";
    const auto skew = [](const std::string& lines) {
        return flow::clock_uncertainty(clocks() + lines, "clk_word", "clk_half", "sdc");
    };
    expect(near(skew(way + "20.0000\n" + back + "20.0000\n"), 20.0), "both ways 20");
    expect(near(skew(way + "15\n" + back + "25\n"), 15.0), "the smaller way binds");
    expect(near(skew(way + "25\n" + back + "15\n"), 15.0), "the smaller way binds in the other order");
    expect(near(skew(way + "-setup 20\n" + way + "-hold 10\n" + back + "20\n"), 10.0), "hold apart from setup");
    expect(near(skew(way + "-setup 20\n" + back + "20\n"), 0.0), "a way without hold reads 0");
    expect(near(skew(way + "20\n"), 0.0), "one way alone reads 0");
    expect(near(skew(""), 0.0), "no uncertainty reads 0");
    expect(near(skew(way + "20\n" + back + "20\n" +
                     "set_clock_uncertainty -from [get_clocks {clk_word}] -to [get_clocks {ck0}] 1\n" +
                     "set_clock_uncertainty 3.0000 [get_clocks {clk_word}]\n"),
                20.0),
           "other clocks and a clock's own jitter are left out");
    expect(throws([&] { skew(way + "twenty\n"); }), "a garbled value fails");
    expect(throws([&] { skew(way + "-rise 20\n"); }), "an unknown flag fails");
    expect(throws([&] { skew("set_clock_uncertainty -from clk_word -to [get_clocks {clk_half}] 20\n"); }),
           "a clock not in get_clocks fails");
    expect(throws([&] { flow::clock_uncertainty(way + "20\n", "clk_word", "clk_half", "sdc"); }),
           "a file with no clock fails");
}

void timing() {
    const auto spent = flow::times("10.5 30.25 2.75\n", "a");
    expect(near(spent.wall_s, 10.5) && near(spent.cpu_s, 33.0), "CPU is user and system");
    expect(throws([] { flow::times("10.5 30.25\n", "b"); }), "a short time print fails");
}

}  // namespace

int main(int argc, char** argv) {
    const std::map<std::string, std::function<void()>> tests = {
        {"known_answer", known_answer}, {"no_derate", no_derate}, {"missing_file", missing_file},
        {"units", units},               {"slack", slack},         {"derates", derates},
        {"routes", routes},             {"timing", timing},
        {"kinds", kinds},               {"garbled", garbled},     {"checks", checks},
        {"skew", skew},                 {"constraints", constraints}};
    if (argc != 3 || tests.count(argv[1]) == 0) {
        std::cerr << "usage: flow-report-test TEST CASES_DIR\n";
        return 2;
    }
    cases = argv[2];
    tests.at(argv[1])();
    return failures == 0 ? 0 : 1;
}
