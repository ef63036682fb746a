// ==============================================================================
// flow_report.cpp
// Figures of the logic's OpenROAD flow reports
// ==============================================================================
#include "flow_report.hpp"

#include <algorithm>
#include <cerrno>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <map>
#include <ostream>
#include <sstream>
#include <stdexcept>
#include <utility>

namespace flow {

namespace {

std::runtime_error input_error(const std::string& source, const std::string& what) {
    return std::runtime_error(source + ": " + what);
}

bool parse_number(const std::string& text, double& value) {
    if (text.empty()) return false;
    errno = 0;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return errno == 0 && end == text.c_str() + text.size() && std::isfinite(value);
}

std::vector<std::string> split(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word) words.push_back(word);
    return words;
}

std::vector<std::string> lines_of(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line)) lines.push_back(line);
    return lines;
}

std::string slurp(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw input_error(path, "cannot open file");
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// One number after a fixed phrase, on exactly one line
double single_figure(const std::string& text, const std::string& phrase, const std::string& source) {
    int found = 0;
    double value = 0.0;
    for (const auto& line : lines_of(text)) {
        const auto words = split(line);
        const auto key = split(phrase);
        if (words.size() < key.size() || !std::equal(key.begin(), key.end(), words.begin())) continue;
        if (words.size() != key.size() + 1 || !parse_number(words.back(), value))
            throw input_error(source, "unparsed line '" + line + "'");
        ++found;
    }
    if (found != 1)
        throw input_error(source, "'" + phrase + "' printed " + std::to_string(found) + " times, not once");
    return value;
}

}  // namespace

// ------------------------------------------------------------------------------
// Report readers
// ------------------------------------------------------------------------------

double time_unit_s(const std::string& text, const std::string& source) {
    static const std::map<std::string, double> prefixes = {
        {"s", 1.0}, {"ms", 1e-3}, {"us", 1e-6}, {"ns", 1e-9}, {"ps", 1e-12}, {"fs", 1e-15}};
    int found = 0;
    double unit = 0.0;
    for (const auto& line : lines_of(text)) {
        const auto words = split(line);
        if (words.empty() || words[0] != "time") continue;
        if (words.size() != 2) throw input_error(source, "unparsed line '" + line + "'");
        const std::string& word = words[1];
        const std::size_t digits = word.find_first_not_of("0123456789.");
        double scale = 0.0;
        if (digits == 0 || digits == std::string::npos || !parse_number(word.substr(0, digits), scale) ||
            scale <= 0.0 || prefixes.count(word.substr(digits)) == 0)
            throw input_error(source, "unparsed line '" + line + "'");
        unit = scale * prefixes.at(word.substr(digits));
        ++found;
    }
    if (found != 1)
        throw input_error(source, "time unit printed " + std::to_string(found) + " times, not once");
    return unit;
}

WorstSlack worst_slack(const std::string& text, const std::string& source) {
    WorstSlack slack;
    slack.setup = single_figure(text, "worst slack max", source);
    slack.hold = single_figure(text, "worst slack min", source);
    return slack;
}

