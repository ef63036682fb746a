// ==============================================================================
// lufrel_stimulus.cpp
// Lane data stimulus and symbols file from PRBS7
// ==============================================================================
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>

#include "lufrel/arguments.hpp"
#include "lufrel/prbs.hpp"
#include "lufrel/stimulus.hpp"
#include "lufrel/symbols.hpp"

namespace {

const char* const kProgram = "lufrel-stimulus";

void write_file(const std::string& path, const std::string& what, const std::string& content) {
    std::ofstream out(path);
    out << content;
    out.close();
    if (!out)
        throw std::runtime_error("cannot write " + what + " " + path);
}

}  // namespace

int main(int argc, char** argv) {
    lufrel::Arguments arguments;
    arguments.option("symbols", "symbols to send, a multiple of 8");
    arguments.option("state", "PRBS7 start state, 1 to 127", "127");
    arguments.option("period", "clk_half period (s)");
    arguments.option("first-launch", "launch of clk_half cycle 0 (s)");
    arguments.option("late", "extra launch delay on odd cycles (s)", "0");
    arguments.option("edge", "PWL rise and fall time (s)", "20e-12");
    arguments.option("vdd", "high level (V)");
    arguments.option("mode", "pam4 (Gray map) or nrz (levels 0 and 3, one bit a symbol)", "pam4");
    arguments.option("out-deck", "ngspice include file to write");
    arguments.option("out-symbols", "symbols file to write");

    // arguments
    long count = 0, state = 0;
    bool nrz   = false;
    lufrel::StimulusTiming timing;
    try {
        arguments.parse(argc, argv);
        count = arguments.integer("symbols");
        state = arguments.integer("state");
        if (count <= 0 || count % lufrel::kSymbolsPerCycle != 0)
            throw lufrel::UsageError("--symbols must be a positive multiple of 8");
        if (state < 1 || state > 127)
            throw lufrel::UsageError("--state must lie in 1 to 127");
        const std::string mode = arguments.text("mode");
        if (mode != "pam4" && mode != "nrz")
            throw lufrel::UsageError("--mode takes pam4 or nrz");
        nrz                 = mode == "nrz";
        timing.period       = arguments.number("period");
        timing.first_launch = arguments.number("first-launch");
        timing.late         = arguments.number("late");
        timing.edge         = arguments.number("edge");
        timing.vdd          = arguments.number("vdd");
        lufrel::check_timing(timing);
    } catch (const std::exception& problem) {
        std::cerr << kProgram << ": " << problem.what() << '\n' << arguments.usage(kProgram);
        return 2;
    }

    // pattern and files
    try {
        // NRZ sends PRBS bit k on both level bits of symbol k, as the logic does.
        lufrel::Prbs prbs(7, std::uint32_t(state));
        const auto symbols = nrz ? lufrel::mode_symbols(prbs.bits(std::size_t(count)), lufrel::DataMode::nrz)
                                 : lufrel::prbs_symbols(prbs, std::size_t(count));

        std::ostringstream deck, table;
        lufrel::write_stimulus(deck, symbols, timing);
        if (nrz)
            lufrel::write_nrz_symbols(table, symbols, 7, std::uint32_t(state));
        else
            lufrel::write_symbols(table, symbols, 7, std::uint32_t(state));
        write_file(arguments.text("out-deck"), "stimulus deck", deck.str());
        write_file(arguments.text("out-symbols"), "symbols file", table.str());
    } catch (const std::exception& problem) {
        std::cerr << kProgram << ": " << problem.what() << '\n';
        return 1;
    }
    return 0;
}
