// ==============================================================================
// lufrel_driver.cpp
// Block tables, driver figures and pulse files of bench blocks
// ==============================================================================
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
#include <vector>

#include "lufrel/arguments.hpp"
#include "lufrel/driver_measure.hpp"
#include "lufrel/stimulus.hpp"
#include "lufrel/symbols.hpp"
#include "lufrel/waveform.hpp"

namespace {

const char* const kProgram = "lufrel-driver";

// Pulse files are sampled every UI/64 over at least 110 UI.
constexpr int kPulseSamplesPerUi = 64;
constexpr int kPulseUi           = 112;

// Largest far-end disagreement of the linear channel run with the transistor
// run, as a share of the far-end peak, that still counts as the same network.
constexpr double kOverlapLimit = 0.05;

void print(const std::string& name, double value, const char* format = "%.6g") {
    char text[64];
    std::snprintf(text, sizeof text, format, value);
    std::cout << name << " = " << text << '\n';
}

std::string number(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

void write_file(const std::string& path, const std::string& content) {
    std::ofstream out(path);
    out << content;
    out.close();
    if (!out)
        throw std::runtime_error("cannot write " + path);
}

// name = value lines of a file, as the link model writes them
std::map<std::string, double> read_values(const std::string& path) {
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot open " + path);
    std::map<std::string, double> values;
    std::string line;
    while (std::getline(in, line)) {
        const auto equals = line.find(" = ");
        if (equals == std::string::npos)
            continue;
        const std::string name = line.substr(0, equals), text = line.substr(equals + 3);
        char* end          = nullptr;
        const double value = std::strtod(text.c_str(), &end);
        if (end == text.c_str() || !std::isfinite(value))
            continue;
        values[name] = value;
    }
    return values;
}

// ------------------------------------------------------------------------------
// stimulus: isolated MSB and LSB symbols on a zero background
// ------------------------------------------------------------------------------

int stimulus(int argc, char** argv) {
    lufrel::Arguments arguments;
    arguments.option("symbols", "symbols to send, a multiple of 8");
    arguments.option("msb-symbol", "index of the isolated MSB symbol (level 2)");
    arguments.option("lsb-symbol", "index of the isolated LSB symbol (level 1)");
    arguments.option("period", "clk_half period (s)");
    arguments.option("first-launch", "launch of clk_half cycle 0 (s)");
    arguments.option("edge", "PWL rise and fall time (s)", "20e-12");
    arguments.option("vdd", "high level (V)");
    arguments.option("out-deck", "ngspice include file to write");
    arguments.parse(argc, argv);

    const long count = arguments.integer("symbols");
    const long msb = arguments.integer("msb-symbol"), lsb = arguments.integer("lsb-symbol");
    if (count <= 0 || count % lufrel::kSymbolsPerCycle != 0)
        throw lufrel::UsageError("--symbols must be a positive multiple of 8");
    if (msb < 0 || lsb < 0 || msb >= count || lsb >= count || msb == lsb)
        throw lufrel::UsageError("--msb-symbol and --lsb-symbol must be two different symbols of the stream");

    lufrel::StimulusTiming timing;
    timing.period       = arguments.number("period");
    timing.first_launch = arguments.number("first-launch");
    timing.edge         = arguments.number("edge");
    timing.vdd          = arguments.number("vdd");

    // Gray pairs 11 and 01 are levels 2 and 1
    std::vector<lufrel::Symbol> symbols(std::size_t(count), lufrel::Symbol{0, 0, 0});
    symbols[std::size_t(msb)] = lufrel::Symbol{2, 1, 1};
    symbols[std::size_t(lsb)] = lufrel::Symbol{1, 0, 1};
    std::ostringstream deck;
    lufrel::write_stimulus(deck, symbols, timing);
    write_file(arguments.text("out-deck"), deck.str());

    // Symbol k of the stream leaves the serializer k UI after symbol 0, so its
    // pulse is timed from its cycle's launch plus its place in the cycle.
    const double ui   = timing.period / lufrel::kSymbolsPerCycle;
    const auto origin = [&](long symbol) {
        return lufrel::launch_time(timing, std::size_t(symbol / lufrel::kSymbolsPerCycle)) +
               double(symbol % lufrel::kSymbolsPerCycle) * ui;
    };
    print("msb_origin_s", origin(msb), "%.9g");
    print("lsb_origin_s", origin(lsb), "%.9g");
    return 0;
}

// ------------------------------------------------------------------------------
// tables: first-pass conductance tables into blocks.txt
// ------------------------------------------------------------------------------

int tables(int argc, char** argv) {
    lufrel::Arguments arguments;
    arguments.option("log", "ngspice log with @@g code and network currents");
    arguments.option("networks", "names of the current columns, comma separated");
    arguments.option("volts", "voltage across each network (V)");
    arguments.option("corner", "corner name");
    arguments.option("vdd", "supply (V)");
    arguments.option("temp", "temperature (C)");
    arguments.option("ref-ohm", "bench reference resistance (Ohm)");
    arguments.option("load-ohm", "differential load of the level and trim runs (Ohm)");
    arguments.option("out", "blocks table to write");
    arguments.parse(argc, argv);

    std::vector<std::string> names;
    std::stringstream list(arguments.text("networks"));
    for (std::string name; std::getline(list, name, ',');)
        names.push_back(name);
    if (names.empty())
        throw lufrel::UsageError("--networks names no column");

    const auto rows  = lufrel::tagged_rows(arguments.text("log"), "@@g", names.size() + 1);
    const double vdd = arguments.number("vdd");
    std::ostringstream out;
    out << "corner = " << arguments.text("corner") << '\n';
    out << "vdd = " << number(vdd) << '\n';
    out << "temp = " << number(arguments.number("temp")) << '\n';
    out << "ref_ohm = " << number(arguments.number("ref-ohm")) << '\n';
    out << "load_ohm = " << number(arguments.number("load-ohm")) << '\n';
    for (std::size_t column = 0; column < names.size(); ++column) {
        const auto table = lufrel::conductance_table(rows, column + 1, arguments.number("volts"));
        for (int code = 0; code < lufrel::kCodes; ++code)
            out << names[column] << ' ' << code << ' ' << number(table[std::size_t(code)]) << '\n';
        print(names[column] + "_0_s", table.front());
        print(names[column] + "_32_s", table[32]);
        print(names[column] + "_63_s", table.back());
    }
    write_file(arguments.text("out"), out.str());
    return 0;
}

// ------------------------------------------------------------------------------
// codes: the codes that null each target on the tables
// ------------------------------------------------------------------------------

lufrel::GroupTables read_tables(const std::string& path, double& vdd, double& reference, double& load) {
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot open " + path);
    std::map<std::string, std::vector<std::vector<double>>> rows;
    std::map<std::string, double> values;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string name, second, third;
        if (!(words >> name >> second))
            continue;
        if (second == "=") {
            words >> third;
            char* end = nullptr;
            const double value = std::strtod(third.c_str(), &end);
            if (end != third.c_str() && *end == '\0')
                values[name] = value;
            continue;
        }
        double code = 0.0, siemens = 0.0;
        char* end = nullptr;
        code      = std::strtod(second.c_str(), &end);
        if (*end != '\0' || !(words >> third))
            throw std::runtime_error(path + ": unreadable row '" + line + "'");
        siemens = std::strtod(third.c_str(), &end);
        if (*end != '\0')
            throw std::runtime_error(path + ": unreadable row '" + line + "'");
        rows[name].push_back({code, siemens});
    }
    for (const char* name : {"vdd", "ref_ohm", "load_ohm"})
        if (values.count(name) == 0)
            throw std::runtime_error(path + " gives no " + std::string(name));
    vdd       = values["vdd"];
    reference = values["ref_ohm"];
    load      = values["load_ohm"];

    const auto table = [&](const std::string& name, bool required) {
        if (rows.count(name) == 0) {
            if (required)
                throw std::runtime_error(path + " holds no " + name + " table");
            return std::vector<double>{};
        }
        return lufrel::conductance_table(rows[name], 1, 1.0);
    };
    lufrel::GroupTables tables;
    tables.mpu        = table("g_mpu", true);
    tables.mpd        = table("g_mpd", true);
    tables.lpu        = table("g_lpu", true);
    tables.lpd        = table("g_lpd", true);
    tables.replica_pu = table("g_rep_pu", false);
    tables.replica_pd = table("g_rep_pd", false);
    if (tables.replica_pu.empty() != tables.replica_pd.empty())
        throw std::runtime_error(path + " holds one replica table without the other");
    return tables;
}

int codes(int argc, char** argv) {
    lufrel::Arguments arguments;
    arguments.option("blocks", "blocks table");
    arguments.option("out", "codes file to write");
    arguments.parse(argc, argv);

    double vdd = 0.0, reference = 0.0, load = 0.0;
    const auto tables = read_tables(arguments.text("blocks"), vdd, reference, load);
    const auto found  = lufrel::codes_from_tables(tables, reference, vdd, load);
    std::ostringstream out;
    out << "code_mpu = " << found.mpu << "\ncode_mpd = " << found.mpd << "\ncode_lpu = " << found.lpu
        << "\ncode_lpd = " << found.lpd << '\n';
    write_file(arguments.text("out"), out.str());
    print("table_replica", tables.replica_pu.empty() ? 0 : 1);
    print("table_trim_diff_v", lufrel::trim_state_difference(tables, found, vdd, load));
    return 0;
}

// Codes from a codes or calibration file, each in 0 to 63.
lufrel::Codes read_codes(const std::string& path) {
    const auto values = read_values(path);
    lufrel::Codes codes;
    const auto take = [&](const char* name) {
        const auto found = values.find(name);
        if (found == values.end())
            throw std::runtime_error(path + " gives no " + std::string(name));
        const double code = found->second;
        if (code != std::floor(code) || code < 0 || code >= lufrel::kCodes)
            throw std::runtime_error(path + ": " + std::string(name) + " lies outside 0 to 63");
        return int(code);
    };
    codes.mpu = take("code_mpu");
    codes.mpd = take("code_mpd");
    codes.lpu = take("code_lpu");
    codes.lpd = take("code_lpd");
    return codes;
}

int show_codes(int argc, char** argv) {
    lufrel::Arguments arguments;
    arguments.option("codes", "codes or calibration file");
    arguments.parse(argc, argv);
    const auto found = read_codes(arguments.text("codes"));
    std::cout << found.mpu << ' ' << found.mpd << ' ' << found.lpu << ' ' << found.lpd << '\n';
    return 0;
}

// A held calibration file must be whole: every line a name and a number, and
// a sequence that finished without error, so a truncated or failed file never
// passes for codes.
int held_codes(int argc, char** argv) {
    lufrel::Arguments arguments;
    arguments.option("calibration", "calibration file of an earlier run, as the link model writes it");
    arguments.option("out", "codes file to write");
    arguments.parse(argc, argv);

    const std::string path = arguments.text("calibration");
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot open " + path);
    std::map<std::string, double> values;
    std::string line;
    for (int row = 1; std::getline(in, line); ++row) {
        if (line.empty())
            continue;
        std::istringstream fields(line);
        std::string name, equals, extra;
        double value = 0.0;
        if (!(fields >> name >> equals >> value) || equals != "=" || (fields >> extra) || !std::isfinite(value))
            throw std::runtime_error(path + " line " + std::to_string(row) + " is not 'name = number'");
        values[name] = value;
    }
    for (const char* name : {"cal_done", "cal_error"})
        if (values.count(name) == 0)
            throw std::runtime_error(path + " gives no " + std::string(name));
    if (values["cal_done"] != 1.0 || values["cal_error"] != 0.0)
        throw std::runtime_error(path + " holds a sequence that did not finish without error");

    const auto held = read_codes(path);
    std::ostringstream out;
    out << "code_mpu = " << held.mpu << "\ncode_mpd = " << held.mpd << "\ncode_lpu = " << held.lpu
        << "\ncode_lpd = " << held.lpd << '\n';
    write_file(arguments.text("out"), out.str());
    return 0;
}

// ------------------------------------------------------------------------------
// driver: swing, level ratio, impedance and return loss
// ------------------------------------------------------------------------------

// The impedance of each side is read at the first sweep point, which must lie
// low enough that the pads and the load choke do not touch it.
constexpr double kImpedanceHz = 1.5e6;

// Largest capacitance of either side over the band, from each driver's own
// impedance at its node.
double node_capacitance(const std::string& path, double low, double high) {
    const auto sweep      = lufrel::read_wrdata(path);
    const auto& frequency = sweep.time();
    const auto &zp_re = sweep.column("zp_re"), &zp_im = sweep.column("zp_im");
    const auto &zn_re = sweep.column("zn_re"), &zn_im = sweep.column("zn_im");
    double largest = -INFINITY;
    for (std::size_t k = 0; k < frequency.size(); ++k) {
        if (frequency[k] < low * (1.0 - 1e-6) || frequency[k] > high * (1.0 + 1e-6))
            continue;
        for (const auto& side : {std::complex<double>(zp_re[k], zp_im[k]), std::complex<double>(zn_re[k], zn_im[k])})
            largest = std::max(largest, lufrel::shunt_capacitance(side, frequency[k]));
    }
    if (!std::isfinite(largest))
        throw std::runtime_error(path + " holds no point in the band");
    return largest;
}

int driver(int argc, char** argv) {
    lufrel::Arguments arguments;
    arguments.option("log", "ngspice log with @@plain level, pad P, pad N and centre tap at levels 0 and 1 "
                            "or 0 to 3, and @@trim pad P and pad N in the ratio-trim state");
    arguments.option("ac", "path prefix of the AC sweeps (PREFIX0.txt and on, one a level)");
    arguments.option("reference-ohm", "differential reference of the return loss (Ohm)", "100");
    arguments.option("low", "lowest frequency of the return-loss band (Hz)", "1e8");
    arguments.option("high", "highest frequency of the return-loss band (Hz)", "6e9");
    arguments.option("pad-ff", "bench pad capacitance at each pad, taken out of the driver's (fF)", "200");
    arguments.option("node-ac", "path prefix of each driver's own impedance at its node, behind the pad inductor "
                                "(PREFIX0.txt and on, one a level); the driver's capacitance is read there, "
                                "with no pad taken out", "");
    arguments.option("blocks", "blocks table to extend with the levels", "");
    arguments.parse(argc, argv);

    std::map<int, std::vector<double>> plain;
    for (const auto& row : lufrel::tagged_rows(arguments.text("log"), "@@plain", 4)) {
        const int level = int(row[0]);
        if (row[0] != level || level < 0 || level > 3 || plain.count(level))
            throw std::runtime_error("levels must lie in 0 to 3, each once");
        plain[level] = row;
    }
    const int measured = int(plain.size());
    if (!(measured == 2 || measured == 4) || plain.count(0) == 0 || plain.count(1) == 0)
        throw std::runtime_error("levels 0 and 1, or 0 to 3, are needed");

    // Side N at level k is side P at level 3 - k, so levels 2 and 3 mirror 1
    // and 0 unless they are measured, as sides with mismatch need.
    std::array<double, 4> difference{};
    std::vector<double> impedance;
    const bool behind_inductor = !arguments.text("node-ac").empty();
    double worst_loss = INFINITY, largest_cap = -INFINITY;
    std::ostringstream extra;
    for (int level = 0; level < measured; ++level) {
        difference[level] = plain[level][1] - plain[level][2];
        if (measured == 2)
            difference[3 - level] = -difference[level];
        const auto sweep      = lufrel::read_wrdata(arguments.text("ac") + std::to_string(level) + ".txt");
        const auto& frequency = sweep.time();
        const auto &zp_re = sweep.column("zp_re"), &zp_im = sweep.column("zp_im");
        const auto &zn_re = sweep.column("zn_re"), &zn_im = sweep.column("zn_im");
        if (frequency.front() > kImpedanceHz)
            throw std::runtime_error("the AC sweep starts above " + number(kImpedanceHz) + " Hz");
        if (!(zp_re.front() > 0.0) || !(zn_re.front() > 0.0))
            throw std::runtime_error("a side shows no positive resistance at level " + std::to_string(level));
        std::vector<std::complex<double>> z;
        for (std::size_t k = 0; k < frequency.size(); ++k) {
            z.emplace_back(zp_re[k] + zn_re[k], zp_im[k] + zn_im[k]);
            if (frequency[k] < arguments.number("low") * (1.0 - 1e-6) ||
                frequency[k] > arguments.number("high") * (1.0 + 1e-6))
                continue;
            if (!behind_inductor)
                for (const auto& side : {std::complex<double>(zp_re[k], zp_im[k]), std::complex<double>(zn_re[k], zn_im[k])})
                    largest_cap = std::max(largest_cap, lufrel::shunt_capacitance(side, frequency[k]) -
                                                            arguments.number("pad-ff") * 1e-15);
        }
        if (behind_inductor)
            largest_cap = std::max(largest_cap, node_capacitance(arguments.text("node-ac") + std::to_string(level) + ".txt",
                                                                 arguments.number("low"), arguments.number("high")));
        const double loss = lufrel::worst_return_loss_db(frequency, z, arguments.number("reference-ohm"),
                                                         arguments.number("low"), arguments.number("high"));
        worst_loss = std::min(worst_loss, loss);
        impedance.push_back(zp_re.front());
        impedance.push_back(zn_re.front());

        const std::string name = "level" + std::to_string(level);
        print("zout_p_" + name + "_ohm", zp_re.front(), "%.3f");
        print("zout_n_" + name + "_ohm", zn_re.front(), "%.3f");
        print("return_loss_" + name + "_db", loss, "%.2f");
    }
    for (int level = 0; level < 4; ++level) {
        print("level" + std::to_string(level) + "_v", difference[level], "%.5f");
        extra << "level_v " << level << ' ' << number(difference[level]) << '\n';
    }
    print("swing_vppd", difference[3] - difference[0], "%.4f");
    print("level_ratio", lufrel::level_ratio(difference), "%.4f");
    print("zout_min_ohm", *std::min_element(impedance.begin(), impedance.end()), "%.3f");
    print("zout_max_ohm", *std::max_element(impedance.begin(), impedance.end()), "%.3f");
    print("return_loss_db", worst_loss, "%.2f");
    print("pad_cap_ff", largest_cap * 1e15, "%.1f");

    // ratio-trim state, pad P less pad N
    const auto trim = lufrel::tagged_rows(arguments.text("log"), "@@trim", 2);
    if (trim.size() != 1)
        throw std::runtime_error("one ratio-trim state is needed");
    const double trim_difference = trim[0][0] - trim[0][1];
    print("trim_diff_v", trim_difference, "%.6g");
    extra << "trim_diff_v = " << number(trim_difference) << '\n';

    if (!arguments.text("blocks").empty()) {
        std::ofstream out(arguments.text("blocks"), std::ios::app);
        out << extra.str();
        if (!out)
            throw std::runtime_error("cannot extend " + arguments.text("blocks"));
    }
    return 0;
}

// ------------------------------------------------------------------------------
// thevenin: each group's open-circuit source from the transistor run
// ------------------------------------------------------------------------------

struct Split {
    double baseline_p = 0.0, baseline_n = 0.0, start = 0.0, split = 0.0;
};

// The run starts with the serializer flushing its power-up state, so the MSB
// symbol is the first deviation of the differential source from its final
// value after at least kQuietUi of quiet. The LSB symbol follows spacing
// later, and the split lies half a UI before its own first deviation.
constexpr double kQuietUi     = 4.0;
constexpr double kDeviation   = 0.05;

Split split_groups(const std::vector<double>& time, const std::vector<double>& open_p,
                   const std::vector<double>& open_n, double spacing, double ui) {
    std::vector<double> difference(time.size());
    for (std::size_t k = 0; k < time.size(); ++k)
        difference[k] = open_p[k] - open_n[k];
    const double final_value = lufrel::mean_over(time, difference, time.back() - ui, time.back());
    double largest = 0.0;
    for (double value : difference)
        largest = std::max(largest, std::fabs(value - final_value));
    if (largest == 0.0)
        throw std::runtime_error("the driver source never leaves its background");

    double quiet_since = INFINITY;
    std::size_t first  = time.size();
    for (std::size_t k = 0; k < time.size(); ++k) {
        const bool quiet = std::fabs(difference[k] - final_value) < kDeviation * largest;
        if (quiet && !std::isfinite(quiet_since))
            quiet_since = time[k];
        if (!quiet) {
            if (std::isfinite(quiet_since) && time[k] - quiet_since >= kQuietUi * ui) {
                first = k;
                break;
            }
            quiet_since = INFINITY;
        }
    }
    if (first == time.size())
        throw std::runtime_error("no symbol follows a quiet background in the transistor run");
    Split split;
    split.start = time[first];
    split.split = split.start + spacing - 0.5 * ui;
    if (split.split + 4.0 * ui > time.back())
        throw std::runtime_error("the transistor run ends before the LSB symbol has passed");
    split.baseline_p = lufrel::mean_over(time, open_p, split.start - 2.0 * ui, split.start - ui);
    split.baseline_n = lufrel::mean_over(time, open_n, split.start - 2.0 * ui, split.start - ui);
    return split;
}

std::string pwl_source(const std::string& name, const std::string& node, const std::vector<double>& time,
                       const std::vector<double>& value) {
    std::ostringstream out;
    out << name << ' ' << node << " 0 PWL(";
    for (std::size_t k = 0; k < time.size(); ++k) {
        if (k > 0 && value[k] == value[k - 1] && k + 1 < time.size() && value[k + 1] == value[k])
            continue;
        out << (k % 4 == 0 ? "\n+ " : " ") << number(time[k]) << ' ' << number(value[k]);
    }
    out << ")\n";
    return out.str();
}

int thevenin(int argc, char** argv) {
    lufrel::Arguments arguments;
    arguments.option("wave", "transistor run: pads and currents out of each driver side");
    arguments.option("ohm-p", "source resistance of side P (Ohm)");
    arguments.option("ohm-n", "source resistance of side N (Ohm)");
    arguments.option("spacing", "time from the MSB symbol to the LSB symbol at the pads (s)");
    arguments.option("ui", "unit interval (s)");
    arguments.option("out", "include file of the source PWLs");
    arguments.parse(argc, argv);

    const auto wave   = lufrel::read_wrdata(arguments.text("wave"));
    const auto& time  = wave.time();
    const auto open_p = lufrel::thevenin(wave.column("v(padp)"), wave.column("i(vout_p)"), arguments.number("ohm-p"));
    const auto open_n = lufrel::thevenin(wave.column("v(padn)"), wave.column("i(vout_n)"), arguments.number("ohm-n"));
    const double ui   = arguments.number("ui");
    const auto split  = split_groups(time, open_p, open_n, arguments.number("spacing"), ui);

    // Each group's source holds its symbol for the same span, from half a UI
    // before its first deviation to half a UI before the run ends. Past it the
    // driver sits at level 0, and what is left of the source is the error of
    // the level-0 impedance against the pad's reflections (a few mV). Held
    // to the end of the linear run, that error would end a pulse on a step,
    // which the model adds up over every symbol.
    const double span_length = time.back() - 0.5 * ui - split.split;
    const double msb_end     = split.start - 0.5 * ui + span_length;
    const double lsb_end     = split.split + span_length;
    std::ostringstream out;
    out << "* driver sources from the transistor run, split at " << number(split.split) << " s\n";
    const std::vector<std::pair<std::string, std::pair<double, double>>> copies = {
        {"full", {-INFINITY, INFINITY}}, {"msb", {split.start - ui, msb_end}}, {"lsb", {split.split, lsb_end}}};
    for (const auto& [copy, span] : copies) {
        out << pwl_source("Vth_" + copy + "_p", "th_" + copy + "_p", time,
                          lufrel::window(time, open_p, split.baseline_p, span.first, span.second));
        out << pwl_source("Vth_" + copy + "_n", "th_" + copy + "_n", time,
                          lufrel::window(time, open_n, split.baseline_n, span.first, span.second));
    }
    write_file(arguments.text("out"), out.str());
    print("source_start_s", split.start, "%.9g");
    print("source_split_s", split.split, "%.9g");
    print("source_msb_end_s", msb_end, "%.9g");
    print("source_lsb_end_s", lsb_end, "%.9g");
    print("run_end_s", time.back(), "%.9g");
    return 0;
}

// ------------------------------------------------------------------------------
// pulses: taps, overlap check and pulse files
// ------------------------------------------------------------------------------

struct Record {
    std::vector<double> time, value;
};

Record difference(const lufrel::Waveform& wave, const std::string& pos, const std::string& neg, double step,
                  double from, double to) {
    Record record;
    const std::size_t count = std::size_t(std::floor((to - from) / step)) + 1;
    const auto p = lufrel::resample(wave.time(), wave.column(pos), from, step, count);
    const auto n = lufrel::resample(wave.time(), wave.column(neg), from, step, count);
    for (std::size_t k = 0; k < count; ++k) {
        record.time.push_back(from + double(k) * step);
        record.value.push_back(p[k] - n[k]);
    }
    return record;
}

void write_pulse(const std::string& path, const std::string& title, const Record& record) {
    std::ostringstream out;
    out << "# " << title << '\n';
    const double base = record.value.front();
    for (std::size_t k = 0; k < record.time.size(); ++k)
        out << number(record.time[k] - record.time.front()) << ' ' << number(record.value[k] - base) << '\n';
    write_file(path, out.str());
}

int pulses(int argc, char** argv) {
    lufrel::Arguments arguments;
    arguments.option("transistor", "transistor run: pads, currents and far end");
    arguments.option("linear", "linear channel run of the three source copies");
    arguments.option("msb-origin", "time 0 of the MSB symbol (s)");
    arguments.option("lsb-origin", "time 0 of the LSB symbol (s)");
    arguments.option("spacing", "time from the MSB symbol to the LSB symbol at the pads (s)");
    arguments.option("source-start", "first deviation of the driver source (s)");
    arguments.option("ui", "unit interval (s)");
    arguments.option("codes", "codes file");
    arguments.option("out-dir", "folder of the pulse files");
    arguments.parse(argc, argv);

    const auto transistor = lufrel::read_wrdata(arguments.text("transistor"));
    const auto linear     = lufrel::read_wrdata(arguments.text("linear"));
    const double ui = arguments.number("ui"), step = ui / kPulseSamplesPerUi;
    const double msb_launch = arguments.number("msb-origin"), lsb_launch = arguments.number("lsb-origin");
    const double start = arguments.number("source-start");
    const double end   = std::min(transistor.time().back(), linear.time().back());
    const auto found   = read_codes(arguments.text("codes"));

    // Overlap of the linear run with the transistor run, against each end's
    // MSB peak in the linear run.
    const double from = transistor.time().front();
    const auto near_t = difference(transistor, "v(padp)", "v(padn)", step, from, end);
    const auto near_l = difference(linear, "v(near_full_p)", "v(near_full_n)", step, from, end);
    const auto far_t  = difference(transistor, "v(rx_p)", "v(rx_n)", step, from, end);
    const auto far_l  = difference(linear, "v(far_full_p)", "v(far_full_n)", step, from, end);
    const auto near_msb = difference(linear, "v(near_msb_p)", "v(near_msb_n)", step, from, end);
    const auto far_msb  = difference(linear, "v(far_msb_p)", "v(far_msb_n)", step, from, end);
    const auto near_lsb = difference(linear, "v(near_lsb_p)", "v(near_lsb_n)", step, from, end);
    const auto peak = [&](const Record& record) {
        const double base = record.value.front();
        const double when = lufrel::peak_time(record.time, record.value, base, from, end);
        return std::fabs(record.value[std::size_t((when - from) / step + 0.5)] - base);
    };
    const double near_error = lufrel::largest_difference(near_t.time, near_t.value, near_l.value, from, end) / peak(near_msb);
    const double far_error  = lufrel::largest_difference(far_t.time, far_t.value, far_l.value, from, end) / peak(far_msb);
    print("near_overlap_error", near_error, "%.4f");
    print("far_overlap_error", far_error, "%.4f");
    print("overlap_span_ui", (end - from) / ui, "%.1f");
    if (!(far_error <= kOverlapLimit) || !(near_error <= kOverlapLimit))
        throw std::runtime_error("the linear channel run does not reproduce the transistor run");

    // Each group's taps come from the transistor pads, less the linear run's
    // response to everything else in the source (the serializer's power-up
    // flush and the other symbol).
    Record msb_only = near_t, lsb_only = near_t;
    for (std::size_t k = 0; k < near_t.value.size(); ++k) {
        msb_only.value[k] -= near_l.value[k] - near_msb.value[k];
        lsb_only.value[k] -= near_l.value[k] - near_lsb.value[k];
    }
    const double spacing = arguments.number("spacing");
    const lufrel::Taps target{-0.15, 0.70, -0.15};
    const auto cut = [&](const Record& record, double a, double b) {
        Record part;
        for (std::size_t k = 0; k < record.time.size(); ++k)
            if (record.time[k] >= a && record.time[k] <= b) {
                part.time.push_back(record.time[k]);
                part.value.push_back(record.value[k]);
            }
        return part;
    };
    const auto msb_part = cut(msb_only, start - 2.0 * ui, start + spacing - 1.0 * ui);
    const auto lsb_part = cut(lsb_only, start + spacing - 2.0 * ui, end);
    const auto msb_taps = lufrel::pulse_taps(msb_part.time, msb_part.value, start - 1.0 * ui, ui);
    const auto lsb_taps = lufrel::pulse_taps(lsb_part.time, lsb_part.value, start + spacing - 1.0 * ui, ui);
    print("tap_msb_pre", msb_taps.pre, "%.4f");
    print("tap_msb_main", msb_taps.main, "%.4f");
    print("tap_msb_post", msb_taps.post, "%.4f");
    print("tap_lsb_pre", lsb_taps.pre, "%.4f");
    print("tap_lsb_main", lsb_taps.main, "%.4f");
    print("tap_lsb_post", lsb_taps.post, "%.4f");
    print("tap_error", std::max(lufrel::tap_error(msb_taps, target), lufrel::tap_error(lsb_taps, target)), "%.4f");

    // pulse files from each launch
    const std::string codes_text = "codes " + std::to_string(found.mpu) + " " + std::to_string(found.mpd) + " " +
                                   std::to_string(found.lpu) + " " + std::to_string(found.lpd);
    const double length = kPulseUi * ui;
    for (const auto& [group, launch] : {std::pair<std::string, double>{"msb", msb_launch}, {"lsb", lsb_launch}}) {
        if (launch + length > linear.time().back())
            throw std::runtime_error("the linear run ends before " + std::to_string(kPulseUi) + " UI of the " +
                                     group + " pulse");
        for (const std::string end_name : {"near", "far"}) {
            const auto record = difference(linear, "v(" + end_name + "_" + group + "_p)",
                                           "v(" + end_name + "_" + group + "_n)", step, launch, launch + length);
            write_pulse(arguments.text("out-dir") + "/pulse_" + group + "_" + end_name + ".txt",
                        "group " + group + " setting [-3 14 -3] end " + end_name + " " + codes_text +
                            " (mpu mpd lpu lpd), response to one symbol at this setting, level 0 background "
                            "removed, transistor driver source into the linear channel, time 0 at the "
                            "symbol's launch (its cycle's launch plus its place in the cycle in UI)",
                        record);
        }
    }
    print("pulse_length_ui", double(kPulseUi), "%.0f");
    return 0;
}

// ------------------------------------------------------------------------------
// cpu: sum of the CPU seconds of each step
// ------------------------------------------------------------------------------

int cpu(int argc, char** argv) {
    lufrel::Arguments arguments;
    arguments.option("files", "files each holding one CPU time in seconds, space separated");
    arguments.parse(argc, argv);
    std::istringstream paths(arguments.text("files"));
    double total = 0.0;
    int count    = 0;
    for (std::string path; paths >> path; ++count) {
        std::ifstream in(path);
        double seconds = NAN;
        if (!(in >> seconds) || !(seconds >= 0.0))
            throw std::runtime_error("no CPU time in " + path);
        total += seconds;
    }
    if (count == 0)
        throw lufrel::UsageError("--files names no file");
    print("cpu_s", total, "%.1f");
    return 0;
}

// ------------------------------------------------------------------------------
// drift: driver figures of one run against another
// ------------------------------------------------------------------------------

int drift(int argc, char** argv) {
    lufrel::Arguments arguments;
    arguments.option("before", "figures of the run the codes were found in");
    arguments.option("after", "figures of the run at the same codes and another temperature");
    arguments.parse(argc, argv);

    const auto before = read_values(arguments.text("before"));
    const auto after  = read_values(arguments.text("after"));
    const auto change = [&](const std::string& name) {
        if (before.count(name) == 0 || after.count(name) == 0)
            throw std::runtime_error("both runs must print " + name);
        return after.at(name) - before.at(name);
    };
    print("zout_min_drift_ohm", change("zout_min_ohm"), "%.3f");
    print("zout_max_drift_ohm", change("zout_max_ohm"), "%.3f");
    print("level_ratio_drift", change("level_ratio"), "%.4f");
    print("swing_drift_vppd", change("swing_vppd"), "%.4f");
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    const std::map<std::string, std::function<int(int, char**)>> commands = {
        {"stimulus", stimulus}, {"tables", tables},     {"codes", codes},   {"show-codes", show_codes},
        {"held-codes", held_codes}, {"driver", driver}, {"thevenin", thevenin}, {"pulses", pulses},
        {"drift", drift},       {"cpu", cpu}};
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
