// ==============================================================================
// test_stimulus.cpp
// lufrel-stimulus symbols, PWL timing and argument checks
// ==============================================================================
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "lufrel/symbols.hpp"

namespace {

// Value of one PWL source at a time, from the include file.
double pwl_value(const std::string& deck, const std::string& source, double t) {
    std::istringstream lines(deck);
    std::string line, joined;
    bool inside = false;
    while (std::getline(lines, line)) {
        if (line.rfind(source + " ", 0) == 0) {
            inside = true;
            joined = line;
        } else if (inside && line.rfind("+", 0) == 0) {
            joined += " " + line.substr(1);
        } else if (inside) {
            break;
        }
    }
    const auto open = joined.find("PWL("), close = joined.find(')');
    if (open == std::string::npos || close == std::string::npos)
        return std::nan("");

    std::istringstream fields(joined.substr(open + 4, close - open - 4));
    std::vector<double> times, values;
    double time = 0.0, value = 0.0;
    while (fields >> time >> value) {
        times.push_back(time);
        values.push_back(value);
    }
    if (times.empty() || t < times.front())
        return std::nan("");
    for (std::size_t i = 0; i + 1 < times.size(); ++i)
        if (t <= times[i + 1])
            return values[i] + (t - times[i]) / (times[i + 1] - times[i]) * (values[i + 1] - values[i]);
    return values.back();
}

std::size_t count_sources(const std::string& deck) {
    std::istringstream lines(deck);
    std::string line;
    std::size_t sources = 0;
    while (std::getline(lines, line))
        sources += (line.rfind("Vdm", 0) == 0 || line.rfind("Vdl", 0) == 0) &&
                   line.find(" vss_bench PWL(") != std::string::npos;
    return sources;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::cerr << "usage: test_stimulus TOOL SCRATCH_DIR\n";
        return 2;
    }
    const std::string tool = argv[1], scratch = argv[2];
    const std::string deck_path = scratch + "/data.inc", symbols_path = scratch + "/symbols.txt";
    const std::string common = tool + " --period 666.667e-12 --first-launch 1e-9 --vdd 0.7 --out-deck " + deck_path +
                               " --out-symbols " + symbols_path;

    // first symbols of state 127
    const auto run = check::run(common + " --symbols 16 --late 5e-12", scratch);
    CHECK(run.status == 0);
    const auto symbols = lufrel::read_symbols(symbols_path);
    const int table[16][3] = {{2, 1, 1}, {2, 1, 1}, {2, 1, 1}, {3, 1, 0}, {0, 0, 0}, {0, 0, 0},
                              {1, 0, 1}, {0, 0, 0}, {0, 0, 0}, {1, 0, 1}, {3, 1, 0}, {0, 0, 0},
                              {1, 0, 1}, {1, 0, 1}, {0, 0, 0}, {1, 0, 1}};
    CHECK(symbols.size() == 16);
    for (std::size_t k = 0; k < 16 && k < symbols.size(); ++k)
        CHECK(symbols[k].level == table[k][0] && symbols[k].first == table[k][1] && symbols[k].second == table[k][2]);
    // the line order is a PRBS7 in its own order: first bits then second bits
    const auto longer = check::run(common + " --symbols 64", scratch);
    CHECK(longer.status == 0);
    const auto stream = lufrel::read_symbols(symbols_path);
    std::vector<int> line;
    for (const auto& symbol : stream) {
        line.push_back(symbol.first);
        line.push_back(symbol.second);
    }
    CHECK(line.size() == 128);
    bool recurrence = line.size() == 128;
    for (std::size_t n = 7; n < line.size(); ++n)
        recurrence = recurrence && line[n] == (line[n - 7] ^ line[n - 6]);
    CHECK(recurrence);

    check::run(common + " --symbols 16 --late 5e-12", scratch);
    const std::string header = check::slurp(symbols_path).substr(0, 40);
    CHECK(header.find("# prbs7 state 127 symbols 16") == 0);