double derate_percent(const std::string& sdc, const std::string& source) {
    // Slot index: early or late, cell or net delay, clock or data, rise or fall
    constexpr int slots = 16;
    double factor[slots];
    bool set[slots] = {};
    bool clocks = false;

    for (const auto& line : lines_of(sdc)) {
        const auto words = split(line);
        if (!words.empty() && words[0] == "create_clock") clocks = true;
        if (words.empty() || words[0] != "set_timing_derate") continue;

        bool early = false, late = false, cell = false, net = false, check = false;
        bool clock = false, data = false, rise = false, fall = false;
        std::size_t i = 1;
        for (; i < words.size() && words[i].size() > 1 && words[i][0] == '-' && !std::isdigit(words[i][1]); ++i) {
            const std::string& flag = words[i];
            if (flag == "-early") early = true;
            else if (flag == "-late") late = true;
            else if (flag == "-cell_delay") cell = true;
            else if (flag == "-net_delay") net = true;
            else if (flag == "-cell_check") check = true;
            else if (flag == "-clock") clock = true;
            else if (flag == "-data") data = true;
            else if (flag == "-rise") rise = true;
            else if (flag == "-fall") fall = true;
            else throw input_error(source, "unparsed line '" + line + "'");
        }
        double value = 0.0;
        if (i >= words.size() || !parse_number(words[i], value) || value <= 0.0)
            throw input_error(source, "unparsed line '" + line + "'");

        // A derate on named cells or nets sets no design-wide figure
        if (i + 1 < words.size()) continue;
        if (check && !cell && !net) continue;
        if (!early && !late) early = late = true;
        if (!cell && !net && !check) cell = net = true;
        if (!clock && !data) clock = data = true;
        if (!rise && !fall) rise = fall = true;

        for (int slot = 0; slot < slots; ++slot) {
            const bool is_late = slot & 8, is_net = slot & 4, is_data = slot & 2, is_fall = slot & 1;
            if ((is_late ? late : early) && (is_net ? net : cell) && (is_data ? data : clock) &&
                (is_fall ? fall : rise)) {
                factor[slot] = value;
                set[slot] = true;
            }
        }
    }
    if (!clocks) throw input_error(source, "no create_clock, so this is no SDC of the design");

    // A slot that no derate covers has none, which is a margin of 0 %
    double margin = 1e9;
    for (int slot = 0; slot < slots; ++slot) {
        const double share = !set[slot] ? 0.0 : (slot & 8) ? factor[slot] - 1.0 : 1.0 - factor[slot];
        margin = std::min(margin, 100.0 * share);
    }
    return margin;
}

long route_violations(const std::string& log, const std::string& source) {
    long count = -1;
    for (const auto& line : lines_of(log)) {
        const std::size_t at = line.find("Number of violations = ");
        if (at == std::string::npos) continue;
        std::string number = line.substr(at + 23);
        if (!number.empty() && number.back() == '.') number.pop_back();
        double value = 0.0;
        if (!parse_number(number, value) || value < 0.0 || value != std::floor(value))
            throw input_error(source, "unparsed line '" + line + "'");
        count = static_cast<long>(value);
    }
    if (count < 0) throw input_error(source, "no violation count of the detailed router");
    return count;
}

Checks checks(const std::string& text, const std::string& source) {
    static const std::vector<std::pair<std::string, long Checks::*>> counts = {
        {"antenna violating nets", &Checks::antenna},
        {"max slew violations", &Checks::slew},
        {"max capacitance violations", &Checks::capacitance},
        {"max fanout violations", &Checks::fanout}};
    static const std::string marker = "check_setup -unconstrained_endpoints";

    Checks found;
    std::map<std::string, int> seen;
    const auto lines = lines_of(text);
    std::size_t i = 0;

    // Counts ahead of the marker
    for (; i < lines.size(); ++i) {
        const std::string& line = lines[i];
        const auto words = split(line);
        if (words.empty()) continue;
        if (line == marker) break;
        bool known = false;
        for (const auto& [phrase, field] : counts) {
            const auto key = split(phrase);
            if (words.size() != key.size() + 1 || !std::equal(key.begin(), key.end(), words.begin())) continue;
            double value = 0.0;
            if (!parse_number(words.back(), value) || value < 0.0 || value != std::floor(value))
                throw input_error(source, "unparsed line '" + line + "'");
            found.*field = static_cast<long>(value);
            ++seen[phrase];
            known = true;
        }
        if (!known) throw input_error(source, "unparsed line '" + line + "'");
    }
    for (const auto& [phrase, field] : counts) {
        if (seen[phrase] != 1)
            throw input_error(source, "'" + phrase + "' printed " + std::to_string(seen[phrase]) + " times, not once");
    }
    if (i == lines.size()) throw input_error(source, "no '" + marker + "' section");

    // check_setup prints nothing when every endpoint is constrained, or a
    // warning with the count and then one indented pin a line
    for (++i; i < lines.size() && lines[i].empty(); ++i) {
    }
    if (i == lines.size()) return found;
    const auto words = split(lines[i]);
    double value = 0.0;
    if (words.size() != 6 || words[0] != "Warning:" || words[1] != "There" || words[4] != "unconstrained" ||
        !parse_number(words[3], value) || value < 1.0 || value != std::floor(value) ||
        words[2] != (value == 1.0 ? "is" : "are") || words[5] != (value == 1.0 ? "endpoint." : "endpoints."))
        throw input_error(source, "unparsed line '" + lines[i] + "'");
    long listed = 0;
    for (++i; i < lines.size(); ++i) {
        if (lines[i].empty()) continue;
        if (!std::isspace(static_cast<unsigned char>(lines[i][0])) || split(lines[i]).size() != 1)
            throw input_error(source, "unparsed line '" + lines[i] + "'");
        ++listed;
    }
    if (listed != static_cast<long>(value))
        throw input_error(source, "check_setup counted " + std::to_string(static_cast<long>(value)) +
                                      " unconstrained endpoints and listed " + std::to_string(listed));
    found.unconstrained = listed;
    return found;
}

