// ==============================================================================
// lufrel_ibis.cpp
// IBIS view generator and its check against bench runs
// ==============================================================================

#include "lufrel/arguments.hpp"
#include "lufrel/ibis.hpp"
#include "lufrel/ibis_tables.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>

namespace {

using namespace lufrel::ibis;

const char* const program = "lufrel-ibis";

void print(const std::string& name, double value, const char* format = "%.6g") {
    char text[64];
    std::snprintf(text, sizeof text, format, value);
    std::cout << name << " = " << text << '\n';
}

double cpu_seconds(const std::string& folder) {
    double total = 0;
    for (const char* deck : {"static", "edges"}) {
        const std::string path = folder + "/cpu_" + deck + ".txt";
        std::ifstream in(path);
        double seconds = NAN;
        if (!(in >> seconds) || !(seconds >= 0))
            throw std::runtime_error("no CPU time in " + path);
        total += seconds;
    }
    return total;
}

// Slope resistance of a V-I table at the pin voltage v
double slope_ohm(const Curve& table, bool from_supply, double vdd, double v) {
    const double step = 0.01;
    const double x = from_supply ? vdd - v : v;
    const double di = interpolate(table, x + step) - interpolate(table, x - step);
    if (di == 0)
        throw std::runtime_error("flat V-I table at the pin voltage");
    return std::fabs(2 * step / di);
}

// Largest distance of a waveform's settled ends from the V-I tables' solution
// with the same fixture
double ends_against_tables(const Corner& corner) {
    double largest = 0;
    auto check = [&](const Waveform& wave, bool ends_high) {
        const double start = fixture_level(ends_high ? corner.pulldown : corner.pullup, !ends_high, corner.vdd,
                                           wave.fixture_ohm, wave.fixture_volts);
        const double end = fixture_level(ends_high ? corner.pullup : corner.pulldown, ends_high, corner.vdd,
                                         wave.fixture_ohm, wave.fixture_volts);
        largest = std::max({largest, std::fabs(wave.vt.y.front() - start), std::fabs(wave.vt.y.back() - end)});
    };
    for (const auto& wave : corner.rising)
        check(wave, true);
    for (const auto& wave : corner.falling)
        check(wave, false);
    return largest;
}

// ------------------------------------------------------------------------------
// tables: figures of one run
// ------------------------------------------------------------------------------

int tables(int argc, char** argv) {
    lufrel::Arguments arguments;
    arguments.option("run", "folder of one views run");
    arguments.parse(argc, argv);
    const std::string folder = arguments.text("run");
    const Corner corner = corner_from_run(folder);

    print("c_comp_ff", corner.c_comp * 1e15, "%.1f");
    print("zout_pullup_ohm", slope_ohm(corner.pullup, true, corner.vdd, corner.vdd / 2), "%.2f");
    print("zout_pulldown_ohm", slope_ohm(corner.pulldown, false, corner.vdd, corner.vdd / 2), "%.2f");
    print("rise_2080_ps", corner.ramp.rise_seconds * 1e12, "%.2f");
    print("fall_2080_ps", corner.ramp.fall_seconds * 1e12, "%.2f");
    print("high_into_vss_v", corner.rising[0].vt.y.back(), "%.4f");
    print("low_into_vdd_v", corner.falling[1].vt.y.back(), "%.4f");
    print("vt_vi_ends_mv", ends_against_tables(corner) * 1e3, "%.2f");
    print("cpu_s", cpu_seconds(folder), "%.1f");
    return 0;
}

// ------------------------------------------------------------------------------
// compare: one run against the committed view
// ------------------------------------------------------------------------------

int compare(int argc, char** argv) {
    lufrel::Arguments arguments;
    arguments.option("run", "folder of one views run");
    arguments.option("ibis", "IBIS file to hold the run against");
    arguments.parse(argc, argv);
    const Corner run = corner_from_run(arguments.text("run"));
    const Model model = read_ibis(arguments.text("ibis"));

    const Corner* column = nullptr;
    for (const auto& corner : model.corners)
        if (corner.corner == run.corner)
            column = &corner;
    if (!column)
        throw std::runtime_error(arguments.text("ibis") + " has no column of corner " + run.corner);
    if (column->codes != run.codes)
        throw std::runtime_error(arguments.text("ibis") + " was made at other codes than the run at " + run.corner);
    if (column->rising.size() != run.rising.size() || column->falling.size() != run.falling.size())
        throw std::runtime_error(arguments.text("ibis") + " holds other waveforms than the run");

    double vt = 0;
    for (std::size_t w = 0; w < run.rising.size(); ++w) {
        vt = std::max(vt, largest_difference(column->rising[w].vt, run.rising[w].vt));
        vt = std::max(vt, largest_difference(column->falling[w].vt, run.falling[w].vt));
    }
    const double vi = std::max(largest_difference(column->pullup, run.pullup),
                               largest_difference(column->pulldown, run.pulldown));
    print("vt_max_diff_mv", vt * 1e3, "%.3f");
    print("vi_max_diff_ua", vi * 1e6, "%.2f");
    // The min and max C_comp columns are the smallest and largest of the
    // corners, so a run other than typ is held to lie within them.
    double c_comp_diff = std::fabs(column->c_comp - run.c_comp);
    if (column != &model.corners[typ])
        c_comp_diff = std::max({0.0, model.corners[min].c_comp - run.c_comp, run.c_comp - model.corners[max].c_comp});
    print("c_comp_diff_ff", c_comp_diff * 1e15, "%.2f");
    return 0;
}

// ------------------------------------------------------------------------------
// write: the view from the typ, min and max runs
// ------------------------------------------------------------------------------

std::string codes_text(const std::array<int, 4>& codes) {
    std::ostringstream text;
    text << codes[0] << ' ' << codes[1] << ' ' << codes[2] << ' ' << codes[3];
    return text.str();
}

int write(int argc, char** argv) {
    lufrel::Arguments arguments;
    arguments.option("typ", "views run of the typical column");
    arguments.option("min", "views run of the slow column");
    arguments.option("max", "views run of the fast column");
    arguments.option("out", "IBIS file to write");
    arguments.option("command", "command that made the runs");
    arguments.parse(argc, argv);

    Model model;
    model.executable = "liblufrel_tx_ami.so";
    model.ami_file = "lufrel_tx.ami";
    const char* column_names[3] = {"typ", "min", "max"};
    const char* options[3] = {"typ", "min", "max"};
    for (int c = 0; c < 3; ++c)
        model.corners[c] = corner_from_run(arguments.text(options[c]));
    model.vmeas = model.corners[typ].vdd / 2;

    const std::string out = arguments.text("out");
    const std::string file_name = out.substr(out.find_last_of('/') == std::string::npos ? 0 : out.find_last_of('/') + 1);
    model.header = {
        "==============================================================================",
        file_name,
        "IBIS view of the transmitter from its transistor benches",
        "==============================================================================",
        "Generated by '" + arguments.text("command") + "' with lufrel-ibis write. Do not edit.",
    };
    model.source = {
        "Generated from the transistor schematic of one driver side (circuits/",
        "parents/driver_side.sp) on the ASAP7 models, by bench views (benches/",
        "views.sh) at the corners below, each at the trim codes that the logic",
        "found on the link model at that corner.",
    };
    for (int c = 0; c < 3; ++c) {
        const Corner& corner = model.corners[c];
        char line[200];
        std::snprintf(line, sizeof line, "Column %s: corner %s, codes %s (code_mpu code_mpd code_lpu code_lpd), %.3g V, %g C",
                      column_names[c], corner.corner.c_str(), codes_text(corner.codes).c_str(), corner.vdd,
                      corner.temperature);
        model.notes.push_back(line);
    }
    const std::vector<std::string> notes = {
        "Pins txp and txn are the two sides of the SST driver. One side was",
        "simulated, and txn is the same circuit on the complementary data.",
        "The driver cannot be set to high impedance, so no clamp table is given.",
        "The pull-up table holds the whole pin current of a side driving high",
        "and the pull-down table that of a side driving low, each with the",
        "junctions and the network that is off, from -0.735 V to 1.47 V.",
        "The streams reach the tap selects through kit buffer cells at a 20 ps",
        "edge, every segment on the main stream (FFE off). The serializer is",
        "left out. The PAM4 levels and the FIR are in the algorithmic model.",
        "Each pin is the driver node. C_comp is the driver's own capacitance",
        "there, Im(Y)/w averaged over 0.1 to 6 GHz with the node at VDD/2,",
        "driving high and low, and its min and max are the smallest and the",
        "largest of the three corners. The series pad inductor, the 200 fF",
        "pad and ESD capacitance of each pad and the package route lie",
        "beyond the driver node, in neither C_comp nor the tables, and the",
        "package is zero.",
        "The ramp is 20 to 80 % into 50 Ohm, rising to VSS and falling to VDD.",
        "Each waveform starts at the stimulus edge, 1 ps a row.",
    };
    model.notes.insert(model.notes.end(), notes.begin(), notes.end());

    write_ibis(model, out);
    for (int c = 0; c < 3; ++c) {
        const std::string prefix = std::string(column_names[c]) + "_";
        print(prefix + "c_comp_ff", model.corners[c].c_comp * 1e15, "%.1f");
        print(prefix + "vt_vi_ends_mv", ends_against_tables(model.corners[c]) * 1e3, "%.2f");
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    const std::map<std::string, std::function<int(int, char**)>> commands = {
        {"tables", tables}, {"compare", compare}, {"write", write}};
    if (argc < 2 || commands.count(argv[1]) == 0) {
        std::cerr << program << ": the first argument must be one of tables, compare, write\n";
        return 2;
    }
    try {
        return commands.at(argv[1])(argc - 1, argv + 1);
    } catch (const lufrel::UsageError& problem) {
        std::cerr << program << " " << argv[1] << ": " << problem.what() << '\n';
        return 2;
    } catch (const std::exception& problem) {
        std::cerr << program << " " << argv[1] << ": " << problem.what() << '\n';
        return 1;
    }
}
