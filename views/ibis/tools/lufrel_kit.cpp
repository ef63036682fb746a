// ==============================================================================
// lufrel_kit.cpp
// Package S-parameters and the text of the view kit
// ==============================================================================

#include "lufrel/ibis.hpp"
#include "lufrel/package.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

using namespace lufrel;

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// --name value pairs, each name known and given once
std::map<std::string, std::string> options(int argc, char** argv, const std::vector<std::string>& names) {
    std::map<std::string, std::string> given;
    for (int k = 1; k < argc; k += 2) {
        const std::string name = argv[k];
        bool known = false;
        for (const auto& wanted : names)
            known = known || name == "--" + wanted;
        if (!known || k + 1 >= argc || given.count(name.substr(2)))
            throw UsageError("unknown, repeated or valueless option " + name);
        given[name.substr(2)] = argv[k + 1];
    }
    for (const auto& wanted : names)
        if (!given.count(wanted))
            throw UsageError("--" + wanted + " is needed");
    return given;
}

std::vector<std::string> read_lines(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open file");
    std::vector<std::string> lines;
    for (std::string line; std::getline(file, line);)
        lines.push_back(line);
    return lines;
}

std::string decibels(std::complex<double> value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.2f dB", 20 * std::log10(std::abs(value)));
    return text;
}

// ==============================================================================
// Package: the four-port file of one pin pair
// ==============================================================================

struct PackageFigures {
    double dc_ohm;
    std::string s21_6ghz, s11_6ghz;
};

PackageFigures package_figures(const package::Elements& elements) {
    const auto dc = package::scattering(package::pin_chain(elements, 0.0), elements.reference_ohm);
    const auto at_6ghz = package::scattering(package::pin_chain(elements, 6e9), elements.reference_ohm);
    // a series resistance r between z0 ports passes 2 z0 / (2 z0 + r)
    const double dc_ohm = 2 * elements.reference_ohm * (1 / dc[1][0].real() - 1);
    return {dc_ohm, decibels(at_6ghz[1][0]), decibels(at_6ghz[0][0])};
}

int write_package(int argc, char** argv) {
    const auto given = options(argc, argv, {"elements", "out"});
    const package::Elements elements = package::read_elements(given.at("elements"));

    std::vector<double> hertz;
    std::vector<package::FourPort> data;
    const long count = std::lround(elements.stop_hz / elements.step_hz);
    for (long k = 0; k <= count; ++k) {
        const double f = double(k) * elements.step_hz;
        const auto pin = package::scattering(package::pin_chain(elements, f), elements.reference_ohm);
        hertz.push_back(f);
        data.push_back(package::four_port(pin, pin));
    }

    std::vector<std::string> comments = {
        "lufrel_package.s4p: one txp and txn pin pair, driver node to package pin",
        "Port 1 txp driver node, port 2 txn driver node, port 3 txp package pin, port 4 txn package pin.",
        "The two pins are not coupled. Written by lufrel-kit package from " + given.at("elements") + ".",
    };
    for (const auto& line : elements.source)
        comments.push_back(line);
    char text[160];
    std::snprintf(text, sizeof text, "Pad inductor %.4g nH with %.4g Ohm in series, pad and ESD %.4g fF to ground.",
                  elements.inductor_h * 1e9, elements.inductor_ohm(), elements.pad_f * 1e15);
    comments.push_back(text);
    std::snprintf(text, sizeof text, "Route %d cells of %.4g mm at %.4g Ohm, %.4g ps/mm.", elements.route_cells,
                  elements.route_cell_mm, elements.route_z0_ohm, elements.route_tpd_s_per_mm * 1e12);
    comments.push_back(text);
    package::write_touchstone(given.at("out"), comments, hertz, data, elements.reference_ohm);

    const PackageFigures figures = package_figures(elements);
    std::printf("package_dc_ohm = %.4f\n", figures.dc_ohm);
    std::printf("package_points = %zu\n", hertz.size());
    return 0;
}

// ==============================================================================
// Text: the kit's README from its template and its files
// ==============================================================================
// Lines of the template that hold just @ibs_runs@, @ami_runs@ or @package@
// take text drawn from the kit's files; every other line is copied.

