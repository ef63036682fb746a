// ==============================================================================
// kit_channel.hpp
// Channel response from the view kit and the board
// ==============================================================================
#pragma once

#include <array>
#include <complex>
#include <string>
#include <vector>

#include "lufrel/ibis_source.hpp"
#include "lufrel/package.hpp"

namespace lufrel::ami {

using Complex = std::complex<double>;

// ------------------------------------------------------------------------------
// Board load at the package pins
// ------------------------------------------------------------------------------

// The board route and the receiver seen from the two package pins, from an
// ngspice ac run that drives the pins with ideal sources. Admittance [r][c]
// is the current into the load at pin r (0 txp, 1 txn) for one volt at pin c
// and none at the other, and transfer[c] the far-end differential voltage.
struct BoardLoad {
    std::vector<double> hertz;
    std::vector<std::array<std::array<Complex, 2>, 2>> admittance;
    std::vector<std::array<Complex, 2>> transfer;
};

// Reads the wrdata file of the deck that board_deck writes. Throws
// std::runtime_error on a missing or garbled file or a wrong column set.
BoardLoad read_board_load(const std::string& path);

// Receiver at the far end of each route: a pad capacitance to ground and a
// resistance to a centre tap that is decoupled to ground
struct Receiver {
    double pad_farad = 0;
    double ohm       = 0;
    double tap_farad = 0;
};

// ngspice deck of the board route of the channel file (subcircuit
// board_route) with the receiver, ac at 1 Hz for DC and then at each nonzero
// frequency of the grid, which must be uniform from its first step.
std::string board_deck(const std::string& channel_file, const Receiver& receiver, const std::vector<double>& hertz,
                       const std::string& out_file);

// ------------------------------------------------------------------------------
// Channel response
// ------------------------------------------------------------------------------

// Far-end differential response of pin P driven by the rising edge source and
// pin N by the falling one, each behind its resistance with C_comp at its
// driver node, through the four-port package and the board load. Both must
// share the package's frequencies, which start at 0 Hz with a uniform step.
// The response is cut at the highest frequency.
struct ChannelResponse {
    double step = 0;
    std::vector<double> far;      // volts, from time 0 of the sources
    std::vector<double> impulse;  // derivative of far (1/s for a unit input step)
    double swing = 0;             // settled far-end change
};

ChannelResponse channel_response(const EdgeSource& rising, const EdgeSource& falling, double c_comp,
                                 const lufrel::package::Touchstone& package, const BoardLoad& board,
                                 std::size_t count);

// Far-end voltage for unit sources at each driver node, at one frequency
std::array<Complex, 2> source_transfer(const lufrel::package::FourPort& package, double reference_ohm,
                                       const std::array<std::array<Complex, 2>, 2>& load_admittance,
                                       const std::array<Complex, 2>& load_transfer,
                                       const std::array<double, 2>& source_ohm, double c_comp, double hertz);

// ------------------------------------------------------------------------------
// Pulse comparison
// ------------------------------------------------------------------------------

// Value of samples at a fractional index, linear, 0 outside the record
double sample_at(const std::vector<double>& samples, double index);

// Fractional shift s (samples) for which other[i + s] best fits reference[i]
// in least squares, searched over whole samples in -limit .. limit and then
// to 1/32 of a sample.
double best_shift(const std::vector<double>& reference, const std::vector<double>& other, long limit);

// Largest |reference[i] - other[i + shift]| over the reference, in percent of
// the reference's peak magnitude. Throws std::invalid_argument on a flat
// reference or an other that ends before the shifted reference.
double shifted_difference_pct(const std::vector<double>& reference, const std::vector<double>& other, double shift);

}  // namespace lufrel::ami
