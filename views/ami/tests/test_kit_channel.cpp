// ==============================================================================
// test_kit_channel.cpp
// Kit channel, package reader and pulse alignment on known answers
// ==============================================================================
#include <algorithm>
#include <cmath>
#include <fstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "lufrel/kit_channel.hpp"
#include "lufrel/package.hpp"

namespace {

using lufrel::ami::Complex;
using lufrel::package::FourPort;

constexpr double kPi   = 3.14159265358979323846;
constexpr double kStep = 1.0 / 12e9 / 64;

template <typename Function>
bool throws(Function function) {
    try {
        function();
    } catch (const std::exception&) {
        return true;
    }
    return false;
}

void write_text(const std::string& path, const std::string& text) { std::ofstream(path) << text; }

// Matched attenuator with a pure delay on each pin, uncoupled
FourPort delay_line(double hertz, double loss, double delay) {
    FourPort s{};
    const Complex through = loss * std::polar(1.0, -2 * kPi * hertz * delay);
    s[2][0] = s[0][2] = s[3][1] = s[1][3] = through;
    return s;
}

// Edge source: a linear ramp from low to high over ramp seconds from start
lufrel::ami::EdgeSource ramp_source(double low, double high, double start, double ramp, double ohm) {
    lufrel::ami::EdgeSource source;
    source.ohm  = ohm;
    source.step = kStep;
    for (long n = 0; n < 1000; ++n) {
        const double t = double(n) * kStep, part = std::clamp((t - start) / ramp, 0.0, 1.0);
        source.volts.push_back(low + part * (high - low));
    }
    return source;
}

// Raised-cosine pulse 3 UI wide at 20 UI, with a smooth tail
std::vector<double> shape(double delay, double scale, long ui_count = 120) {
    std::vector<double> pulse(std::size_t(ui_count * 64));
    for (std::size_t i = 0; i < pulse.size(); ++i) {
        const double x = (double(i) - 20 * 64 - delay) / (3 * 64);
        pulse[i] = scale * ((x > 0 && x < 1 ? 0.5 * (1 - std::cos(2 * kPi * x)) : 0.0) +
                            (x > 0 ? 0.1 * x * x * std::exp(-x) : 0.0));
    }
    return pulse;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: test_kit_channel SCRATCH\n";
        return 2;
    }
    const std::string scratch = argv[1];

    // Touchstone file: the writer's output reads back, and a bad file fails
    {
        std::vector<double> hertz = {0.0, 1e9, 2e9};
        std::vector<FourPort> data;
        for (double f : hertz)
            data.push_back(delay_line(f, 0.5, 100e-12));
        data[1][1][1] = Complex(0.25, -0.125);
        const std::string path = scratch + "/line.s4p";
        lufrel::package::write_touchstone(path, {"test line"}, hertz, data, 50.0);
        const auto read = lufrel::package::read_touchstone(path);
        CHECK(read.reference_ohm == 50.0);
        CHECK(read.hertz.size() == 3 && read.hertz[2] == 2e9);
        CHECK(std::abs(read.data[1][1][1] - Complex(0.25, -0.125)) < 1e-12);
        CHECK(std::abs(read.data[2][2][0] - data[2][2][0]) < 1e-10);
        CHECK(std::abs(read.data[2][0][2] - data[2][0][2]) < 1e-10);

        const std::string text = check::slurp(path);
        CHECK(throws([&] { lufrel::package::read_touchstone(scratch + "/none.s4p"); }));
        write_text(scratch + "/no_option.s4p", text.substr(text.find('\n', text.find("# Hz")) + 1));
        CHECK(throws([&] { lufrel::package::read_touchstone(scratch + "/no_option.s4p"); }));
        std::string garbled = text;
        garbled.replace(garbled.rfind("e-"), 2, "x-");
        write_text(scratch + "/garbled.s4p", garbled);
        CHECK(throws([&] { lufrel::package::read_touchstone(scratch + "/garbled.s4p"); }));
        write_text(scratch + "/short.s4p", text.substr(0, text.rfind('\n', text.size() - 2) + 1));
        CHECK(throws([&] { lufrel::package::read_touchstone(scratch + "/short.s4p"); }));
        std::string other = text;
        other.replace(other.find("# Hz S RI"), 9, "# Hz S MA");
        write_text(scratch + "/magnitude.s4p", other);
        CHECK(throws([&] { lufrel::package::read_touchstone(scratch + "/magnitude.s4p"); }));
    }

