// ==============================================================================
// driver_measure.cpp
// Block tables, driver levels, return loss and tap pulses
// ==============================================================================
#include "lufrel/driver_measure.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace lufrel {

namespace {

bool parse_number(const std::string& token, double& value) {
    const char* begin = token.c_str();
    char* end         = nullptr;
    errno             = 0;
    value             = std::strtod(begin, &end);
    return end != begin && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

double interpolate(const std::vector<double>& time, const std::vector<double>& value, double t) {
    if (time.size() < 2 || t < time.front() || t > time.back())
        throw std::out_of_range("time lies outside the record");
    const auto upper = std::lower_bound(time.begin(), time.end(), t);
    if (upper == time.begin())
        return value.front();
    const std::size_t k = std::size_t(upper - time.begin());
    const double span   = time[k] - time[k - 1];
    if (span <= 0.0)
        return value[k];
    return value[k - 1] + (value[k] - value[k - 1]) * (t - time[k - 1]) / span;
}

void check_record(const std::vector<double>& time, const std::vector<double>& value, const char* what) {
    if (time.size() != value.size())
        throw std::invalid_argument(std::string(what) + ": time and value records differ in length");
    if (time.size() < 2)
        throw std::invalid_argument(std::string(what) + ": fewer than two points");
}

}  // namespace

// ------------------------------------------------------------------------------
// Tagged log lines
// ------------------------------------------------------------------------------

std::vector<std::vector<double>> tagged_rows(const std::string& path, const std::string& tag, std::size_t fields) {
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot open " + path);

    std::vector<std::vector<double>> rows;
    std::string line;
    std::size_t number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream words(line);
        std::string word;
        if (!(words >> word) || word != tag)
            continue;
        std::vector<double> row;
        while (words >> word) {
            double value = 0.0;
            if (!parse_number(word, value))
                throw std::runtime_error(path + " line " + std::to_string(number) + ": '" + word +
                                         "' is not a finite number");
            row.push_back(value);
        }
        if (row.size() != fields)
            throw std::runtime_error(path + " line " + std::to_string(number) + ": " + tag + " has " +
                                     std::to_string(row.size()) + " numbers, expected " + std::to_string(fields));
        rows.push_back(row);
    }
    if (rows.empty())
        throw std::runtime_error(path + " holds no " + tag + " line");
    return rows;
}

// ------------------------------------------------------------------------------
// Conductance tables
// ------------------------------------------------------------------------------

double conductance(double current, double volts) {
    if (!(volts > 0.0) || !std::isfinite(volts))
        throw std::invalid_argument("the voltage across a network must be positive");
    if (!(current > 0.0) || !std::isfinite(current))
        throw std::invalid_argument("the current into a network must be positive");
    return current / volts;
}

std::vector<double> conductance_table(const std::vector<std::vector<double>>& rows, std::size_t column, double volts) {
    std::vector<double> table(kCodes, std::nan(""));
    for (const auto& row : rows) {
        if (column >= row.size())
            throw std::invalid_argument("conductance row has no column " + std::to_string(column));
        const double code = row.front();
        if (code != std::floor(code) || code < 0 || code >= kCodes)
            throw std::invalid_argument("code " + std::to_string(code) + " lies outside 0 to 63");
        if (!std::isnan(table[std::size_t(code)]))
            throw std::invalid_argument("code " + std::to_string(int(code)) + " appears twice");
        table[std::size_t(code)] = conductance(row[column], volts);
    }
    for (int code = 0; code < kCodes; ++code)
        if (std::isnan(table[std::size_t(code)]))
            throw std::invalid_argument("code " + std::to_string(code) + " is missing");
    return table;
}

int nearest_code(const std::vector<double>& table, double target) {
    if (table.size() != std::size_t(kCodes))
        throw std::invalid_argument("a code table needs 64 entries");
    int best = 0;
    for (int code = 1; code < kCodes; ++code)
        if (std::fabs(table[std::size_t(code)] - target) < std::fabs(table[std::size_t(best)] - target))
            best = code;
    return best;
}

double trim_state_difference(const GroupTables& tables, const Codes& codes, double vdd, double load_ohm) {
    const auto at = [](const std::vector<double>& table, int code) {
        if (code < 0 || code >= kCodes || table.size() != std::size_t(kCodes))
            throw std::out_of_range("code outside its table");
        return table[std::size_t(code)];
    };
    const double mpu = at(tables.mpu, codes.mpu), mpd = at(tables.mpd, codes.mpd);
    const double lpu = at(tables.lpu, codes.lpu), lpd = at(tables.lpd, codes.lpd);

    // pad P: 5/20 of the MSB group and the LSB group pull up, 15/20 of the MSB group pulls down
    const double up_p = 0.25 * mpu + lpu, down_p = 0.75 * mpd;
    const double up_n = 0.75 * mpu, down_n = 0.25 * mpd + lpd;
    const double open_p = vdd * up_p / (up_p + down_p), open_n = vdd * up_n / (up_n + down_n);
    const double source = 1.0 / (up_p + down_p) + 1.0 / (up_n + down_n);
    return (open_p - open_n) * load_ohm / (load_ohm + source);
}