std::vector<std::string> ibs_runs(const std::string& path, const std::string& commit) {
    const ibis::Model model = ibis::read_ibis(path);
    if (commit.find_first_not_of(" \t") == std::string::npos)
        throw std::runtime_error("no commit names the run behind " + path);
    std::vector<std::string> lines = {"     Its last change in the project is commit " + commit + "."};
    for (const auto& line : read_lines(path))
        if (line.rfind("| Generated by ", 0) == 0) {
            std::string said = "It was g" + line.substr(3);
            const auto stop = said.find(" Do not edit.");
            lines.push_back("     " + said.substr(0, stop));
        }
    const char* names[3] = {"typ", "min", "max"};
    for (int c = 0; c < 3; ++c) {
        const ibis::Corner& corner = model.corners[std::size_t(c)];
        char text[200];
        std::snprintf(text, sizeof text,
                      "     Column %s: corner %s, %.3g V, %.4g C, codes %d %d %d %d, C_comp %.1f fF.", names[c],
                      corner.corner.c_str(), corner.vdd, corner.temperature, corner.codes[0], corner.codes[1],
                      corner.codes[2], corner.codes[3], corner.c_comp * 1e15);
        lines.push_back(text);
    }
    if (model.executable.empty() || model.ami_file.empty())
        throw std::runtime_error(path + ": no [Algorithmic Model] Executable line");
    return lines;
}

// The .ami's own header lines that begin with "| Run" name its runs
std::vector<std::string> ami_runs(const std::string& path) {
    std::vector<std::string> lines;
    for (const auto& line : read_lines(path))
        if (line.rfind("| Run ", 0) == 0 || line.rfind("|   typ: ", 0) == 0 || line.rfind("|   min: ", 0) == 0 ||
            line.rfind("|   max: ", 0) == 0)
            lines.push_back("     " + line.substr(2));
    if (lines.empty())
        throw std::runtime_error(path + ": no '| Run' line names the runs behind its figures");
    return lines;
}

std::vector<std::string> package_lines(const std::string& path) {
    const package::Elements elements = package::read_elements(path);
    const PackageFigures figures = package_figures(elements);
    std::vector<std::string> lines;
    for (const auto& line : elements.source)
        lines.push_back("     " + line + ".");
    char text[200];
    std::snprintf(text, sizeof text,
                  "     A pin has %.3f Ohm at DC, and at 6 GHz S21 %s and S11 %s.", figures.dc_ohm,
                  figures.s21_6ghz.c_str(), figures.s11_6ghz.c_str());
    lines.push_back(text);
    std::snprintf(text, sizeof text, "     The file runs from DC to %g GHz in steps of %g MHz, against %g Ohm.",
                  elements.stop_hz * 1e-9, elements.step_hz * 1e-6, elements.reference_ohm);
    lines.push_back(text);
    return lines;
}

int write_readme(int argc, char** argv) {
    const auto given = options(argc, argv, {"template", "ibs", "ibs-commit", "ami", "elements", "out"});
    const std::map<std::string, std::function<std::vector<std::string>()>> fills = {
        {"@ibs_runs@", [&] { return ibs_runs(given.at("ibs"), given.at("ibs-commit")); }},
        {"@ami_runs@", [&] { return ami_runs(given.at("ami")); }},
        {"@package@", [&] { return package_lines(given.at("elements")); }},
    };
    std::map<std::string, int> used;
    std::ostringstream text;
    for (const auto& line : read_lines(given.at("template"))) {
        const auto fill = fills.find(line);
        if (fill == fills.end()) {
            if (line.find('@') != std::string::npos)
                throw std::runtime_error(given.at("template") + ": unknown placeholder in '" + line + "'");
            text << line << '\n';
            continue;
        }
        ++used[line];
        for (const auto& generated : fill->second())
            text << generated << '\n';
    }
    for (const auto& fill : fills)
        if (used[fill.first] != 1)
            throw std::runtime_error(given.at("template") + ": " + fill.first + " must stand once on its own line");
    std::ofstream out(given.at("out"));
    out << text.str();
    out.close();
    if (!out)
        throw std::runtime_error("cannot write " + given.at("out"));
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    const std::map<std::string, std::function<int(int, char**)>> commands = {{"package", write_package},
                                                                            {"readme", write_readme}};
    if (argc < 2 || !commands.count(argv[1])) {
        std::cerr << "usage: lufrel-kit package --elements FILE --out FILE.s4p\n"
                     "       lufrel-kit readme --template FILE --ibs FILE --ibs-commit TEXT --ami FILE --elements FILE --out FILE\n";
        return 2;
    }
    try {
        return commands.at(argv[1])(argc - 1, argv + 1);
    } catch (const UsageError& problem) {
        std::cerr << "lufrel-kit " << argv[1] << ": " << problem.what() << '\n';
        return 2;
    } catch (const std::exception& problem) {
        std::cerr << "lufrel-kit " << argv[1] << ": " << problem.what() << '\n';
        return 1;
    }
}
