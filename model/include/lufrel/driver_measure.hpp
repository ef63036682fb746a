// ==============================================================================
// driver_measure.hpp
// Block tables, driver levels, return loss and tap pulses
// ==============================================================================
#pragma once

#include <array>
#include <complex>
#include <cstddef>
#include <map>
#include <string>
#include <vector>

namespace lufrel {

constexpr int kCodes = 64;

// ------------------------------------------------------------------------------
// Tagged log lines
// ------------------------------------------------------------------------------

// Rows of numbers that follow the word tag at the start of a line, each with
// exactly fields numbers. Throws std::runtime_error on a missing file, a
// garbled or short row, or no row at all.
std::vector<std::vector<double>> tagged_rows(const std::string& path, const std::string& tag, std::size_t fields);

// ------------------------------------------------------------------------------
// Conductance tables
// ------------------------------------------------------------------------------

// Conductance of a network from the current into it with volts across it.
// Throws std::invalid_argument unless both are positive and finite.
double conductance(double current, double volts);

// Table of kCodes conductances from rows (code, current), each code once.
std::vector<double> conductance_table(const std::vector<std::vector<double>>& rows, std::size_t column, double volts);

// Code whose conductance lies nearest target; the lower code on a tie.
int nearest_code(const std::vector<double>& table, double target);

struct Codes {
    int mpu = 0, mpd = 0, lpu = 0, lpd = 0;
};

struct GroupTables {
    std::vector<double> mpu, mpd, lpu, lpd;
    std::vector<double> replica_pu, replica_pd;  // empty when no replica was measured
};

// Differential pad voltage of the ratio-trim state into load_ohm, with each
// network taken as its conductance at the codes.
double trim_state_difference(const GroupTables& tables, const Codes& codes, double vdd, double load_ohm);

// Codes that null the calibration targets on the tables: pull-up against the
// reference, pull-down against the pull-up, then the LSB offset that nulls
// the trim state. The replica tables stand for one side where they exist.
Codes codes_from_tables(const GroupTables& tables, double reference_ohm, double vdd, double load_ohm);

// ------------------------------------------------------------------------------
// Levels and impedance
// ------------------------------------------------------------------------------

// Level ratio of four differential levels, lowest first (smallest of the
// four inner-eye spacings against a third of the outer span).
double level_ratio(const std::array<double, 4>& levels);

// ------------------------------------------------------------------------------
// Return loss
// ------------------------------------------------------------------------------

// Return loss (dB, positive) of impedance z against reference_ohm.
double return_loss_db(std::complex<double> z, double reference_ohm);

// Shunt capacitance of a port of impedance z at hz, from its admittance.
double shunt_capacitance(std::complex<double> z, double hz);

// Worst (smallest) return loss over low_hz to high_hz, both inclusive within
// one part in 1e6. Throws when no point lies in the band.
double worst_return_loss_db(const std::vector<double>& frequency, const std::vector<std::complex<double>>& z,
                            double reference_ohm, double low_hz, double high_hz);

// ------------------------------------------------------------------------------
// Taps
// ------------------------------------------------------------------------------

struct Taps {
    double pre = 0.0, main = 0.0, post = 0.0;
};

// Pre, main and post taps of a pulse response. The main cursor is the largest
// excursion from the value at base_time after it, sampled midway between its
// half-height crossings, and the taps are scaled so that their magnitudes add
// to one.
Taps pulse_taps(const std::vector<double>& time, const std::vector<double>& value, double base_time, double ui);

// Largest |tap - target| over the three taps.
double tap_error(const Taps& taps, const Taps& target);

// ------------------------------------------------------------------------------
// Thevenin source and pulses
// ------------------------------------------------------------------------------

// Open-circuit voltage of a source with resistance ohm that gives pad voltage
// v while delivering current i out of the source.
std::vector<double> thevenin(const std::vector<double>& v, const std::vector<double>& i, double ohm);

// value with its deviation from baseline kept only for from <= t < to.
std::vector<double> window(const std::vector<double>& time, const std::vector<double>& value, double baseline,
                           double from, double to);

// Mean of value over from <= t <= to. Throws when no sample lies there.
double mean_over(const std::vector<double>& time, const std::vector<double>& value, double from, double to);

// Largest |a - b| over from <= t <= to, both on the same time points.
double largest_difference(const std::vector<double>& time, const std::vector<double>& a,
                          const std::vector<double>& b, double from, double to);

// Time of the largest |value - baseline| over from <= t <= to.
double peak_time(const std::vector<double>& time, const std::vector<double>& value, double baseline, double from,
                 double to);

}  // namespace lufrel
