// ==============================================================================
// blocks.hpp
// Reader of the block table of one corner
// ==============================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

namespace lufrel {

constexpr int kCodes = 64;

// Scalars are name = value, table rows are name index value, all in SI units.
struct BlockTable {
    std::string path;
    std::string corner;
    std::map<std::string, double> scalars;
    std::map<std::string, std::vector<double>> tables;

    // Throw std::runtime_error naming the entry and the file when it is absent.
    double number(const std::string& name) const;
    const std::vector<double>& table(const std::string& name) const;
    bool has(const std::string& name) const { return scalars.count(name) != 0; }
};

// Throws std::runtime_error naming the file and line on a malformed line, a
// repeated entry, a table row out of range or missing, a conductance that is
// not positive, a comparator polarity other than 1, -1 or 0, or a required
// entry that is absent.
BlockTable read_blocks(const std::string& path);

// Throws std::runtime_error naming the first required entry that is absent.
void require_entries(const BlockTable& blocks);

}  // namespace lufrel
