// ==============================================================================
// test_ibis.cpp
// Known-answer tests of the IBIS writer and reader
// ==============================================================================

#include "lufrel/ibis.hpp"

#include <cmath>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>

using namespace lufrel::ibis;

namespace {

int failures = 0;

void expect(bool ok, const std::string& what) {
    if (!ok) {
        ++failures;
        std::cerr << "check failed: " << what << '\n';
    }
}

bool near(double value, double expected, double tolerance) {
    return std::isfinite(value) && std::fabs(value - expected) <= tolerance;
}

// ------------------------------------------------------------------------------
// Known model
// ------------------------------------------------------------------------------
// Every column differs, so a swapped typ, min or max column or a swapped
// rising and falling table reads wrong.

Curve line(double x0, double x1, int rows, double slope, double offset) {
    Curve curve;
    for (int k = 0; k < rows; ++k) {
        const double x = x0 + (x1 - x0) * k / (rows - 1);
        curve.x.push_back(x);
        curve.y.push_back(offset + slope * x);
    }
    return curve;
}

Curve edge(double start, double low, double high, double rise_time) {
    Curve curve;
    for (int k = 0; k <= 200; ++k) {
        const double t = k * 1e-12;
        const double share = std::min(1.0, std::max(0.0, (t - start) / rise_time));
        curve.x.push_back(t);
        curve.y.push_back(low + (high - low) * share);
    }
    return curve;
}

Model known_model() {
    Model model;
    model.executable = "liblufrel_tx_ami.so";
    model.ami_file = "lufrel_tx.ami";
    model.vmeas = 0.35;
    model.header = {"known.ibs", "", "Written by the known-answer test"};
    model.source = {"Known-answer test of the writer"};
    const double vdd[3] = {0.70, 0.665, 0.735};
    const double temperature[3] = {25, 105, 0};
    const double ohm[3] = {50, 60, 42};
    const char* names[3] = {"tt", "ss", "ff"};
    const int codes[3][4] = {{31, 31, 31, 31}, {51, 47, 51, 47}, {19, 19, 19, 19}};
    for (int c = 0; c < 3; ++c) {
        Corner& corner = model.corners[c];
        corner.corner = names[c];
        corner.vdd = vdd[c];
        corner.temperature = temperature[c];
        for (int k = 0; k < 4; ++k)
            corner.codes[k] = codes[c][k];
        model.notes.push_back(std::string("Column ") + (c == 0 ? "typ" : c == 1 ? "min" : "max") + ": corner "
                              + names[c] + ", codes " + std::to_string(codes[c][0]) + " " + std::to_string(codes[c][1])
                              + " " + std::to_string(codes[c][2]) + " " + std::to_string(codes[c][3]));
        corner.c_comp = (120 + 10 * c) * 1e-15;
        corner.pulldown = line(-0.735, 1.47, 91, 1 / ohm[c], 1e-6 * c);
        corner.pullup = line(-0.735, 1.47, 91, 1.1 / ohm[c], -2e-6 * c);
        corner.ramp = {0.2 + 0.01 * c, (20 + c) * 1e-12, 0.19 + 0.01 * c, (22 + c) * 1e-12};
        corner.rising.push_back({50, 0, edge(20e-12, 0, 0.35 + 0.01 * c, 30e-12 + c * 5e-12)});
        corner.rising.push_back({50, vdd[c], edge(20e-12, 0.35, vdd[c], 28e-12 + c * 5e-12)});
        corner.falling.push_back({50, 0, edge(20e-12, 0.35, 0, 31e-12 + c * 5e-12)});
        corner.falling.push_back({50, vdd[c], edge(20e-12, vdd[c], 0.35, 29e-12 + c * 5e-12)});
    }
    return model;
}

bool same_curve(const Curve& a, const Curve& b, double tolerance) {
    if (a.x.size() != b.x.size() || a.y.size() != b.y.size())
        return false;
    for (std::size_t k = 0; k < a.x.size(); ++k)
        if (!near(a.x[k], b.x[k], 1e-6 * std::fabs(b.x[k]) + 1e-18) || !near(a.y[k], b.y[k], tolerance + 1e-6 * std::fabs(b.y[k])))
            return false;
    return true;
}

std::string slurp(const std::string& path) {
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

void spill(const std::string& path, const std::string& text) {
    std::ofstream file(path);
    file << text;
}

// A garbled copy of the known file must fail with the expected message
void expect_rejected(const std::string& scratch, const std::string& name, const std::string& text,
                     const std::string& message) {
    const std::string path = scratch + "/" + name + ".ibs";
    spill(path, text);
    try {
        read_ibis(path);
        expect(false, name + ": garbled file read without error");
    } catch (const std::runtime_error& error) {
        expect(std::string(error.what()).find(message) != std::string::npos,
               name + ": message '" + error.what() + "' lacks '" + message + "'");
    }
}

std::string replace_first(std::string text, const std::string& from, const std::string& to) {
    const auto at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("test text lacks '" + from + "'");
    return text.replace(at, from.size(), to);
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: test_ibis SCRATCH\n";
        return 2;
    }
    const std::string scratch = argv[1];
    const std::string path = scratch + "/known.ibs";

    // Round trip
    const Model written = known_model();
    write_ibis(written, path);
    const Model read = read_ibis(path);
    expect(read.component == "lufrel" && read.model == "lufrel_tx", "component and model names");
    expect(read.model_type == "Output", "model type");
    expect(read.pin_p == "txp" && read.pin_n == "txn", "diff pin pair");
    expect(read.executable == "liblufrel_tx_ami.so" && read.ami_file == "lufrel_tx.ami", "algorithmic model files");
    expect(near(read.vmeas, 0.35, 1e-9), "Vmeas");
    for (int c = 0; c < 3; ++c) {
        const Corner& a = read.corners[c];
        const Corner& b = written.corners[c];
        const std::string column = "column " + std::to_string(c);
        expect(a.corner == b.corner && a.codes == b.codes, column + " corner and codes");
        expect(near(a.vdd, b.vdd, 1e-9) && near(a.temperature, b.temperature, 1e-9), column + " ranges");
        expect(same_curve(a.pulldown, b.pulldown, 1e-9), column + " pulldown");
        expect(same_curve(a.pullup, b.pullup, 1e-9), column + " pullup");
        expect(a.gnd_clamp.x.empty() && a.power_clamp.x.empty(), column + " no clamps");
        expect(near(a.ramp.rise_volts, b.ramp.rise_volts, 1e-9) && near(a.ramp.rise_seconds, b.ramp.rise_seconds, 1e-18)
                   && near(a.ramp.fall_volts, b.ramp.fall_volts, 1e-9)
                   && near(a.ramp.fall_seconds, b.ramp.fall_seconds, 1e-18),
               column + " ramp");
        expect(a.rising.size() == 2 && a.falling.size() == 2, column + " waveform count");
        for (std::size_t w = 0; w < 2 && w < a.rising.size() && w < a.falling.size(); ++w) {
            expect(same_curve(a.rising[w].vt, b.rising[w].vt, 1e-6), column + " rising table");
            expect(same_curve(a.falling[w].vt, b.falling[w].vt, 1e-6), column + " falling table");
            expect(near(a.rising[w].fixture_volts, b.rising[w].fixture_volts, 1e-9)
                       && near(a.rising[w].fixture_ohm, 50, 1e-9),
                   column + " rising fixture");
            expect(near(a.falling[w].fixture_volts, b.falling[w].fixture_volts, 1e-9), column + " falling fixture");
        }
    }

    // C_comp: typ from the typ corner, min and max the smallest and largest
    // of the three, whichever corners give them
    expect(near(read.corners[typ].c_comp, 120e-15, 1e-20) && near(read.corners[min].c_comp, 120e-15, 1e-20)
               && near(read.corners[max].c_comp, 140e-15, 1e-20),
           "C_comp 120, 130 and 140 fF written as 120, 120 and 140 fF");
    {
        Model reversed = known_model();
        reversed.corners[typ].c_comp = 130e-15;
        reversed.corners[min].c_comp = 150e-15;
        reversed.corners[max].c_comp = 110e-15;
        write_ibis(reversed, scratch + "/reversed.ibs");
        const Model m = read_ibis(scratch + "/reversed.ibs");
        expect(near(m.corners[typ].c_comp, 130e-15, 1e-20) && near(m.corners[min].c_comp, 110e-15, 1e-20)
                   && near(m.corners[max].c_comp, 150e-15, 1e-20),
               "C_comp 130, 150 and 110 fF written as 130, 110 and 150 fF");
    }

    // Interpolation
    const Curve ramp = edge(20e-12, 0, 1, 40e-12);
    expect(near(interpolate(ramp, 30e-12), 0.25, 1e-9), "interpolation within a table");
    expect(near(interpolate(ramp, -1), 0, 1e-12) && near(interpolate(ramp, 1), 1, 1e-12), "interpolation held at ends");

    // Scale letters and NA
    const std::string text = slurp(path);
    {
        const std::string scaled = replace_first(text, "C_comp          1.2e-13   1.2e-13   1.4e-13",
                                                 "C_comp          120fF   NA   0.14pF");
        spill(scratch + "/scaled.ibs", scaled);
        const Model m = read_ibis(scratch + "/scaled.ibs");
        expect(near(m.corners[typ].c_comp, 120e-15, 1e-20) && near(m.corners[min].c_comp, 120e-15, 1e-20)
                   && near(m.corners[max].c_comp, 140e-15, 1e-20),
               "scale letters and NA in C_comp");
    }

    // A parameter after the ranges still belongs to the model
    {
        std::string moved = replace_first(text, "Vmeas = 0.35\n", "");
        moved = replace_first(moved, "[Temperature Range] 25   105   0\n", "[Temperature Range] 25   105   0\nVmeas = 0.3\n");
        spill(scratch + "/moved.ibs", moved);
        expect(near(read_ibis(scratch + "/moved.ibs").vmeas, 0.3, 1e-12), "Vmeas after the ranges");
    }

    // Garbled files
    expect_rejected(scratch, "garbled_number", replace_first(text, "1.2e-13", "1.2e-1x3"), "garbled number");
    expect_rejected(scratch, "missing_column", replace_first(text, "\n-0.735 ", "\n-0.735 0.1 0.2\n-0.7349 "),
                    "four columns");
    expect_rejected(scratch, "not_increasing", replace_first(text, "\n-0.6615 ", "\n-0.8 "), "does not increase");
    expect_rejected(scratch, "no_end", replace_first(text, "[End]", "| no end"), "no [End]");
    expect_rejected(scratch, "no_ramp", replace_first(text, "[Ramp]", "[Ramp Removed]"), "no [Ramp]");
    expect_rejected(scratch, "no_fixture", replace_first(text, "R_fixture = 50", "| none"), "R_fixture");
    expect_rejected(scratch, "truncated", text.substr(0, text.rfind('\n', text.size() / 2) + 1), "no [End]");
    expect_rejected(scratch, "empty", "", "empty file");
    try {
        read_ibis(scratch + "/absent.ibs");
        expect(false, "absent file read without error");
    } catch (const std::runtime_error& error) {
        expect(std::string(error.what()).find("cannot open") != std::string::npos, "absent file message");
    }

    // Writer refuses what it cannot write
    Model ragged = known_model();
    ragged.corners[min].pullup.x[3] += 1e-3;
    try {
        write_ibis(ragged, scratch + "/ragged.ibs");
        expect(false, "columns with different abscissae written");
    } catch (const std::runtime_error&) {
    }
    Model keyword_note = known_model();
    keyword_note.notes.push_back("[Ramp] in a note");
    try {
        write_ibis(keyword_note, scratch + "/keyword_note.ibs");
        expect(false, "note that reads as a keyword written");
    } catch (const std::runtime_error&) {
    }
    Model no_ramp = known_model();
    no_ramp.corners[max].ramp.fall_seconds = 0;
    try {
        write_ibis(no_ramp, scratch + "/no_ramp_written.ibs");
        expect(false, "zero ramp time written");
    } catch (const std::runtime_error&) {
    }

    if (failures) {
        std::cerr << "test_ibis: " << failures << " checks failed\n";
        return 1;
    }
    return 0;
}