Codes codes_from_tables(const GroupTables& tables, double reference_ohm, double vdd, double load_ohm) {
    if (!(reference_ohm > 0.0) || !(load_ohm > 0.0) || !(vdd > 0.0))
        throw std::invalid_argument("reference, load and supply must be positive");
    const bool replica = !tables.replica_pu.empty();
    std::vector<double> side_pu(kCodes), side_pd(kCodes);
    for (std::size_t code = 0; code < std::size_t(kCodes); ++code) {
        side_pu[code] = replica ? tables.replica_pu.at(code) : tables.mpu.at(code) + tables.lpu.at(code);
        side_pd[code] = replica ? tables.replica_pd.at(code) : tables.mpd.at(code) + tables.lpd.at(code);
    }

    Codes codes;
    codes.mpu = codes.lpu = nearest_code(side_pu, 1.0 / reference_ohm);
    codes.mpd = codes.lpd = nearest_code(side_pd, side_pu[std::size_t(codes.mpu)]);

    // LSB offset with the smallest trim-state difference, both LSB codes in range
    double best = INFINITY;
    Codes chosen = codes;
    for (int offset = -32; offset < 32; ++offset) {
        Codes trial = codes;
        trial.lpu += offset;
        trial.lpd += offset;
        if (trial.lpu < 0 || trial.lpu >= kCodes || trial.lpd < 0 || trial.lpd >= kCodes)
            continue;
        const double difference = std::fabs(trim_state_difference(tables, trial, vdd, load_ohm));
        if (difference < best) {
            best   = difference;
            chosen = trial;
        }
    }
    return chosen;
}

// ------------------------------------------------------------------------------
// Levels and impedance
// ------------------------------------------------------------------------------

double level_ratio(const std::array<double, 4>& levels) {
    for (double level : levels)
        if (!std::isfinite(level))
            throw std::invalid_argument("a level is not finite");
    const double middle = (levels[0] + levels[3]) / 2.0;
    if (levels[3] - middle <= 0.0)
        throw std::invalid_argument("level 3 does not lie above level 0");
    const double lower = (levels[1] - middle) / (levels[0] - middle);
    const double upper = (levels[2] - middle) / (levels[3] - middle);
    return std::min({3.0 * lower, 3.0 * upper, 2.0 - 3.0 * lower, 2.0 - 3.0 * upper});
}

// ------------------------------------------------------------------------------
// Return loss
// ------------------------------------------------------------------------------

double return_loss_db(std::complex<double> z, double reference_ohm) {
    if (!(reference_ohm > 0.0) || !std::isfinite(z.real()) || !std::isfinite(z.imag()))
        throw std::invalid_argument("return loss needs a finite impedance and a positive reference");
    const std::complex<double> reflection = (z - reference_ohm) / (z + reference_ohm);
    const double size = std::abs(reflection);
    if (size == 0.0)
        return INFINITY;
    return -20.0 * std::log10(size);
}

double shunt_capacitance(std::complex<double> z, double hz) {
    if (!(hz > 0.0) || std::abs(z) == 0.0 || !std::isfinite(z.real()) || !std::isfinite(z.imag()))
        throw std::invalid_argument("capacitance needs a positive frequency and a finite, non-zero impedance");
    return (1.0 / z).imag() / (2.0 * M_PI * hz);
}

double worst_return_loss_db(const std::vector<double>& frequency, const std::vector<std::complex<double>>& z,
                            double reference_ohm, double low_hz, double high_hz) {
    if (frequency.size() != z.size())
        throw std::invalid_argument("frequency and impedance records differ in length");
    double worst = INFINITY;
    bool any     = false;
    for (std::size_t k = 0; k < frequency.size(); ++k) {
        if (frequency[k] < low_hz * (1.0 - 1e-6) || frequency[k] > high_hz * (1.0 + 1e-6))
            continue;
        worst = std::min(worst, return_loss_db(z[k], reference_ohm));
        any   = true;
    }
    if (!any)
        throw std::invalid_argument("no impedance point lies in the band");
    return worst;
}

// ------------------------------------------------------------------------------
// Taps
// ------------------------------------------------------------------------------