double clock_uncertainty(const std::string& sdc, const std::string& first, const std::string& second,
                         const std::string& source) {
    // Slot index: first to second or back, setup or hold
    double value[4] = {};
    bool set[4] = {};
    bool clocks = false;

    const auto clock_name = [&](const std::vector<std::string>& words, std::size_t at, const std::string& line) {
        if (at + 1 >= words.size() || words[at] != "[get_clocks" || words[at + 1].size() < 3 ||
            words[at + 1].front() != '{' || words[at + 1].substr(words[at + 1].size() - 2) != "}]")
            throw input_error(source, "unparsed line '" + line + "'");
        return words[at + 1].substr(1, words[at + 1].size() - 3);
    };

    for (const auto& line : lines_of(sdc)) {
        const auto words = split(line);
        if (!words.empty() && words[0] == "create_clock") clocks = true;
        if (words.empty() || words[0] != "set_clock_uncertainty") continue;

        std::string from, to;
        bool setup = false, hold = false;
        std::size_t i = 1;
        for (; i + 1 < words.size(); ++i) {
            if (words[i] == "-from") from = clock_name(words, ++i, line), ++i;
            else if (words[i] == "-to") to = clock_name(words, ++i, line), ++i;
            else if (words[i] == "-setup") setup = true;
            else if (words[i] == "-hold") hold = true;
            else break;
        }
        double amount = 0.0;
        // An uncertainty on one clock's own edges is jitter, not skew between clocks
        if (from.empty() && to.empty()) continue;
        if (i + 1 != words.size() || from.empty() || to.empty() || !parse_number(words[i], amount) || amount < 0.0)
            throw input_error(source, "unparsed line '" + line + "'");
        if (!setup && !hold) setup = hold = true;

        int way = -1;
        if (from == first && to == second) way = 0;
        if (from == second && to == first) way = 2;
        if (way < 0) continue;
        if (setup) value[way] = amount, set[way] = true;
        if (hold) value[way + 1] = amount, set[way + 1] = true;
    }
    if (!clocks) throw input_error(source, "no create_clock, so this is no SDC of the design");

    double smallest = 1e30;
    for (int slot = 0; slot < 4; ++slot) smallest = std::min(smallest, set[slot] ? value[slot] : 0.0);
    return smallest;
}

Times times(const std::string& text, const std::string& source) {
    const auto words = split(text);
    double wall = 0.0, user = 0.0, system = 0.0;
    if (words.size() != 3 || !parse_number(words[0], wall) || !parse_number(words[1], user) ||
        !parse_number(words[2], system) || wall < 0.0 || user < 0.0 || system < 0.0)
        throw input_error(source, "expected 'wall user system' seconds");
    return {wall, user + system};
}

