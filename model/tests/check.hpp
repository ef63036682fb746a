// ==============================================================================
// check.hpp
// Check macro and tool runner for the model tests
// ==============================================================================
#pragma once

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <sys/wait.h>

namespace check {

inline int& failures() {
    static int count = 0;
    return count;
}

inline void report(bool ok, const char* text, const char* file, int line) {
    if (ok)
        return;
    ++failures();
    std::cerr << file << ':' << line << ": check failed: " << text << '\n';
}

inline int finish(const char* name) {
    if (failures() == 0)
        return 0;
    std::cerr << name << ": " << failures() << " checks failed\n";
    return 1;
}

inline bool near(double value, double expected, double tolerance) {
    return std::isfinite(value) && std::fabs(value - expected) <= tolerance;
}

inline std::string slurp(const std::string& path) {
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

struct Run {
    int status = -1;
    std::string out;
    std::string err;
    std::map<std::string, double> figures;

    double figure(const std::string& name) const {
        const auto found = figures.find(name);
        if (found == figures.end()) {
            std::cerr << "figure " << name << " was not printed\n";
            return std::nan("");
        }
        return found->second;
    }
};

// Runs a command through the shell with its output kept in scratch files.
inline Run run(const std::string& command, const std::string& scratch) {
    const std::string out_path = scratch + "/run.out", err_path = scratch + "/run.err";
    const int raw = std::system((command + " >" + out_path + " 2>" + err_path).c_str());

    Run result;
    result.status = (raw != -1 && WIFEXITED(raw)) ? WEXITSTATUS(raw) : -1;
    result.out    = slurp(out_path);
    result.err    = slurp(err_path);

    std::istringstream lines(result.out);
    std::string line;
    while (std::getline(lines, line)) {
        const auto equals = line.find(" = ");
        if (equals != std::string::npos)
            result.figures[line.substr(0, equals)] = std::strtod(line.c_str() + equals + 3, nullptr);
    }
    std::cerr << "$ " << command << "\n" << result.out << result.err;
    return result;
}

}  // namespace check

#define CHECK(condition) check::report(bool(condition), #condition, __FILE__, __LINE__)
