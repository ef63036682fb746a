// ==============================================================================
// lufrel_ami_file.cpp
// AMI parameter file from recorded serializer and blocks runs
// ==============================================================================
// The template's own banner is replaced. Its line @runs@ takes the lines of
// each run behind the jitter, the FIR and the levels, @jitter@ the three
// jitter parameters, @fir@ the chosen cursors and @ratio@ the MSB-to-LSB
// ratio of each run's levels.

#include "lufrel/ami_jitter.hpp"
#include "lufrel/ami_library.hpp"
#include "lufrel/ami_record.hpp"

#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

using lufrel::ami::BlocksRecord;
using lufrel::ami::Jitter;
using lufrel::ami::SerializerRun;

const char* const rule = "| ==============================================================================";
const char* const columns[3] = {"typ", "min", "max"};

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

std::map<std::string, std::string> options(int argc, char** argv) {
    const std::vector<std::string> names = {"template", "typ", "min", "max", "fir-typ", "fir-min", "fir-max", "rj-ps", "out"};
    std::map<std::string, std::string> given;
    for (int k = 1; k < argc; k += 2) {
        const std::string name = argv[k];
        bool known = false;
        for (const auto& wanted : names)
            known = known || name == "--" + wanted;
        if (!known || k + 1 >= argc || given.count(name.substr(2)))
            throw UsageError("unknown, repeated or valueless option " + name);
        given[name.substr(2)] = argv[k + 1];
    }
    for (const auto& wanted : names)
        if (!given.count(wanted))
            throw UsageError("--" + wanted + " is needed");
    return given;
}

std::string seconds(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.4g", value);
    return text;
}

std::string corner_parameter(const std::string& name, const std::array<double, 3>& values,
                             const std::string& description) {
    return "        (" + name + std::string(21 - name.size(), ' ') + "(Usage Info) (Type Float)   (Corner " +
           seconds(values[0]) + " " + seconds(values[1]) + " " + seconds(values[2]) + ")\n" +
           "                              (Description \"" + description + "\"))";
}

std::string integer_parameter(const std::string& name, const std::array<int, 3>& values,
                              const std::string& description) {
    return "        (" + name + std::string(14 - name.size(), ' ') + "(Usage In) (Type Integer) (Corner " +
           std::to_string(values[0]) + " " + std::to_string(values[1]) + " " + std::to_string(values[2]) + ")\n" +
           "                       (Description \"" + description + "\"))";
}

std::string ratio_parameter(const std::array<double, 3>& values) {
    char text[64];
    std::snprintf(text, sizeof text, "(Corner %.4f %.4f %.4f)", values[0], values[1], values[2]);
    return std::string("        (msb_lsb_ratio (Usage In) (Type Float)   ") + text + "\n" +
           "                       (Description \"MSB group swing over LSB group swing after ratio trim, 2 for even "
           "levels\"))";
}

}  // namespace

