// ==============================================================================
// test_gray.cpp
// Gray map, its inverse and the symbols file
// ==============================================================================
#include <cstdio>
#include <fstream>
#include <stdexcept>

#include "check.hpp"
#include "lufrel/gray.hpp"
#include "lufrel/symbols.hpp"

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: test_gray SCRATCH_DIR\n";
        return 2;
    }
    const std::string scratch = argv[1];

    // table
    const int table[4][3] = {{0, 0, 0}, {0, 1, 1}, {1, 1, 2}, {1, 0, 3}};
    for (const auto& row : table) {
        CHECK(lufrel::level_from_bits(row[0], row[1]) == row[2]);
        const auto bits = lufrel::bits_from_level(row[2]);
        CHECK(bits.first == row[0] && bits.second == row[1]);
    }

    // adjacent levels differ in one bit, MSB plane is the first bit
    for (int level = 0; level < 3; ++level) {
        const auto low = lufrel::bits_from_level(level), high = lufrel::bits_from_level(level + 1);
        CHECK((low.first != high.first) + (low.second != high.second) == 1);
    }
    for (int level = 0; level < 4; ++level)
        CHECK(((level >> 1) & 1) == lufrel::bits_from_level(level).first);

    bool rejected = false;
    try { lufrel::bits_from_level(4); } catch (const std::invalid_argument&) { rejected = true; }
    CHECK(rejected);

    // file round trip
    lufrel::Prbs prbs(7, 127);
    const auto symbols = lufrel::prbs_symbols(prbs, 40);
    const std::string path = scratch + "/round_trip.txt";
    {
        std::ofstream out(path);
        lufrel::write_symbols(out, symbols, 7, 127);
    }
    const auto back = lufrel::read_symbols(path);
    CHECK(back.size() == symbols.size());
    for (std::size_t k = 0; k < back.size() && k < symbols.size(); ++k)
        CHECK(back[k].level == symbols[k].level && back[k].first == symbols[k].first &&
              back[k].second == symbols[k].second);

    // a line whose level disagrees with its bits
    {
        std::ofstream out(scratch + "/bad_gray.txt");
        out << "# test\n0 2 1 1\n1 2 1 0\n";
    }
    bool garbled = false;
    try { lufrel::read_symbols(scratch + "/bad_gray.txt"); } catch (const std::runtime_error&) { garbled = true; }
    CHECK(garbled);

    return check::finish("test_gray");
}
