// ==============================================================================
// test_ami_jitter.cpp
// Serializer jitter against offsets with known answers
// ==============================================================================

#include "lufrel/ami_jitter.hpp"

#include <cmath>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>

using namespace lufrel::ami;

namespace {

int failures = 0;

void expect(bool ok, const std::string& what) {
    if (!ok) {
        ++failures;
        std::cerr << "check failed: " << what << '\n';
    }
}

// Window w crossings at window_ps[w]; a rising data edge (true rising,
// complement falling) later by rise_late_ps than a falling one. Each bucket
// spreads unevenly about its middle, and the complement's own edges carry an
// offset that cancels in each data edge, so that pairing a true rising edge
// with a complement rising edge shows.
std::string crossings(const double window_ps[4], double rise_late_ps) {
    std::ostringstream text;
    text << "# Run: synthetic offsets\nmargin_before_ui = 0.61\n";
    for (int w = 0; w < 4; ++w)
        for (const char* polarity : {"q", "qb"})
            for (int rising = 1; rising >= 0; --rising) {
                const bool complement  = std::string(polarity) == "qb";
                const bool data_rising = complement ? !rising : rising;
                const double skew      = rising ? -3.0 : 3.0;
                const double middle = window_ps[w] + (data_rising ? rise_late_ps / 2 : -rise_late_ps / 2) + skew;
                const double half   = 0.25 + 0.5 * w + (complement ? 0.125 : 0.0);
                const std::string name = std::string("crossing_w") + std::to_string(w) + "_" + polarity +
                                         (rising ? "_rise" : "_fall");
                text << name << "_early_ps = " << middle - half << '\n';
                text << name << "_late_ps = " << middle + half << '\n';
            }
    text << "crossing_m_main_w0_rise_ps = 99.5\ncrossing_cells_missing = 22\ncpu_s = 512.0\n";
    return text.str();
}

std::string write(const std::string& scratch, const std::string& name, const std::string& text) {
    const std::string path = scratch + "/" + name;
    std::ofstream(path) << text;
    return path;
}

bool refused(const std::string& path, const std::string& phrase) {
    try {
        read_serializer(path);
    } catch (const std::exception& error) {
        return std::string(error.what()).find(phrase) != std::string::npos;
    }
    return false;
}

bool near(double value, double wanted) { return std::fabs(value - wanted) < 1e-9; }

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: test_ami_jitter SCRATCH\n";
        return 2;
    }
    const std::string scratch = argv[1];
    try {
        // Rising 4 ps late, windows 0, 1, 2 and 5 ps: DCD 2 ps and Dj 2.5 ps
        const double windows[4] = {0.0, 1.0, 2.0, 5.0};
        const SerializerRun run = read_serializer(write(scratch, "late.txt", crossings(windows, 4.0)));
        const Jitter late = jitter_of(run);
        expect(run.runs.size() == 1 && run.runs[0] == "synthetic offsets", "Run line read");
        expect(near(late.rise_minus_fall_ps, 4.0), "rising 4 ps late: " + std::to_string(late.rise_minus_fall_ps));
        expect(near(late.dcd_seconds, 2e-12), "Tx_DCD 2 ps: " + std::to_string(late.dcd_seconds * 1e12));
        expect(near(late.window_spread_ps, 5.0), "window spread 5 ps: " + std::to_string(late.window_spread_ps));
        expect(near(late.dj_seconds, 2.5e-12), "Tx_Dj 2.5 ps: " + std::to_string(late.dj_seconds * 1e12));
        expect(near(late.window_ps[3], 5.0) && near(late.rising_ps[0], 2.0) && near(late.falling_ps[0], -2.0),
               "window 0 rises at +2 ps and falls at -2 ps, window 3 sits at 5 ps");

        // Falling late by as much, and the windows in the other order
        const double reversed[4] = {5.0, 2.0, 1.0, 0.0};
        const Jitter early = jitter_of(read_serializer(write(scratch, "early.txt", crossings(reversed, -4.0))));
        expect(near(early.rise_minus_fall_ps, -4.0), "falling 4 ps late: " + std::to_string(early.rise_minus_fall_ps));
        expect(near(early.dcd_seconds, 2e-12) && near(early.dj_seconds, 2.5e-12), "same amplitudes either way");
        expect(near(early.window_ps[0], 5.0), "window 0 at 5 ps");

        // No offsets, no jitter
        const double flat[4] = {7.0, 7.0, 7.0, 7.0};
        const Jitter none = jitter_of(read_serializer(write(scratch, "flat.txt", crossings(flat, 0.0))));
        expect(near(none.dcd_seconds, 0.0) && near(none.dj_seconds, 0.0), "equal crossings give none");

        // Missing, garbled, repeated and unnamed inputs fail
        std::string text = crossings(windows, 4.0);
        const auto at = text.find("crossing_w3_qb_fall_late_ps");
        expect(refused(write(scratch, "missing.txt", text.substr(0, at)), "no crossing_w3_qb_fall_late_ps"),
               "missing crossing refused");
        std::string reversed_bucket = text;
        reversed_bucket.replace(reversed_bucket.find("crossing_w1_q_rise_late_ps"), 26, "crossing_w1_q_rise_lateXps");
        reversed_bucket.replace(reversed_bucket.find("crossing_w1_q_rise_early_ps"), 27, "crossing_w1_q_rise_late_ps ");
        reversed_bucket.replace(reversed_bucket.find("crossing_w1_q_rise_lateXps"), 26, "crossing_w1_q_rise_early_ps");
        expect(refused(write(scratch, "reversed.txt", reversed_bucket), "before its early"),
               "late crossing before the early one refused");
        std::string garbled = text;
        garbled.replace(text.find("= ", at) + 2, 1, "x");
        expect(refused(write(scratch, "garbled.txt", garbled), "is not a number"), "garbled value refused");
        expect(refused(write(scratch, "twice.txt", text + "crossing_w0_q_rise_late_ps = 1\n"), "given twice"),
               "repeated crossing refused");
        expect(refused(write(scratch, "unnamed.txt", text.substr(text.find('\n') + 1)), "Run"),
               "file without a Run line refused");
        expect(refused(write(scratch, "line.txt", text + "crossing_w0_q_rise_late_ps 1\n"), "NAME = VALUE"),
               "line without '=' refused");
        expect(refused(scratch + "/absent.txt", "cannot open"), "absent file refused");
    } catch (const std::exception& error) {
        std::cerr << "test_ami_jitter: " << error.what() << '\n';
        return 1;
    }
    if (failures) {
        std::cerr << "test_ami_jitter: " << failures << " checks failed\n";
        return 1;
    }
    return 0;
}
