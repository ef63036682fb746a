// ==============================================================================
// package.cpp
// Pad, ESD and package route as S-parameters
// ==============================================================================

#include "lufrel/package.hpp"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace lufrel::package {

namespace {

const double pi = 3.14159265358979323846;

// ------------------------------------------------------------------------------
// Route cell
// ------------------------------------------------------------------------------
// The skin ladder's weights and corner frequencies and the dielectric
// branches' are those of rlgc_cell in benches/channel.sp, which lumps them
// once a cell ahead of its eight L-C sections.

const double skin_weight[3] = {0.887, 1.01, 4.11};
const double skin_hz[3]     = {0.25e9, 2e9, 15e9};
const double dielectric_weight[3] = {1.76, 5.53, 68.4};
const double dielectric_hz[3]     = {1e9, 6e9, 40e9};
const int    sections             = 8;

Chain route_cell(const Elements& e, double hertz) {
    const double omega = 2 * pi * hertz;
    const double len   = e.route_cell_mm;
    const double lsec  = e.route_z0_ohm * e.route_tpd_s_per_mm * len;
    const double csec  = e.route_tpd_s_per_mm / e.route_z0_ohm * len;
    const double rsk   = sections * e.route_rskin_ohm_per_mm * len;
    const double gdiel = 2 * pi * 1e9 * sections * csec * e.route_tand;

    // R parallel to L = R/(2 pi f) and R in series with C = g/(2 pi f), R = 1/g,
    // written so that zero weights and zero frequency stay finite
    Complex impedance = sections * e.route_rdc_ohm_per_mm * len;
    Complex admittance = 0.0;
    for (int k = 0; k < 3; ++k) {
        const Complex skin = Complex(0.0, omega / (2 * pi * skin_hz[k]));
        impedance += skin_weight[k] * rsk * skin / (1.0 + skin);
        const Complex dielectric = Complex(0.0, omega / (2 * pi * dielectric_hz[k]));
        admittance += dielectric_weight[k] * gdiel * dielectric / (1.0 + dielectric);
    }

    Chain cell = series(impedance) * shunt(admittance);
    for (int k = 0; k < sections; ++k)
        cell = cell * series(Complex(0.0, omega * lsec)) * shunt(Complex(0.0, omega * csec));
    return cell;
}

std::string trimmed(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    return text.substr(first, text.find_last_not_of(" \t\r") - first + 1);
}

}  // namespace

// ------------------------------------------------------------------------------
// Two-port algebra
// ------------------------------------------------------------------------------

Chain operator*(const Chain& l, const Chain& r) {
    return {l.a * r.a + l.b * r.c, l.a * r.b + l.b * r.d, l.c * r.a + l.d * r.c, l.c * r.b + l.d * r.d};
}

Chain series(Complex impedance) { return {1.0, impedance, 0.0, 1.0}; }

Chain shunt(Complex admittance) { return {1.0, 0.0, admittance, 1.0}; }

TwoPort scattering(const Chain& m, double z0) {
    const Complex denominator = m.a + m.b / z0 + m.c * z0 + m.d;
    TwoPort s;
    s[0][0] = (m.a + m.b / z0 - m.c * z0 - m.d) / denominator;
    s[0][1] = 2.0 * (m.a * m.d - m.b * m.c) / denominator;
    s[1][0] = 2.0 / denominator;
    s[1][1] = (-m.a + m.b / z0 - m.c * z0 + m.d) / denominator;
    return s;
}

FourPort four_port(const TwoPort& p, const TwoPort& n) {
    FourPort s{};
    const int p_ports[2] = {0, 2};
    const int n_ports[2] = {1, 3};
    for (int i = 0; i < 2; ++i)
        for (int j = 0; j < 2; ++j) {
            s[p_ports[i]][p_ports[j]] = p[i][j];
            s[n_ports[i]][n_ports[j]] = n[i][j];
        }
    return s;
}

// ------------------------------------------------------------------------------
// Elements
// ------------------------------------------------------------------------------

