// ==============================================================================
// ami_model.cpp
// Base of the transmitter AMI model and its parameters
// ==============================================================================
#include "lufrel/ami_model.hpp"

#include <cctype>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <vector>

namespace lufrel::ami {

// ------------------------------------------------------------------------------
// Parameter string
// ------------------------------------------------------------------------------

namespace {

// Words and parentheses, a quoted string being one word
std::vector<std::string> tokens(const std::string& text) {
    std::vector<std::string> list;
    std::size_t i = 0;
    while (i < text.size()) {
        const char c = text[i];
        if (std::isspace(static_cast<unsigned char>(c))) {
            ++i;
        } else if (c == '(' || c == ')') {
            list.emplace_back(1, c);
            ++i;
        } else if (c == '"') {
            const auto close = text.find('"', i + 1);
            if (close == std::string::npos)
                throw std::runtime_error("AMI parameters: a quoted string is not closed");
            list.push_back(text.substr(i, close - i + 1));
            i = close + 1;
        } else {
            std::size_t end = i;
            while (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end])) && text[end] != '(' &&
                   text[end] != ')')
                ++end;
            list.push_back(text.substr(i, end - i));
            i = end;
        }
    }
    return list;
}

std::string unquote(const std::string& word) {
    if (word.size() >= 2 && word.front() == '"' && word.back() == '"')
        return word.substr(1, word.size() - 2);
    return word;
}

}  // namespace

Parameters::Parameters(const std::string& text) {
    const auto list = tokens(text);
    if (list.size() < 3 || list.front() != "(" || list.back() != ")" || list[1] == "(" || list[1] == ")")
        throw std::runtime_error("AMI parameters: expected (root (name value) ...), got '" + text + "'");
    root_ = list[1];

    // Each '(' opens a node; a node whose next token is a value is a leaf.
    int depth = 1;
    for (std::size_t i = 2; i + 1 < list.size(); ++i) {
        if (list[i] == "(") {
            ++depth;
            if (i + 2 >= list.size() || list[i + 1] == "(" || list[i + 1] == ")")
                throw std::runtime_error("AMI parameters: a node has no name");
            const std::string name = list[i + 1];
            if (list[i + 2] == "(")
                continue;
            std::string value;
            std::size_t j = i + 2;
            for (; j < list.size() && list[j] != ")"; ++j) {
                if (list[j] == "(")
                    throw std::runtime_error("AMI parameters: leaf " + name + " mixes values and nodes");
                value += (value.empty() ? "" : " ") + unquote(list[j]);
            }
            if (value.empty())
                throw std::runtime_error("AMI parameters: leaf " + name + " has no value");
            if (!values_.emplace(name, value).second)
                throw std::runtime_error("AMI parameters: " + name + " is given twice");
            i = j;
            --depth;
        } else if (list[i] == ")") {
            --depth;
        }
        if (depth < 1)
            throw std::runtime_error("AMI parameters: parentheses do not balance");
    }
    if (depth != 1)
        throw std::runtime_error("AMI parameters: parentheses do not balance");
}

std::string Parameters::text(const std::string& name) const {
    const auto found = values_.find(name);
    if (found == values_.end())
        throw std::runtime_error("AMI parameters: " + name + " is missing");
    return found->second;
}

long Parameters::integer(const std::string& name) const {
    const std::string value = text(name);
    // from_chars rather than stol: stol binds glibc's newest strtol symbol,
    // which older hosts lack
    const char* first = value.data();
    const char* last  = value.data() + value.size();
    if (last - first > 1 && *first == '+' && std::isdigit(static_cast<unsigned char>(first[1])))
        ++first;
    long number       = 0;
    const auto result = std::from_chars(first, last, number);
    if (first == last || result.ec != std::errc() || result.ptr != last)
        throw std::runtime_error("AMI parameters: " + name + " = '" + value + "' is not a whole number");
    return number;
}

double Parameters::number(const std::string& name) const {
    const std::string value = text(name);
    std::size_t used = 0;
    double number    = 0.0;
    try {
        number = std::stod(value, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != value.size() || !std::isfinite(number))
        throw std::runtime_error("AMI parameters: " + name + " = '" + value + "' is not a number");
    return number;
}

// ------------------------------------------------------------------------------
// Model
// ------------------------------------------------------------------------------

void TxModel::init(double* impulse, long row_size, double sample_interval, double bit_time,
                   const std::string& parameters) {
    wave_.reset();
    if (!(sample_interval > 0.0) || !(bit_time > 0.0))
        throw std::runtime_error("sample interval and bit time must be positive");
    const double ratio = bit_time / sample_interval;
    samples_per_ui_    = std::lround(ratio);
    if (samples_per_ui_ < 1 || std::fabs(ratio - double(samples_per_ui_)) > 1e-6 * ratio)
        throw std::runtime_error("the bit time is not a whole number of sample intervals");
    if (impulse == nullptr || row_size < 1)
        throw std::runtime_error("the impulse matrix is empty");

    const Parameters values(parameters);
    try {
        setting_ = read_setting(values);
        validate(setting_);
    } catch (const std::invalid_argument& problem) {
        throw std::runtime_error(problem.what());
    }

    apply_taps(impulse, row_size, samples_per_ui_, init_taps(setting_));
    wave_ = std::make_unique<TxWave>(setting_, samples_per_ui_);

    const auto taps = init_taps(setting_);
    char text[256];
    std::snprintf(text, sizeof text, "(%s (init_taps %.6g %.6g %.6g))", name().c_str(), taps[0], taps[1], taps[2]);
    parameters_out_ = text;
    message_        = name() + ": " + describe(setting_) + ", " + std::to_string(samples_per_ui_) + " samples a UI";
}

void TxModel::get_wave(double* wave, long size) {
    if (!wave_)
        throw std::runtime_error("GetWave called before a successful Init");
    if (wave == nullptr || size < 0)
        throw std::runtime_error("GetWave received no wave");
    try {
        wave_->process(wave, size);
    } catch (const std::invalid_argument& problem) {
        throw std::runtime_error(problem.what());
    }
}

}  // namespace lufrel::ami
