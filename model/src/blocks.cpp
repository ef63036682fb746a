// ==============================================================================
// blocks.cpp
// Reader of the block table of one corner
// ==============================================================================
#include "lufrel/blocks.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace lufrel {

namespace {

const char* const kScalars[] = {"vdd",          "temp",            "ref_ohm",     "load_ohm",
                                "cmp_offset_v", "cmp_trim_step_v", "cmp_polarity"};
const char* const kTables[]  = {"g_rep_pu", "g_rep_pd", "g_mpu", "g_mpd", "g_lpu", "g_lpd"};

bool parse_number(const std::string& text, double& value) {
    if (text.empty())
        return false;
    char* end = nullptr;
    value     = std::strtod(text.c_str(), &end);
    return end != nullptr && *end == '\0' && std::isfinite(value);
}

bool parse_index(const std::string& text, long& value) {
    if (text.empty())
        return false;
    char* end = nullptr;
    value     = std::strtol(text.c_str(), &end, 10);
    return end != nullptr && *end == '\0';
}

}  // namespace

double BlockTable::number(const std::string& name) const {
    const auto found = scalars.find(name);
    if (found == scalars.end())
        throw std::runtime_error(path + ": entry " + name + " is missing");
    return found->second;
}

const std::vector<double>& BlockTable::table(const std::string& name) const {
    const auto found = tables.find(name);
    if (found == tables.end())
        throw std::runtime_error(path + ": table " + name + " is missing");
    return found->second;
}

void require_entries(const BlockTable& blocks) {
    for (const char* name : kScalars)
        blocks.number(name);
    for (const char* name : kTables)
        if (blocks.table(name).size() != std::size_t(kCodes))
            throw std::runtime_error(blocks.path + ": table " + name + " does not hold 64 rows");
}

BlockTable read_blocks(const std::string& path) {
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot open block table " + path);

    BlockTable blocks;
    blocks.path = path;
    std::map<std::string, std::vector<bool>> seen;
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(in, line)) {
        ++line_number;
        const std::string where = path + " line " + std::to_string(line_number);
        const auto start        = line.find_first_not_of(" \t\r");
        if (start == std::string::npos || line[start] == '#')
            continue;

        std::istringstream fields(line);
        std::string name, middle, last, extra;
        if (!(fields >> name >> middle >> last) || (fields >> extra))
            throw std::runtime_error(where + ": expected 'name = value' or 'name index value'");

        // scalar
        if (middle == "=") {
            if (blocks.scalars.count(name) != 0 || (name == "corner" && !blocks.corner.empty()))
                throw std::runtime_error(where + ": entry " + name + " given twice");
            if (name == "corner") {
                blocks.corner = last;
                continue;
            }
            double value = 0.0;
            if (!parse_number(last, value))
                throw std::runtime_error(where + ": value of " + name + " is not a number");
            blocks.scalars[name] = value;
            continue;
        }

        // table row
        long index   = 0;
        double value = 0.0;
        if (!parse_index(middle, index) || !parse_number(last, value))
            throw std::runtime_error(where + ": expected 'name index value' with an integer index");
        if (index < 0 || index >= kCodes)
            throw std::runtime_error(where + ": index " + std::to_string(index) + " is outside 0 to 63");
        auto& rows = blocks.tables[name];
        auto& mark = seen[name];
        if (rows.empty()) {
            rows.assign(kCodes, 0.0);
            mark.assign(kCodes, false);
        }
        if (mark[std::size_t(index)])
            throw std::runtime_error(where + ": row " + std::to_string(index) + " of " + name + " given twice");
        if (name.rfind("g_", 0) == 0 && !(value > 0.0))
            throw std::runtime_error(where + ": conductance of " + name + " must be positive");
        mark[std::size_t(index)] = true;
        rows[std::size_t(index)] = value;
    }
    if (in.bad())
        throw std::runtime_error("cannot read block table " + path);

    // required entries
    if (blocks.corner.empty())
        throw std::runtime_error(path + ": entry corner is missing");
    for (const char* name : kScalars)
        blocks.number(name);
    for (const char* name : kTables) {
        blocks.table(name);
        const auto& mark = seen.at(name);
        for (int code = 0; code < kCodes; ++code)
            if (!mark[std::size_t(code)])
                throw std::runtime_error(path + ": row " + std::to_string(code) + " of " + name + " is missing");
    }
    if (!(blocks.number("vdd") > 0.0) || !(blocks.number("ref_ohm") > 0.0) || !(blocks.number("load_ohm") > 0.0))
        throw std::runtime_error(path + ": vdd, ref_ohm and load_ohm must be positive");
    if (!(blocks.number("cmp_trim_step_v") > 0.0))
        throw std::runtime_error(path + ": cmp_trim_step_v must be positive (higher trim makes cmp_q more likely)");
    const double polarity = blocks.number("cmp_polarity");
    if (polarity != 1.0 && polarity != -1.0 && polarity != 0.0)
        throw std::runtime_error(path + ": cmp_polarity must be 1, -1 or 0");
    return blocks;
}

}  // namespace lufrel