double Elements::inductor_ohm() const { return 2 * pi * inductor_q_hz * inductor_h / inductor_q; }

Elements read_elements(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open file");
    Elements e;
    std::map<std::string, double*> numbers = {
        {"inductor_h", &e.inductor_h},
        {"inductor_q", &e.inductor_q},
        {"inductor_q_hz", &e.inductor_q_hz},
        {"pad_f", &e.pad_f},
        {"route_z0_ohm", &e.route_z0_ohm},
        {"route_tpd_s_per_mm", &e.route_tpd_s_per_mm},
        {"route_rdc_ohm_per_mm", &e.route_rdc_ohm_per_mm},
        {"route_rskin_ohm_per_mm", &e.route_rskin_ohm_per_mm},
        {"route_tand", &e.route_tand},
        {"route_cell_mm", &e.route_cell_mm},
        {"reference_ohm", &e.reference_ohm},
        {"step_hz", &e.step_hz},
        {"stop_hz", &e.stop_hz},
    };
    double cells = 0;
    numbers["route_cells"] = &cells;
    std::map<std::string, int> seen;

    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        const std::string where = path + ":" + std::to_string(number) + ": ";
        const auto hash = line.find('#');
        if (hash != std::string::npos) {
            const std::string comment = trimmed(line.substr(hash + 1));
            if (hash == 0 && comment.rfind("Source:", 0) == 0)
                e.source.push_back(trimmed(comment.substr(7)));
            line.erase(hash);
        }
        std::istringstream words(line);
        std::string name, value, extra;
        if (!(words >> name))
            continue;
        if (!(words >> value) || (words >> extra))
            throw std::runtime_error(where + "expected NAME VALUE, got '" + trimmed(line) + "'");
        const auto found = numbers.find(name);
        if (found == numbers.end())
            throw std::runtime_error(where + "unknown name " + name);
        if (seen[name]++)
            throw std::runtime_error(where + name + " given twice");
        char* end = nullptr;
        errno = 0;
        const double parsed = std::strtod(value.c_str(), &end);
        if (end == value.c_str() || *end != '\0' || errno != 0 || !std::isfinite(parsed))
            throw std::runtime_error(where + name + " = '" + value + "' is not a number");
        *found->second = parsed;
    }
    for (const auto& entry : numbers)
        if (!seen.count(entry.first))
            throw std::runtime_error(path + ": no " + entry.first);

    if (cells != std::floor(cells) || cells < 1 || cells > 1000)
        throw std::runtime_error(path + ": route_cells must be a whole number from 1 to 1000");
    e.route_cells = int(cells);
    for (const auto& entry : numbers)
        if (*entry.second < 0)
            throw std::runtime_error(path + ": " + entry.first + " is negative");
    if (!(e.inductor_q > 0 && e.route_z0_ohm > 0 && e.reference_ohm > 0 && e.step_hz > 0 && e.stop_hz >= e.step_hz))
        throw std::runtime_error(path + ": inductor_q, route_z0_ohm, reference_ohm and step_hz must be positive "
                                        "and stop_hz no less than step_hz");
    if (e.source.empty())
        throw std::runtime_error(path + ": no '# Source:' line names where the values come from");
    return e;
}

Chain pin_chain(const Elements& e, double hertz) {
    const double omega = 2 * pi * hertz;
    Chain chain = series(Complex(e.inductor_ohm(), omega * e.inductor_h)) * shunt(Complex(0.0, omega * e.pad_f));
    const Chain cell = route_cell(e, hertz);
    for (int k = 0; k < e.route_cells; ++k)
        chain = chain * cell;
    return chain;
}

// ------------------------------------------------------------------------------
// Touchstone
// ------------------------------------------------------------------------------

