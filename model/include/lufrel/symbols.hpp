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

}  // namespace lufrel
