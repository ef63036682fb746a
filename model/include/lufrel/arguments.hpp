// ==============================================================================
// arguments.hpp
// Command-line options of the form --name value
// ==============================================================================
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace lufrel {

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

class Arguments {
public:
    void option(const std::string& name, const std::string& help);
    void option(const std::string& name, const std::string& help, const std::string& fallback);

    // Throws UsageError on an unknown, repeated, valueless or missing option.
    void parse(int argc, char** argv);

    std::string text(const std::string& name) const;
    double number(const std::string& name) const;
    long integer(const std::string& name) const;

    std::string usage(const std::string& program) const;

private:
    struct Option {
        std::string help;
        std::string fallback;
        bool required;
    };
    std::map<std::string, Option> options_;
    std::vector<std::string> order_;
    std::map<std::string, std::string> values_;
};

}  // namespace lufrel
