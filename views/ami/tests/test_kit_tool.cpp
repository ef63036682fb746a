// ==============================================================================
// test_kit_tool.cpp
// Kit flow's pulse and eye steps on known answers
// ==============================================================================
#include <cmath>
#include <cstdio>
#include <fstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "lufrel/prbs.hpp"
#include "lufrel/symbols.hpp"

namespace {

constexpr int kPerUi  = 64;
constexpr double kUi  = 1.0 / 12e9;
constexpr double kDt  = kUi / kPerUi;
constexpr int kLength = 112 * kPerUi;

// Raised cosine two UI wide from 10 UI on
double main_shape(double i) {
    const double start = 10.0 * kPerUi, width = 2.0 * kPerUi;
    if (i < start || i > start + width)
        return 0.0;
    return 0.5 * (1.0 - std::cos(2.0 * M_PI * (i - start) / width));
}

// A link model pulse file at [-3 14 -3]/20 of a group whose main response is
// the shape times its amplitude
void write_pulse(const std::string& path, const std::string& group, double amplitude) {
    std::ofstream out(path);
    out << "# group " << group << " setting [-3 14 -3] end far codes 31 31 31 31\n";
    for (long i = 0; i <= kLength; ++i) {
        const double value =
            amplitude * (0.70 * main_shape(double(i)) - 0.15 * main_shape(double(i + kPerUi)) -
                         0.15 * main_shape(double(i - kPerUi)));
        char line[64];
        std::snprintf(line, sizeof line, "%.10e %.10e\n", double(i) * kDt, value);
        out << line;
    }
}

void write_samples(const std::string& path, const std::string& header, const std::vector<double>& values) {
    std::ofstream out(path);
    char step[40];
    std::snprintf(step, sizeof step, "# step_s %.12g\n", kDt);
    out << step << header;
    char line[40];
    for (double value : values) {
        std::snprintf(line, sizeof line, "%.12g\n", value);
        out << line;
    }
}

const std::string kSent = "# tap_setting chosen\n# chosen_pre 0\n# chosen_post 5\n# msb_lsb_ratio 2\n";

// Impulse of the kit's channel: the full swing's main shape, delayed, as an
// impulse whose UI pulse it is
std::vector<double> kit_impulse(double delay, long count) {
    std::vector<double> step(std::size_t(count), 0.0), impulse(std::size_t(count), 0.0);
    for (long n = 0; n < count; ++n)
        for (long k = 0; k * kPerUi <= n; ++k)
            step[std::size_t(n)] += 0.3 * main_shape(double(n - k * kPerUi) - delay);
    for (long n = 0; n < count; ++n)
        impulse[std::size_t(n)] = (step[std::size_t(n)] - (n > 0 ? step[std::size_t(n - 1)] : 0.0)) / kDt;
    return impulse;
}

// Init's output at [0 15 -5]/20, the main cursor one UI late
std::vector<double> fir_of(const std::vector<double>& impulse, double scale, long slip) {
    std::vector<double> out(impulse.size(), 0.0);
    for (long n = 0; n < long(out.size()); ++n) {
        const auto at = [&](long i) { return i >= 0 && i < long(impulse.size()) ? impulse[std::size_t(i)] : 0.0; };
        out[std::size_t(n)] = scale * (0.75 * at(n - kPerUi - slip) - 0.25 * at(n - 2 * kPerUi - slip));
    }
    return out;
}

// GetWave on level 0 alone, and on one level-3 symbol at UI 4
std::vector<double> getwave_of(bool lone, double scale, long slip, long count) {
    std::vector<double> out(std::size_t(count), -0.5 * 0.5);
    if (lone)
        for (long n = 4 * kPerUi; n < count; ++n) {
            const long ui = (n - slip) / kPerUi - 4;
            out[std::size_t(n)] += scale * (ui == 1 ? 0.75 : (ui == 2 ? -0.25 : 0.0));
        }
    return out;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::cerr << "usage: test_kit_tool TOOL SCRATCH\n";
        return 2;
    }
    const std::string tool = argv[1], scratch = argv[2];

