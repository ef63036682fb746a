// ==============================================================================
// arguments.cpp
// Command-line options of the form --name value
// ==============================================================================
#include "lufrel/arguments.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <iomanip>
#include <sstream>

namespace lufrel {

void Arguments::option(const std::string& name, const std::string& help) {
    options_[name] = {help, "", true};
    order_.push_back(name);
}

void Arguments::option(const std::string& name, const std::string& help, const std::string& fallback) {
    options_[name] = {help, fallback, false};
    order_.push_back(name);
}

void Arguments::parse(int argc, char** argv) {
    for (int i = 1; i < argc; ++i) {
        const std::string word = argv[i];
        if (word.rfind("--", 0) != 0)
            throw UsageError("unexpected argument '" + word + "'");
        const std::string name = word.substr(2);
        if (options_.count(name) == 0)
            throw UsageError("unknown option " + word);
        if (values_.count(name) != 0)
            throw UsageError("option " + word + " given twice");
        if (i + 1 >= argc)
            throw UsageError("option " + word + " needs a value");
        values_[name] = argv[++i];
    }
    for (const auto& name : order_)
        if (options_.at(name).required && values_.count(name) == 0)
            throw UsageError("option --" + name + " is required");
}

std::string Arguments::text(const std::string& name) const {
    const auto value = values_.find(name);
    if (value != values_.end())
        return value->second;
    return options_.at(name).fallback;
}

double Arguments::number(const std::string& name) const {
    const std::string value = text(name);
    const char* begin       = value.c_str();
    char* end               = nullptr;
    errno                   = 0;
    const double number     = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(number))
        throw UsageError("option --" + name + " needs a number, got '" + value + "'");
    return number;
}

long Arguments::integer(const std::string& name) const {
    const std::string value = text(name);
    const char* begin       = value.c_str();
    char* end               = nullptr;
    errno                   = 0;
    const long number       = std::strtol(begin, &end, 10);
    if (end == begin || *end != '\0' || errno == ERANGE)
        throw UsageError("option --" + name + " needs an integer, got '" + value + "'");
    return number;
}

std::string Arguments::usage(const std::string& program) const {
    std::ostringstream out;
    std::size_t width = 0;
    for (const auto& name : order_)
        width = std::max(width, name.size());

    out << "usage: " << program;
    for (const auto& name : order_)
        out << (options_.at(name).required ? " --" : " [--") << name << " VALUE" << (options_.at(name).required ? "" : "]");
    out << '\n';
    for (const auto& name : order_) {
        const auto& option = options_.at(name);
        out << "  --" << std::left << std::setw(int(width) + 2) << name << option.help;
        if (!option.required && !option.fallback.empty())
            out << " (default " << option.fallback << ")";
        out << '\n';
    }
    return out.str();
}

}  // namespace lufrel