int main(int argc, char** argv) {
    try {
        const auto given = options(argc, argv);
        char* end = nullptr;
        const double rj_ps = std::strtod(given.at("rj-ps").c_str(), &end);
        if (*end != '\0' || !(rj_ps > 0) || !std::isfinite(rj_ps))
            throw UsageError("--rj-ps takes a positive rms jitter in ps");

        std::array<Jitter, 3> jitter;
        std::vector<std::string> run_lines;
        for (int c = 0; c < 3; ++c) {
            const SerializerRun run = lufrel::ami::read_serializer(given.at(columns[c]));
            jitter[std::size_t(c)] = lufrel::ami::jitter_of(run);
            const Jitter& j = jitter[std::size_t(c)];
            for (const auto& line : run.runs)
                run_lines.push_back(std::string("| Run ") + columns[c] + ": " + line);
            char text[240];
            std::snprintf(text, sizeof text, "|   %s: rising less falling %+.3f ps, so Tx_DCD %.3f ps.", columns[c],
                          j.rise_minus_fall_ps, j.dcd_seconds * 1e12);
            run_lines.push_back(text);
            std::snprintf(text, sizeof text,
                          "|   %s: windows at %+.3f %+.3f %+.3f %+.3f ps, spread %.3f ps, so Tx_Dj %.3f ps.",
                          columns[c], j.window_ps[0], j.window_ps[1], j.window_ps[2], j.window_ps[3],
                          j.window_spread_ps, j.dj_seconds * 1e12);
            run_lines.push_back(text);
        }

        std::array<BlocksRecord, 3> blocks;
        std::array<double, 3> ratio{};
        for (int c = 0; c < 3; ++c) {
            const std::string path = given.at(std::string("fir-") + columns[c]);
            blocks[std::size_t(c)] = lufrel::ami::read_blocks_record(path);
            const BlocksRecord& record = blocks[std::size_t(c)];
            try {
                ratio[std::size_t(c)] = lufrel::ami::msb_lsb_ratio(record.levels);
            } catch (const std::invalid_argument& problem) {
                throw std::runtime_error(path + ": " + problem.what());
            }
            for (const auto& line : record.runs)
                run_lines.push_back(std::string("| Run ") + columns[c] + ", FIR and levels: " + line);
            char text[200];
            std::snprintf(text, sizeof text, "|   %s: fir_pre %d and fir_post %d, so [%d %d %d]/20.", columns[c],
                          record.pre, record.post, -record.pre, 20 - record.pre - record.post, -record.post);
            run_lines.push_back(text);
            std::snprintf(text, sizeof text, "|   %s: levels %+.5f %+.5f %+.5f %+.5f V, so msb_lsb_ratio %.4f.",
                          columns[c], record.levels[0], record.levels[1], record.levels[2], record.levels[3],
                          ratio[std::size_t(c)]);
            run_lines.push_back(text);
        }

        std::ifstream file(given.at("template"));
        if (!file)
            throw std::runtime_error(given.at("template") + ": cannot open file");
        std::vector<std::string> lines;
        for (std::string line; std::getline(file, line);)
            lines.push_back(line);
        if (lines.size() < 5 || lines[0] != rule || lines[3] != rule)
            throw std::runtime_error(given.at("template") + ": does not begin with its ruled banner");

        std::ostringstream out;
        out << rule << "\n| lufrel_tx.ami\n| Parameters of the Lufrel transmitter AMI model\n" << rule << '\n';
        out << "| Generated by lufrel-ami-file from " << given.at("template") << " and the serializer and\n"
            << "| bench blocks runs below, with Tx_Rj " << given.at("rj-ps") << " ps. Do not edit.\n";
        int runs_placed = 0, jitter_placed = 0, fir_placed = 0, ratio_placed = 0;
        for (std::size_t k = 4; k < lines.size(); ++k) {
            if (lines[k] == "@runs@") {
                ++runs_placed;
                for (const auto& line : run_lines)
                    out << line << '\n';
            } else if (lines[k] == "@jitter@") {
                ++jitter_placed;
                out << corner_parameter("Tx_DCD",
                                        {jitter[0].dcd_seconds, jitter[1].dcd_seconds, jitter[2].dcd_seconds},
                                        "Half the serializer's mean rising-to-falling offset (s)")
                    << '\n';
                out << corner_parameter("Tx_Dj",
                                        {jitter[0].dj_seconds, jitter[1].dj_seconds, jitter[2].dj_seconds},
                                        "Half the spread of the serializer's window offsets (s)")
                    << '\n';
                out << "        (Tx_Rj                (Usage Info) (Type Float)   (Value " << seconds(rj_ps * 1e-12)
                    << ")\n                              (Description \"Assumed rms random jitter (s), not "
                       "measured\"))\n";
            } else if (lines[k] == "@fir@") {
                ++fir_placed;
                out << integer_parameter("chosen_pre", {blocks[0].pre, blocks[1].pre, blocks[2].pre},
                                         "Pre-cursor that the link model chose, both groups (1/20)")
                    << '\n';
                out << integer_parameter("chosen_post", {blocks[0].post, blocks[1].post, blocks[2].post},
                                         "Post-cursor that the link model chose, both groups (1/20)")
                    << '\n';
            } else if (lines[k] == "@ratio@") {
                ++ratio_placed;
                out << ratio_parameter(ratio) << '\n';
            } else if (lines[k].find('@') != std::string::npos) {
                throw std::runtime_error(given.at("template") + ": unknown placeholder in '" + lines[k] + "'");
            } else {
                out << lines[k] << '\n';
            }
        }
        if (runs_placed != 1 || jitter_placed != 1 || fir_placed != 1 || ratio_placed != 1)
            throw std::runtime_error(given.at("template") +
                                     ": @runs@, @jitter@, @fir@ and @ratio@ must each stand once on a line");

        std::ofstream result(given.at("out"));
        result << out.str();
        result.close();
        if (!result)
            throw std::runtime_error("cannot write " + given.at("out"));
        for (int c = 0; c < 3; ++c)
            std::printf("ami_tx_dcd_%s_ps = %.4f\nami_tx_dj_%s_ps = %.4f\nami_fir_pre_%s = %d\nami_fir_post_%s = %d\n"
                        "ami_msb_lsb_ratio_%s = %.4f\n",
                        columns[c], jitter[std::size_t(c)].dcd_seconds * 1e12, columns[c],
                        jitter[std::size_t(c)].dj_seconds * 1e12, columns[c], blocks[std::size_t(c)].pre, columns[c],
                        blocks[std::size_t(c)].post, columns[c], ratio[std::size_t(c)]);
        return 0;
    } catch (const UsageError& problem) {
        std::cerr << "lufrel-ami-file: " << problem.what()
                  << "\nusage: lufrel-ami-file --template FILE --typ RUN --min RUN --max RUN --fir-typ RUN --fir-min RUN "
                     "--fir-max RUN --rj-ps PS --out FILE\n";
        return 2;
    } catch (const std::exception& problem) {
        std::cerr << "lufrel-ami-file: " << problem.what() << '\n';
        return 1;
    }
}
