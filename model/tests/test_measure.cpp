// ==============================================================================
// test_measure.cpp
// lufrel-measure on synthetic far-end waveforms
// ==============================================================================
#include <array>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iomanip>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "lufrel/eye.hpp"
#include "lufrel/prbs.hpp"
#include "lufrel/symbols.hpp"

namespace {

constexpr double kUi     = 83.333e-12;
constexpr double kCommon = 0.35;
constexpr double kVdd    = 0.7;

struct Setup {
    std::string tool, cases, scratch;
};

// ------------------------------------------------------------------------------
// Waveform builders
// ------------------------------------------------------------------------------

struct Trace {
    std::vector<double> time, differential, supply;
};

std::vector<lufrel::Symbol> prbs7(std::size_t count) {
    lufrel::Prbs prbs(7, 127);
    return lufrel::prbs_symbols(prbs, count);
}

// Levels held flat, with linear edges of 0.2 UI at the start of every UI.
Trace pam4_steps(const std::vector<lufrel::Symbol>& symbols, const std::array<double, 4>& volts, double delay,
                 double stop, const std::map<std::size_t, int>& forced = {}) {
    const double edge = 0.2 * kUi;
    const auto level  = [&](std::size_t k) {
        const auto found = forced.find(k);
        return volts[std::size_t(found == forced.end() ? symbols[k].level : found->second)];
    };

    Trace trace;
    const auto add = [&](double t, double v) {
        if (t <= stop + 1e-18) {
            trace.time.push_back(t);
            trace.differential.push_back(v);
        }
    };
    if (delay > 0.0)
        add(0.0, level(0));
    for (std::size_t k = 0; k < symbols.size(); ++k) {
        const double start = delay + double(k) * kUi;
        add(start, level(k > 0 ? k - 1 : 0));
        add(start + edge, level(k));
    }
    add(delay + double(symbols.size()) * kUi, level(symbols.size() - 1));
    if (trace.time.back() < stop)
        add(stop, trace.differential.back());
    trace.supply.assign(trace.time.size(), -2.5e-3);
    return trace;
}

// NRZ symbols of PRBS7 bits, one bit a symbol
std::vector<lufrel::Symbol> nrz_prbs7(std::size_t count) {
    lufrel::Prbs prbs(7, 127);
    return lufrel::mode_symbols(prbs.bits(count), lufrel::DataMode::nrz);
}

// Two levels with linear edges of 0.2 UI, the falling ones at the start of
// the UI and the rising ones rise_delay later.
Trace nrz_steps(const std::vector<lufrel::Symbol>& symbols, double low, double high, double rise_delay, double stop,
                const std::map<std::size_t, int>& forced = {}) {
    const double edge = 0.2 * kUi;
    const auto level  = [&](std::size_t k) {
        const auto found = forced.find(k);
        return (found == forced.end() ? symbols[k].level : found->second) == 3 ? high : low;
    };

    Trace trace;
    const auto add = [&](double t, double v) {
        if (t <= stop + 1e-18) {
            trace.time.push_back(t);
            trace.differential.push_back(v);
        }
    };
    for (std::size_t k = 0; k < symbols.size(); ++k) {
        const double start    = double(k) * kUi;
        const double previous = level(k > 0 ? k - 1 : 0);
        const double delay    = level(k) > previous ? rise_delay : 0.0;
        add(start, previous);
        add(start + delay, previous);
        add(start + delay + edge, level(k));
    }
    add(double(symbols.size()) * kUi, level(symbols.size() - 1));
    if (trace.time.back() < stop)
        add(stop, trace.differential.back());
    trace.supply.assign(trace.time.size(), -2.5e-3);
    return trace;
}

double pulse(double t) {
    const double width = 0.5 * kUi, peak = 3.0 * kUi;
    const auto bump    = [&](double centre) { return std::exp(-std::pow((t - centre) / width, 2)); };
    return 0.1 * bump(peak) + 0.01 * bump(peak + kUi) - 0.005 * bump(peak - kUi);
}

// Superposition of one pulse response over the symbols.
double superposed(const std::vector<lufrel::Symbol>& symbols, double t) {
    double value = 0.0;
    for (std::size_t k = 0; k < symbols.size(); ++k) {
        const double tau = t - double(k) * kUi;
        if (tau > -2.0 * kUi && tau < 10.0 * kUi)
            value += (2.0 * symbols[k].level - 3.0) / 3.0 * pulse(tau);
    }
    return value;
}

// ------------------------------------------------------------------------------
// Files and runs
// ------------------------------------------------------------------------------

void write_wave(const std::string& path, const Trace& trace) {
    std::ofstream out(path);
    out << " time v(rx_p) v(rx_n) i(vdd)\n" << std::setprecision(17);
    for (std::size_t i = 0; i < trace.time.size(); ++i)
        out << ' ' << trace.time[i] << ' ' << kCommon + 0.5 * trace.differential[i] << ' '
            << kCommon - 0.5 * trace.differential[i] << ' ' << trace.supply[i] << '\n';
}

void write_symbols(const std::string& path, const std::vector<lufrel::Symbol>& symbols) {
    std::ofstream out(path);
    lufrel::write_symbols(out, symbols, 7, 127);
}

check::Run measure(const Setup& setup, const std::string& wave, const std::string& symbols,
                   const std::string& extra = "") {
    return check::run(setup.tool + " --wave " + wave + " --symbols " + symbols +
                          " --pos 'v(rx_p)' --neg 'v(rx_n)' --supply 'i(vdd)' --vdd 0.7 --ui 83.333e-12 --skip 8" +
                          extra,
                      setup.scratch);
}

void write_nrz_symbols(const std::string& path, const std::vector<lufrel::Symbol>& symbols) {
    std::ofstream out(path);
    lufrel::write_nrz_symbols(out, symbols, 7, 127);
}

check::Run nrz_run(const Setup& setup, double low, double high, double rise_delay,
                   const std::map<std::size_t, int>& forced = {}, const std::string& extra = "") {
    const auto symbols = nrz_prbs7(200);
    write_nrz_symbols(setup.scratch + "/symbols.txt", symbols);
    write_wave(setup.scratch + "/wave.txt", nrz_steps(symbols, low, high, rise_delay, 200.0 * kUi, forced));
    return measure(setup, setup.scratch + "/wave.txt", setup.scratch + "/symbols.txt", " --mode nrz" + extra);
}

check::Run steps_run(const Setup& setup, const std::array<double, 4>& volts, double delay,
                     const std::map<std::size_t, int>& forced = {}, const std::string& extra = "") {
    const auto symbols = prbs7(200);
    write_symbols(setup.scratch + "/symbols.txt", symbols);
    write_wave(setup.scratch + "/wave.txt", pam4_steps(symbols, volts, delay, 200.0 * kUi, forced));
    return measure(setup, setup.scratch + "/wave.txt", setup.scratch + "/symbols.txt", extra);
}

bool fails(const check::Run& run, const std::string& words) {
    return run.status == 1 && run.out.empty() && run.err.find(words) != std::string::npos;
}

// Nothing but figures on stdout, and no word error beside the bit_errors name.
bool figures_only(const check::Run& run) {
    std::istringstream lines(run.out);
    std::string line;
    std::size_t count = 0;
    while (std::getline(lines, line)) {
        ++count;
        std::string rest = line;
        const auto name  = rest.find("bit_errors = ");
        if (name == 0)
            rest.erase(0, 10);
        for (auto& c : rest)
            c = char(std::tolower(static_cast<unsigned char>(c)));
        if (line.find(" = ") == std::string::npos || rest.find("error") != std::string::npos)
            return false;
    }
    return count == run.figures.size() && count > 0;
}

const std::array<double, 4> kEven = {-0.15, -0.05, 0.05, 0.15};

struct EyeTable {
    std::string header;
    std::vector<std::vector<std::array<double, 2>>> blocks;
    bool parsed = true;
};

EyeTable read_eye_table(const std::string& path) {
    std::ifstream in(path);
    EyeTable table;
    table.parsed = bool(in);
    std::string line;
    bool fresh = true;
    while (std::getline(in, line)) {
        if (line.empty()) {
            fresh = true;
        } else if (line[0] == '#') {
            table.parsed = table.parsed && table.header.empty() && table.blocks.empty();
            table.header = line;
        } else {
            if (fresh)
                table.blocks.emplace_back();
            fresh = false;
            std::istringstream fields(line);
            std::array<double, 2> point{};
            std::string extra;
            table.parsed = table.parsed && bool(fields >> point[0] >> point[1]) && !(fields >> extra);
            table.blocks.back().push_back(point);
        }
    }
    return table;
}

// Numbers after a name in the header, or NaN where they are missing.
std::vector<double> header_values(const std::string& header, const std::string& name, std::size_t count) {
    std::vector<double> values(count, std::nan(""));
    const auto at = header.find(" " + name + " ");
    if (at == std::string::npos)
        return values;
    std::istringstream fields(header.substr(at + name.size() + 2));
    for (auto& value : values)
        fields >> value;
    return values;
}

// Value of a block at a phase, or NaN where the block holds no such point.
double at_phase(const std::vector<std::array<double, 2>>& block, double phase) {
    for (const auto& point : block)
        if (std::fabs(point[0] - phase) < 1e-6)
            return point[1];
    return std::nan("");
}

// ------------------------------------------------------------------------------
// Cases
// ------------------------------------------------------------------------------

// 100 mV between levels. Every gap opens 0.15 UI into its UI, where the edge
// from the far level has gone 3/4 of the way, and closes 0.05 UI into the next.
// The middle threshold stays inside for that whole 0.9 UI. An outer eye's
// lower level falls past its threshold only 1/6 UI into the UI, after 5/6 of
// the edge from the top level, and rises past it 1/30 UI into the next.
void ideal(const Setup& setup) {
    const auto run = steps_run(setup, kEven, 0.0);
    CHECK(run.status == 0);
    CHECK(check::near(run.figure("eye_height_mv"), 100.0, 1e-3));
    for (const char* name : {"eye_height_mv_0", "eye_height_mv_1", "eye_height_mv_2"})
        CHECK(check::near(run.figure(name), 100.0, 1e-3));
    CHECK(check::near(run.figure("eye_width_ui_0"), 13.0 / 15, 1.01 / 64));
    CHECK(check::near(run.figure("eye_width_ui_1"), 0.9, 1.01 / 64));
    CHECK(check::near(run.figure("eye_width_ui_2"), 13.0 / 15, 1.01 / 64));
    CHECK(check::near(run.figure("eye_width_ui"), 13.0 / 15, 1.01 / 64));
    CHECK(check::near(run.figure("eye_width_gap_ui"), 0.9, 1.01 / 64));
    CHECK(run.figure("bit_errors") == 0);
    CHECK(run.figure("symbols_checked") == 191);
    CHECK(run.figure("bits_checked") == 382);
    CHECK(figures_only(run));

    // eye table: each level at the sampling phase, its neighbours either side
    const std::string path = setup.scratch + "/eye.txt";
    std::remove(path.c_str());
    const auto tabled = steps_run(setup, kEven, 0.0, {}, " --eye-table " + path);
    CHECK(tabled.status == 0 && tabled.out == run.out);
    const auto table  = read_eye_table(path);
    const auto phase  = header_values(table.header, "sample_phase_ui", 1).front();
    const auto levels = header_values(table.header, "threshold_mv", 3);
    CHECK(table.parsed);
    CHECK(check::near(phase, run.figure("sample_phase_ui"), 1e-6));
    CHECK(phase > 0.2 && phase < 1.0);
    CHECK(check::near(levels[0], -100.0, 1e-3) && check::near(levels[1], 0.0, 1e-3) &&
          check::near(levels[2], 100.0, 1e-3));
    CHECK(table.blocks.size() == 191);

    const auto symbols = prbs7(200);
    std::size_t matched = 0;
    for (std::size_t i = 0; i < table.blocks.size(); ++i) {
        const auto& block   = table.blocks[i];
        const std::size_t k = 8 + i;
        const bool full     = block.size() == 129 && check::near(block.front()[0], -0.5, 1e-6) &&
                          check::near(block.back()[0], 1.5, 1e-6);
        const bool sampled  = check::near(at_phase(block, phase), 1e3 * kEven[std::size_t(symbols[k].level)], 1e-3);
        const bool launched = check::near(at_phase(block, 0.0), 1e3 * kEven[std::size_t(symbols[k - 1].level)], 1e-3);
        const bool next     = check::near(at_phase(block, 1.25), 1e3 * kEven[std::size_t(symbols[k + 1].level)], 1e-3);
        matched += std::size_t(full && sampled && launched && next);
    }
    CHECK(matched == 191);
}

// 7.3 UI of delay moves the latency by exactly that
void delay(const Setup& setup) {
    const auto plain   = steps_run(setup, kEven, 0.0);
    const auto delayed = steps_run(setup, kEven, 7.3 * kUi);
    CHECK(plain.status == 0 && delayed.status == 0);
    CHECK(check::near(delayed.figure("latency_ui") - plain.figure("latency_ui"), 7.3, 1.01 / 64));
    CHECK(delayed.figure("latency_ui") > 7.3 + 0.15 && delayed.figure("latency_ui") < 8.3);
    CHECK(check::near(delayed.figure("eye_height_mv"), 100.0, 1e-3));
    CHECK(delayed.figure("bit_errors") == 0);
    CHECK(delayed.figure("symbols_checked") >= 180);
}

// smallest eye on top, then at the bottom
void unequal(const Setup& setup) {
    const auto top = steps_run(setup, {-0.15, -0.05, 0.06, 0.15}, 0.0);
    CHECK(check::near(top.figure("eye_height_mv_0"), 100.0, 1e-3));
    CHECK(check::near(top.figure("eye_height_mv_1"), 110.0, 1e-3));
    CHECK(check::near(top.figure("eye_height_mv_2"), 90.0, 1e-3));
    CHECK(check::near(top.figure("eye_height_mv"), 90.0, 1e-3));

    const auto bottom = steps_run(setup, {-0.15, -0.06, 0.05, 0.15}, 0.0);
    CHECK(check::near(bottom.figure("eye_height_mv_0"), 90.0, 1e-3));
    CHECK(check::near(bottom.figure("eye_height_mv_2"), 100.0, 1e-3));
    CHECK(check::near(bottom.figure("eye_height_mv"), 90.0, 1e-3));
    CHECK(top.figure("bit_errors") == 0 && bottom.figure("bit_errors") == 0);
}

// receiver inputs swapped
void polarity(const Setup& setup) {
    const auto symbols = prbs7(200);
    write_symbols(setup.scratch + "/symbols.txt", symbols);
    write_wave(setup.scratch + "/wave.txt", pam4_steps(symbols, kEven, 0.0, 200.0 * kUi));
    const auto run = check::run(setup.tool + " --wave " + setup.scratch + "/wave.txt --symbols " + setup.scratch +
                                    "/symbols.txt --pos 'v(rx_n)' --neg 'v(rx_p)' --supply 'i(vdd)' --vdd 0.7"
                                    " --ui 83.333e-12 --skip 8",
                                setup.scratch);
    const bool refused = run.status != 0;
    const bool flagged = run.status == 0 && run.figure("bit_errors") > 20 && run.figure("eye_height_mv") < 0.0;
    CHECK(refused || flagged);
}

// symbol 100 sent at the level whose bits both differ
void corrupted(const Setup& setup) {
    const auto symbols = prbs7(200);
    const int wrong    = symbols[100].level ^ 2;
    const auto run     = steps_run(setup, kEven, 0.0, {{100, wrong}});
    CHECK(run.status == 0);
    CHECK(run.figure("bit_errors") == 2);
    CHECK(run.figure("symbols_checked") == 191);
    CHECK(run.figure("eye_height_mv") < 0.0);
}

// 2.5 mA at 0.7 V over the compared symbols, 10 mA while settling
void energy(const Setup& setup) {
    const auto symbols = prbs7(200);
    auto trace         = pam4_steps(symbols, kEven, 0.0, 200.0 * kUi);
    for (std::size_t i = 0; i < trace.time.size(); ++i)
        trace.supply[i] = trace.time[i] < 4.0 * kUi ? -10e-3 : -2.5e-3;
    write_symbols(setup.scratch + "/symbols.txt", symbols);
    write_wave(setup.scratch + "/wave.txt", trace);
    const auto run = measure(setup, setup.scratch + "/wave.txt", setup.scratch + "/symbols.txt");
    CHECK(run.status == 0);
    CHECK(check::near(run.figure("supply_mw"), 1.75, 1e-6));
    CHECK(check::near(run.figure("energy_pj_bit"), 1.75e-3 * kUi / 2.0 * 1e12, 1e-6));

    // a current of the wrong sign
    for (auto& current : trace.supply)
        current = -current;
    write_wave(setup.scratch + "/wave.txt", trace);
    CHECK(fails(measure(setup, setup.scratch + "/wave.txt", setup.scratch + "/symbols.txt"), "delivers no power"));
}

// one pulse response, through the library and through the tool
void pulse_response(const Setup& setup) {
    const auto symbols = prbs7(200);
    const auto levels  = lufrel::levels_of(symbols);
    const double step  = kUi / lufrel::kSamplesPerUi;

    std::vector<double> samples(200 * lufrel::kSamplesPerUi + 1);
    for (std::size_t n = 0; n < samples.size(); ++n)
        samples[n] = superposed(symbols, double(n) * step);
    const lufrel::SampledWave wave{samples, lufrel::kSamplesPerUi, 3 * lufrel::kSamplesPerUi - 32};
    const auto span = lufrel::symbols_inside(wave, levels.size(), 8);
    const auto eye  = lufrel::measure_eye(wave, levels, span);

    Trace trace;
    for (int n = 0; n <= 200 * 50; ++n) {
        const double t = n * kUi / 50.0;
        trace.time.push_back(t);
        trace.differential.push_back(superposed(symbols, t));
        trace.supply.push_back(-1e-3);
    }
    write_symbols(setup.scratch + "/symbols.txt", symbols);
    write_wave(setup.scratch + "/wave.txt", trace);
    const auto run = measure(setup, setup.scratch + "/wave.txt", setup.scratch + "/symbols.txt");

    std::cerr << "library eye " << eye.height_min * 1e3 << " mV, " << eye.width_min_ui << " UI\n";
    CHECK(run.status == 0);
    CHECK(eye.height_min > 0.02);
    CHECK(std::fabs(run.figure("eye_height_mv") - eye.height_min * 1e3) <= 0.01 * eye.height_min * 1e3);
    CHECK(std::fabs(run.figure("eye_width_ui") - eye.width_min_ui) <= 0.01 * eye.width_min_ui + 1.0 / 64);
    CHECK(check::near(run.figure("latency_ui"), double(wave.offset + eye.phase) / lufrel::kSamplesPerUi, 1.01 / 64));
    CHECK(run.figure("latency_ui") > 2.9 && run.figure("latency_ui") < 3.3);
    CHECK(run.figure("bit_errors") == 0);
}

// ------------------------------------------------------------------------------
// NRZ
// ------------------------------------------------------------------------------

// Levels -80 and +120 mV, threshold +20 mV. Falling edges cross it 0.1 UI into
// their UI and rising ones, 0.3 UI late, at 0.4 UI, so the eye at the
// threshold stays open from 0.4 UI to 0.1 UI into the next, 0.7 UI. Both
// edges are done from 0.5 to 1 UI, which holds the full 200 mV.
void nrz_ideal(const Setup& setup) {
    const auto run = nrz_run(setup, -0.08, 0.12, 0.3 * kUi);
    CHECK(run.status == 0);
    CHECK(check::near(run.figure("eye_height_mv"), 200.0, 1e-3));
    CHECK(check::near(run.figure("eye_threshold_mv"), 20.0, 1e-3));
    CHECK(check::near(run.figure("eye_width_ui"), 0.7, 1.01 / 64));
    CHECK(run.figure("eye_width_gap_ui") >= run.figure("eye_width_ui"));
    CHECK(run.figure("sample_phase_ui") > 0.5 && run.figure("sample_phase_ui") < 1.0);
    CHECK(run.figure("bit_errors") == 0);
    CHECK(run.figure("symbols_checked") == 191);
    CHECK(run.figure("bits_checked") == 191);
    CHECK(check::near(run.figure("energy_pj_bit"), 1.75e-3 * kUi * 1e12, 1e-6));
    CHECK(run.out.find("eye_height_mv_0") == std::string::npos);
    CHECK(figures_only(run));

    // the late edge on the falling side gives the same eye
    const auto symbols = nrz_prbs7(200);
    auto flipped       = symbols;
    for (auto& symbol : flipped)
        symbol = {3 - symbol.level, 1 - symbol.first, 1 - symbol.second};
    write_nrz_symbols(setup.scratch + "/symbols.txt", flipped);
    auto trace = nrz_steps(symbols, -0.08, 0.12, 0.3 * kUi, 200.0 * kUi);
    for (auto& value : trace.differential)
        value = 0.04 - value;
    write_wave(setup.scratch + "/wave.txt", trace);
    const auto mirrored = measure(setup, setup.scratch + "/wave.txt", setup.scratch + "/symbols.txt", " --mode nrz");
    CHECK(mirrored.status == 0);
    CHECK(check::near(mirrored.figure("eye_height_mv"), 200.0, 1e-3));
    CHECK(check::near(mirrored.figure("eye_width_ui"), 0.7, 1.01 / 64));
    CHECK(mirrored.figure("bit_errors") == 0);

    // eye table with the one threshold
    const std::string path = setup.scratch + "/eye.txt";
    const auto tabled = nrz_run(setup, -0.08, 0.12, 0.3 * kUi, {}, " --eye-table " + path);
    const auto table  = read_eye_table(path);
    CHECK(tabled.status == 0 && table.parsed && table.blocks.size() == 191);
    CHECK(table.header.find("threshold_mv 20, columns") != std::string::npos);
}

// receiver inputs swapped
void nrz_polarity(const Setup& setup) {
    const auto symbols = nrz_prbs7(200);
    write_nrz_symbols(setup.scratch + "/symbols.txt", symbols);
    write_wave(setup.scratch + "/wave.txt", nrz_steps(symbols, -0.1, 0.1, 0.0, 200.0 * kUi));
    const auto run = check::run(setup.tool + " --wave " + setup.scratch + "/wave.txt --symbols " + setup.scratch +
                                    "/symbols.txt --pos 'v(rx_n)' --neg 'v(rx_p)' --supply 'i(vdd)' --vdd 0.7"
                                    " --ui 83.333e-12 --skip 8 --mode nrz",
                                setup.scratch);
    const bool refused = run.status != 0;
    const bool flagged = run.status == 0 && run.figure("bit_errors") > 20 && run.figure("eye_height_mv") < 0.0;
    CHECK(refused || flagged);
}

// Symbol 100 sent at the other level gives one bit wrong, and sits on the
// other group's level, which closes the eye to exactly 0 mV.
void nrz_corrupted(const Setup& setup) {
    const auto symbols = nrz_prbs7(200);
    const auto run     = nrz_run(setup, -0.1, 0.1, 0.3 * kUi, {{100, 3 - symbols[100].level}});
    CHECK(run.status == 0);
    CHECK(run.figure("bit_errors") == 1);
    CHECK(run.figure("bits_checked") == 191);
    CHECK(check::near(run.figure("eye_height_mv"), 0.0, 1e-6));
    CHECK(run.figure("eye_width_ui") == 0.0);
}

// a missing file, a file of the other mode, a garbled NRZ file, bad options
void nrz_inputs(const Setup& setup) {
    const auto symbols = nrz_prbs7(200);
    write_nrz_symbols(setup.scratch + "/symbols.txt", symbols);
    write_wave(setup.scratch + "/wave.txt", nrz_steps(symbols, -0.1, 0.1, 0.0, 200.0 * kUi));
    const std::string wave = setup.scratch + "/wave.txt";
    CHECK(fails(measure(setup, wave, setup.scratch + "/absent.txt", " --mode nrz"), "cannot open"));
    CHECK(fails(measure(setup, wave, setup.scratch + "/symbols.txt"), "Gray"));
    CHECK(fails(measure(setup, wave, setup.cases + "/symbols_nrz_level_1.txt", " --mode nrz"), "is not 0 or 3"));
    CHECK(fails(measure(setup, wave, setup.cases + "/symbols_nrz_bits.txt", " --mode nrz"), "do not both give"));
    CHECK(fails(measure(setup, wave, setup.cases + "/symbols_nrz_no_header.txt", " --mode nrz"), "'# nrz'"));
    CHECK(fails(measure(setup, wave, setup.cases + "/symbols_nrz_ragged.txt", " --mode nrz"), "four integers"));

    // a PAM4 stream read as NRZ
    const auto pam4 = prbs7(200);
    {
        std::ofstream out(setup.scratch + "/pam4.txt");
        lufrel::write_symbols(out, pam4, 7, 127);
    }
    CHECK(fails(measure(setup, wave, setup.scratch + "/pam4.txt", " --mode nrz"), "'# nrz'"));

    for (const std::string extra : {" --mode nrz4", " --mode nrz --pulse-msb a --pulse-lsb b --msel 0 --lsel 0"
                                                    " --codes '32 32 32 32'"}) {
        const auto refused = measure(setup, wave, setup.scratch + "/symbols.txt", extra);
        CHECK(refused.status == 2 && refused.out.empty());
    }
}

// ------------------------------------------------------------------------------
// Inputs that must fail
// ------------------------------------------------------------------------------

void missing_file(const Setup& setup) {
    const auto symbols = prbs7(200);
    write_symbols(setup.scratch + "/symbols.txt", symbols);
    CHECK(fails(measure(setup, setup.scratch + "/absent.txt", setup.scratch + "/symbols.txt"), "cannot open"));
    write_wave(setup.scratch + "/wave.txt", pam4_steps(symbols, kEven, 0.0, 200.0 * kUi));
    CHECK(fails(measure(setup, setup.scratch + "/wave.txt", setup.scratch + "/absent.txt"), "cannot open"));
    CHECK(fails(measure(setup, setup.scratch + "/wave.txt", setup.scratch + "/symbols.txt",
                        " --eye-table " + setup.scratch + "/absent/eye.txt"),
                "cannot write eye table"));
}

void missing_column(const Setup& setup) {
    const auto symbols = prbs7(200);
    write_symbols(setup.scratch + "/symbols.txt", symbols);
    write_wave(setup.scratch + "/wave.txt", pam4_steps(symbols, kEven, 0.0, 200.0 * kUi));
    const auto run = check::run(setup.tool + " --wave " + setup.scratch + "/wave.txt --symbols " + setup.scratch +
                                    "/symbols.txt --pos 'v(rx_p)' --neg 'v(rx_n)' --supply 'i(vvdd)' --vdd 0.7"
                                    " --ui 83.333e-12 --skip 8",
                                setup.scratch);
    CHECK(fails(run, "column i(vvdd)"));
}

void garbled(const Setup& setup) {
    const auto symbols = prbs7(200);
    write_symbols(setup.scratch + "/symbols.txt", symbols);
    write_wave(setup.scratch + "/wave.txt", pam4_steps(symbols, kEven, 0.0, 200.0 * kUi));
    CHECK(fails(measure(setup, setup.cases + "/wave_non_numeric.txt", setup.scratch + "/symbols.txt"),
                "not a finite number"));
    CHECK(fails(measure(setup, setup.cases + "/wave_time_back.txt", setup.scratch + "/symbols.txt"),
                "goes back"));
    CHECK(fails(measure(setup, setup.cases + "/wave_ragged.txt", setup.scratch + "/symbols.txt"), "fields"));
    CHECK(fails(measure(setup, setup.scratch + "/wave.txt", setup.cases + "/symbols_bad_gray.txt"), "Gray"));

    const auto bad_number = measure(setup, setup.scratch + "/wave.txt", setup.scratch + "/symbols.txt",
                                    " --min-symbols 14O");
    CHECK(bad_number.status == 2 && bad_number.out.empty());
}

// 100 UI of waveform for 148
void short_wave(const Setup& setup) {
    const auto symbols = prbs7(200);
    write_symbols(setup.scratch + "/symbols.txt", symbols);
    write_wave(setup.scratch + "/wave.txt", pam4_steps(symbols, kEven, 0.0, 100.0 * kUi));
    CHECK(fails(measure(setup, setup.scratch + "/wave.txt", setup.scratch + "/symbols.txt"),
                "shorter than the compared span"));
}

// 5 UI of latency leaves 136 symbols inside 150 UI
void few_symbols(const Setup& setup) {
    const auto symbols = prbs7(200);
    write_symbols(setup.scratch + "/symbols.txt", symbols);
    write_wave(setup.scratch + "/wave.txt", pam4_steps(symbols, kEven, 5.0 * kUi, 150.0 * kUi));
    CHECK(fails(measure(setup, setup.scratch + "/wave.txt", setup.scratch + "/symbols.txt"), "minimum 140"));
    const auto relaxed = measure(setup, setup.scratch + "/wave.txt", setup.scratch + "/symbols.txt",
                                 " --min-symbols 130");
    CHECK(relaxed.status == 0 && relaxed.figure("symbols_checked") == 136);
}

// no symbol at level 3
void empty_group(const Setup& setup) {
    auto symbols = prbs7(200);
    for (auto& symbol : symbols)
        if (symbol.level == 3)
            symbol = {2, 1, 1};
    write_symbols(setup.scratch + "/symbols.txt", symbols);
    write_wave(setup.scratch + "/wave.txt", pam4_steps(symbols, kEven, 0.0, 200.0 * kUi));
    CHECK(fails(measure(setup, setup.scratch + "/wave.txt", setup.scratch + "/symbols.txt"), "level group 3"));
}

}  // namespace

int main(int argc, char** argv) {
    const std::map<std::string, std::function<void(const Setup&)>> cases = {
        {"ideal", ideal},
        {"delay", delay},
        {"unequal", unequal},
        {"polarity", polarity},
        {"corrupted", corrupted},
        {"energy", energy},
        {"pulse", pulse_response},
        {"missing_file", missing_file},
        {"missing_column", missing_column},
        {"garbled", garbled},
        {"short_wave", short_wave},
        {"few_symbols", few_symbols},
        {"empty_group", empty_group},
        {"nrz_ideal", nrz_ideal},
        {"nrz_polarity", nrz_polarity},
        {"nrz_corrupted", nrz_corrupted},
        {"nrz_inputs", nrz_inputs},
    };
    if (argc != 5 || cases.count(argv[4]) == 0) {
        std::cerr << "usage: test_measure TOOL CASES_DIR SCRATCH_DIR CASE\n";
        return 2;
    }
    const Setup setup{argv[1], argv[2], argv[3]};
    cases.at(argv[4])(setup);
    return check::finish(argv[4]);
}
