// ==============================================================================
// ami_record.cpp
// Recorded bench blocks run behind the AMI FIR and ratio
// ==============================================================================
#include "lufrel/ami_record.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace lufrel::ami {

BlocksRecord read_blocks_record(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open file");
    BlocksRecord record;
    std::map<std::string, int> taps;
    std::map<std::string, double> levels;
    const std::array<std::string, 4> level_names = {"level0_v", "level1_v", "level2_v", "level3_v"};
    int number = 0;
    for (std::string line; std::getline(file, line);) {
        ++number;
        const std::string where = path + ":" + std::to_string(number) + ": ";
        if (line.rfind("# Run:", 0) == 0) {
            const auto first = line.find_first_not_of(' ', 6);
            if (first == std::string::npos)
                throw std::runtime_error(where + "an empty Run line");
            record.runs.push_back(line.substr(first));
            continue;
        }
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream words(line);
        std::string name, equals, value, extra;
        if (!(words >> name >> equals >> value) || equals != "=" || (words >> extra))
            throw std::runtime_error(where + "expected NAME = VALUE, got '" + line + "'");
        if (std::find(level_names.begin(), level_names.end(), name) != level_names.end()) {
            char* end           = nullptr;
            const double parsed = std::strtod(value.c_str(), &end);
            if (end != value.c_str() + value.size() || !std::isfinite(parsed))
                throw std::runtime_error(where + name + " = '" + value + "' is not a finite number");
            if (!levels.emplace(name, parsed).second)
                throw std::runtime_error(where + name + " given twice");
            continue;
        }
        if (name != "fir_pre" && name != "fir_post")
            continue;
        std::size_t used = 0;
        int parsed       = -1;
        try {
            parsed = std::stoi(value, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != value.size() || value.empty())
            throw std::runtime_error(where + name + " = '" + value + "' is not a whole number");
        if (!taps.emplace(name, parsed).second)
            throw std::runtime_error(where + name + " given twice");
    }
    if (record.runs.empty())
        throw std::runtime_error(path + ": no '# Run:' line names the run");
    for (const char* name : {"fir_pre", "fir_post"})
        if (!taps.count(name))
            throw std::runtime_error(path + ": no " + name);
    for (std::size_t k = 0; k < level_names.size(); ++k) {
        if (!levels.count(level_names[k]))
            throw std::runtime_error(path + ": no " + level_names[k]);
        record.levels[k] = levels.at(level_names[k]);
    }
    record.pre  = taps.at("fir_pre");
    record.post = taps.at("fir_post");
    if (record.pre < 0 || record.pre > 5 || record.post < 0 || record.post > 10)
        throw std::runtime_error(path + ": FIR pre " + std::to_string(record.pre) + " post " +
                                 std::to_string(record.post) + " lies outside pre 0 to 5 and post 0 to 10");
    return record;
}

}  // namespace lufrel::ami
