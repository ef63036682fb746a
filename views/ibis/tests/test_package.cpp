// ==============================================================================
// test_package.cpp
// Chain-matrix conversion and the package file against closed forms
// ==============================================================================

#include "lufrel/package.hpp"

#include <cmath>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>

using namespace lufrel::package;

namespace {

const double pi = 3.14159265358979323846;
int failures = 0;

void expect(bool ok, const std::string& what) {
    if (!ok) {
        ++failures;
        std::cerr << "check failed: " << what << '\n';
    }
}

bool near(Complex value, Complex wanted, double tolerance = 1e-12) { return std::abs(value - wanted) < tolerance; }

std::string text_of(Complex value) {
    std::ostringstream out;
    out << value;
    return out.str();
}

const char* const good_file =
    "# Source: test values\n"
    "inductor_h 0.5e-9\ninductor_q 10\ninductor_q_hz 6e9\npad_f 200e-15\n"
    "route_z0_ohm 45\nroute_tpd_s_per_mm 6.5e-12\nroute_rdc_ohm_per_mm 0.05\nroute_rskin_ohm_per_mm 0.45\n"
    "route_tand 0.022\nroute_cell_mm 0.625\nroute_cells 4\n"
    "reference_ohm 50\nstep_hz 10e6\nstop_hz 40e9\n";

std::string write(const std::string& scratch, const std::string& name, const std::string& text) {
    const std::string path = scratch + "/" + name;
    std::ofstream(path) << text;
    return path;
}

bool refused(const std::string& path, const std::string& phrase) {
    try {
        read_elements(path);
    } catch (const std::exception& error) {
        return std::string(error.what()).find(phrase) != std::string::npos;
    }
    return false;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: test_package SCRATCH\n";
        return 2;
    }
    const std::string scratch = argv[1];
    const double z0 = 50;
    try {
        // Lone series resistor: S11 = R/(R + 2 z0), S21 = 2 z0/(R + 2 z0)
        {
            const TwoPort s = scattering(series(25.0), z0);
            expect(near(s[0][0], 0.2) && near(s[1][1], 0.2), "series 25 Ohm reflects 0.2 at both ports");
            expect(near(s[1][0], 0.8) && near(s[0][1], 0.8), "series 25 Ohm passes 0.8 both ways");
        }

        // Lone shunt capacitor: S11 = -x/(2 + x), S21 = 2/(2 + x), x = j w C z0
        {
            const double f = 5e9, c = 1e-12;
            const Complex x(0.0, 2 * pi * f * c * z0);
            const TwoPort s = scattering(shunt(Complex(0.0, 2 * pi * f * c)), z0);
            expect(near(s[0][0], -x / (2.0 + x)), "shunt 1 pF at 5 GHz: S11 " + text_of(s[0][0]));
            expect(near(s[1][0], 2.0 / (2.0 + x)), "shunt 1 pF at 5 GHz: S21 " + text_of(s[1][0]));
        }

        // Series 50 Ohm then shunt 20 mS: port 1 sees 50 + 50 || 50 = 75 Ohm and
        // port 2 sees 50 || (50 + 50) = 33.3 Ohm, so the order shows
        {
            const TwoPort s = scattering(series(50.0) * shunt(0.02), z0);
            expect(near(s[0][0], (75.0 - 50) / (75.0 + 50)), "port 1 of series-then-shunt: S11 " + text_of(s[0][0]));
            const double port_2 = 1 / (0.02 + 1 / 100.0);
            expect(near(s[1][1], (port_2 - 50) / (port_2 + 50)), "port 2 of series-then-shunt: S22 " + text_of(s[1][1]));
            expect(near(s[0][1], s[1][0]), "a passive chain is reciprocal");
        }

        // Four-port placement: P side a series resistor, N side a shunt conductance
        {
            const TwoPort p = scattering(series(25.0), z0), n = scattering(shunt(0.01), z0);
            const FourPort s = four_port(p, n);
            expect(near(s[0][0], p[0][0]) && near(s[2][0], p[1][0]) && near(s[0][2], p[0][1]) && near(s[2][2], p[1][1]),
                   "txp between ports 1 and 3");
            expect(near(s[1][1], n[0][0]) && near(s[3][1], n[1][0]) && near(s[1][3], n[0][1]) && near(s[3][3], n[1][1]),
                   "txn between ports 2 and 4");
            expect(near(s[1][0], 0.0) && near(s[3][0], 0.0) && near(s[2][1], 0.0) && near(s[0][3], 0.0),
                   "no coupling between the pins");
        }

        // Package file: the pin at DC is the inductor's resistance and the
        // route's, and a lossless route conserves power
        {
            const Elements e = read_elements(write(scratch, "good.txt", good_file));
            expect(std::fabs(e.inductor_ohm() - 1.885) < 1e-3, "inductor resistance 1.885 Ohm");
            const double r = e.inductor_ohm() + 4 * 0.625 * 8 * 0.05;
            const TwoPort dc = scattering(pin_chain(e, 0.0), z0);
            expect(near(dc[1][0], 2 * z0 / (2 * z0 + r), 1e-9), "pin at DC: S21 " + text_of(dc[1][0]));

            Elements lossless = e;
            lossless.inductor_q = 1e300;
            lossless.route_rdc_ohm_per_mm = lossless.route_rskin_ohm_per_mm = lossless.route_tand = 0;
            const TwoPort s = scattering(pin_chain(lossless, 6e9), z0);
            expect(std::fabs(std::norm(s[0][0]) + std::norm(s[1][0]) - 1) < 1e-9, "lossless pin conserves power");
            const TwoPort lossy = scattering(pin_chain(e, 6e9), z0);
            expect(std::norm(lossy[0][0]) + std::norm(lossy[1][0]) < 0.99, "lossy pin dissipates");

            // 20 mm at 6.5 ps/mm: the phase of S21 near 1 GHz falls by about 130 ps
            const Complex a = scattering(pin_chain(lossless, 0.9e9), z0)[1][0];
            const Complex b = scattering(pin_chain(lossless, 1.1e9), z0)[1][0];
            const double delay = -std::arg(b / a) / (2 * pi * 0.2e9);
            expect(delay > 125e-12 && delay < 150e-12, "route delay " + std::to_string(delay * 1e12) + " ps");
        }

        // Garbled, incomplete and unknown inputs fail
        {
            std::string text = good_file;
            expect(refused(write(scratch, "garbled.txt", text.replace(text.find("45"), 2, "4x5")), "not a number"),
                   "garbled number refused");
            text = good_file;
            expect(refused(write(scratch, "missing.txt", text.replace(text.find("pad_f"), 14, "")), "no pad_f"),
                   "missing pad_f refused");
            expect(refused(write(scratch, "twice.txt", std::string(good_file) + "pad_f 1e-15\n"), "twice"),
                   "repeated name refused");
            expect(refused(write(scratch, "unknown.txt", std::string(good_file) + "via_h 1e-10\n"), "unknown name"),
                   "unknown name refused");
            text = good_file;
            expect(refused(write(scratch, "source.txt", text.replace(0, 21, "")), "Source"), "file without source refused");
            expect(refused(scratch + "/absent.txt", "cannot open"), "absent file refused");
        }

        // Touchstone: header, then four lines a frequency
        {
            const std::string path = scratch + "/pair.s4p";
            const FourPort s = four_port(scattering(series(25.0), z0), scattering(series(25.0), z0));
            write_touchstone(path, {"test"}, {0.0, 1e9}, {s, s}, z0);
            std::ifstream file(path);
            std::string line;
            int data = 0;
            bool header = false;
            while (std::getline(file, line)) {
                if (line.rfind("# Hz S RI R 50", 0) == 0)
                    header = true;
                else if (!line.empty() && line[0] != '!')
                    ++data;
            }
            expect(header && data == 8, "Touchstone header and 8 data lines, got " + std::to_string(data));
        }

    } catch (const std::exception& error) {
        std::cerr << "test_package: " << error.what() << '\n';
        return 1;
    }
    if (failures) {
        std::cerr << "test_package: " << failures << " checks failed\n";
        return 1;
    }
    return 0;
}
