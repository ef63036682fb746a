// ==============================================================================
// package.hpp
// Pad, ESD and package route as S-parameters
// ==============================================================================
#pragma once

#include <array>
#include <complex>
#include <string>
#include <vector>

namespace lufrel::package {

using Complex = std::complex<double>;

// Chain matrix [A B; C D] of a two-port
struct Chain {
    Complex a{1.0}, b{0.0}, c{0.0}, d{1.0};
};

Chain operator*(const Chain& left, const Chain& right);
Chain series(Complex impedance);
Chain shunt(Complex admittance);

// S-parameters of a two-port between reference resistances z0 at both ports,
// as [S11 S12; S21 S22]
using TwoPort = std::array<std::array<Complex, 2>, 2>;
TwoPort scattering(const Chain& chain, double z0);

// Element values of one pin, read from the package file
struct Elements {
    double inductor_h         = 0;
    double inductor_q         = 0;
    double inductor_q_hz      = 0;
    double pad_f              = 0;
    double route_z0_ohm       = 0;
    double route_tpd_s_per_mm = 0;
    double route_rdc_ohm_per_mm   = 0;
    double route_rskin_ohm_per_mm = 0;
    double route_tand         = 0;
    double route_cell_mm      = 0;
    int    route_cells        = 0;
    double reference_ohm      = 0;
    double step_hz            = 0;
    double stop_hz            = 0;
    std::vector<std::string> source;  // comment lines that name where the values come from

    double inductor_ohm() const;
};

// Reads NAME VALUE lines; '#' starts a comment. Every name is needed once and
// no other is taken. Throws std::runtime_error with the file and line.
Elements read_elements(const std::string& path);

// One pin from the driver node (port 1) to the package pin (port 2): the
// series pad inductor with its resistance, the pad and ESD capacitance to
// ground, then the route's cells as rlgc_cell in benches/channel.sp has them
Chain pin_chain(const Elements& elements, double hertz);

// Four ports: 1 txp driver node, 2 txn driver node, 3 txp package pin,
// 4 txn package pin. The two pins are not coupled.
using FourPort = std::array<std::array<Complex, 4>, 4>;
FourPort four_port(const TwoPort& p, const TwoPort& n);

// Touchstone 1.1 file, real and imaginary parts, one frequency a block of
// four lines, one matrix row a line
void write_touchstone(const std::string& path, const std::vector<std::string>& comments,
                      const std::vector<double>& hertz, const std::vector<FourPort>& data, double z0);

// A four-port Touchstone 1.1 file in Hz, S and RI, as a simulator reads it
struct Touchstone {
    double reference_ohm = 0;
    std::vector<double> hertz;
    std::vector<FourPort> data;
};

// Throws std::runtime_error with the file and line on a missing file or
// option line, another format, a garbled number, an incomplete matrix, fewer
// than two frequencies or frequencies that do not rise.
Touchstone read_touchstone(const std::string& path);

}  // namespace lufrel::package