Taps pulse_taps(const std::vector<double>& time, const std::vector<double>& value, double base_time, double ui) {
    check_record(time, value, "pulse response");
    if (time.size() < 10)
        throw std::invalid_argument("pulse response has fewer than ten points");
    if (!(ui > 0.0))
        throw std::invalid_argument("unit interval must be positive");
    const double base = interpolate(time, value, base_time);

    std::size_t top = 0;
    double peak     = 0.0;
    for (std::size_t k = 0; k < value.size(); ++k)
        if (time[k] >= base_time && std::fabs(value[k] - base) > std::fabs(peak)) {
            peak = value[k] - base;
            top  = k;
        }
    if (peak == 0.0)
        throw std::invalid_argument("pulse response is flat");

    // half-height crossings either side of the peak
    const double half = peak / 2.0;
    std::size_t k     = top;
    while (k > 0 && (value[k] - base) / half >= 1.0)
        --k;
    if (k == 0 || time[k] < base_time)
        throw std::invalid_argument("pulse response has no leading half-height crossing");
    const double lead = time[k] + (time[k + 1] - time[k]) * (half - (value[k] - base)) / (value[k + 1] - value[k]);
    k = top;
    while (k + 1 < value.size() && (value[k] - base) / half >= 1.0)
        ++k;
    if (k + 1 == value.size())
        throw std::invalid_argument("pulse response has no trailing half-height crossing");
    const double trail =
        time[k - 1] + (time[k] - time[k - 1]) * (half - (value[k - 1] - base)) / (value[k] - value[k - 1]);

    const double centre = (lead + trail) / 2.0;
    if (centre - ui < time.front() || centre + ui > time.back())
        throw std::invalid_argument("pulse response too short for three taps");
    Taps taps{interpolate(time, value, centre - ui) - base, interpolate(time, value, centre) - base,
              interpolate(time, value, centre + ui) - base};
    const double sum = std::fabs(taps.pre) + std::fabs(taps.main) + std::fabs(taps.post);
    taps.pre /= sum;
    taps.main /= sum;
    taps.post /= sum;
    return taps;
}

double tap_error(const Taps& taps, const Taps& target) {
    return std::max({std::fabs(taps.pre - target.pre), std::fabs(taps.main - target.main),
                     std::fabs(taps.post - target.post)});
}

// ------------------------------------------------------------------------------
// Thevenin source and pulses
// ------------------------------------------------------------------------------

std::vector<double> thevenin(const std::vector<double>& v, const std::vector<double>& i, double ohm) {
    if (v.size() != i.size() || v.empty())
        throw std::invalid_argument("voltage and current records differ in length or are empty");
    if (!(ohm > 0.0))
        throw std::invalid_argument("source resistance must be positive");
    std::vector<double> open(v.size());
    for (std::size_t k = 0; k < v.size(); ++k)
        open[k] = v[k] + ohm * i[k];
    return open;
}

std::vector<double> window(const std::vector<double>& time, const std::vector<double>& value, double baseline,
                           double from, double to) {
    check_record(time, value, "window");
    std::vector<double> out(value.size(), baseline);
    for (std::size_t k = 0; k < value.size(); ++k)
        if (time[k] >= from && time[k] < to)
            out[k] = value[k];
    return out;
}

double mean_over(const std::vector<double>& time, const std::vector<double>& value, double from, double to) {
    check_record(time, value, "mean");
    if (!(to > from) || from < time.front() || to > time.back())
        throw std::invalid_argument("mean span lies outside the record");
    double area = 0.0;
    for (std::size_t k = 1; k < time.size(); ++k) {
        const double start = std::max(time[k - 1], from), stop = std::min(time[k], to);
        if (stop <= start)
            continue;
        area += (interpolate(time, value, start) + interpolate(time, value, stop)) / 2.0 * (stop - start);
    }
    return area / (to - from);
}

double largest_difference(const std::vector<double>& time, const std::vector<double>& a,
                          const std::vector<double>& b, double from, double to) {
    check_record(time, a, "difference");
    check_record(time, b, "difference");
    double largest = -1.0;
    for (std::size_t k = 0; k < time.size(); ++k)
        if (time[k] >= from && time[k] <= to)
            largest = std::max(largest, std::fabs(a[k] - b[k]));
    if (largest < 0.0)
        throw std::invalid_argument("no point lies in the compared span");
    return largest;
}

double peak_time(const std::vector<double>& time, const std::vector<double>& value, double baseline, double from,
                 double to) {
    check_record(time, value, "peak");
    double largest = -1.0, when = 0.0;
    for (std::size_t k = 0; k < time.size(); ++k)
        if (time[k] >= from && time[k] <= to && std::fabs(value[k] - baseline) > largest) {
            largest = std::fabs(value[k] - baseline);
            when    = time[k];
        }
    if (largest < 0.0)
        throw std::invalid_argument("no point lies in the peak span");
    return when;
}

}  // namespace lufrel