    // MSB of symbols 3 and 11 on latch mux 3 d0, launched at 1 ns and 1.671667 ns
    const std::string deck = check::slurp(deck_path);
    CHECK(count_sources(deck) == 16);
    CHECK(deck.find("Vdm3_0 src_dm3_0 vss_bench PWL(") != std::string::npos);
    CHECK(check::near(pwl_value(deck, "Vdm3_0", 0.5e-9), 0.0, 1e-9));
    CHECK(check::near(pwl_value(deck, "Vdm3_0", 1.01e-9), 0.35, 1e-6));
    CHECK(check::near(pwl_value(deck, "Vdm3_0", 1.669e-9), 0.7, 1e-6));
    CHECK(check::near(pwl_value(deck, "Vdm3_0", 1.681667e-9), 0.35, 1e-4));
    CHECK(check::near(pwl_value(deck, "Vdm3_0", 2.0e-9), 0.0, 1e-9));

    // LSB of symbols 5 and 13 on latch mux 1 d1
    CHECK(check::near(pwl_value(deck, "Vdl1_1", 1.3e-9), 0.0, 1e-9));
    CHECK(check::near(pwl_value(deck, "Vdl1_1", 2.0e-9), 0.7, 1e-9));

    // NRZ: PRBS7 bit k on both planes of symbol k, so each MSB source equals its LSB source
    const auto nrz = check::run(common + " --symbols 64 --mode nrz", scratch);
    CHECK(nrz.status == 0);
    CHECK(check::slurp(symbols_path).find("# nrz prbs7 state 127 symbols 64") == 0);
    const auto sent = lufrel::read_nrz_symbols(symbols_path);
    CHECK(sent.size() == 64);
    bool bitwise = sent.size() == 64;
    for (std::size_t n = 0; n < sent.size() && bitwise; ++n) {
        bitwise = sent[n].level == 3 * sent[n].first && sent[n].first == sent[n].second;
        if (n < 7)
            bitwise = bitwise && sent[n].first == 1;
        else
            bitwise = bitwise && sent[n].first == (sent[n - 7].first ^ sent[n - 6].first);
    }
    CHECK(bitwise);
    const std::string nrz_deck = check::slurp(deck_path);
    CHECK(count_sources(nrz_deck) == 16);
    std::size_t planes_equal = 0;
    for (int mux = 0; mux < 4; ++mux)
        for (int slot = 0; slot < 2; ++slot) {
            const std::string tail = std::to_string(mux) + "_" + std::to_string(slot);
            bool equal = true;
            for (double t = 0.5e-9; t < 6.5e-9; t += 0.05e-9)
                equal = equal && check::near(pwl_value(nrz_deck, "Vdm" + tail, t), pwl_value(nrz_deck, "Vdl" + tail, t), 1e-9);
            planes_equal += std::size_t(equal);
        }
    CHECK(planes_equal == 8);

    // symbols 0 to 6 are 1 and symbol 7, on latch mux 3 d1, is the first 0, launched at 1 ns
    CHECK(check::near(pwl_value(nrz_deck, "Vdm0_0", 0.99e-9), 0.0, 1e-9));
    CHECK(check::near(pwl_value(nrz_deck, "Vdm0_0", 1.05e-9), 0.7, 1e-9));
    CHECK(check::near(pwl_value(nrz_deck, "Vdl3_0", 1.05e-9), 0.7, 1e-9));
    CHECK(check::near(pwl_value(nrz_deck, "Vdl3_1", 1.05e-9), 0.0, 1e-9));

    // bad arguments
    const std::vector<std::string> bad = {
        common + " --symbols 12",
        common + " --symbols 16 --state 0",
        common + " --symbols 16 --state 128",
        common + " --symbols 16 --edge 2Oe-12",
        common + " --symbols 16 --late 700e-12",
        common + " --symbols 16 --spare 1",
        common + " --symbols 16 --mode pam2",
        tool + " --symbols 16 --period 666.667e-12 --vdd 0.7 --out-deck " + deck_path + " --out-symbols " + symbols_path,
    };
    for (const auto& command : bad) {
        const auto refused = check::run(command, scratch);
        CHECK(refused.status == 2);
        CHECK(refused.out.empty());
        CHECK(refused.err.find("lufrel-stimulus: ") == 0);
    }

    return check::finish("test_stimulus");
}