    // ==========================================================================
    // Pulse: the kit's channel is the link's, 300.5 samples early
    // ==========================================================================
    {
        write_pulse(scratch + "/msb_far.txt", "msb", 0.2);
        write_pulse(scratch + "/lsb_far.txt", "lsb", 0.1);
        const long count = 160 * kPerUi;
        const auto impulse = kit_impulse(-300.5, count);
        write_samples(scratch + "/impulse.txt", "", impulse);
        const long record = (4 + 160 + 2) * kPerUi;
        const auto pulse = [&](double scale, long slip, const std::string& sent) {
            write_samples(scratch + "/init.txt", sent, fir_of(impulse, scale, slip));
            write_samples(scratch + "/lone.txt", sent, getwave_of(true, scale, slip, record));
            write_samples(scratch + "/base.txt", sent, getwave_of(false, scale, slip, record));
            return check::run(tool + " pulse --impulse " + scratch + "/impulse.txt --init " + scratch +
                                  "/init.txt --lone " + scratch + "/lone.txt --base " + scratch +
                                  "/base.txt --pulse-msb " + scratch + "/msb_far.txt --pulse-lsb " + scratch +
                                  "/lsb_far.txt",
                              scratch);
        };

        const auto same = pulse(1.0, 0, kSent);
        CHECK(same.status == 0);
        CHECK(same.figure("ami_pulse_error_pct") < 0.5);
        CHECK(same.figure("ami_channel_pulse_error_pct") < 0.5);
        CHECK(check::near(same.figure("ami_kit_shift_ps"), -300.5 * kDt * 1e12, 0.05));
        CHECK(same.figure("ami_fir_post") == 5.0 && same.figure("ami_fir_pre") == 0.0);
        CHECK(check::near(same.figure("ami_pulse_peak_mv"), 0.75 * 300.0, 0.5));

        const auto doubled = pulse(2.0, 0, kSent);
        CHECK(doubled.status == 0);
        CHECK(doubled.figure("ami_pulse_error_pct") > 90.0);
        const auto late = pulse(1.0, kPerUi, kSent);
        CHECK(late.status == 0);
        CHECK(late.figure("ami_pulse_error_pct") > 50.0);
        CHECK(late.figure("ami_channel_pulse_error_pct") < 0.5);

        // the reference follows the FIR that was sent
        const auto other = pulse(1.0, 0, "# tap_setting chosen\n# chosen_pre 0\n# chosen_post 4\n");
        CHECK(other.status == 0);
        CHECK(other.figure("ami_pulse_error_pct") > 3.0);

        // a setting other than chosen, a missing pulse file and a short Init fail
        CHECK(pulse(1.0, 0, "# tap_setting custom\n# chosen_pre 0\n# chosen_post 5\n").status != 0);
        CHECK(check::run(tool + " pulse --impulse " + scratch + "/impulse.txt --init " + scratch + "/init.txt --lone " +
                             scratch + "/lone.txt --base " + scratch + "/base.txt --pulse-msb " + scratch +
                             "/none.txt --pulse-lsb " + scratch + "/lsb_far.txt",
                         scratch)
                  .status != 0);
        write_samples(scratch + "/init.txt", kSent, std::vector<double>(100, 0.0));
        CHECK(check::run(tool + " pulse --impulse " + scratch + "/impulse.txt --init " + scratch + "/init.txt --lone " +
                             scratch + "/lone.txt --base " + scratch + "/base.txt --pulse-msb " + scratch +
                             "/msb_far.txt --pulse-lsb " + scratch + "/lsb_far.txt",
                         scratch)
                  .status != 0);
    }

