// ==============================================================================
// test_waveform.cpp
// wrdata reader and uniform resampling
// ==============================================================================
#include <fstream>
#include <stdexcept>
#include <string>

#include "check.hpp"
#include "lufrel/waveform.hpp"

namespace {

bool fails_with(const std::string& path, const std::string& words) {
    try {
        lufrel::read_wrdata(path);
    } catch (const std::runtime_error& problem) {
        const std::string message = problem.what();
        std::cerr << "  " << message << '\n';
        return message.find(words) != std::string::npos;
    }
    return false;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::cerr << "usage: test_waveform CASES_DIR SCRATCH_DIR\n";
        return 2;
    }
    const std::string cases = argv[1], scratch = argv[2];

    // table as ngspice writes it
    const std::string good = scratch + "/good.txt";
    {
        std::ofstream out(good);
        out << " time            v(rx_p)         v(rx_n)         i(vdd)\n"
            << " 0.000000000e+00  3.500000e-01  3.500000e-01 -1.000000e-03\n"
            << " 1.000000000e-12  3.600000e-01  3.400000e-01 -2.000000e-03\n"
            << " 4.000000000e-12  3.900000e-01  3.100000e-01 -2.000000e-03\n";
    }
    const auto wave = lufrel::read_wrdata(good);
    CHECK(wave.time().size() == 3);
    CHECK(check::near(wave.column("V(RX_P)")[2], 0.39, 1e-15));
    CHECK(check::near(wave.column("i(vdd)")[0], -1e-3, 1e-18));

    // uniform grid across uneven steps
    const auto p = lufrel::resample(wave.time(), wave.column("v(rx_p)"), 0.0, 0.5e-12, 9);
    CHECK(p.size() == 9);
    CHECK(check::near(p[1], 0.355, 1e-12));
    CHECK(check::near(p[4], 0.37, 1e-12));
    CHECK(check::near(p[8], 0.39, 1e-12));

    bool past_end = false, missing_column = false;
    try { lufrel::resample(wave.time(), wave.column("v(rx_p)"), 0.0, 1e-12, 6); } catch (const std::out_of_range&) { past_end = true; }
    try { wave.column("v(rx_q)"); } catch (const std::runtime_error&) { missing_column = true; }
    CHECK(past_end);
    CHECK(missing_column);

    // repeated breakpoint keeps the later row
    const std::string repeated = scratch + "/repeated.txt";
    {
        std::ofstream out(repeated);
        out << " time v(rx_p)\n"
            << " 0.0e+00 1.0e-01\n"
            << " 1.0e-12 2.0e-01\n"
            << " 1.0e-12 3.0e-01\n"
            << " 2.0e-12 4.0e-01\n";
    }
    const auto twice = lufrel::read_wrdata(repeated);
    CHECK(twice.time().size() == 3);
    CHECK(check::near(twice.column("v(rx_p)")[1], 0.3, 1e-15));

    // malformed tables
    CHECK(fails_with(cases + "/wave_non_numeric.txt", "not a finite number"));
    CHECK(fails_with(cases + "/wave_time_back.txt", "goes back"));
    CHECK(fails_with(cases + "/wave_ragged.txt", "fields"));
    CHECK(fails_with(cases + "/wave_no_header.txt", "header"));
    CHECK(fails_with(scratch + "/absent.txt", "cannot open"));

    return check::finish("test_waveform");
}