// ------------------------------------------------------------------------------
// Command line
// ------------------------------------------------------------------------------

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    // The constraints alone, as the floorplan's session wrote them back
    if (!args.empty() && args[0] == "--constraints") {
        if (args.size() != 2) {
            err << "usage: flow-report --constraints SDC\n";
            return 2;
        }
        try {
            const double derate = derate_percent(slurp(args[1]), args[1]);
            out << std::fixed << std::setprecision(2) << "derate_pct = " << derate << '\n';
        } catch (const std::exception& error) {
            err << "flow-report: " << error.what() << '\n';
            return 1;
        }
        return 0;
    }

    static const std::vector<std::string> names = {"--route-log", "--slow",  "--fast",       "--slow-checks",
                                                   "--fast-checks", "--sdc", "--times"};
    std::map<std::string, std::string> paths;
    for (std::size_t i = 0; i < args.size(); i += 2) {
        if (std::find(names.begin(), names.end(), args[i]) == names.end() || i + 1 >= args.size()) {
            err << "usage: flow-report --route-log LOG --slow REPORT --fast REPORT --slow-checks REPORT "
                   "--fast-checks REPORT --sdc SDC [--times FILE]\n"
                   "       flow-report --constraints SDC\n";
            return 2;
        }
        paths[args[i]] = args[i + 1];
    }
    for (const auto& name : {"--route-log", "--slow", "--fast", "--slow-checks", "--fast-checks", "--sdc"}) {
        if (paths.count(name) == 0) {
            err << "flow-report: " << name << " is missing\n";
            return 2;
        }
    }

    try {
        const long router = route_violations(slurp(paths["--route-log"]), paths["--route-log"]);
        const std::string sdc = slurp(paths["--sdc"]);
        const double derate = derate_percent(sdc, paths["--sdc"]);

        std::map<std::string, WorstSlack> slack_ns;
        double unit_s = 0.0;
        for (const auto& corner : {"slow", "fast"}) {
            const std::string& path = paths[std::string("--") + corner];
            const std::string text = slurp(path);
            const double to_s = time_unit_s(text, path);
            if (std::string(corner) == "slow") unit_s = to_s;
            const WorstSlack slack = worst_slack(text, path);
            const double to_ns = to_s / 1e-9;
            slack_ns[corner] = {slack.setup * to_ns, slack.hold * to_ns};
        }
        // The SDC that the slow session wrote is in that session's units
        const double skew_ps = clock_uncertainty(sdc, "clk_word", "clk_half", paths["--sdc"]) * (unit_s / 1e-12);

        std::map<std::string, Checks> checked;
        for (const auto& corner : {"slow", "fast"}) {
            const std::string& path = paths[std::string("--") + corner + "-checks"];
            checked[corner] = checks(slurp(path), path);
        }

        Times spent;
        const bool timed = paths.count("--times") != 0;
        if (timed) spent = times(slurp(paths["--times"]), paths["--times"]);

        // Both sessions read one layout and one set of constraints, so the
        // antenna and endpoint checks take the larger of their two counts
        const Checks& slow = checked["slow"];
        const Checks& fast = checked["fast"];
        const std::vector<std::pair<std::string, long>> kinds = {
            {"router_violations", router},
            {"antenna_violations", std::max(slow.antenna, fast.antenna)},
            {"slew_violations_slow", slow.slew},
            {"slew_violations_fast", fast.slew},
            {"capacitance_violations_slow", slow.capacitance},
            {"capacitance_violations_fast", fast.capacitance},
            {"fanout_violations_slow", slow.fanout},
            {"fanout_violations_fast", fast.fanout},
            {"unconstrained_endpoints", std::max(slow.unconstrained, fast.unconstrained)}};
        long all = 0;
        for (const auto& kind : kinds) all += kind.second;

        // route_violations keeps its name and counts every kind
        out << std::fixed;
        for (const auto& kind : kinds) out << kind.first << " = " << kind.second << '\n';
        out << "violations_all = " << all << '\n';
        out << "route_violations = " << all << '\n';
        out << std::setprecision(2) << "derate_pct = " << derate << '\n';
        out << std::setprecision(1) << "clock_skew_ps = " << skew_ps << '\n';
        for (const auto& corner : {"slow", "fast"}) {
            const WorstSlack& slack = slack_ns[corner];
            out << std::setprecision(4);
            out << "setup_slack_" << corner << "_ns = " << slack.setup << '\n';
            out << "hold_slack_" << corner << "_ns = " << slack.hold << '\n';
            out << "slack_" << corner << "_ns = " << std::min(slack.setup, slack.hold) << '\n';
        }
        if (timed) {
            out << std::setprecision(1);
            out << "wall_s = " << spent.wall_s << '\n';
            out << "cpu_s = " << spent.cpu_s << '\n';
        }
    } catch (const std::exception& error) {
        err << "flow-report: " << error.what() << '\n';
        return 1;
    }
    return 0;
}

}  // namespace flow
