// ==============================================================================
// symbols.hpp
// PAM4 symbol stream from a PRBS and its text file
// ==============================================================================
#pragma once

#include <cstddef>
#include <cstdint>
#include <iosfwd>
#include <string>
#include <vector>

#include "lufrel/prbs.hpp"

namespace lufrel {

struct Symbol {
    int level;
    int first;
    int second;
};

// PRBS bit 2k is the first bit of symbol k and bit 2k+1 its second bit.
std::vector<Symbol> prbs_symbols(Prbs& prbs, std::size_t count);

std::vector<int> levels_of(const std::vector<Symbol>& symbols);

void write_symbols(std::ostream& out, const std::vector<Symbol>& symbols, int order, std::uint32_t state);

// Throws std::runtime_error naming the file and line on anything malformed.
std::vector<Symbol> read_symbols(const std::string& path);

// ------------------------------------------------------------------------------
// Data modes of the logic
// ------------------------------------------------------------------------------

enum class DataMode { gray, binary, gray_precoded, binary_precoded, nrz };

// gray, binary, precoded, binary_precoded, nrz
const char* mode_name(DataMode mode);
bool precoded(DataMode mode);

// Symbols of a bit stream as the logic sends them. PAM4 takes bits 2k and
// 2k+1 as symbol k's first and second bit through the Gray or binary map and,
// when precoded, sends y(k) = x(k) - y(k-1) mod 4 from y(-1) = previous. NRZ
// sends bit k on both level bits of symbol k, levels 0 and 3. first and
// second hold the data bits, the one bit twice in NRZ. Throws
// std::invalid_argument on an odd bit count in PAM4 or a bit other than 0 or 1.
std::vector<Symbol> mode_symbols(const std::vector<int>& bits, DataMode mode, int previous = 0);

// Data bits back from the levels sent, x(k) = y(k) + y(k-1) mod 4 when
// precoded, and in NRZ the upper level bit. Throws std::invalid_argument on a
// level outside 0 to 3.
std::vector<int> mode_bits(const std::vector<int>& levels, DataMode mode, int previous = 0);

// NRZ symbols file, its first line starting "# nrz", then "index level first
// second" with the data bit in first and second, as mode_symbols gives them.
void write_nrz_symbols(std::ostream& out, const std::vector<Symbol>& symbols, int order, std::uint32_t state);

// Throws std::runtime_error naming the file and line on a file without the
// NRZ first line, a level other than 0 or 3, or bits other than the level's.
std::vector<Symbol> read_nrz_symbols(const std::string& path);

}  // namespace lufrel