    // ==========================================================================
    // Eye: the prediction is read at its own best phase
    // ==========================================================================
    // The lane is flat within each UI at 100 mV a level. The prediction
    // passes GetWave's output unchanged (a unit impulse) and is flat at 100 mV
    // a level too, except that at one phase every level is 1.2 times larger
    // and at another 1.5 times larger with the top level 130 mV low, which
    // leaves its top eye at 20 mV. The best phase is the first of the two,
    // whichever comes first in the UI, and reads 120 mV, 20 % above the lane.
    {
        lufrel::Prbs prbs(7, 127);
        const auto symbols = lufrel::prbs_symbols(prbs, 168);
        {
            std::ofstream out(scratch + "/symbols.txt");
            lufrel::write_symbols(out, symbols, 7, 127);
        }
        const auto level_at = [&](long k) {
            const long count = long(symbols.size());
            return symbols[std::size_t(k < count ? k : count - 8 + (k - count) % 8)].level;
        };
        {
            std::ofstream out(scratch + "/lane.txt");
            out << " time v(rx_p) v(rx_n)\n";
            char line[96];
            for (long n = 0; n < 180 * kPerUi; ++n) {
                std::snprintf(line, sizeof line, "%.12e %.10e 0\n", double(n) * kDt, 0.1 * level_at(n / kPerUi));
                out << line;
            }
        }
        std::vector<double> impulse(16 * kPerUi, 0.0);
        impulse[0] = 1.0 / kDt;
        write_samples(scratch + "/delta.txt", "", impulse);
        const std::string lane = " --wave " + scratch + "/lane.txt --symbols " + scratch +
                                 "/symbols.txt --pos 'v(rx_p)' --neg 'v(rx_n)' --origin 0 --ui 8.33333333e-11 --skip 12";
        const auto stimulus = check::run(tool + " eye-stimulus --impulse " + scratch + "/delta.txt --out " + scratch +
                                             "/stimulus.txt" + lane,
                                         scratch);
        CHECK(stimulus.status == 0);
        const std::string given = check::slurp(scratch + "/stimulus.txt");
        const auto lead_at = given.find("# lead_ui ");
        CHECK(lead_at != std::string::npos);
        if (lead_at == std::string::npos)
            return check::finish("test_kit_tool");
        const long lead = lead_at == std::string::npos ? 0 : std::stol(given.substr(lead_at + 10));
        long samples = 0;
        for (char c : given)
            samples += c == '\n' ? 1 : 0;
        samples -= 2;

        const auto eye = [&](int best, int bent, const std::string& output) {
            std::vector<double> wave(std::size_t(samples), 0.0);
            for (long n = lead * kPerUi; n < samples; ++n) {
                const long k = n / kPerUi - lead;
                const int phase = int(n % kPerUi), level = level_at(k);
                const double gain = phase == best ? 1.2 : (phase == bent ? 1.5 : 1.0);
                wave[std::size_t(n)] = 0.1 * level * gain - (phase == bent && level == 3 ? 0.13 : 0.0);
            }
            write_samples(scratch + "/" + output, kSent, wave);
            return check::run(tool + " eye --impulse " + scratch + "/delta.txt --stimulus " + scratch +
                                  "/stimulus.txt --getwave " + scratch + "/" + output + lane,
                              scratch);
        };
        for (const auto& [best, bent] : {std::pair<int, int>{40, 12}, std::pair<int, int>{12, 40}}) {
            const auto run = eye(best, bent, "getwave_" + std::to_string(best) + ".txt");
            CHECK(run.status == 0);
            CHECK(check::near(run.figure("ami_lane_eye_height_mv"), 100.0, 0.01));
            CHECK(check::near(run.figure("ami_eye_height_mv"), 120.0, 0.01));
            CHECK(check::near(run.figure("ami_eye_error_pct"), 20.0, 0.01));
            CHECK(run.figure("ami_eye_height_lane_phase_mv") < 100.01);
            CHECK(run.figure("ami_bit_errors") == 0.0);
            CHECK(run.figure("ami_fir_post") == 5.0);
        }

        // GetWave's output of the wrong length and a garbled impulse file fail
        write_samples(scratch + "/getwave_short.txt", kSent, std::vector<double>(1000, 0.0));
        CHECK(check::run(tool + " eye --impulse " + scratch + "/delta.txt --stimulus " + scratch +
                             "/stimulus.txt --getwave " + scratch + "/getwave_short.txt" + lane,
                         scratch)
                  .status != 0);
        {
            std::ofstream out(scratch + "/garbled.txt");
            out << "# step_s 1.30208333333e-12\n1.0\n2.x\n";
        }
        CHECK(check::run(tool + " eye --impulse " + scratch + "/garbled.txt --stimulus " + scratch +
                             "/stimulus.txt --getwave " + scratch + "/getwave_40.txt" + lane,
                         scratch)
                  .status != 0);
    }

    return check::finish("test_kit_tool");
}
