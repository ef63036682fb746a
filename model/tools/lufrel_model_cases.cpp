// ==============================================================================
// lufrel_model_cases.cpp
// Synthetic block tables and pulses of the model tests
// ==============================================================================
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "lufrel/arguments.hpp"
#include "lufrel/eye.hpp"
#include "lufrel/link.hpp"
#include "lufrel/waveform.hpp"

namespace {

const char* const kProgram   = "lufrel-model-cases";
const char* const kGenerator = "made by tests/cases/model/generate.sh";
const char* const kCodes     = "codes 33 36 35 38";
constexpr int kRecordUi      = 120;

void write_file(const std::string& path, const std::string& content) {
    std::ofstream out(path);
    out << content;
    out.close();
    if (!out)
        throw std::runtime_error("cannot write " + path);
}

std::string line(const char* format, ...) __attribute__((format(printf, 1, 2)));
std::string line(const char* format, ...) {
    char buffer[1024];
    va_list list;
    va_start(list, format);
    std::vsnprintf(buffer, sizeof buffer, format, list);
    va_end(list);
    return std::string(buffer) + '\n';
}

// ------------------------------------------------------------------------------
// Block tables
// ------------------------------------------------------------------------------

// Conductances follow the plan's figures: 1/50, 1/75 and 1/150 S at code 32
// for replica, MSB and LSB networks, a linear code law, and the network
// resistance 0.79 of tt at ff and 1.28 at ss.
struct Corner {
    const char* name;
    const char* vdd;
    int temp;
    double ref_ohm;
    double resistance;
};

const Corner kCorners[] = {
    {"tt", "0.7",   25,  50.0, 1.00},
    {"ss", "0.665", 105, 50.5, 1.28},
    {"ff", "0.735", 0,   49.5, 0.79},
};

struct Network {
    const char* table;
    double g32;
    double share;
};

const Network kNetworks[] = {
    {"g_rep_pu", 1.0 / 50,  1.00},
    {"g_rep_pd", 1.0 / 50,  0.97},
    {"g_mpu",    1.0 / 75,  1.00},
    {"g_mpd",    1.0 / 75,  0.97},
    {"g_lpu",    1.0 / 150, 0.97},
    {"g_lpd",    1.0 / 150, 0.94},
};

std::string block_table(const Corner& corner) {
    const double scale = 1.0 / corner.resistance;
    std::string text   = line("# Synthetic table from the plan's figures, not a simulation, %s: g(code) = g32 * share "
                              "* scale * (0.57 + 0.0134375 * code), g32 = 1/50, 1/75, 1/150 S for replica, MSB and "
                              "LSB, share 1.00 pull-up, 0.97 pull-down, LSB 0.97 and 0.94, scale %.4f at %s (network "
                              "resistance 0.79 ff, 1.28 ss of tt), trim step 1.5 mV, comparator polarity +1",
                              kGenerator, scale, corner.name);
    text += line("corner = %s", corner.name);
    text += line("vdd = %s", corner.vdd);
    text += line("temp = %d", corner.temp);
    text += line("ref_ohm = %.1f", corner.ref_ohm);
    text += line("load_ohm = 100");
    text += line("cmp_offset_v = 0");
    text += line("cmp_trim_step_v = 1.5e-3");
    text += line("cmp_polarity = 1");
    for (const auto& network : kNetworks)
        for (int code = 0; code < 64; ++code)
            text += line("%s %d %.9e", network.table, code,
                         network.g32 * network.share * scale * (0.57 + 0.0134375 * code));
    return text;
}

// ------------------------------------------------------------------------------
// Pulses
// ------------------------------------------------------------------------------

// Seven digits keep every time within 0.1 % of a UI/64 step over 120 UI.
std::string pulse_rows(const std::vector<double>& values) {
    const double step = lufrel::kUnitInterval / lufrel::kSamplesPerUi;
    std::string text;
    for (std::size_t n = 0; n < values.size(); ++n)
        text += line("%.6e %.5g", double(n) * step, values[n]);
    return text;
}

// Two first-order steps, 35 ps and 800 ps, one UI apart, arriving 6 UI late.
double step_response(double t) {
    if (t <= 0.0)
        return 0.0;
    return 0.8 * (1.0 - std::exp(-t / 35e-12)) + 0.2 * (1.0 - std::exp(-t / 800e-12));
}

std::string synthetic_pulse(const char* group, double amplitude) {
    const double ui = lufrel::kUnitInterval, step = ui / lufrel::kSamplesPerUi, delay = 6 * ui;
    std::vector<double> values(std::size_t(kRecordUi * lufrel::kSamplesPerUi + 1));
    for (std::size_t n = 0; n < values.size(); ++n) {
        const double t = double(n) * step;
        values[n]      = amplitude * (step_response(t - delay) - step_response(t - delay - ui));
    }
    return line("# group %s setting [0 20 0] end far %s, synthetic pulse, not a simulation, %s: %.2f V times "
                "s(t-D)-s(t-D-UI), s = 0.8 (1-exp(-t/35 ps)) + 0.2 (1-exp(-t/800 ps)), D = 6 UI, %d UI",
                group, kCodes, kGenerator, amplitude, kRecordUi) +
           pulse_rows(values);
}

// The deck's sources reach half swing 10 ps after time 0, which is the launch.
std::string channel_pulse(const lufrel::Waveform& wave, const char* group, const char* column, double swing) {
    const double step = lufrel::kUnitInterval / lufrel::kSamplesPerUi, launch = 10e-12;
    const std::size_t count = std::size_t(kRecordUi * lufrel::kSamplesPerUi + 1);
    if (wave.time().back() < launch + double(count - 1) * step)
        throw std::runtime_error("channel run ends before " + std::to_string(kRecordUi) + " UI after the launch");
    const auto values = lufrel::resample(wave.time(), wave.column(column), launch, step, count);
    return line("# group %s setting [0 20 0] end far %s, stand-in pulse, %s: ngspice run of the project's channel "
                "with pads and receiver, driven by an ideal linear 50 Ohm a side source of %.4f V differential for "
                "one UI with 20 ps edges (no transistor driver), 0.5 ps steps, interpolated onto UI/64",
                group, kCodes, kGenerator, swing) +
           pulse_rows(values);
}

}  // namespace