void write_touchstone(const std::string& path, const std::vector<std::string>& comments,
                      const std::vector<double>& hertz, const std::vector<FourPort>& data, double z0) {
    if (hertz.size() != data.size() || hertz.empty())
        throw std::runtime_error("Touchstone: as many matrices as frequencies, at least one");
    std::ofstream out(path);
    if (!out)
        throw std::runtime_error("cannot write " + path);
    for (const auto& comment : comments)
        out << "! " << comment << '\n';
    char text[96];
    std::snprintf(text, sizeof text, "# Hz S RI R %g\n", z0);
    out << text;
    for (std::size_t f = 0; f < hertz.size(); ++f) {
        for (int row = 0; row < 4; ++row) {
            if (row == 0)
                std::snprintf(text, sizeof text, "%-14.8g", hertz[f]);
            else
                std::snprintf(text, sizeof text, "%-14s", "");
            out << text;
            for (int column = 0; column < 4; ++column) {
                const Complex value = data[f][row][column];
                std::snprintf(text, sizeof text, " % .10e % .10e", value.real(), value.imag());
                out << text;
            }
            out << '\n';
        }
    }
    out.close();
    if (!out)
        throw std::runtime_error("cannot write " + path);
}

Touchstone read_touchstone(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open file");

    Touchstone result;
    std::vector<double> numbers;
    std::vector<int> number_line;
    bool options = false;
    int line_number = 0;
    for (std::string line; std::getline(file, line);) {
        ++line_number;
        const std::string where = path + ":" + std::to_string(line_number) + ": ";
        const auto bang = line.find('!');
        if (bang != std::string::npos)
            line.erase(bang);
        std::istringstream words(line);
        std::string word;
        if (!(words >> word))
            continue;

        // option line
        if (word[0] == '#') {
            if (options)
                throw std::runtime_error(where + "a second option line");
            std::vector<std::string> fields;
            if (word.size() > 1)
                fields.push_back(word.substr(1));
            while (words >> word)
                fields.push_back(word);
            for (auto& field : fields)
                for (auto& c : field)
                    c = char(std::toupper(static_cast<unsigned char>(c)));
            if (fields.size() != 5 || fields[0] != "HZ" || fields[1] != "S" || fields[2] != "RI" || fields[3] != "R")
                throw std::runtime_error(where + "the option line must read '# Hz S RI R Z0'");
            char* end = nullptr;
            result.reference_ohm = std::strtod(fields[4].c_str(), &end);
            if (*end != '\0' || !(result.reference_ohm > 0) || !std::isfinite(result.reference_ohm))
                throw std::runtime_error(where + "reference resistance '" + fields[4] + "' is not a positive number");
            options = true;
            continue;
        }
        if (!options)
            throw std::runtime_error(where + "data before the option line");

        // data
        do {
            char* end = nullptr;
            errno = 0;
            const double value = std::strtod(word.c_str(), &end);
            if (end == word.c_str() || *end != '\0' || errno != 0 || !std::isfinite(value))
                throw std::runtime_error(where + "'" + word + "' is not a number");
            numbers.push_back(value);
            number_line.push_back(line_number);
        } while (words >> word);
    }
    if (!options)
        throw std::runtime_error(path + ": no option line");

    // one frequency and 16 complex values a point
    constexpr std::size_t kPoint = 33;
    if (numbers.size() % kPoint != 0)
        throw std::runtime_error(path + ": " + std::to_string(numbers.size()) +
                                 " numbers, not a whole number of four-port matrices");
    for (std::size_t first = 0; first < numbers.size(); first += kPoint) {
        const double hertz = numbers[first];
        if (!(hertz >= 0) || (!result.hertz.empty() && hertz <= result.hertz.back()))
            throw std::runtime_error(path + ":" + std::to_string(number_line[first]) + ": frequency " +
                                     std::to_string(hertz) + " does not rise");
        FourPort matrix{};
        for (int row = 0; row < 4; ++row)
            for (int column = 0; column < 4; ++column) {
                const std::size_t at = first + 1 + std::size_t(2 * (4 * row + column));
                matrix[std::size_t(row)][std::size_t(column)] = Complex(numbers[at], numbers[at + 1]);
            }
        result.hertz.push_back(hertz);
        result.data.push_back(matrix);
    }
    if (result.hertz.size() < 2)
        throw std::runtime_error(path + ": fewer than two frequencies");
    return result;
}

}  // namespace lufrel::package
