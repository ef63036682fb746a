// ==============================================================================
// ibis.cpp
// IBIS file reader and writer of the transmitter view
// ==============================================================================

#include "lufrel/ibis.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace lufrel::ibis {

namespace {

// ------------------------------------------------------------------------------
// Text helpers
// ------------------------------------------------------------------------------

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::string trim(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

std::vector<std::string> split(const std::string& text) {
    std::istringstream stream(text);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

// Number with an optional scale letter, then unit letters that are ignored
bool parse_number(const std::string& text, double& value) {
    static const std::regex form(R"(([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)([a-zA-Z]*))");
    std::smatch match;
    if (!std::regex_match(text, match, form))
        return false;
    value = std::stod(match[1].str());
    const std::string suffix = match[4].str();
    if (suffix.empty())
        return std::isfinite(value);
    switch (suffix[0]) {
        case 'T': value *= 1e12;  break;
        case 'G': value *= 1e9;   break;
        case 'M': value *= 1e6;   break;
        case 'k': value *= 1e3;   break;
        case 'm': value *= 1e-3;  break;
        case 'u': value *= 1e-6;  break;
        case 'n': value *= 1e-9;  break;
        case 'p': value *= 1e-12; break;
        case 'f': value *= 1e-15; break;
        default:  break;
    }
    return std::isfinite(value);
}

std::string format(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.7g", value);
    return text;
}

// ------------------------------------------------------------------------------
// Reader state
// ------------------------------------------------------------------------------

struct Line {
    int         number;
    std::string text;
};

class Reader {
public:
    Reader(const std::string& path, const std::string& model_name) : path_(path), wanted_(model_name) {}

    Model read();

private:
    [[noreturn]] void fail(int line, const std::string& message) const {
        std::ostringstream text;
        text << path_;
        if (line > 0)
            text << ':' << line;
        text << ": " << message;
        throw std::runtime_error(text.str());
    }

    double number(const Line& line, const std::string& word) const {
        double value = 0;
        if (!parse_number(word, value))
            fail(line.number, "garbled number '" + word + "'");
        return value;
    }

    // typ, then min and max, each of which may be NA
    std::array<double, 3> columns(const Line& line, const std::vector<std::string>& words, std::size_t first) const {
        if (words.size() < first + 1)
            fail(line.number, "missing typical value");
        if (words.size() != first + 1 && words.size() != first + 3)
            fail(line.number, "expected typ, min and max columns");
        std::array<double, 3> values;
        values[typ] = number(line, words[first]);
        values[min] = values[typ];
        values[max] = values[typ];
        for (std::size_t k = 1; k < 3 && first + k < words.size(); ++k)
            if (lower(words[first + k]) != "na")
                values[k] = number(line, words[first + k]);
        return values;
    }

    void table_row(const Line& line, std::array<Curve, 3>& table) const {
        const auto words = split(line.text);
        if (words.size() != 4)
            fail(line.number, "table row needs four columns");
        const double x = number(line, words[0]);
        const auto values = columns(line, words, 1);
        if (!table[typ].x.empty() && !(x > table[typ].x.back()))
            fail(line.number, "abscissa does not increase");
        for (int c = 0; c < 3; ++c) {
            table[c].x.push_back(x);
            table[c].y.push_back(values[c]);
        }
    }

    void close_table(const Line& start, const std::array<Curve, 3>& table, const std::string& name) const {
        if (table[typ].x.size() < 2)
            fail(start.number, name + " has fewer than two rows");
    }

    std::string path_;
    std::string wanted_;
};

// ------------------------------------------------------------------------------
// Reader
// ------------------------------------------------------------------------------

Model Reader::read() {
    std::ifstream file(path_);
    if (!file)
        fail(0, "cannot open file");

    std::vector<Line> lines;
    std::string text;
    for (int number = 1; std::getline(file, text); ++number) {
        const auto bar = text.find('|');
        if (bar != std::string::npos)
            text.erase(bar);
        if (!trim(text).empty())
            lines.push_back({number, text});
    }
    if (lines.empty())
        fail(0, "empty file");

    Model model;
    for (auto& corner : model.corners) {
        corner.vdd = NAN;
        corner.temperature = NAN;
        corner.c_comp = NAN;
    }

    bool in_model = false, model_done = false, found_model = false, found_component = false, ended = false;
    bool have_pullup = false, have_pulldown = false, have_ramp = false, have_range = false;
    std::string section;
    Line section_line{0, ""};
    std::array<Curve, 3> table;
    std::array<Waveform, 3> wave;
    bool wave_rising = false;
    static const std::regex codes_form(
        R"(Column (typ|min|max): corner (\w+), codes (\d+) (\d+) (\d+) (\d+).*)");

    auto finish_section = [&]() {
        if (!in_model) {
            section.clear();
            return;
        }
        if (section == "pullup" || section == "pulldown" || section == "gnd_clamp" || section == "power_clamp") {
            close_table(section_line, table, "[" + section + "]");
            for (int c = 0; c < 3; ++c) {
                Curve& target = section == "pullup"      ? model.corners[c].pullup
                              : section == "pulldown"    ? model.corners[c].pulldown
                              : section == "gnd_clamp"   ? model.corners[c].gnd_clamp
                                                         : model.corners[c].power_clamp;
                target = table[c];
            }
        } else if (section == "rising_waveform" || section == "falling_waveform") {
            close_table(section_line, table, "[" + section + "]");
            if (!(wave[typ].fixture_ohm > 0))
                fail(section_line.number, "waveform without R_fixture");
            if (std::isnan(wave[typ].fixture_volts))
                fail(section_line.number, "waveform without V_fixture");
            for (int c = 0; c < 3; ++c) {
                Waveform w = wave[c];
                if (std::isnan(w.fixture_volts))
                    w.fixture_volts = wave[typ].fixture_volts;
                w.fixture_ohm = wave[typ].fixture_ohm;
                w.vt = table[c];
                (wave_rising ? model.corners[c].rising : model.corners[c].falling).push_back(w);
            }
        } else if (section == "ramp") {
            if (!have_ramp)
                fail(section_line.number, "[Ramp] needs dV/dt_r and dV/dt_f");
        } else if (section == "algorithmic_model") {
            fail(section_line.number, "[Algorithmic Model] without [End Algorithmic Model]");
        }
        section.clear();
    };

    bool ramp_rise = false, ramp_fall = false;
    for (const auto& line : lines) {
        const std::string body = trim(line.text);
        if (body[0] == '[') {
            const auto close = body.find(']');
            if (close == std::string::npos)
                fail(line.number, "unclosed keyword");
            std::string keyword = lower(trim(body.substr(1, close - 1)));
            std::replace(keyword.begin(), keyword.end(), ' ', '_');
            const std::string argument = trim(body.substr(close + 1));

            if (ended)
                fail(line.number, "text after [End]");
            if (keyword == "end_algorithmic_model") {
                if (section != "algorithmic_model")
                    fail(line.number, "[End Algorithmic Model] without [Algorithmic Model]");
                section.clear();
                continue;
            }
            finish_section();
            section = keyword;
            section_line = line;
            for (auto& curve : table)
                curve = Curve{};

            if (keyword == "end") {
                ended = true;
                in_model = false;
            } else if (keyword == "component") {
                in_model = false;
                if (!found_component) {
                    model.component = argument;
                    found_component = true;
                }
            } else if (keyword == "model") {
                in_model = false;
                if (!model_done && (wanted_.empty() || argument == wanted_)) {
                    model.model = argument;
                    in_model = true;
                    found_model = true;
                    model_done = true;
                }
            } else if (keyword == "model_selector" || keyword == "submodel" || keyword == "define_package_model") {
                in_model = false;
            } else if (in_model && (keyword == "voltage_range" || keyword == "temperature_range")) {
                const auto values = columns(line, split(argument), 0);
                for (int c = 0; c < 3; ++c)
                    (keyword == "voltage_range" ? model.corners[c].vdd : model.corners[c].temperature) = values[c];
                have_range = have_range || keyword == "voltage_range";
                section = "model";
            } else if (in_model && (keyword == "rising_waveform" || keyword == "falling_waveform")) {
                wave_rising = keyword == "rising_waveform";
                for (auto& w : wave) {
                    w = Waveform{};
                    w.fixture_volts = NAN;
                }
            } else if (in_model && keyword == "ramp") {
                have_ramp = false;
                ramp_rise = ramp_fall = false;
            } else if (in_model && keyword == "pullup") {
                have_pullup = true;
            } else if (in_model && keyword == "pulldown") {
                have_pulldown = true;
            }
            continue;
        }

        const auto words = split(body);
        if (section == "source" || section == "notes") {
            (section == "source" ? model.source : model.notes).push_back(body);
            std::smatch match;
            if (section == "notes" && std::regex_match(body, match, codes_form)) {
                const std::string column = match[1].str();
                const int c = column == "typ" ? typ : column == "min" ? min : max;
                model.corners[c].corner = match[2].str();
                for (int k = 0; k < 4; ++k)
                    model.corners[c].codes[k] = std::stoi(match[3 + k].str());
            }
            continue;
        }
        if (section == "diff_pin" && !in_model) {
            if (lower(words[0]) == "inv_pin" || words.size() < 2)
                continue;
            model.pin_p = words[0];
            model.pin_n = words[1];
            continue;
        }
        if (!in_model)
            continue;

        if (section == "pullup" || section == "pulldown" || section == "gnd_clamp" || section == "power_clamp"
            || section == "rising_waveform" || section == "falling_waveform") {
            if ((section == "rising_waveform" || section == "falling_waveform") && std::isalpha((unsigned char)body[0])) {
                const auto equal = body.find('=');
                if (equal == std::string::npos)
                    fail(line.number, "expected a fixture value");
                const std::string name = lower(trim(body.substr(0, equal)));
                const std::string value_text = trim(body.substr(equal + 1));
                const double value = number(line, value_text);
                if (name == "r_fixture")
                    for (auto& w : wave) w.fixture_ohm = value;
                else if (name == "v_fixture")
                    wave[typ].fixture_volts = value;
                else if (name == "v_fixture_min")
                    wave[min].fixture_volts = value;
                else if (name == "v_fixture_max")
                    wave[max].fixture_volts = value;
                else if (name != "l_fixture" && name != "c_fixture" && name != "l_dut" && name != "r_dut"
                         && name != "c_dut")
                    fail(line.number, "unknown waveform parameter '" + name + "'");
                continue;
            }
            table_row(line, table);
            continue;
        }
        if (section == "ramp") {
            const std::string head = lower(words[0]);
            if (head.rfind("r_load", 0) == 0) {
                const auto equal = body.find('=');
                if (equal == std::string::npos)
                    fail(line.number, "expected R_load = value");
                model.ramp_load_ohm = number(line, trim(body.substr(equal + 1)));
                continue;
            }
            if (head != "dv/dt_r" && head != "dv/dt_f")
                fail(line.number, "unknown [Ramp] line");
            if (words.size() != 2 && words.size() != 4)
                fail(line.number, "expected typ, min and max ratios");
            for (std::size_t k = 1; k < 4; ++k) {
                const std::string ratio = words[std::min(k, words.size() - 1)];
                if (lower(ratio) == "na" && k > 1) {
                    const Ramp& first = model.corners[typ].ramp;
                    Ramp& target = model.corners[k - 1].ramp;
                    if (head == "dv/dt_r") { target.rise_volts = first.rise_volts; target.rise_seconds = first.rise_seconds; }
                    else { target.fall_volts = first.fall_volts; target.fall_seconds = first.fall_seconds; }
                    continue;
                }
                const auto slash = ratio.find('/');
                if (slash == std::string::npos)
                    fail(line.number, "expected dV/dt as volts/seconds");
                const double volts = number(line, ratio.substr(0, slash));
                const double seconds = number(line, ratio.substr(slash + 1));
                if (!(seconds > 0))
                    fail(line.number, "ramp time must be positive");
                Ramp& target = model.corners[k - 1].ramp;
                if (head == "dv/dt_r") { target.rise_volts = volts; target.rise_seconds = seconds; }
                else { target.fall_volts = volts; target.fall_seconds = seconds; }
            }
            (head == "dv/dt_r" ? ramp_rise : ramp_fall) = true;
            have_ramp = ramp_rise && ramp_fall;
            continue;
        }
        if (section == "algorithmic_model") {
            if (lower(words[0]).rfind("executable", 0) == 0) {
                if (words.size() != 4)
                    fail(line.number, "Executable needs platform, library and parameter file");
                if (model.executable.empty()) {
                    model.platform = words[1];
                    model.executable = words[2];
                    model.ami_file = words[3];
                }
            }
            continue;
        }
        if (section == "model") {
            const std::string name = lower(words[0]);
            if (name == "model_type") {
                if (words.size() != 2)
                    fail(line.number, "Model_type needs one value");
                model.model_type = words[1];
            } else if (name == "c_comp") {
                const auto values = columns(line, words, 1);
                for (int c = 0; c < 3; ++c)
                    model.corners[c].c_comp = values[c];
            } else if (name == "vmeas") {
                const auto equal = body.find('=');
                const std::string value_text = equal == std::string::npos ? (words.size() > 1 ? words[1] : "")
                                                                          : trim(body.substr(equal + 1));
                model.vmeas = number(line, value_text);
            }
            continue;
        }
    }
    finish_section();

    if (!ended)
        fail(0, "no [End]");
    if (!found_component)
        fail(0, "no [Component]");
    if (!found_model)
        fail(0, wanted_.empty() ? "no [Model]" : "no [Model] " + wanted_);
    if (!have_range)
        fail(0, "no [Voltage Range]");
    if (!have_pullup || !have_pulldown)
        fail(0, "no [Pullup] or [Pulldown]");
    if (!have_ramp)
        fail(0, "no [Ramp]");
    for (const auto& corner : model.corners) {
        if (std::isnan(corner.c_comp))
            fail(0, "no C_comp");
        if (corner.rising.empty() || corner.falling.empty())
            fail(0, "no [Rising Waveform] or [Falling Waveform]");
    }
    return model;
}

// ------------------------------------------------------------------------------
// Writer helpers
// ------------------------------------------------------------------------------

using WaveList = std::vector<Waveform> Corner::*;
using Column3  = std::array<const Curve*, 3>;

void check_columns(const std::array<const Curve*, 3>& curves, const std::string& name, std::size_t limit) {
    const Curve& first = *curves[typ];
    if (first.x.size() < 2)
        throw std::runtime_error(name + " has fewer than two rows");
    if (first.x.size() > limit)
        throw std::runtime_error(name + " has more than " + std::to_string(limit) + " rows");
    for (const Curve* curve : curves) {
        if (curve->x != first.x || curve->y.size() != first.x.size())
            throw std::runtime_error(name + " columns do not share their abscissa");
        for (double value : curve->y)
            if (!std::isfinite(value))
                throw std::runtime_error(name + " holds a value that is not finite");
    }
    for (std::size_t k = 1; k < first.x.size(); ++k)
        if (!(first.x[k] > first.x[k - 1]))
            throw std::runtime_error(name + " abscissa does not increase");
}

void write_table(std::ostream& out, const std::array<const Curve*, 3>& curves, const char* head) {
    out << head << '\n';
    const Curve& first = *curves[typ];
    char text[160];
    for (std::size_t k = 0; k < first.x.size(); ++k) {
        std::snprintf(text, sizeof text, "%-14s %-14s %-14s %s\n", format(first.x[k]).c_str(),
                      format(curves[typ]->y[k]).c_str(), format(curves[min]->y[k]).c_str(),
                      format(curves[max]->y[k]).c_str());
        out << text;
    }
}

template <typename Pick>
std::array<const Curve*, 3> pick(const Model& model, Pick select) {
    return {&select(model.corners[typ]), &select(model.corners[min]), &select(model.corners[max])};
}

}  // namespace

// ------------------------------------------------------------------------------
// Public functions
// ------------------------------------------------------------------------------

Model read_ibis(const std::string& path, const std::string& model_name) {
    return Reader(path, model_name).read();
}

double interpolate(const Curve& curve, double x) {
    if (curve.x.empty() || curve.x.size() != curve.y.size())
        throw std::runtime_error("interpolate: empty or ragged curve");
    if (x <= curve.x.front())
        return curve.y.front();
    if (x >= curve.x.back())
        return curve.y.back();
    const auto upper = std::upper_bound(curve.x.begin(), curve.x.end(), x);
    const std::size_t k = upper - curve.x.begin();
    const double share = (x - curve.x[k - 1]) / (curve.x[k] - curve.x[k - 1]);
    return curve.y[k - 1] + share * (curve.y[k] - curve.y[k - 1]);
}

void write_ibis(const Model& model, const std::string& path) {
    const auto& corners = model.corners;

    // Checks before anything is written
    check_columns(pick(model, [](const Corner& c) -> const Curve& { return c.pulldown; }), "[Pulldown]", 100);
    check_columns(pick(model, [](const Corner& c) -> const Curve& { return c.pullup; }), "[Pullup]", 100);
    const bool gnd_clamp = !corners[typ].gnd_clamp.x.empty();
    const bool power_clamp = !corners[typ].power_clamp.x.empty();
    if (gnd_clamp)
        check_columns(pick(model, [](const Corner& c) -> const Curve& { return c.gnd_clamp; }), "[GND Clamp]", 100);
    if (power_clamp)
        check_columns(pick(model, [](const Corner& c) -> const Curve& { return c.power_clamp; }), "[POWER Clamp]", 100);
    for (WaveList list : {WaveList(&Corner::rising), WaveList(&Corner::falling)}) {
        const std::size_t count = (corners[typ].*list).size();
        if (count == 0)
            throw std::runtime_error("a corner has no rising or falling waveform");
        for (const auto& corner : corners)
            if ((corner.*list).size() != count)
                throw std::runtime_error("corners hold different numbers of waveforms");
        for (std::size_t w = 0; w < count; ++w) {
            check_columns(Column3{&(corners[typ].*list)[w].vt, &(corners[min].*list)[w].vt, &(corners[max].*list)[w].vt},
                          "waveform", 1000);
            for (const auto& corner : corners)
                if ((corner.*list)[w].fixture_ohm != (corners[typ].*list)[w].fixture_ohm
                    || !((corner.*list)[w].fixture_ohm > 0))
                    throw std::runtime_error("waveform fixtures differ between corners");
        }
    }
    for (const auto& corner : corners) {
        if (!(corner.c_comp > 0) || !(corner.vdd > 0) || !std::isfinite(corner.temperature))
            throw std::runtime_error("C_comp, [Voltage Range] or [Temperature Range] missing");
        const Ramp& r = corner.ramp;
        if (!(r.rise_seconds > 0) || !(r.fall_seconds > 0) || !(r.rise_volts > 0) || !(r.fall_volts > 0))
            throw std::runtime_error("[Ramp] missing or not positive");
    }

    for (const auto* lines : {&model.source, &model.notes})
        for (const auto& line : *lines)
            if (trim(line).rfind("[", 0) == 0 || line.find('|') != std::string::npos)
                throw std::runtime_error("text line '" + line + "' would read as a keyword or a comment");

    std::ostringstream out;
    const std::string file_name = path.substr(path.find_last_of('/') == std::string::npos ? 0 : path.find_last_of('/') + 1);

    // Header
    for (const auto& line : model.header)
        out << (line.empty() ? "|" : "| " + line) << '\n';
    out << "[IBIS Ver]      7.0\n";
    out << "[File Name]     " << file_name << '\n';
    out << "[File Rev]      1.0\n";
    if (!model.source.empty()) {
        out << "[Source]\n";
        for (const auto& line : model.source)
            out << line << '\n';
    }
    if (!model.notes.empty()) {
        out << "[Notes]\n";
        for (const auto& line : model.notes)
            out << line << '\n';
    }

    // Component
    out << "|\n[Component]     " << model.component << '\n';
    out << "[Manufacturer]  " << model.component << '\n';
    out << "[Package]\n";
    out << "| variable      typ            min            max\n";
    out << "R_pkg           0              NA             NA\n";
    out << "L_pkg           0              NA             NA\n";
    out << "C_pkg           0              NA             NA\n";
    out << "[Pin]  signal_name    model_name\n";
    out << model.pin_p << "    " << model.pin_p << "            " << model.model << '\n';
    out << model.pin_n << "    " << model.pin_n << "            " << model.model << '\n';
    out << "vdd    vdd            POWER\n";
    out << "vss    vss            GND\n";
    out << "[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max\n";
    out << model.pin_p << "         " << model.pin_n << "      0.1    0           NA          NA\n";

    // Model
    out << "|\n[Model]         " << model.model << '\n';
    out << "Model_type      " << model.model_type << '\n';
    // C_comp's min and max columns hold the smallest and largest of the three
    // corners, which need not be the slow and fast corners of the tables.
    const auto c_comp_order = std::minmax({corners[typ].c_comp, corners[min].c_comp, corners[max].c_comp});
    out << "C_comp          " << format(corners[typ].c_comp) << "   " << format(c_comp_order.first) << "   "
        << format(c_comp_order.second) << '\n';
    if (model.vmeas > 0)
        out << "Vmeas = " << format(model.vmeas) << '\n';
    out << "|\n| variable      typ            min            max\n";
    out << "[Voltage Range]     " << format(corners[typ].vdd) << "   " << format(corners[min].vdd) << "   "
        << format(corners[max].vdd) << '\n';
    out << "[Temperature Range] " << format(corners[typ].temperature) << "   " << format(corners[min].temperature)
        << "   " << format(corners[max].temperature) << '\n';

    out << "|\n[Pulldown]\n";
    write_table(out, pick(model, [](const Corner& c) -> const Curve& { return c.pulldown; }),
                "| voltage      I(typ)         I(min)         I(max)");
    out << "|\n[Pullup]\n";
    write_table(out, pick(model, [](const Corner& c) -> const Curve& { return c.pullup; }),
                "| VDD - pin    I(typ)         I(min)         I(max)");
    if (gnd_clamp) {
        out << "|\n[GND Clamp]\n";
        write_table(out, pick(model, [](const Corner& c) -> const Curve& { return c.gnd_clamp; }),
                    "| voltage      I(typ)         I(min)         I(max)");
    }
    if (power_clamp) {
        out << "|\n[POWER Clamp]\n";
        write_table(out, pick(model, [](const Corner& c) -> const Curve& { return c.power_clamp; }),
                    "| VDD - pin    I(typ)         I(min)         I(max)");
    }

    out << "|\n[Ramp]\n";
    out << "R_load = " << format(model.ramp_load_ohm) << '\n';
    out << "| variable      typ                  min                  max\n";
    out << "dV/dt_r";
    for (const auto& corner : corners)
        out << "         " << format(corner.ramp.rise_volts) << '/' << format(corner.ramp.rise_seconds);
    out << "\ndV/dt_f";
    for (const auto& corner : corners)
        out << "         " << format(corner.ramp.fall_volts) << '/' << format(corner.ramp.fall_seconds);
    out << '\n';

    for (WaveList list : {WaveList(&Corner::rising), WaveList(&Corner::falling)}) {
        const bool rising = list == &Corner::rising;
        for (std::size_t w = 0; w < (corners[typ].*list).size(); ++w) {
            out << "|\n" << (rising ? "[Rising Waveform]" : "[Falling Waveform]") << '\n';
            out << "R_fixture = " << format((corners[typ].*list)[w].fixture_ohm) << '\n';
            out << "V_fixture = " << format((corners[typ].*list)[w].fixture_volts) << '\n';
            out << "V_fixture_min = " << format((corners[min].*list)[w].fixture_volts) << '\n';
            out << "V_fixture_max = " << format((corners[max].*list)[w].fixture_volts) << '\n';
            write_table(out, Column3{&(corners[typ].*list)[w].vt, &(corners[min].*list)[w].vt, &(corners[max].*list)[w].vt},
                        "| time         V(typ)         V(min)         V(max)");
        }
    }

    if (!model.executable.empty()) {
        out << "|\n[Algorithmic Model]\n";
        out << "Executable  " << model.platform << "  " << model.executable << "  " << model.ami_file << '\n';
        out << "[End Algorithmic Model]\n";
    }
    out << "|\n[End]\n";

    std::ofstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot write file");
    file << out.str();
    if (!file.flush())
        throw std::runtime_error(path + ": write failed");
}

}  // namespace lufrel::ibis
