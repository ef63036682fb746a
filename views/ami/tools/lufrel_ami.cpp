// ==============================================================================
// lufrel_ami.cpp
// IBIS-derived driver sources for a channel run
// ==============================================================================
#include <cstdio>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>

#include "lufrel/arguments.hpp"
#include "lufrel/ibis.hpp"
#include "lufrel/ibis_source.hpp"

namespace {

const char* const kProgram = "lufrel-ami";

void print(const std::string& name, double value, const char* format = "%.6g") {
    std::printf("%s = ", name.c_str());
    std::printf(format, value);
    std::printf("\n");
}

// ==============================================================================
// Source: IBIS-derived driver sources for the channel run
// ==============================================================================
// Pin P takes the rising edge and pin N the falling edge of the corner's
// column, each an open-circuit source behind its output resistance with
// C_comp at the pin. The bench adds its own pads, channel and receiver.

int column_of(const std::string& corner) {
    if (corner == "tt" || corner == "typ")
        return lufrel::ibis::typ;
    if (corner == "ss" || corner == "min")
        return lufrel::ibis::min;
    if (corner == "ff" || corner == "max")
        return lufrel::ibis::max;
    throw lufrel::UsageError("--corner must be tt, ss or ff (typ, min or max), not " + corner);
}

void write_pwl(std::ostream& out, const std::string& name, const std::string& node,
               const lufrel::ami::EdgeSource& source) {
    out << name << ' ' << node << " 0 PWL(";
    char point[64];
    for (std::size_t n = 0; n < source.volts.size(); ++n) {
        std::snprintf(point, sizeof point, "%s%.6g %.8g", n % 4 == 0 && n > 0 ? "\n+ " : " ",
                      double(n) * source.step, source.volts[n]);
        out << point;
    }
    out << ")\n";
}

int source(int argc, char** argv) {
    lufrel::Arguments arguments;
    arguments.option("ibis", "IBIS file of the transmitter");
    arguments.option("corner", "tt, ss or ff, which take the typ, min and max columns");
    arguments.option("out", "ngspice include file to write");
    arguments.option("step", "time step of the sources (s)", "1e-12");
    arguments.parse(argc, argv);
    const int column = column_of(arguments.text("corner"));
    const double step = arguments.number("step");

    const lufrel::ibis::Model model   = lufrel::ibis::read_ibis(arguments.text("ibis"));
    const lufrel::ibis::Corner& corner = model.corners[std::size_t(column)];
    const std::string asked = arguments.text("corner");
    if (!corner.corner.empty() && asked.size() == 2 && corner.corner != asked)
        throw std::runtime_error("the IBIS column for " + asked + " was taken at corner " + corner.corner);
    const auto rising  = lufrel::ami::edge_source(corner.rising, corner.c_comp, step);
    const auto falling = lufrel::ami::edge_source(corner.falling, corner.c_comp, step);

    std::ofstream out(arguments.text("out"));
    if (!out)
        throw std::runtime_error("cannot write " + arguments.text("out"));
    char text[160];
    std::snprintf(text, sizeof text, "* IBIS-derived driver sources, model %s, corner %s\n", model.model.c_str(),
                  asked.c_str());
    out << text;
    write_pwl(out, "Vibis_p", "ibis_p", rising);
    write_pwl(out, "Vibis_n", "ibis_n", falling);
    std::snprintf(text, sizeof text, "Ribis_p ibis_p padp %.6g\nRibis_n ibis_n padn %.6g\n", rising.ohm, falling.ohm);
    out << text;
    std::snprintf(text, sizeof text, "Ccomp_p padp 0 %.6g\nCcomp_n padn 0 %.6g\n", corner.c_comp, corner.c_comp);
    out << text;
    out.close();
    if (!out)
        throw std::runtime_error("cannot write " + arguments.text("out"));

    print("ami_ibis_rise_ohm", rising.ohm, "%.3f");
    print("ami_ibis_fall_ohm", falling.ohm, "%.3f");
    print("ami_ibis_c_comp_ff", corner.c_comp * 1e15, "%.2f");
    print("ami_ibis_table_ps", double(rising.volts.size() - 1) * step * 1e12, "%.1f");
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    const std::map<std::string, std::function<int(int, char**)>> commands = {{"source", source}};
    if (argc < 2 || commands.count(argv[1]) == 0) {
        std::cerr << kProgram << ": the first argument must be one of";
        for (const auto& entry : commands)
            std::cerr << ' ' << entry.first;
        std::cerr << '\n';
        return 2;
    }
    try {
        return commands.at(argv[1])(argc - 1, argv + 1);
    } catch (const lufrel::UsageError& problem) {
        std::cerr << kProgram << " " << argv[1] << ": " << problem.what() << '\n';
        return 2;
    } catch (const std::exception& problem) {
        std::cerr << kProgram << " " << argv[1] << ": " << problem.what() << '\n';
        return 1;
    }
}
