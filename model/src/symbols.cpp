// ==============================================================================
// symbols.cpp
// PAM4 symbol stream from a PRBS and its text file
// ==============================================================================
#include "lufrel/symbols.hpp"

#include <fstream>
#include <ostream>
#include <sstream>
#include <stdexcept>

#include "lufrel/gray.hpp"

namespace lufrel {

std::vector<Symbol> prbs_symbols(Prbs& prbs, std::size_t count) {
    std::vector<Symbol> symbols(count);
    for (auto& symbol : symbols) {
        symbol.first  = prbs.next();
        symbol.second = prbs.next();
        symbol.level  = level_from_bits(symbol.first, symbol.second);
    }
    return symbols;
}

std::vector<int> levels_of(const std::vector<Symbol>& symbols) {
    std::vector<int> levels;
    levels.reserve(symbols.size());
    for (const auto& symbol : symbols)
        levels.push_back(symbol.level);
    return levels;
}

void write_symbols(std::ostream& out, const std::vector<Symbol>& symbols, int order, std::uint32_t state) {
    out << "# prbs" << order << " state " << state << " symbols " << symbols.size()
        << " order: symbol k = prbs bits 2k (first) and 2k+1 (second), symbol 0 sent first,"
        << " gray 00=0 01=1 11=2 10=3, columns index level first second\n";
    for (std::size_t k = 0; k < symbols.size(); ++k)
        out << k << ' ' << symbols[k].level << ' ' << symbols[k].first << ' ' << symbols[k].second << '\n';
}

std::vector<Symbol> read_symbols(const std::string& path) {
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot open symbols file " + path);

    std::vector<Symbol> symbols;
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(in, line)) {
        ++line_number;
        const auto start = line.find_first_not_of(" \t\r");
        if (start == std::string::npos || line[start] == '#')
            continue;

        const std::string where = path + " line " + std::to_string(line_number);
        std::istringstream fields(line);
        long index = 0, level = 0, first = 0, second = 0;
        std::string extra;
        if (!(fields >> index >> level >> first >> second) || (fields >> extra))
            throw std::runtime_error(where + ": expected four integers 'index level first second'");
        if (index != static_cast<long>(symbols.size()))
            throw std::runtime_error(where + ": index " + std::to_string(index) + " out of sequence");
        if (level < 0 || level > 3 || first < 0 || first > 1 || second < 0 || second > 1)
            throw std::runtime_error(where + ": level or bit out of range");
        if (level_from_bits(int(first), int(second)) != level)
            throw std::runtime_error(where + ": level does not match the Gray map of its bits");
        symbols.push_back({int(level), int(first), int(second)});
    }
    if (in.bad())
        throw std::runtime_error("cannot read symbols file " + path);
    if (symbols.empty())
        throw std::runtime_error("symbols file " + path + " holds no symbol");
    return symbols;
}

// ------------------------------------------------------------------------------
// Data modes
// ------------------------------------------------------------------------------

const char* mode_name(DataMode mode) {
    switch (mode) {
    case DataMode::gray: return "gray";
    case DataMode::binary: return "binary";
    case DataMode::gray_precoded: return "precoded";
    case DataMode::binary_precoded: return "binary_precoded";
    case DataMode::nrz: return "nrz";
    }
    throw std::invalid_argument("unknown data mode");
}

bool precoded(DataMode mode) { return mode == DataMode::gray_precoded || mode == DataMode::binary_precoded; }

namespace {

bool binary_map(DataMode mode) { return mode == DataMode::binary || mode == DataMode::binary_precoded; }

}  // namespace

std::vector<Symbol> mode_symbols(const std::vector<int>& bits, DataMode mode, int previous) {
    for (int bit : bits)
        if (bit != 0 && bit != 1)
            throw std::invalid_argument("bit value " + std::to_string(bit) + " is not 0 or 1");
    std::vector<Symbol> symbols;
    if (mode == DataMode::nrz) {
        for (int bit : bits)
            symbols.push_back({3 * bit, bit, bit});
        return symbols;
    }
    if (bits.size() % 2 != 0)
        throw std::invalid_argument("PAM4 needs an even count of bits, not " + std::to_string(bits.size()));
    for (std::size_t n = 0; n < bits.size(); n += 2) {
        const int first = bits[n], second = bits[n + 1];
        const int data  = binary_map(mode) ? 2 * first + second : level_from_bits(first, second);
        previous        = precoded(mode) ? (data - previous + 4) % 4 : data;
        symbols.push_back({previous, first, second});
    }
    return symbols;
}

std::vector<int> mode_bits(const std::vector<int>& levels, DataMode mode, int previous) {
    std::vector<int> bits;
    for (int level : levels) {
        if (level < 0 || level > 3)
            throw std::invalid_argument("level " + std::to_string(level) + " is outside 0 to 3");
        if (mode == DataMode::nrz) {
            bits.push_back(level >> 1);
            continue;
        }
        const int data = precoded(mode) ? (level + previous) % 4 : level;
        previous       = level;
        if (binary_map(mode)) {
            bits.push_back(data >> 1);
            bits.push_back(data & 1);
        } else {
            const BitPair pair = bits_from_level(data);
            bits.push_back(pair.first);
            bits.push_back(pair.second);
        }
    }
    return bits;
}

void write_nrz_symbols(std::ostream& out, const std::vector<Symbol>& symbols, int order, std::uint32_t state) {
    out << "# nrz prbs" << order << " state " << state << " symbols " << symbols.size()
        << " order: symbol k = prbs bit k on both level bits, symbol 0 sent first, levels 0 and 3,"
        << " columns index level first second\n";
    for (std::size_t k = 0; k < symbols.size(); ++k)
        out << k << ' ' << symbols[k].level << ' ' << symbols[k].first << ' ' << symbols[k].second << '\n';
}

std::vector<Symbol> read_nrz_symbols(const std::string& path) {
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot open symbols file " + path);

    std::vector<Symbol> symbols;
    std::string line;
    std::size_t line_number = 0;
    bool named = false;
    while (std::getline(in, line)) {
        ++line_number;
        const std::string where = path + " line " + std::to_string(line_number);
        const auto start        = line.find_first_not_of(" \t\r");
        if (start == std::string::npos)
            continue;
        if (!named) {
            if (line.compare(start, 6, "# nrz ") != 0)
                throw std::runtime_error(where + ": an NRZ symbols file starts with '# nrz', and this one does not");
            named = true;
            continue;
        }
        if (line[start] == '#')
            continue;

        std::istringstream fields(line);
        long index = 0, level = 0, first = 0, second = 0;
        std::string extra;
        if (!(fields >> index >> level >> first >> second) || (fields >> extra))
            throw std::runtime_error(where + ": expected four integers 'index level first second'");
        if (index != static_cast<long>(symbols.size()))
            throw std::runtime_error(where + ": index " + std::to_string(index) + " out of sequence");
        if (level != 0 && level != 3)
            throw std::runtime_error(where + ": NRZ level " + std::to_string(level) + " is not 0 or 3");
        if (first != level / 3 || second != level / 3)
            throw std::runtime_error(where + ": bits " + std::to_string(first) + " " + std::to_string(second) +
                                     " do not both give level " + std::to_string(level));
        symbols.push_back({int(level), int(first), int(second)});
    }
    if (in.bad())
        throw std::runtime_error("cannot read symbols file " + path);
    if (symbols.empty())
        throw std::runtime_error("symbols file " + path + " holds no symbol");
    return symbols;
}

}  // namespace lufrel