    // Board load file: ngspice's columns, and a garbled line fails
    {
        const std::string header = " frequency real(load_pp) imag(load_pp) real(load_np) imag(load_np) real(far_p) "
                                   "imag(far_p) real(load_pn) imag(load_pn) real(load_nn) imag(load_nn) real(far_n) "
                                   "imag(far_n)\n";
        const std::string good = header + "1 0.02 0 0 0 1 0 0 0 0.02 0 -1 0\n" + header +
                                 "1e9 0.02 0.001 0 0 0.5 -0.5 0 0 0.02 0 -0.5 0.5\n";
        write_text(scratch + "/board.txt", good);
        const auto load = lufrel::ami::read_board_load(scratch + "/board.txt");
        CHECK(load.hertz.size() == 2 && load.hertz[1] == 1e9);
        CHECK(std::abs(load.admittance[1][0][0] - Complex(0.02, 0.001)) < 1e-15);
        CHECK(std::abs(load.transfer[1][1] - Complex(-0.5, 0.5)) < 1e-15);
        write_text(scratch + "/board_garbled.txt", header + "1 0.02 0 0 0 1 0 0 0 0.02 0 -1\n");
        CHECK(throws([&] { lufrel::ami::read_board_load(scratch + "/board_garbled.txt"); }));
        std::string swapped = good;
        swapped.replace(swapped.find("real(far_p)"), 11, "real(far_q)");
        write_text(scratch + "/board_columns.txt", swapped);
        CHECK(throws([&] { lufrel::ami::read_board_load(scratch + "/board_columns.txt"); }));
        CHECK(throws([&] { lufrel::ami::read_board_load(scratch + "/none.txt"); }));
    }

    // Known channel: 50 Ohm sources, a matched line of 0.6 loss and 500 ps on
    // each pin, 50 Ohm to ground at each pin. The far end is 0.3 of each
    // source, so the 0.8 V edges give a 0.48 V differential step whose middle
    // lands 500 ps after the ramps' middle at 120 ps.
    {
        lufrel::package::Touchstone package;
        package.reference_ohm = 50;
        lufrel::ami::BoardLoad board;
        for (long k = 0; k <= 4000; ++k) {
            const double f = double(k) * 10e6;
            package.hertz.push_back(f);
            package.data.push_back(delay_line(f, 0.6, 500e-12));
            board.hertz.push_back(k == 0 ? 1.0 : f);
            board.admittance.push_back({{{Complex(0.02), Complex(0.0)}, {Complex(0.0), Complex(0.02)}}});
            board.transfer.push_back({Complex(1.0), Complex(-1.0)});
        }
        const auto at_6g = lufrel::ami::source_transfer(package.data[600], 50.0, board.admittance[600],
                                                         board.transfer[600], {50.0, 50.0}, 0.0, 6e9);
        CHECK(std::abs(at_6g[0] - 0.3 * std::polar(1.0, -2 * kPi * 6e9 * 500e-12)) < 1e-9);
        CHECK(std::abs(at_6g[1] + 0.3 * std::polar(1.0, -2 * kPi * 6e9 * 500e-12)) < 1e-9);

        const auto rising = ramp_source(0.0, 0.8, 100e-12, 40e-12, 50.0);
        const auto falling = ramp_source(0.8, 0.0, 100e-12, 40e-12, 50.0);
        const auto response = lufrel::ami::channel_response(rising, falling, 0.0, package, board, 1600);
        CHECK(check::near(response.swing, 0.48, 0.48 * 0.002));
        CHECK(check::near(response.far.front(), -0.24, 0.002));
        std::size_t middle = 0;
        while (middle + 1 < response.far.size() && response.far[middle] < 0.0)
            ++middle;
        CHECK(check::near(double(middle) * kStep, 620e-12, 2e-12));
        CHECK(std::fabs(response.far[std::size_t(400e-12 / kStep)] + 0.24) < 0.005);

        // a shorter package grid cannot hold the response
        lufrel::package::Touchstone coarse = package;
        for (auto& f : coarse.hertz)
            f *= 100;
        CHECK(throws([&] { lufrel::ami::channel_response(rising, falling, 0.0, coarse, board, 1600); }));
        lufrel::ami::EdgeSource slow = rising;
        slow.step *= 2;
        CHECK(throws([&] { lufrel::ami::channel_response(slow, falling, 0.0, package, board, 1600); }));
    }

    // Pulse alignment and difference: a shifted copy is found either way, and
    // a factor of 2 or a one-UI slip at that shift shows in full
    {
        const auto reference = shape(0.0, 0.3);
        for (double delay : {7.25, -13.5}) {
            const auto moved = shape(delay, 0.3, 130);
            const double shift = lufrel::ami::best_shift(reference, moved, 40 * 64);
            CHECK(check::near(shift, delay, 1.0 / 32));
            CHECK(lufrel::ami::shifted_difference_pct(reference, moved, shift) < 0.3);
            CHECK(check::near(lufrel::ami::shifted_difference_pct(reference, shape(delay, 0.6, 130), shift), 100.0, 1.0));
            CHECK(lufrel::ami::shifted_difference_pct(reference, shape(delay + 64, 0.3, 130), shift) > 50.0);
        }
        CHECK(throws([&] { lufrel::ami::shifted_difference_pct(std::vector<double>(100, 0.0), reference, 0.0); }));
        CHECK(throws([&] { lufrel::ami::shifted_difference_pct(reference, std::vector<double>(500, 1.0), 0.0); }));
        CHECK(check::near(lufrel::ami::sample_at({0.0, 1.0, 3.0}, 1.25), 1.5, 1e-12));
        CHECK(lufrel::ami::sample_at({0.0, 1.0, 3.0}, -0.5) == 0.0);
    }

    return check::finish("test_kit_channel");
}
