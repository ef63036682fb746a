// ==============================================================================
// test_view.cpp
// Committed IBIS view read back and held to its own tables
// ==============================================================================

#include "lufrel/ibis_tables.hpp"

#include <cmath>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>

using namespace lufrel::ibis;

namespace {

int failures = 0;

void expect(bool ok, const std::string& what) {
    if (!ok) {
        ++failures;
        std::cerr << "check failed: " << what << '\n';
    }
}

std::map<std::string, std::array<int, 4>> read_codes(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open file");
    std::map<std::string, std::array<int, 4>> codes;
    std::string line;
    while (std::getline(file, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream words(line);
        std::string corner;
        std::array<int, 4> row;
        if (!(words >> corner >> row[0] >> row[1] >> row[2] >> row[3]))
            throw std::runtime_error(path + ": garbled line '" + line + "'");
        codes[corner] = row;
    }
    return codes;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::cerr << "usage: test_view IBIS CODES\n";
        return 2;
    }
    try {
        const Model model = read_ibis(argv[1], "lufrel_tx");
        const auto codes = read_codes(argv[2]);
        const char* corners[3] = {"tt", "ss", "ff"};
        expect(model.pin_p == "txp" && model.pin_n == "txn", "diff pin pair txp and txn");
        expect(model.executable == "liblufrel_tx_ami.so" && model.ami_file == "lufrel_tx.ami", "algorithmic model");

        expect(model.corners[min].c_comp <= model.corners[typ].c_comp
                   && model.corners[max].c_comp >= model.corners[typ].c_comp,
               "C_comp min no larger than typ and max no smaller");

        for (int c = 0; c < 3; ++c) {
            const Corner& corner = model.corners[c];
            const std::string column = std::string("column ") + corners[c];
            expect(corner.corner == corners[c], column + " comes from corner " + corners[c]);
            expect(codes.count(corners[c]) && corner.codes == codes.at(corners[c]), column + " codes as in the table");
            expect(corner.c_comp > 50e-15 && corner.c_comp < 300e-15, column + " C_comp from 50 to 300 fF");

            // Ends of every waveform on the V-I tables' solution with its fixture
            for (const auto* list : {&corner.rising, &corner.falling}) {
                const bool rising = list == &corner.rising;
                for (const auto& wave : *list) {
                    const double low = fixture_level(corner.pulldown, false, corner.vdd, wave.fixture_ohm, wave.fixture_volts);
                    const double high = fixture_level(corner.pullup, true, corner.vdd, wave.fixture_ohm, wave.fixture_volts);
                    const double start = rising ? low : high;
                    const double end = rising ? high : low;
                    std::ostringstream what;
                    what << column << (rising ? " rising" : " falling") << " into " << wave.fixture_volts
                         << " V: " << wave.vt.y.front() << " to " << wave.vt.y.back() << " V against " << start
                         << " to " << end << " V";
                    expect(std::fabs(wave.vt.y.front() - start) < 2e-3 && std::fabs(wave.vt.y.back() - end) < 2e-3,
                           what.str());
                    expect(rising ? end > start + 0.1 : end < start - 0.1, what.str() + ", swing");
                }
            }

            // [Ramp] from the waveforms it names
            const Ramp ramp = ramp_of(corner.rising.at(0).vt, corner.falling.at(1).vt);
            expect(std::fabs(ramp.rise_seconds / corner.ramp.rise_seconds - 1) < 0.01
                       && std::fabs(ramp.fall_seconds / corner.ramp.fall_seconds - 1) < 0.01
                       && std::fabs(ramp.rise_volts / corner.ramp.rise_volts - 1) < 0.01
                       && std::fabs(ramp.fall_volts / corner.ramp.fall_volts - 1) < 0.01,
                   column + " ramp against its waveforms");
        }
        expect(model.corners[min].ramp.rise_seconds > model.corners[max].ramp.rise_seconds, "ss rises slower than ff");
    } catch (const std::exception& error) {
        std::cerr << "test_view: " << error.what() << '\n';
        return 1;
    }
    if (failures) {
        std::cerr << "test_view: " << failures << " checks failed\n";
        return 1;
    }
    return 0;
}
