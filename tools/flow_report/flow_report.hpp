// ==============================================================================
// flow_report.hpp
// Figures of the logic's OpenROAD flow reports
// ==============================================================================
#pragma once

#include <iosfwd>
#include <string>
#include <vector>

namespace flow {

struct WorstSlack {
    double setup = 0.0;
    double hold = 0.0;
};

// Seconds per time unit of an OpenSTA report_units print
double time_unit_s(const std::string& text, const std::string& source);

// Worst setup and hold slack of a report_worst_slack print, in report units
WorstSlack worst_slack(const std::string& text, const std::string& source);

// Smallest early or late margin over cell and net delays, in percent, of
// the set_timing_derate lines that an OpenSTA write_sdc printed
double derate_percent(const std::string& sdc, const std::string& source);

// Violations that the detailed router counted after its last iteration
long route_violations(const std::string& log, const std::string& source);

// Counts that one corner session printed beside its slack: antenna
// violating nets, max slew, capacitance and fanout violations, and the
// endpoints that check_setup found unconstrained
struct Checks {
    long antenna = 0;
    long slew = 0;
    long capacitance = 0;
    long fanout = 0;
    long unconstrained = 0;
};

Checks checks(const std::string& text, const std::string& source);

// Smallest set_clock_uncertainty between two clocks, both ways, setup and
// hold, in SDC units, of the lines that an OpenSTA write_sdc printed
double clock_uncertainty(const std::string& sdc, const std::string& first, const std::string& second,
                         const std::string& source);

// Wall and CPU seconds of a bash 'time' print in the format "%R %U %S"
struct Times {
    double wall_s = 0.0;
    double cpu_s = 0.0;
};

Times times(const std::string& text, const std::string& source);

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace flow