int main(int argc, char** argv) {
    lufrel::Arguments arguments;
    arguments.option("folder", "folder to write the cases into");
    arguments.option("channel-run", "wrdata file of the channel deck, columns v_msb and v_lsb", "");

    std::string folder, channel_run;
    try {
        arguments.parse(argc, argv);
        folder      = arguments.text("folder");
        channel_run = arguments.text("channel-run");
    } catch (const std::exception& problem) {
        std::cerr << kProgram << ": " << problem.what() << '\n' << arguments.usage(kProgram);
        return 2;
    }

    try {
        for (const auto& corner : kCorners)
            write_file(folder + "/blocks_" + corner.name + ".txt", block_table(corner));
        write_file(folder + "/pulse_msb_far.txt", synthetic_pulse("msb", 0.42));
        write_file(folder + "/pulse_lsb_far.txt", synthetic_pulse("lsb", 0.21));
        if (!channel_run.empty()) {
            const lufrel::Waveform wave = lufrel::read_wrdata(channel_run);
            write_file(folder + "/channel_pulse_msb_far.txt", channel_pulse(wave, "msb", "v_msb", 1.4 * 2.0 / 3.0));
            write_file(folder + "/channel_pulse_lsb_far.txt", channel_pulse(wave, "lsb", "v_lsb", 1.4 / 3.0));
        }
    } catch (const std::exception& problem) {
        std::cerr << kProgram << ": " << problem.what() << '\n';
        return 1;
    }
    return 0;
}
